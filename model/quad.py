"""Quadrature bench (python3 -m model.quad): the four clock phases at 800 MHz, spacing error and duty cycle."""

import math
import re
import sys

import numpy as np

from . import measure
from .sim import BAND_BITS, F_TARGET, N_LOOP, BenchError, Setting, echoed, main, oscillator_deck

PHASES = ["clk0", "clk90", "clk180", "clk270"]
# The worst spacing of a sample sits in its first few cycles after settling, so five of them read within 0.11 ps
# of ten over the 30 typical samples.
MIN_CYCLES = 5

# Band ends: a transient each at vmid, measured one period from the first clk0 edge after SEARCH_FROM.
# The band pick only needs a few percent, so these take 40 ps steps.
SEARCH_STEP = 40e-12
SEARCH_FROM = 2.5e-9
BAND_END_RUNS = (("fast", 0, 6e-9), ("slow", 15, 10e-9))

# The ring starts from a small kick in its own mode around mid swing, so that every band plate starts near
# its running level. The oscillator decks' kick (p0 at 0.75 vdd, n0 at 0.35 vdd, the rest at rails)
# leaves the off plates up to 0.7 V from it, and the frequency then falls by 2 % over 15 ns.
KICK_MID = 0.28
KICK = 0.06

# Search and measurement share one transient, paused at each check to move vctrl, so the band plates
# settle once. A check measures the first clk0 period after its start, so it waits two periods at the
# lowest frequency.
FIRST_CHECK = 7e-9
FIRST_LOW = 600e6
SETTLE_ALTER = 2e-9
NEAR_LOW = 700e6
CORRECTIONS = 5
SEARCH_TOLERANCE = 0.002
SLOPE_GUESS = 150e6
# a secant over a smaller step reads mostly the settling after the step
SECANT_STEP = 0.05
# The measured cycles start after the last vctrl step and after the start-up.
SETTLE_MEASURE = 2.5e-9
MEASURE_FROM = 7.5e-9
# 100 steps a cycle keeps the edge times within 0.1 ps of a 5 ps run. Larger steps beat against the period:
# sample 7 read 12.31 ps at 12.5 and 6.25 ps steps, but 12.62 and 12.54 ps at 13.9 and 15.6 ps.
STEP = 12.5e-12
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


def kick(vdd):
    """Initial conditions of the eight ring nodes: stage k's differential at cos(k x 45 degrees) of the kick."""
    levels = []
    for stage in range(4):
        half_swing = KICK * vdd * math.cos(math.radians(45 * stage)) / 2
        levels += [f"v(p{stage})={KICK_MID * vdd + half_swing:.4f}", f"v(n{stage})={KICK_MID * vdd - half_swing:.4f}"]
    return ".ic " + " ".join(levels)


def band_end_run(name, stop, half):
    """One band-end transient and its clk0 frequency, kept as the control variable f_NAME."""
    return ["save v(clk0)",
            f"tran {SEARCH_STEP:.3e} {stop:.3e} 0 {SEARCH_STEP:.3e}",
            f"meas tran {name}_a when v(clk0)={half:.4f} rise=1 td={SEARCH_FROM:.3e}",
            f"meas tran {name}_b when v(clk0)={half:.4f} rise=2 td={SEARCH_FROM:.3e}",
            f"let {name}_f = 1/({name}_b - {name}_a)",
            f"echo search f_{name} $&{name}_f",
            f'set f_{name} = "$&{name}_f"',
            "destroy all"]


def run_length():
    """Stop time of the search-and-measure transient if every correction is taken."""
    check = FIRST_CHECK
    for _ in range(CORRECTIONS):
        check += SETTLE_ALTER + 2 / NEAR_LOW + 2 * STEP
    return max(check + SETTLE_MEASURE, MEASURE_FROM) + RUN_CYCLES / F_TARGET + 4 * STEP


