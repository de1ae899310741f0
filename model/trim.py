"""Trim bench (python3 -m model.trim): the trim DAC's largest one-code frequency step at N = 8 and 16."""

import sys

import numpy as np

from . import measure
from .sim import (NSEL_BITS, SWEEP_STEP, BenchError, Setting, alter_setting, echoed, main, oscillator_deck,
                  segment_frequency)

RATIOS = (8, 16)
CODES = range(64)
GAIN_CODES = (0, 32, 63)
BAND = 8
RUN_FOR = 16e-9
MEASURE_FROM = 6e-9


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


def dac_currents(path):
    """DAC current of every code from the deck's sweep of its code source."""
    codes, currents = measure.read_wrdata(path, ["i(vmeter_itrim)"])["i(vmeter_itrim)"]
    if not np.array_equal(codes, np.arange(len(CODES))):
        raise BenchError(f"{path} does not hold the codes 0 to {len(CODES) - 1} in order")
    return currents


def code_inputs(deck, vdd):
    """Trim bits decoded from one code source, so that a dc sweep walks the codes."""
    for bit in range(6):
        source = f"v_trim{bit} s_trim{bit} 0 dc 0.0000\n"
        if deck.count(source) != 1:
            raise BenchError(f"the deck has no single source for trim{bit} at code 0")
        level = f"floor((v(code)+0.5)/{2 ** bit}) - 2*floor((v(code)+0.5)/{2 ** (bit + 1)})"
        deck = deck.replace(source, f"b_trim{bit} s_trim{bit} 0 v = {vdd:.4f}*({level})\n")
    return deck + "vcode code 0 dc 0\n"


def trim_bench(run):
    # one deck, so the DAC currents and the ring's gain come from one draw of mismatch
    deck = oscillator_deck(run, "trim DAC steps and ring gain", Setting(n=RATIOS[0], band=BAND, trim=0))
    deck = code_inputs(deck, run.vdd)
    control = [".control", "set numdgt=12", "set wr_singlescale"]

    # vctrl at vmid
    control += ["op", "let vmid_level = v(vmid)", "echo level vmid $&vmid_level", "alter vctl dc = vmid_level",
                "destroy all"]

    # DAC current of every code, filter in circuit
    # a dc sweep starts each code from the last one's solution; separate operating points took 3 to 4 s each
    for n in RATIOS:
        control.append(alter_setting(Setting(n=n, band=BAND), run.vdd, NSEL_BITS).rstrip())
        control += [f"dc vcode 0 {len(CODES) - 1} 1", f"wrdata dac_n{n}.txt i(vmeter_itrim)", "destroy all"]

    # ring frequency at the gain codes, filter bypassed
    for n in RATIOS:
        for code in GAIN_CODES:
            setting = Setting(n=n, band=BAND, trim=code, trim_load=1)
            control.append(alter_setting(setting, run.vdd, NSEL_BITS + ["trim_load"]).rstrip())
            control.append(f"alter vcode dc = {code}")
            control.append(f"tran {SWEEP_STEP:.3e} {RUN_FOR:.6e} {MEASURE_FROM:.6e} {SWEEP_STEP:.3e}")
            control += [f"wrdata gain_n{n}_code{code}.txt v(clk0)", "destroy all"]
    control += ["quit", ".endc", ".end", ""]
    log = run.ngspice("trim", deck + "\n".join(control))

    vmid = echoed(log, "level", ["vmid"])["vmid"]
    sweeps = {}
    for n in RATIOS:
        currents = dac_currents(run.folder / f"dac_n{n}.txt")
        frequencies = []
        for code in GAIN_CODES:
            t, v = measure.read_wrdata(run.folder / f"gain_n{n}_code{code}.txt", ["v(clk0)"])["v(clk0)"]
            frequencies.append(segment_frequency(t, v, run.vdd, MEASURE_FROM, RUN_FOR, f"N = {n}, trim {code}"))
        sweeps[n] = (currents, currents[list(GAIN_CODES)], np.array(frequencies))

    figures = trim_figures(sweeps)
    print(f"vmid_v = {vmid:.4f}")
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
