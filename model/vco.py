"""Oscillator bench (python3 -m model.vco): tuning curves, band overlap, trim step and filter, drift, supply pushing,
swing margin."""

import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure
from .blocks import trim_time_constant
from .sim import (BAND_BITS, BANDS, EDGE_VCTRL, F_REF, FIRST_READ, SWEEP_STEP, BenchError, Setting, alter_setting,
                  dc_starts, main, operating_points, oscillator_deck, read_time, segment_frequency, stair_times, staircase,
                  stepped_sources, temperature_tag, trim_currents, window_levels, window_reading)
from .swing import EXTREME_SETTINGS, extreme_readings, swing_margin

# Band tables: one transient for each N and band edge, from the operating point at band 0 and in reflected
# Gray order, so every step switches one unit and the control voltage never moves.
BAND_WALK = tuple(code ^ (code >> 1) for code in BANDS)
# Settle after a band step, for the slow corner's keepers at N = 8 and 0.5 V. A unit switched in settles within
# a few cycles. A unit switched out starts with its plate at vss and settles as its keeper charges it, so the
# step waits by the largest unit switched out (units 0 to 2). No walk switches unit 3 out.
SWITCH_IN_SETTLE = 6e-9
UNIT_SETTLE = (8e-9, 14e-9, 24e-9)
# Lowest band 0 and band 15 frequencies that the read windows allow for, 0.8 of the typical corner's, with
# the period taken as linear in the band code in between
FLOORS = {(8, 0.5): (370e6, 210e6), (8, 1.3): (520e6, 290e6), (16, 0.5): (780e6, 420e6), (16, 1.3): (900e6, 490e6)}

DRIFT_TEMPS = (-40, 27, 125)
# Process spread between the corners moves the lock band, so drift is measured in the bands either side of it too.
DRIFT_NEIGHBOURS = 1
# read for the cycles of 0.8 x N x 50 MHz, below the slower neighbour of the lock band
DRIFT_FLOOR = 0.8
# The drift bands share a start where no step switches out a unit above this one; the settle after unit 2
# was not checked at N = 8.
DRIFT_UNIT = 1
# K_vco: the local slope at each vctrl from two points, each from its own operating point, because after a step
# of vctrl the ring's frequency takes about 10 ns to settle (doc/failures/model-curve-settling.md)
KVCO_VCTRL = (0.6, 0.9, 1.2)
KVCO_HALF_STEP = 0.05
KVCO_BAND = 8
# trim step: the ring's gain between the end codes, at band 8 and vctrl 0.9 V
TRIM_CODES = (0, 32, 63)
TRIM_VCTRL = 0.9
# supply pushing: band 8, trim 32, vctrl held at vmid as the loop filter holds it, both supplies moved together
PUSH_SUPPLIES = (1.71, 1.80, 1.89)
PUSH_BAND = 8
# largest offset of a supply's mean over a transient from the value it was altered to
PUSH_SUPPLY_TOLERANCE = 1e-3


def largest_unit_out(before, after):
    """Largest unit that a band step switches out, or -1 if it only switches units in."""
    for band in (before, after):
        if band not in BANDS:
            raise BenchError(f"band {band} is not in the bank")
    return (before & ~after).bit_length() - 1


def band_settle(before, after):
    """Settle time of a band step, by the largest unit it switches out."""
    unit = largest_unit_out(before, after)
    if unit >= len(UNIT_SETTLE):
        raise BenchError(f"the step from band {before} to {after} switches out unit {unit}, which no walk does")
    return SWITCH_IN_SETTLE if unit < 0 else UNIT_SETTLE[unit]


def band_floor(n, vctrl, band):
    """Lowest frequency the read windows allow for at one band, between the band 0 and band 15 floors."""
    if (n, vctrl) not in FLOORS or band not in BANDS:
        raise BenchError(f"no frequency floor for N = {n}, vctrl {vctrl} V, band {band}")
    fastest, slowest = FLOORS[(n, vctrl)]
    return 1 / (1 / fastest + (1 / slowest - 1 / fastest) * band / (len(BANDS) - 1))


