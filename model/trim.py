"""Trim bench (python3 -m model.trim): the trim DAC's largest one-code frequency step at N = 8 and 16."""

import sys

import numpy as np

from . import measure
from .sim import NSEL_BITS, TRIM_BITS, BenchError, Setting, alter_setting, echoed, main, oscillator_deck

RATIOS = (8, 16)
CODES = range(64)
GAIN_CODES = (0, 32, 63)
BAND = 8
# gain runs at each ratio: time step, stop time, first rising edge measured and periods measured
# Every code is measured over the first two periods after the .ic start, about 1 ns past the last edge at N = 8 and
# 0.6 ns at N = 16. The ring's tail takes about ten periods to settle, and the figure reads a few percent above the
# settled step over any early window (doc/failures/trim-gain-window.md).
GAIN_RUNS = {8: (40e-12, 7.6e-9, 0, 2), 16: (25e-12, 4.2e-9, 0, 2)}
GAIN_VECTORS = ["v(p0)", "v(n0)", "i(vmeter_itrim)"]
UNLOADED = ("xq", "cdiv_in ", "cdummy ", ".ic ", "xload_", "cload_")
HOLD_OHMS = 10
MATCH_STEPS = 0.01


def code_frequencies(currents, gain_currents, gain_frequencies):
    """Ring frequency of every code, from its DAC current through the polynomial that meets the gain points."""
    currents = np.asarray(currents, dtype=float)
    gain_currents = np.asarray(gain_currents, dtype=float)
    gain_frequencies = np.asarray(gain_frequencies, dtype=float)
    if currents.shape != (len(CODES),):
        raise BenchError(f"{currents.size} DAC currents, expected one for each of the {len(CODES)} codes")
    if gain_currents.ndim != 1 or gain_currents.shape != gain_frequencies.shape or gain_currents.size < 2:
        raise BenchError("the ring's gain needs matching currents and frequencies at two codes or more")
    for name, values in (("DAC current", currents), ("gain current", gain_currents), ("gain frequency", gain_frequencies)):
        if not np.all(np.isfinite(values)):
            raise BenchError(f"a {name} is not a finite number")
    if np.any(gain_frequencies <= 0):
        raise BenchError("a gain frequency is not positive")
    if np.min(np.diff(np.sort(gain_currents))) <= 1e-3 * np.ptp(currents):
        raise BenchError("two gain points share one DAC current")

    order = np.argsort(gain_currents)
    if np.any(np.diff(gain_frequencies[order]) <= 0):
        raise BenchError("the ring does not speed up with trim current")
    fit = np.polyfit(gain_currents, gain_frequencies, gain_currents.size - 1)
    return np.polyval(fit, currents)


def step_pct(frequencies):
    """Each one-code frequency step, in percent of the frequency of the lower code."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise BenchError("code frequencies must be positive, finite and at least two")
    return 100 * np.diff(frequencies) / frequencies[:-1]


def trim_figures(sweeps):
    """Largest and mean step over the ratios, from {n: (currents, gain_currents, gain_frequencies)}."""
    if not sweeps:
        raise BenchError("no ratio was measured")
    figures = {}
    worst = None
    for n in sorted(sweeps):
        currents, gain_currents, gain_frequencies = sweeps[n]
        steps = step_pct(code_frequencies(currents, gain_currents, gain_frequencies))
        code = int(np.argmax(np.abs(steps)))
        figures[f"trim_lsb{n}_pct"] = abs(float(steps[code]))
        figures[f"trim_mean{n}_pct"] = float(np.mean(steps))
        low, high = np.argmin(gain_currents), np.argmax(gain_currents)
        gain = (gain_frequencies[high] - gain_frequencies[low]) / (gain_currents[high] - gain_currents[low])
        figures[f"trim_gain{n}_mhz_per_ua"] = float(gain) * 1e-12
        if worst is None or figures[f"trim_lsb{n}_pct"] > worst[0]:
            worst = (figures[f"trim_lsb{n}_pct"], n, code)
    figures["trim_lsb_pct"], figures["trim_worst_n"], figures["trim_worst_code"] = worst
    figures["trim_mean_lsb_pct"] = max(figures[f"trim_mean{n}_pct"] for n in sweeps)
    return figures


def sweep_codes():
    """Code at each point of the current sweep: a Gray sequence, so that one trim bit changes a point."""
    return np.array([index ^ (index >> 1) for index in CODES])


def dac_currents(path):
    """DAC current of every code, in code order, from the deck's sweep of its code source."""
    indices, currents = measure.read_wrdata(path, ["i(vmeter_itrim)"])["i(vmeter_itrim)"]
    if not np.array_equal(indices, np.arange(len(CODES))):
        raise BenchError(f"{path} does not hold the sweep points 0 to {len(CODES) - 1} in order")
    ordered = np.empty(len(CODES))
    ordered[sweep_codes()] = currents
    return ordered


