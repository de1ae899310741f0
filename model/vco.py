"""Oscillator bench (python3 -m model.vco): tuning curves, band overlap, trim step and filter, drift, swing margin."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure
from .blocks import trim_time_constant
from .swing import swing_margin
from .sim import (BANDS, EDGE_VCTRL, F_REF, SEGMENT, SWEEP_STEP, BenchError, Setting, main, oscillator_deck,
                  segment_frequency, trim_currents, tuning_runs, window_levels)

# Segment and time step of each staircase, from the slowest and fastest segment of the run over the three
# corners: 3.5 cycles of the slowest after the settle (3 at N = 8 in bands 8 to 15, as before), and 50 steps
# a cycle of the fastest, within the 20 ps that every run had before.
STAIRS = {"n8_low": (16e-9, 28e-12), "n8_high": (SEGMENT, 40e-12), "n16_low": (10e-9, SWEEP_STEP), "n16_high": (12e-9, SWEEP_STEP)}
DRIFT_TEMPS = (-40, 27, 125)
DRIFT_RUN = 40e-9
DRIFT_MEASURED = 20e-9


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
    """Largest drift span over the N settings, drift being {N: {temperature: Hz}}."""
    return max(drift_span_pct(frequencies) for frequencies in drift.values())


def drift_frequencies(run, n, band):
    """clk0 frequency at fixed band, trim 32 and vctrl = vmid, at each drift temperature in one deck."""
    name = f"drift_n{n}"
    deck = oscillator_deck(run, f"{name}: band {band} over temperature", Setting(n=n, band=band, trim=32))
    tied = deck.replace("rctl vctrl_src vctrl 1k", "rctl vmid vctrl 1k")
    if tied == deck:
        raise BenchError("the oscillator deck has no vctrl resistor to tie to vmid")
    control = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "save v(clk0)"]
    for temp in DRIFT_TEMPS:
        control += [f"option temp={temp}", f"tran 20p {DRIFT_RUN:.3e} 0 20p", f"wrdata {name}_{temp}.txt v(clk0)", "destroy all"]
    control += ["quit", ".endc", ".end", ""]
    run.ngspice(name, tied + "\n".join(control))
    found = {}
    for temp in DRIFT_TEMPS:
        t, v = measure.read_wrdata(run.folder / f"{name}_{temp}.txt", ["v(clk0)"])["v(clk0)"]
        found[temp] = segment_frequency(t, v, run.vdd, DRIFT_RUN - DRIFT_MEASURED, DRIFT_RUN, f"N = {n}, band {band}, {temp} C")
    return found


def vco_bench(run):
    # The loop bench is the longest chain of the sign-off run, and the samples ahead of it in the run's order
    # hold back its start, so the oscillator bench yields the cores to both.
    run.niceness = 15
    edges = [(band, vctrl) for band in BANDS for vctrl in EDGE_VCTRL]
    jobs = [("n8_low", 8, edges[:16], (0, 32, 63)), ("n8_high", 8, edges[16:], ()),
            ("n16_low", 16, edges[:16], (0, 32, 63)), ("n16_high", 16, edges[16:], ())]
    # two at a time: an ngspice with the kit's models holds about 600 MB, and the sign-off run keeps a dozen
    # benches going beside the loop bench
    stairs = tuning_runs(run, [job + (STAIRS[job[0]][0], (8, 0.9), STAIRS[job[0]][1], True) for job in jobs], 2)
    low, high, low16, high16 = stairs
    top = (low16[0] | high16[0], low16[1])
    table = {(8, band, vctrl): f for (band, vctrl), f in (low[0] | high[0]).items()}
    table |= {(16, band, vctrl): f for (band, vctrl), f in top[0].items()}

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
        currents = trim_currents(run, n)
        gain = (ends[n][63] - ends[n][0]) / (currents[63] - currents[0])
        steps = np.abs(np.diff(currents)) * abs(gain) / ends[n][32]
        lsb.append(100 * float(steps.max()))
    levels = window_levels(run)
    tau = trim_time_constant(run)
    bands = {n: lock_band(table, n, levels["vmid"]) for n in (8, 16)}
    with ThreadPoolExecutor(2) as pool:
        drift = dict(zip((8, 16), pool.map(lambda n: drift_frequencies(run, n, bands[n]), (8, 16))))
    margin, silent = swing_margin(run, readings)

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
    for n in (8, 16):
        print(f"drift_band{n} = {bands[n]}")
        for temp in DRIFT_TEMPS:
            print(f"drift{n}_{'m' if temp < 0 else ''}{abs(temp)}c_mhz = {drift[n][temp] / 1e6:.2f}")
        print(f"drift{n}_pct = {drift_span_pct(drift[n]):.2f}")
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