def band_table(run, n, vctrl):
    """clk0 frequency and ring swing of every band at one N and vctrl, trim 32: ({(band, vctrl): Hz}, swings)."""
    segments = [(band, vctrl) for band in BAND_WALK]
    reads = [read_time(band_floor(n, vctrl, band)) for band in BAND_WALK]
    settles = [band_settle(before, after) for before, after in zip(BAND_WALK, BAND_WALK[1:])]
    return staircase(run, f"bands_n{n}_{round(vctrl * 1000)}mv", n, segments, reads, settles, swing=True)


def lock_band(table, n, vmid):
    """Band whose frequency at vmid, interpolated between its edges, is nearest N x 50 MHz."""
    low, high = EDGE_VCTRL
    share = (vmid - low) / (high - low)
    at_vmid = {band: table[(n, band, low)] + share * (table[(n, band, high)] - table[(n, band, low)]) for band in BANDS}
    return min(BANDS, key=lambda band: abs(at_vmid[band] - n * F_REF))


def drift_span_pct(frequencies):
    """Span of the frequencies over the drift temperatures as a share of the 27 C one."""
    missing = [temp for temp in DRIFT_TEMPS if temp not in frequencies]
    if missing:
        raise BenchError(f"no drift frequency at {missing} C")
    values = np.array([frequencies[temp] for temp in DRIFT_TEMPS], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError(f"drift frequencies {values} are not all positive")
    return float(100 * (values.max() - values.min()) / frequencies[27])


def worst_drift_pct(drift):
    """Largest drift span over the settings, drift being {setting: {temperature: Hz}}."""
    if not drift:
        raise BenchError("no drift frequencies")
    return max(drift_span_pct(frequencies) for frequencies in drift.values())


def drift_bands(band):
    """The lock band and up to DRIFT_NEIGHBOURS bands either side of it, inside the bank."""
    if band not in BANDS:
        raise BenchError(f"band {band} is not in the bank")
    return [b for b in range(band - DRIFT_NEIGHBOURS, band + DRIFT_NEIGHBOURS + 1) if b in BANDS]


def drift_walks(bands):
    """The bands as the fewest walks from an operating point, each step switching out no unit above DRIFT_UNIT.

    Of the orders with the fewest walks the one with the shortest settling is taken, the first such order if
    several tie. Returns a list of walks, each a list of bands.
    """
    if not bands or len(set(bands)) != len(bands):
        raise BenchError(f"drift bands {bands} are empty or repeated")
    best = None
    for order in itertools.permutations(bands):
        walks, settle = [[order[0]]], 0.0
        for before, after in zip(order, order[1:]):
            if largest_unit_out(before, after) > DRIFT_UNIT:
                walks.append([after])
            else:
                walks[-1].append(after)
                settle += band_settle(before, after)
        if best is None or (len(walks), settle) < best[0]:
            best = ((len(walks), settle), walks)
    return best[1]


def drift_frequencies(run, n, walk):
    """clk0 frequency at each band of one walk, trim 32 and vctrl = vmid, at each drift temperature in one
    deck: {band: {temperature: Hz}}."""
    name = f"drift_n{n}_b{'_'.join(str(band) for band in walk)}"
    reads = [read_time(DRIFT_FLOOR * n * F_REF)] * len(walk)
    settles = [band_settle(before, after) for before, after in zip(walk, walk[1:])]
    starts, windows, stop = stair_times(reads, settles)
    deck = oscillator_deck(run, f"{name}: bands {walk} over temperature", Setting(n=n, band=walk[0], trim=32),
                           skip=tuple(BAND_BITS))
    deck = stepped_sources(run, deck, [(band, 0.9) for band in walk], starts)
    tied = deck.replace("rctl vctrl_src vctrl 1k", "rctl vmid vctrl 1k")
    if tied == deck:
        raise BenchError("the oscillator deck has no vctrl resistor to tie to vmid")
    control = [".control", "option klu", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "save v(clk0)"]
    for temp in DRIFT_TEMPS:
        control += [f"option temp={temp}", f"tran {SWEEP_STEP:.3e} {stop:.6e} {FIRST_READ:.6e} {SWEEP_STEP:.3e}",
                    f"wrdata {name}_{temperature_tag(temp)}.txt v(clk0)", "destroy all"]
    control += ["quit", ".endc", ".end", ""]
    run.ngspice(name, tied + "\n".join(control))
    found = {band: {} for band in walk}
    for temp in DRIFT_TEMPS:
        waves = measure.read_wrdata(run.folder / f"{name}_{temperature_tag(temp)}.txt", ["v(clk0)"])
        for band, (begin, end) in zip(walk, windows):
            found[band][temp], _ = window_reading(run, waves, begin, end, f"N = {n}, band {band}, {temp} C", False)
    return found


def band8_points(run, n, slowest):
    """clk0 frequency in KVCO_BAND at trim 32 at KVCO_HALF_STEP either side of each of KVCO_VCTRL, and at
    TRIM_VCTRL for each of TRIM_CODES, every point from its own operating point and read for the cycles of
    slowest, the band's frequency at 0.5 V: ({vctrl: Hz}, {code: Hz}, {code: (swing, common mode)})."""
    volts = [round(v + side * KVCO_HALF_STEP, 4) for v in KVCO_VCTRL for side in (-1, 1)]
    trims = [(KVCO_BAND, TRIM_VCTRL, code) for code in TRIM_CODES]
    points = [(KVCO_BAND, v, 32) for v in volts] + trims
    found, swings = operating_points(run, f"band8_n{n}", n, points, read_time(slowest), swing=True)
    return ({v: found[(KVCO_BAND, v, 32)] for v in volts}, {point[2]: found[point] for point in trims},
            {point[2]: swings[point] for point in trims})


def kvco_points(run, n, slowest, temp):
    """clk0 frequency in KVCO_BAND at trim 32 at KVCO_HALF_STEP either side of each of KVCO_VCTRL at temp in C,
    every point from its own operating point: {vctrl: Hz}. The reads hold the cycles of a tenth below slowest,
    because the ring drifts by up to 3 % over temperature."""
    volts = [round(v + side * KVCO_HALF_STEP, 4) for v in KVCO_VCTRL for side in (-1, 1)]
    name = f"kvco_n{n}_{temperature_tag(temp)}"
    found = operating_points(run, name, n, [(KVCO_BAND, v, 32) for v in volts], read_time(0.9 * slowest), temp=temp)
    return {v: found[(KVCO_BAND, v, 32)] for v in volts}


class SupplyView:
    """The corner's run seen with another supply, for the decks and the clock threshold."""

    def __init__(self, run, vdd):
        self.run = run
        self.vdd = vdd

    def __getattr__(self, name):
        return getattr(self.run, name)


def check_supplies(waves, supply, where):
    """Check that the IP's and the bench's supply sat at supply over a transient."""
    for name in ("v(vdd)", "v(vdd_bench)"):
        if name not in waves:
            raise BenchError(f"no {name} at {where}")
        level = float(np.mean(measure._series(name, waves[name][1], 1)))
        if abs(level - supply) > PUSH_SUPPLY_TOLERANCE:
            raise BenchError(f"{name} sat at {level:.4f} V rather than {supply:.3f} V at {where}")


def supply_points(run, n, vctrl, slowest):
    """clk0 frequency in PUSH_BAND at trim 32 and vctrl held at vctrl, at each of PUSH_SUPPLIES on both the IP's
    and the bench's supply, every point from its own operating point and read for the cycles of slowest:
    {supply: Hz}."""
    name = f"push_n{n}"
    setting = Setting(n=n, band=PUSH_BAND, trim=32)
    deck = oscillator_deck(SupplyView(run, PUSH_SUPPLIES[0]), f"{name}: supply pushing at N = {n}", setting)
    old = "vctl vctrl_src 0 dc 0.9"
    if deck.count(old) != 1:
        raise BenchError(f"the oscillator deck has no line {old!r}")
    deck = deck.replace(old, f"vctl vctrl_src 0 dc {vctrl:.5f}")
    logic = re.findall(r"^v_(\w+) s_\1 0 dc ", deck, re.M)
    if not logic:
        raise BenchError("the oscillator deck has no logic level sources")

    # Every transient solves its own operating point after the alters, so each supply starts the ring afresh.
    # The start kick keeps the first supply's levels. At typical the readings agreed with a deck of each
    # supply's own to 0.03 %, and the bias levels to the last digit.
    read = read_time(slowest)
    vectors = ["v(clk0)", "v(vdd)", "v(vdd_bench)"]
    control = [".control", "option klu", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors)]
    for k, supply in enumerate(PUSH_SUPPLIES):
        control += [f"alter vdd dc = {supply:.4f}", f"alter vdd_bench dc = {supply:.4f}",
                    alter_setting(setting, supply, logic).rstrip(),
                    f"tran {SWEEP_STEP:.3e} {FIRST_READ + read:.6e} {FIRST_READ:.6e} {SWEEP_STEP:.3e}",
                    f"wrdata {name}_{k}.txt {' '.join(vectors)}", "destroy all"]
    control += ["quit", ".endc", ".end", ""]
    dc_starts(run.ngspice(name, deck + "\n".join(control)), len(PUSH_SUPPLIES), name)

    found = {}
    for k, supply in enumerate(PUSH_SUPPLIES):
        waves = measure.read_wrdata(run.folder / f"{name}_{k}.txt", vectors)
        where = f"N = {n}, band {PUSH_BAND}, vctrl {vctrl:.3f} V, supply {supply:.2f} V"
        check_supplies(waves, supply, where)
        t, v = waves["v(clk0)"]
        found[supply] = segment_frequency(t, v, supply, FIRST_READ, FIRST_READ + read, where)
    return found


