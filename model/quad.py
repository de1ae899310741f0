"""Quadrature bench (python3 -m model.quad): the four clock phases at 800 MHz, spacing error and duty cycle."""

import resource
import sys

import numpy as np

from . import measure
from .sim import BAND_BITS, F_TARGET, N_LOOP, BenchError, Setting, echoed, main, oscillator_deck

PHASES = ["clk0", "clk90", "clk180", "clk270"]
MIN_CYCLES = 20

# Search: a transient for each point, measured from the first clk0 edge after the ring has started.
# The band ends need one period, the control voltages two.
SEARCH_STEP = 20e-12
SEARCH_FROM = 2.5e-9
BAND_END_RUNS = (("fast", 0, 6e-9), ("slow", 15, 10e-9))
PAIR_RUN = 7e-9
PAIR_OFFSET = 0.2
# Measured run: 100 steps a cycle keeps the edge times within 0.1 ps of a 5 ps run.
STEP = 12.5e-12
SETTLE = 5e-9
RUN_CYCLES = MIN_CYCLES + 2
FREQUENCY_TOLERANCE = 0.005


def quadrature_deviations(rises):
    """Deviation of each rising-edge spacing from a quarter of its cycle, one row per clk0 cycle.

    rises holds the rising edges of clk0, clk90, clk180 and clk270 in that order. A cycle runs from one
    clk0 edge to the next, and every other phase must rise exactly once inside it. The columns are the
    spacings clk0 to clk90, clk90 to clk180, clk180 to clk270 and clk270 to the next clk0, less T/4.
    """
    if len(rises) != 4:
        raise ValueError(f"{len(rises)} phases given, four needed")
    edges = [measure._increasing(f"{name} edges", values) for name, values in zip(PHASES, rises)]
    starts = edges[0]
    if starts.size < 2:
        raise ValueError(f"clk0 rises {starts.size} times, at least twice needed for one cycle")
    rows = []
    for begin, end in zip(starts[:-1], starts[1:]):
        times = [begin]
        for name, phase in zip(PHASES[1:], edges[1:]):
            inside = phase[(phase >= begin) & (phase < end)]
            if inside.size != 1:
                raise ValueError(f"{name} rises {inside.size} times in the clk0 cycle from {begin:.6e} s")
            times.append(inside[0])
        times.append(end)
        rows.append(np.diff(times) - (end - begin) / 4)
    return np.array(rows)


def duty_cycles(rises, falls):
    """High time of each cycle of one clock as a share of that cycle, from rise to next rise."""
    rises = measure._increasing("rising edges", rises)
    falls = measure._increasing("falling edges", falls)
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges, at least two needed for one cycle")
    duties = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"the clock falls {inside.size} times in its cycle from {begin:.6e} s")
        duties.append((inside[0] - begin) / (end - begin))
    return np.array(duties)


def phase_figures(data, vdd, begin):
    """quad_error_ps, duty_min_pct, duty_max_pct, f_mhz and the cycle count from the clock waveforms after begin."""
    rises, falls = [], []
    for name in PHASES:
        t, v = data[f"v({name})"]
        rises.append(measure.crossings(t, v, vdd / 2, "rise"))
        falls.append(measure.crossings(t, v, vdd / 2, "fall"))

    # whole clk0 cycles after settling, and every phase's own cycles inside the same span
    starts = rises[0][rises[0] >= begin]
    if starts.size < MIN_CYCLES + 1:
        raise BenchError(f"clk0 gave {max(starts.size - 1, 0)} whole cycles after {begin * 1e9:.1f} ns, {MIN_CYCLES} needed")
    first, last = starts[0], starts[-1]
    deviations = quadrature_deviations([starts] + [edges[(edges >= first) & (edges < last)] for edges in rises[1:]])
    duties = []
    for rise, fall in zip(rises, falls):
        own = rise[(rise >= first) & (rise <= last)]
        duties.append(duty_cycles(own, fall[(fall > own[0]) & (fall < own[-1])]))
    duties = np.concatenate(duties)
    period = (last - first) / (starts.size - 1)
    return {"quad_error_ps": 1e12 * float(np.max(np.abs(deviations))), "duty_min_pct": 100 * float(duties.min()),
            "duty_max_pct": 100 * float(duties.max()), "f_mhz": 1e-6 / period, "cycles": starts.size - 1}


def band_levels(band, vdd):
    return {bit: vdd * ((band >> (3 - k)) & 1) for k, bit in enumerate(BAND_BITS)}


def search_run(name, stop, periods, half):
    """One search transient and its clk0 frequency, kept as the control variable f_NAME."""
    return [f"tran {SEARCH_STEP:.3e} {stop:.3e} 0 {SEARCH_STEP:.3e}",
            f"meas tran {name}_a when v(clk0)={half:.4f} rise=1 td={SEARCH_FROM:.3e}",
            f"meas tran {name}_b when v(clk0)={half:.4f} rise={periods + 1} td={SEARCH_FROM:.3e}",
            f"let {name}_f = {periods}/({name}_b - {name}_a)",
            f"echo search f_{name} $&{name}_f",
            f'set f_{name} = "$&{name}_f"',
            "destroy all"]


