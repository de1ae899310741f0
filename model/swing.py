"""Ring swing against the qbuf's switching threshold, for the oscillator bench's swing margin."""

import os

import numpy as np

from . import measure
from .sim import BenchError, Setting, clock_loads, logic_sources, oscillator_deck, temperature_tag

# The threshold deck steps a differential drive down from 2 V peak to peak to 50 mV in steps of 10 %, so
# that the coupled inputs settle once and every later step starts from a running buffer. An amplitude is the
# peak to peak of p - n, as the ring's swing is.
AMPLITUDES = tuple(float(a) for a in np.round(2.0 * 0.9 ** np.arange(36), 4))
STEP_CYCLES = 6
JUDGED_CYCLES = 3

# Settings read again at -40 and 125 C: the lowest ring current at both band ends. The highest current
# gives the largest swing (1.9 V at ff, 125 C against 1.35 V at the lowest), so it is left to the staircases.
EXTREME_SETTINGS = ((8, 0, 0, 0.5), (8, 0, 15, 0.5))
EXTREME_TEMPS = (-40, 125)
EXTREME_RUN = 30e-9
EXTREME_MEASURED = 18e-9
# These runs give a swing and the threshold deck's drive frequency, not a band edge, so 40 ps is enough: the
# frequency reads within 0.12 % of a 10 ps run and the swing within about 1 mV of a 20 ps run.
EXTREME_STEP = 40e-12


def drive_pwl(common, amplitudes, frequency, sign):
    """One input of the threshold deck: a trapezoid about common, STEP_CYCLES cycles at each amplitude."""
    period = 1 / frequency
    edge = period / 4
    pairs = [(0.0, common)]
    for k, amplitude in enumerate(amplitudes):
        half = sign * amplitude / 4
        start = k * STEP_CYCLES * period
        for cycle in range(STEP_CYCLES):
            at = start + cycle * period
            pairs += [(at + edge / 2, common + half), (at + period / 2 - edge / 2, common + half),
                      (at + period / 2 + edge / 2, common - half), (at + period - edge / 2, common - half)]
    return "pwl(" + " ".join(f"{at:.6e} {level:.5f}" for at, level in pairs) + ")"


def qbuf_threshold(run, name, temp, common, frequency):
    """Smallest differential swing at which one qbuf with its real load still switches, at one temperature."""
    period = 1 / frequency
    stop = len(AMPLITUDES) * STEP_CYCLES * period
    step = period / 100
    text = run.preamble(f"{name}: qbuf threshold at {temp} C, {frequency / 1e6:.1f} MHz about {common:.3f} V")
    text += f"vdd vdd 0 {run.vdd}\nvdd_bench vdd_bench 0 {run.vdd}\n"
    text += f"vinp inp 0 {drive_pwl(common, AMPLITUDES, frequency, 1)}\n"
    text += f"vinn inn 0 {drive_pwl(common, AMPLITUDES, frequency, -1)}\n"
    text += logic_sources(Setting(), run.vdd, names=["standby", "bypass"])
    text += "xq inp inn 0 bypass standby clk0 vdd 0 qbuf\n"
    text += clock_loads(["clk0"])
    control = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", f"option temp={temp}",
               "save v(clk0)", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata {name}.txt v(clk0)",
               "quit", ".endc", ".end", ""]
    run.ngspice(name, text + "\n".join(control))
    t, v = measure.read_wrdata(run.folder / f"{name}.txt", ["v(clk0)"])["v(clk0)"]
    cycles = []
    for k in range(len(AMPLITUDES)):
        end = (k + 1) * STEP_CYCLES * period
        inside = (t >= end - JUDGED_CYCLES * period) & (t <= end)
        cycles.append(measure.switching_cycles(v[inside], run.vdd))
    return measure.smallest_switching(AMPLITUDES, cycles, JUDGED_CYCLES - 1, JUDGED_CYCLES)