def supply_pushing(frequencies):
    """Supply pushing in Hz/V between the lowest and highest of PUSH_SUPPLIES, frequencies being {supply: Hz}."""
    missing = [supply for supply in PUSH_SUPPLIES if supply not in frequencies]
    if missing:
        raise BenchError(f"no pushing frequency at {missing} V")
    try:
        values = np.array([frequencies[supply] for supply in PUSH_SUPPLIES], dtype=float)
    except (TypeError, ValueError):
        raise BenchError(f"pushing frequencies {frequencies} are not numbers") from None
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError(f"pushing frequencies {values} are not all positive")
    return float((values[-1] - values[0]) / (PUSH_SUPPLIES[-1] - PUSH_SUPPLIES[0]))


def local_kvco(points, volts=KVCO_VCTRL, half=KVCO_HALF_STEP):
    """K_vco in Hz/V at each of volts from the points half a step either side: {vctrl: Hz/V}."""
    slopes = {}
    for v in volts:
        ends = [round(v - half, 4), round(v + half, 4)]
        missing = [end for end in ends if end not in points]
        if missing:
            raise BenchError(f"no K_vco point at {missing} V")
        low, high = measure._series(f"frequencies about {v} V", [points[end] for end in ends], 2)
        if low <= 0 or high <= 0:
            raise BenchError(f"the ring does not oscillate about {v} V")
        slopes[v] = float((high - low) / (2 * half))
    return slopes