def quad_deck(run):
    """The oscillator at N = 16 with a search for 800 MHz and the measured run, all in one ngspice run.

    One run keeps one set of mismatch draws for the search and the measurement. The band nearest
    800 MHz at vmid comes from the two end bands, taking the period as linear in the band code (the
    bank is binary); two control voltages in that band and one secant step then set vctrl.
    """
    vdd = run.vdd
    half = vdd / 2
    deck = oscillator_deck(run, "quad: four phases at 800 MHz", Setting(n=N_LOOP, band=0, trim=32))
    control = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
               "op", "let vmid = v(vmid)", "echo search vmid $&vmid", 'set vmid = "$&vmid"', "destroy all",
               "alter vctl dc = $vmid"]

    # band ends at vmid
    for name, band, stop in BAND_END_RUNS:
        control += [f"alter v_{bit} dc = {level:.4f}" for bit, level in band_levels(band, vdd).items()]
        control += search_run(name, stop, 1, half)

    # nearest band, from a period that is linear in the band code
    control += [f"let pick = floor(15*(1/{F_TARGET:.6e} - 1/$f_fast)/(1/$f_slow - 1/$f_fast) + 0.5)",
                "if pick < 0", "let pick = 0", "end", "if pick > 15", "let pick = 15", "end",
                "echo search band $&pick"]
    remainder = "pick"
    for weight, bit in zip((8, 4, 2, 1), BAND_BITS):
        control += [f"let {bit}_code = floor(({remainder})/{weight})", f"let level = {vdd:.4f}*{bit}_code",
                    f"alter v_{bit} dc = $&level"]
        remainder += f" - {weight}*{bit}_code"
    control.append("destroy all")

    # two control voltages, then one secant step
    control += [f"let low = $vmid - {PAIR_OFFSET}", 'set low = "$&low"', f"let high = $vmid + {PAIR_OFFSET}",
                'set high = "$&high"', "destroy all"]
    control += ["alter vctl dc = $low"] + search_run("low", PAIR_RUN, 2, half)
    control += ["alter vctl dc = $high"] + search_run("high", PAIR_RUN, 2, half)
    control += [f"let guess = $low + ({F_TARGET:.6e} - $f_low)*($high - $low)/($f_high - $f_low)",
                'set guess = "$&guess"', "destroy all", "alter vctl dc = $guess"]
    control += search_run("guess", PAIR_RUN, 2, half)
    control += [f"let vlock = $guess + ({F_TARGET:.6e} - $f_guess)*($high - $low)/($f_high - $f_low)",
                "echo search vctrl $&vlock", 'set vlock = "$&vlock"', "destroy all", "alter vctl dc = $vlock"]

    # measured run
    stop = SETTLE + RUN_CYCLES / F_TARGET
    probes = " ".join(f"v({name})" for name in PHASES)
    control += [f"save {probes}", f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}", f"wrdata quad.txt {probes}",
                "quit", ".endc", ".end", ""]
    return deck + "\n".join(control)


def quad_bench(run):
    # niced, so that the loop bench keeps its cores in the sign-off run
    run.niceness = 10
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = run.ngspice("quad", quad_deck(run))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    search = echoed(log, "search", ["vmid", "f_fast", "f_slow", "band", "f_low", "f_high", "f_guess", "vctrl"])

    if not search["f_fast"] > search["f_slow"]:
        raise BenchError(f"band 0 runs at {search['f_fast'] / 1e6:.1f} MHz, not faster than band 15 "
                         f"({search['f_slow'] / 1e6:.1f} MHz)")
    if not search["f_high"] > search["f_low"]:
        raise BenchError(f"band {search['band']:.0f} does not rise with vctrl ({search['f_low'] / 1e6:.1f} MHz "
                         f"at vmid - {PAIR_OFFSET} V, {search['f_high'] / 1e6:.1f} MHz at vmid + {PAIR_OFFSET} V)")
    if not 0.5 <= search["vctrl"] <= 1.3:
        raise BenchError(f"800 MHz needs vctrl = {search['vctrl']:.3f} V in band {search['band']:.0f}, "
                         f"outside 0.5 to 1.3 V")

    data = measure.read_wrdata(run.folder / "quad.txt", [f"v({name})" for name in PHASES])
    figures = phase_figures(data, run.vdd, SETTLE)
    if abs(figures["f_mhz"] * 1e6 / F_TARGET - 1) > FREQUENCY_TOLERANCE:
        raise BenchError(f"the measured run ran at {figures['f_mhz']:.2f} MHz, more than "
                         f"{100 * FREQUENCY_TOLERANCE:.1f} % from {F_TARGET / 1e6:.0f} MHz")

    print(f"quad_error_ps = {figures['quad_error_ps']:.3f}")
    print(f"duty_min_pct = {figures['duty_min_pct']:.3f}")
    print(f"duty_max_pct = {figures['duty_max_pct']:.3f}")
    print(f"f_mhz = {figures['f_mhz']:.3f}")
    print(f"band = {search['band']:.0f}")
    print(f"vctrl_v = {search['vctrl']:.4f}")
    print(f"cycles = {figures['cycles']}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    sys.exit(main(quad_bench))
