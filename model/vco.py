"""Oscillator bench (python3 -m model.vco): tuning curves, band overlap, trim step and filter, drift, swing margin."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure
from .blocks import trim_time_constant
from .sim import (BAND_BITS, BANDS, EDGE_VCTRL, F_REF, SEGMENT, SWEEP_STEP, BenchError, Setting, alter_setting, main,
                  operating_points, oscillator_deck, read_time, segment_frequency, trim_currents, tuning_run,
                  window_levels)
from .swing import EXTREME_SETTINGS, extreme_readings, swing_margin

# Segment and time step of each staircase, from the slowest and fastest segment of the run over the three
# corners: 3.5 cycles of the slowest after the settle (3 at N = 8 in bands 8 to 15, as before), and 50 steps
# a cycle of the fastest, within the 20 ps that every run had before.
STAIRS = {"n8_low": (16e-9, 28e-12), "n8_high": (SEGMENT, 40e-12), "n16_low": (10e-9, SWEEP_STEP), "n16_high": (12e-9, SWEEP_STEP)}
DRIFT_TEMPS = (-40, 27, 125)
# read from 16 ns after the ring's start, as the model bench's runs, because three bands a ratio triple the runs
DRIFT_RUN = 30e-9
DRIFT_MEASURED = 14e-9
# Process spread between the corners moves the lock band, so drift is measured in the bands either side of it too.
DRIFT_NEIGHBOURS = 1
# K_vco: the local slope at each vctrl from two points, each from its own operating point, because after a step
# of vctrl the ring's frequency takes about 10 ns to settle (doc/failures/model-curve-settling.md)
KVCO_VCTRL = (0.6, 0.9, 1.2)
KVCO_HALF_STEP = 0.05
KVCO_BAND = 8
# ngspice runs at a time; three corners of this bench beside the loop and model benches already hold about
# 18 GB at about 600 MB a run
VCO_JOBS = int(os.environ.get("VCO_JOBS", "3"))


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


def drift_frequencies(run, n, bands):
    """clk0 frequency at each of the bands, trim 32 and vctrl = vmid, at each drift temperature in one deck:
    {band: {temperature: Hz}}."""
    name = f"drift_n{n}"
    deck = oscillator_deck(run, f"{name}: bands {bands[0]} to {bands[-1]} over temperature", Setting(n=n, band=bands[0], trim=32))
    tied = deck.replace("rctl vctrl_src vctrl 1k", "rctl vmid vctrl 1k")
    if tied == deck:
        raise BenchError("the oscillator deck has no vctrl resistor to tie to vmid")
    control = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "save v(clk0)"]
    for band in bands:
        control.append(alter_setting(Setting(n=n, band=band, trim=32), run.vdd, BAND_BITS).rstrip())
        for temp in DRIFT_TEMPS:
            control += [f"option temp={temp}", f"tran 20p {DRIFT_RUN:.3e} 0 20p", f"wrdata {name}_b{band}_{temp}.txt v(clk0)",
                        "destroy all"]
    control += ["quit", ".endc", ".end", ""]
    run.ngspice(name, tied + "\n".join(control))
    found = {}
    for band in bands:
        found[band] = {}
        for temp in DRIFT_TEMPS:
            t, v = measure.read_wrdata(run.folder / f"{name}_b{band}_{temp}.txt", ["v(clk0)"])["v(clk0)"]
            found[band][temp] = segment_frequency(t, v, run.vdd, DRIFT_RUN - DRIFT_MEASURED, DRIFT_RUN,
                                                  f"N = {n}, band {band}, {temp} C")
    return found


def kvco_points(run, n, slowest):
    """clk0 frequency in KVCO_BAND at trim 32 at KVCO_HALF_STEP either side of each of KVCO_VCTRL: {vctrl: Hz}.

    Every point is read for the cycles of slowest, the band's frequency at 0.5 V.
    """
    volts = [round(v + side * KVCO_HALF_STEP, 4) for v in KVCO_VCTRL for side in (-1, 1)]
    found = operating_points(run, f"kvco_n{n}", n, [(KVCO_BAND, v, 32) for v in volts], read_time(slowest))
    return {v: found[(KVCO_BAND, v, 32)] for v in volts}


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
    edges = [(band, vctrl) for band in BANDS for vctrl in EDGE_VCTRL]
    jobs = [("n8_low", 8, edges[:16], (0, 32, 63)), ("n8_high", 8, edges[16:], ()),
            ("n16_low", 16, edges[:16], (0, 32, 63)), ("n16_high", 16, edges[16:], ())]

    # Runs that need no other's result go out first, the staircases ahead of the short ones. The bench keeps
    # VCO_JOBS ngspice at a time, so its share of the cores stays fixed whatever else the sign-off run holds.
    with ThreadPoolExecutor(VCO_JOBS) as pool:
        stair_runs = [pool.submit(tuning_run, run, *job, STAIRS[job[0]][0], (8, 0.9), STAIRS[job[0]][1], True)
                      for job in jobs]
        current_runs = {n: pool.submit(trim_currents, run, n) for n in (8, 16)}
        levels_run = pool.submit(window_levels, run)
        tau_run = pool.submit(trim_time_constant, run)
        extreme_runs = [pool.submit(extreme_readings, run, setting) for setting in EXTREME_SETTINGS]
        stairs = [future.result() for future in stair_runs]
        low, high, low16, high16 = stairs
        top = (low16[0] | high16[0], low16[1])
        table = {(8, band, vctrl): f for (band, vctrl), f in (low[0] | high[0]).items()}
        table |= {(16, band, vctrl): f for (band, vctrl), f in top[0].items()}
        levels = levels_run.result()
        bands = {n: lock_band(table, n, levels["vmid"]) for n in (8, 16)}
        drifts = {n: pool.submit(drift_frequencies, run, n, drift_bands(bands[n])) for n in (8, 16)}
        kvco_runs = {n: pool.submit(kvco_points, run, n, table[(n, KVCO_BAND, EDGE_VCTRL[0])]) for n in (8, 16)}

        # A silent segment is reported and reads 0 Hz. A figure that would rest on one is left out, so that
        # its row fails for want of a figure rather than on a made-up number.
        readings = {}
        for (name, n, _, trims), (found, trimmed, swings) in zip(jobs, stairs):
            for key, (swing, common) in swings.items():
                if key[0] == "trim":
                    where, f = f"N = {n}, trim {key[1]}, band 8, vctrl 0.90 V", trimmed[key[1]]
                else:
                    where, f = f"N = {n}, trim 32, band {key[0]}, vctrl {key[1]:.2f} V", found[key]
                readings[where] = (swing, common, f)
                print(f"# {where}: {f / 1e6:.2f} MHz, ring swing {swing:.3f} V")
        margin, silent = swing_margin(run, readings, [future.result() for future in extreme_runs], pool)
        drift = {(n, band): found for n in (8, 16) for band, found in drifts[n].result().items()}
        slopes = {(n, v): k for n in (8, 16) for v, k in local_kvco(kvco_runs[n].result()).items()}
        currents = {n: future.result() for n, future in current_runs.items()}
        tau = tau_run.result()
    ends = {8: low[1], 16: top[1]}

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
    for (n, v), k in slopes.items():
        print(f"kvco{n}_{round(v * 1000)}mv_mhz_per_v = {k / 1e6:.1f}")
    print(f"kvco_spread_pct = {kvco_spread_pct(slopes):.2f}")
    for n in (8, 16):
        print(f"drift_band{n} = {bands[n]}")
        for temp in DRIFT_TEMPS:
            print(f"drift{n}_{'m' if temp < 0 else ''}{abs(temp)}c_mhz = {drift[(n, bands[n])][temp] / 1e6:.2f}")
        for band in drift_bands(bands[n]):
            print(f"drift{n}_band{band}_pct = {drift_span_pct(drift[(n, band)]):.2f}")
        print(f"drift{n}_pct = {worst_drift_pct({key: found for key, found in drift.items() if key[0] == n}):.2f}")
    print(f"drift_pct = {worst_drift_pct(drift):.2f}")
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