def code_inputs(deck, vdd):
    """Trim bits decoded from one sweep source, so that a dc sweep walks the codes in Gray order."""
    def binary(bit):
        return f"(floor((v(code)+0.5)/{2 ** bit}) - 2*floor((v(code)+0.5)/{2 ** (bit + 1)}))"

    for bit in range(6):
        source = f"v_trim{bit} s_trim{bit} 0 dc 0.0000\n"
        if deck.count(source) != 1:
            raise BenchError(f"the deck has no single source for trim{bit} at code 0")
        deck = deck.replace(source, f"b_trim{bit} s_trim{bit} 0 v = {vdd:.4f}*abs({binary(bit)} - {binary(bit + 1)})\n")
    return deck + "vcode code 0 dc 0\n"


def current_deck(deck, vdd):
    """The oscillator deck without the buffers and loads, and with the ring held still.

    The bias and the ring stay first in the deck, so they draw the same mismatch as in the gain deck.
    """
    lines = deck.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(UNLOADED)]
    for prefix in UNLOADED:
        if not any(line.startswith(prefix) for line in lines):
            raise BenchError(f"the oscillator deck has no line starting {prefix!r} to leave out")
    # held where the transient's .ic starts it; left free, its metastable dc point took gmin stepping at every code
    hold = [f"vhold_p hold_p 0 dc {0.75 * vdd:.4f}", f"rhold_p hold_p p0 {HOLD_OHMS}",
            f"vhold_n hold_n 0 dc {0.35 * vdd:.4f}", f"rhold_n hold_n n0 {HOLD_OHMS}"]
    return "".join(kept) + "\n".join(["* ring held still"] + hold) + "\n"


def unmatched_steps(currents, started):
    """Largest gap, in mean code steps, between the sweep's currents and the gain runs' starting currents.

    started maps each gain code to the DAC current at the start of its transient.
    """
    currents = np.asarray(currents, dtype=float)
    if not started:
        raise BenchError("no gain run reported its starting current")
    step = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not np.isfinite(step) or step <= 0:
        raise BenchError("the DAC current does not rise over the codes")
    gaps = [abs(value - currents[code]) / step for code, value in started.items()]
    if not np.all(np.isfinite(gaps)):
        raise BenchError("a starting current is not a finite number")
    return max(gaps)


def current_sweeps(run):
    """vmid and the DAC current of every code at each ratio, the filter in circuit."""
    deck = oscillator_deck(run, "trim DAC currents", Setting(n=RATIOS[0], band=BAND, trim=0))
    deck = current_deck(code_inputs(deck, run.vdd), run.vdd)
    control = [".control", "set numdgt=12", "set wr_singlescale"]
    control += ["op", "let vmid_level = v(vmid)", "echo level vmid $&vmid_level", "alter vctl dc = vmid_level",
                "destroy all"]
    for n in RATIOS:
        control.append(alter_setting(Setting(n=n, band=BAND), run.vdd, NSEL_BITS).rstrip())
        control += [f"dc vcode 0 {len(CODES) - 1} 1", f"wrdata dac_n{n}.txt i(vmeter_itrim)", "destroy all"]
    control += ["quit", ".endc", ".end", ""]
    log = run.ngspice("trim_dac", deck + "\n".join(control))
    vmid = echoed(log, "level", ["vmid"])["vmid"]
    return vmid, {n: dac_currents(run.folder / f"dac_n{n}.txt") for n in RATIOS}