def quad_deck(run):
    """The oscillator at N = 16 with a search for 800 MHz and the measured cycles, all in one ngspice run.

    One run keeps one set of mismatch draws for the search and the measurement. The band nearest
    800 MHz at vmid comes from the two end bands, taking the period as linear in the band code (the
    bank is binary). One transient then starts at vmid in that band and is paused at each check, where
    vctrl takes a Newton step until clk0 is within the search tolerance or the corrections run out. The
    slope is SLOPE_GUESS until a step of more than SECANT_STEP gives a secant. The measured cycles follow
    in the same transient.
    """
    vdd = run.vdd
    half = vdd / 2
    deck = oscillator_deck(run, "quad: four phases at 800 MHz", Setting(n=N_LOOP, band=0, trim=32), wire_on_net=True)
    shared_kick = re.findall(r"^\.ic .*$", deck, re.M)
    if len(shared_kick) != 1:
        raise BenchError(f"the oscillator deck has {len(shared_kick)} .ic lines, one expected")
    deck = deck.replace(shared_kick[0], kick(vdd))
    # KLU: about 10 % less time a step than the default solver here, the same edges to six digits
    control = [".control", "option klu", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
               "op", "let vmid = v(vmid)", "echo search vmid $&vmid", 'set vmid = "$&vmid"', "destroy all",
               "alter vctl dc = $vmid"]

    # band ends at vmid
    for name, band, stop in BAND_END_RUNS:
        control += [f"alter v_{bit} dc = {level:.4f}" for bit, level in band_levels(band, vdd).items()]
        control += band_end_run(name, stop, half)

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

    # checks and secant steps on vctrl in one transient
    probes = " ".join(f"v({name})" for name in PHASES)
    control += ["let vnow = $vmid", "let vprev = 0", "let fprev = 0", f"let slope = {SLOPE_GUESS:.6e}",
                "let count = 0", "let tlast = 0", f"let tfrom = {FIRST_CHECK - 2 / FIRST_LOW:.6e}",
                f"save {probes}", f"stop when time > {FIRST_CHECK:.6e}",
                f"tran {STEP:.3e} {run_length():.6e} 0 {STEP:.3e}",
                f"repeat {CORRECTIONS + 1}",
                f"meas tran check_a when v(clk0)={half:.4f} rise=1 td=$&tfrom",
                f"meas tran check_b when v(clk0)={half:.4f} rise=2 td=$&tfrom",
                "let fnow = 1/(check_b - check_a)",
                "echo search f$&count $&fnow", "echo search v$&count $&vnow",
                f"if abs(fnow/{F_TARGET:.6e} - 1) <= {SEARCH_TOLERANCE}", "break", "end",
                f"if count = {CORRECTIONS}", "break", "end",
                "if count > 0", f"if abs(vnow - vprev) > {SECANT_STEP}", "let secant = (fnow - fprev)/(vnow - vprev)",
                f"if secant > {SLOPE_GUESS / 5:.6e}", "let slope = secant", "end", "end", "end",
                "let vprev = vnow", "let fprev = fnow",
                f"let vnow = vnow + ({F_TARGET:.6e} - fnow)/slope",
                "alter vctl dc = $&vnow",
                "let tlast = time[length(time) - 1]",
                f"let tfrom = tlast + {SETTLE_ALTER:.6e}",
                f"let tcheck = tfrom + {2 / NEAR_LOW:.6e}",
                "let count = count + 1",
                "delete all", "stop when time > $&tcheck", "resume",
                "end"]

    # measured cycles
    control += ["echo search vctrl $&vnow", "echo search corrections $&count",
                f"let twindow = tlast + {SETTLE_MEASURE:.6e}",
                f"if twindow < {MEASURE_FROM:.6e}", f"let twindow = {MEASURE_FROM:.6e}", "end",
                "echo search window $&twindow",
                f"let tend = twindow + {RUN_CYCLES / F_TARGET:.6e}",
                "delete all", "stop when time > $&tend", "resume",
                f"wrdata quad.txt {probes}", "quit", ".endc", ".end", ""]
    return deck + "\n".join(control)


def quad_bench(run):
    # not niced: the sign-off run starts the loop bench only once the samples before it are through
    log = run.ngspice("quad", quad_deck(run))
    search = echoed(log, "search", ["vmid", "f_fast", "f_slow", "band", "f0", "v0", "vctrl", "corrections", "window"])
    checks = [(search[f"v{k}"], search[f"f{k}"]) for k in range(CORRECTIONS + 1) if f"f{k}" in search]

    if not search["f_fast"] > search["f_slow"]:
        raise BenchError(f"band 0 runs at {search['f_fast'] / 1e6:.1f} MHz, not faster than band 15 "
                         f"({search['f_slow'] / 1e6:.1f} MHz)")
    # a step large against the settling drift must move clk0 the same way as vctrl
    for (v_before, f_before), (v_after, f_after) in zip(checks[:-1], checks[1:]):
        if abs(v_after - v_before) > SECANT_STEP and not (f_after - f_before) * (v_after - v_before) > 0:
            raise BenchError(f"band {search['band']:.0f} does not rise with vctrl ({f_before / 1e6:.1f} MHz at "
                             f"{v_before:.3f} V, {f_after / 1e6:.1f} MHz at {v_after:.3f} V)")
    if not 0.5 <= search["vctrl"] <= 1.3:
        raise BenchError(f"800 MHz needs vctrl = {search['vctrl']:.3f} V in band {search['band']:.0f}, "
                         f"outside 0.5 to 1.3 V")

    data = measure.read_wrdata(run.folder / "quad.txt", [f"v({name})" for name in PHASES])
    figures = phase_figures(data, run.vdd, search["window"])
    if abs(figures["f_mhz"] * 1e6 / F_TARGET - 1) > FREQUENCY_TOLERANCE:
        raise BenchError(f"the measured cycles ran at {figures['f_mhz']:.2f} MHz, more than "
                         f"{100 * FREQUENCY_TOLERANCE:.1f} % from {F_TARGET / 1e6:.0f} MHz")

    print(f"quad_error_ps = {figures['quad_error_ps']:.3f}")
    print(f"duty_min_pct = {figures['duty_min_pct']:.3f}")
    print(f"duty_max_pct = {figures['duty_max_pct']:.3f}")
    print(f"f_mhz = {figures['f_mhz']:.3f}")
    print(f"band = {search['band']:.0f}")
    print(f"vctrl_v = {search['vctrl']:.4f}")
    print(f"corrections = {search['corrections']:.0f}")
    print(f"cycles = {figures['cycles']}")


if __name__ == "__main__":
    sys.exit(main(quad_bench))