def kvco_spread_pct(slopes):
    """Largest deviation of the K_vco values from their mean, as a share of the mean, slopes being {setting: Hz/V}."""
    values = measure._series("K_vco values", list(slopes.values()), 2)
    mean = float(values.mean())
    if mean <= 0:
        raise BenchError(f"the mean K_vco is {mean / 1e6:.1f} MHz/V")
    return float(100 * np.max(np.abs(values - mean)) / mean)


def vco_bench(run):
    run.niceness = 10
    edges = [(n, vctrl) for n in (8, 16) for vctrl in EDGE_VCTRL]

    # Every run that needs no other's result goes out at once; the machine's ngspice slots bound how many run.
    with ThreadPoolExecutor(16) as pool:
        table_runs = {edge: pool.submit(band_table, run, *edge) for edge in edges}
        current_runs = {n: pool.submit(trim_currents, run, n) for n in (8, 16)}
        levels_run = pool.submit(window_levels, run)
        tau_run = pool.submit(trim_time_constant, run)
        extreme_runs = [pool.submit(extreme_readings, run, setting) for setting in EXTREME_SETTINGS]
        tables = {edge: future.result() for edge, future in table_runs.items()}
        table = {(n, band, vctrl): f for (n, _), (found, _) in tables.items() for (band, vctrl), f in found.items()}
        levels = levels_run.result()
        bands = {n: lock_band(table, n, levels["vmid"]) for n in (8, 16)}
        walks = [(n, walk) for n in (8, 16) for walk in drift_walks(drift_bands(bands[n]))]
        drift_runs = [(n, pool.submit(drift_frequencies, run, n, walk)) for n, walk in walks]
        slowest = {n: table[(n, KVCO_BAND, EDGE_VCTRL[0])] or band_floor(n, EDGE_VCTRL[0], KVCO_BAND) for n in (8, 16)}
        point_runs = {n: pool.submit(band8_points, run, n, slowest[n]) for n in (8, 16)}
        push_runs = {n: pool.submit(supply_points, run, n, levels["vmid"], slowest[n]) for n in (8, 16)}
        # K_vco at the drift temperatures other than the corner's own, at the corner's process and supply
        kvco_temps = [temp for temp in DRIFT_TEMPS if temp != run.temp]
        kvco_runs = {(n, temp): pool.submit(kvco_points, run, n, slowest[n], temp) for n in (8, 16) for temp in kvco_temps}

        # A silent segment is reported and reads 0 Hz. A figure that would rest on one is left out, so that
        # its row fails for want of a figure rather than on a made-up number.
        points = {n: future.result() for n, future in point_runs.items()}
        readings = {}
        for (n, _), (found, swings) in tables.items():
            for (band, vctrl), (swing, common) in swings.items():
                readings[f"N = {n}, trim 32, band {band}, vctrl {vctrl:.2f} V"] = (swing, common, found[(band, vctrl)])
        for n, (_, trimmed, swings) in points.items():
            for code, (swing, common) in swings.items():
                readings[f"N = {n}, trim {code}, band {KVCO_BAND}, vctrl {TRIM_VCTRL:.2f} V"] = (swing, common, trimmed[code])
        for where, (swing, _, f) in readings.items():
            print(f"# {where}: {f / 1e6:.2f} MHz, ring swing {swing:.3f} V")
        margin, silent = swing_margin(run, readings, [future.result() for future in extreme_runs], pool)
        drift = {}
        for n, future in drift_runs:
            drift |= {(n, band): found for band, found in future.result().items()}
        slopes = {(n, v, run.temp): k for n in (8, 16) for v, k in local_kvco(points[n][0]).items()}
        for (n, temp), future in kvco_runs.items():
            slopes |= {(n, v, temp): k for v, k in local_kvco(future.result()).items()}
        currents = {n: future.result() for n, future in current_runs.items()}
        pushed = {n: future.result() for n, future in push_runs.items()}
        pushing = {n: supply_pushing(pushed[n]) for n in (8, 16)}
        tau = tau_run.result()
    ends = {n: points[n][1] for n in (8, 16)}

    def running(*values):
        return all(value > 0 for value in values)

    overlaps = []
    for n in (8, 16):
        for band in range(15):
            fast_lo, fast_hi = table[(n, band, 0.5)], table[(n, band, 1.3)]
            slow_lo, slow_hi = table[(n, band + 1, 0.5)], table[(n, band + 1, 1.3)]
            if not running(fast_lo, fast_hi, slow_lo, slow_hi):
                overlaps.append(None)
                continue
            narrower = min(fast_hi - fast_lo, slow_hi - slow_lo)
            if narrower <= 0:
                raise BenchError(f"band {band} or {band + 1} at N = {n} does not rise with vctrl")
            overlaps.append(100 * (slow_hi - fast_lo) / narrower)

    # one trim step in frequency: DAC current steps from operating points, times the ring's gain in Hz/A
    lsb = []
    for n in (8, 16):
        if not running(ends[n][0], ends[n][32], ends[n][63]):
            lsb.append(None)
            continue
        gain = (ends[n][63] - ends[n][0]) / (currents[n][63] - currents[n][0])
        steps = np.abs(np.diff(currents[n])) * abs(gain) / ends[n][32]
        lsb.append(100 * float(steps.max()))

    plot_tuning(run, table, levels)
    print(f"vmid_v = {levels['vmid']:.4f}")
    if running(table[(8, 15, 0.5)]):
        print(f"f_low_mhz = {table[(8, 15, 0.5)] / 1e6:.2f}")
    if running(table[(16, 0, 1.3)]):
        print(f"f_high_mhz = {table[(16, 0, 1.3)] / 1e6:.2f}")
    if None not in overlaps:
        print(f"band_overlap_pct = {min(overlaps):.2f}")
    if None not in lsb:
        print(f"trim_lsb_pct = {max(lsb):.4f}")
    print(f"trim_tau_us = {tau:.3f}")
    for n in (8, 16):
        if running(table[(n, 8, 1.3)], table[(n, 8, 0.5)]):
            kvco = (table[(n, 8, 1.3)] - table[(n, 8, 0.5)]) / 0.8
            print(f"kvco{n}_mhz_per_v = {kvco / 1e6:.1f}")
    for (n, v, temp), k in slopes.items():
        print(f"kvco{n}_{round(v * 1000)}mv_{temperature_tag(temp)}_mhz_per_v = {k / 1e6:.1f}")
    print(f"kvco_spread_pct = {kvco_spread_pct(slopes):.2f}")
    for n in (8, 16):
        print(f"drift_band{n} = {bands[n]}")
        for temp in DRIFT_TEMPS:
            print(f"drift{n}_{temperature_tag(temp)}_mhz = {drift[(n, bands[n])][temp] / 1e6:.2f}")
        for band in drift_bands(bands[n]):
            print(f"drift{n}_band{band}_pct = {drift_span_pct(drift[(n, band)]):.2f}")
        print(f"drift{n}_pct = {worst_drift_pct({key: found for key, found in drift.items() if key[0] == n}):.2f}")
    print(f"drift_pct = {worst_drift_pct(drift):.2f}")
    for n in (8, 16):
        for supply, f in pushed[n].items():
            print(f"push{n}_{round(supply * 1000)}mv_mhz = {f / 1e6:.2f}")
        print(f"push{n}_mhz_per_v = {pushing[n] / 1e6:.1f}")
    print(f"silent_segments = {silent}")
    print(f"swing_margin_pct = {margin:.1f}")


def plot_tuning(run, table, levels):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
    for axis, n in zip(axes, (8, 16)):
        for band in BANDS:
            volts = list(EDGE_VCTRL)
            axis.plot(volts, [table[(n, band, v)] / 1e6 for v in volts], marker=".", lw=1)
        axis.axhline(n * F_REF / 1e6, color="k", lw=0.6, ls="--")
        axis.axvspan(levels["vlo"], levels["vhi"], color="0.9")
        axis.set_title(f"N = {n}, bands 0 to 15, trim 32")
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (MHz)")
    figure.suptitle(f"tyrstrobe tuning curves, schematic, {run.corner} corner")
    figure.tight_layout()
    figure.savefig(run.folder / "tuning.png", dpi=80)
    plt.close(figure)



if __name__ == "__main__":
    sys.exit(main(vco_bench))