def edge_frequency(t, v, level, first, periods, where):
    """Mean frequency over the given periods, counted in rising crossings of level from the start of the run."""
    edges = measure.crossings(t, v, level, "rise")
    if edges.size < first + periods + 1:
        raise BenchError(f"the ring gave {edges.size} rising edges at {where}, {first + periods + 1} needed")
    return periods / float(edges[first + periods] - edges[first])


def gain_runs(run, vmid):
    """Ring frequency and starting DAC current at each gain code and ratio, the filter bypassed."""
    deck = oscillator_deck(run, "trim ring gain", Setting(n=RATIOS[0], band=BAND, trim=0, trim_load=1))
    source = "vctl vctrl_src 0 dc 0.9\n"
    if deck.count(source) != 1:
        raise BenchError("the oscillator deck has no single vctrl source")
    deck = deck.replace(source, f"vctl vctrl_src 0 dc {vmid:.6f}\n")
    control = [".control", "set numdgt=12", "set wr_singlescale", f"save {' '.join(GAIN_VECTORS)}"]
    for n in RATIOS:
        step, stop = GAIN_RUNS[n][:2]
        for code in GAIN_CODES:
            setting = Setting(n=n, band=BAND, trim=code, trim_load=1)
            control.append(alter_setting(setting, run.vdd, NSEL_BITS + TRIM_BITS).rstrip())
            control += [f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
                        f"wrdata gain_n{n}_code{code}.txt {' '.join(GAIN_VECTORS)}", "destroy all"]
    control += ["quit", ".endc", ".end", ""]
    run.ngspice("trim_gain", deck + "\n".join(control))
    frequencies, starts = {}, {}
    for n in RATIOS:
        first, periods = GAIN_RUNS[n][2:]
        found, starts[n] = [], {}
        for code in GAIN_CODES:
            waves = measure.read_wrdata(run.folder / f"gain_n{n}_code{code}.txt", GAIN_VECTORS)
            t, v = waves["v(p0)"][0], waves["v(p0)"][1] - waves["v(n0)"][1]
            found.append(edge_frequency(t, v, 0.0, first, periods, f"N = {n}, trim {code}"))
            starts[n][code] = waves["i(vmeter_itrim)"][1][0]
        frequencies[n] = np.array(found)
    return frequencies, starts


def trim_bench(run):
    # two decks: the dc sweeps leave the buffers and loads out, which changes no current and no draw
    vmid, currents = current_sweeps(run)
    frequencies, starts = gain_runs(run, vmid)

    gap = max(unmatched_steps(currents[n], starts[n]) for n in RATIOS)
    if gap > MATCH_STEPS:
        raise BenchError(f"the gain runs' DAC currents sit {gap:.2e} steps from the sweep's: the decks drew different mismatch")
    sweeps = {n: (currents[n], currents[n][list(GAIN_CODES)], frequencies[n]) for n in RATIOS}

    figures = trim_figures(sweeps)
    print(f"vmid_v = {vmid:.4f}")
    print(f"trim_current_gap_steps = {gap:.3e}")
    for n in RATIOS:
        print(f"trim_lsb{n}_pct = {figures[f'trim_lsb{n}_pct']:.5f}")
        print(f"trim_mean{n}_pct = {figures[f'trim_mean{n}_pct']:.5f}")
        print(f"trim_gain{n}_mhz_per_ua = {figures[f'trim_gain{n}_mhz_per_ua']:.4f}")
    print(f"trim_worst_n = {figures['trim_worst_n']}")
    print(f"trim_worst_code = {figures['trim_worst_code']}")
    print(f"trim_mean_lsb_pct = {figures['trim_mean_lsb_pct']:.5f}")
    print(f"trim_lsb_pct = {figures['trim_lsb_pct']:.5f}")


if __name__ == "__main__":
    sys.exit(main(trim_bench))