def extreme_readings(run, setting):
    """Ring swing, common mode and clk0 frequency at one extreme setting, at each extreme temperature."""
    n, trim, band, vctrl = setting
    name = f"swing_n{n}_trim{trim}_band{band}"
    deck = oscillator_deck(run, f"{name}: ring swing over temperature", Setting(n=n, band=band, trim=trim))
    old = "vctl vctrl_src 0 dc 0.9"
    if deck.count(old) != 1:
        raise BenchError(f"the oscillator deck has no line {old!r}")
    deck = deck.replace(old, f"vctl vctrl_src 0 dc {vctrl}")
    control = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "save v(clk0) v(p0) v(n0)"]
    for temp in EXTREME_TEMPS:
        control += [f"option temp={temp}", f"tran {EXTREME_STEP:.3e} {EXTREME_RUN:.3e} 0 {EXTREME_STEP:.3e}",
                    f"wrdata {name}_{temp}.txt v(clk0) v(p0) v(n0)", "destroy all"]
    control += ["quit", ".endc", ".end", ""]
    run.ngspice(name, deck + "\n".join(control))
    found = {}
    for temp in EXTREME_TEMPS:
        waves = measure.read_wrdata(run.folder / f"{name}_{temp}.txt", ["v(clk0)", "v(p0)", "v(n0)"])
        t, clk = waves["v(clk0)"]
        inside = t >= EXTREME_RUN - EXTREME_MEASURED
        swing, common = measure.differential_swing(t[inside], waves["v(p0)"][1][inside], waves["v(n0)"][1][inside])
        found[temp] = (swing, common, measure.clock_frequency(t[inside], clk[inside], run.vdd))
    return found


def swing_margin(run, readings, extremes, pool):
    """Worst swing margin over the readings and the extreme settings at -40 and 125 C.

    readings maps a description of each staircase segment and trim run, at the corner's own temperature, to
    (swing, common mode, clk0 Hz). A setting whose clk0 was silent counts as -100 %, since the qbuf did
    not follow the ring there. The threshold at each temperature is taken at the common mode and frequency
    of that temperature's smallest swing with a running clk0. extremes holds extreme_readings for each of
    EXTREME_SETTINGS in order, and the threshold searches go to pool side by side.
    """
    if "SIGNOFF_TEMP" not in os.environ:
        raise BenchError("SIGNOFF_TEMP is not set: run this bench through signoff")
    own = int(round(float(os.environ["SIGNOFF_TEMP"])))
    table = {(own, where): reading for where, reading in readings.items()}
    for (n, trim, band, vctrl), found in zip(EXTREME_SETTINGS, extremes):
        for temp, reading in found.items():
            table[(temp, f"N = {n}, trim {trim}, band {band}, vctrl {vctrl:.2f} V")] = reading

    points = {}
    for temp in sorted({temp for temp, _ in table}):
        running = {key: reading for key, reading in table.items() if key[0] == temp and reading[2] > 0}
        if running:
            points[temp] = min(running.values(), key=lambda reading: reading[0])
    temps = sorted(points)
    found = pool.map(lambda temp: qbuf_threshold(run, f"threshold_{temperature_tag(temp)}", temp,
                                                 points[temp][1], points[temp][2]), temps)
    thresholds = dict(zip(temps, found))

    silent = [key for key, reading in table.items() if reading[2] <= 0]
    for temp, where in silent:
        print(f"# silent clk0 at {temp} C, {where}: 0 MHz, ring swing {table[(temp, where)][0]:.3f} V")
    for temp in temps:
        swing, common, frequency = points[temp]
        floor = " (its smallest step, so the margin is a lower bound)" if thresholds[temp] == min(AMPLITUDES) else ""
        print(f"# {temp} C: smallest ring swing {swing:.3f} V about {common:.3f} V at {frequency / 1e6:.1f} MHz, "
              f"qbuf threshold {thresholds[temp]:.3f} V{floor}")
    if silent:
        return -100.0, len(silent)
    swings = {key: reading[0] for key, reading in table.items()}
    return measure.swing_margin_pct(swings, {key: thresholds[key[0]] for key in swings}), 0
