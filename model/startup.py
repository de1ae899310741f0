"""Start-up bench (python3 -m model.startup): the oscillator and dividers from rest, by supply ramp and by standby."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure
from .sim import LOGIC_INPUTS, NGSPICE_FAILURE, RING_AND_BUFFERS, BenchError, Setting, clock_loads, main, ngspice_slot

MODES = ("ramp", "standby")
RATIOS = (8, 16)
END_BANDS = (0, 15)
RUNS = [(mode, n, band) for mode in MODES for n in RATIOS for band in END_BANDS]

# A 1 us linear ramp from 0 V, a usual rise time for an SoC core supply. Standby falls 10 ns after
# an operating point taken with standby high.
RAMP = 1e-6
RELEASE = 10e-9
# Each run lasts at least 1080 ns after its reference point, so a start at the 1000 ns limit still has
# 80 ns of steady cycles and four fb periods after it. The margin covers the buffer delay of standby.
AFTER = 1080e-9
MARGIN = 5e-9
# The truncation error sets the step while the ring runs. The 500 ps bound lets the quiet supply ramp and the
# wait for the bias go in long steps, and a 1 ns bound moved the first cycles by 6 ns.
STEP = 500e-12
TOLERANCE = 0.01
FULL_SWING = 0.9
MIN_SWING = 0.5
TAIL_CYCLES = 16
FB_TAIL = 4
FB_PERIODS = 2
# A run that has given no fb edge for this many final fb periods has stopped.
STOPPED = 2
# A run is judged every CHECK of simulated time after its reference point and stops once its start is
# followed by HOLD fb periods.
CHECK = 25e-9
HOLD = 8
PROBES = ("v(vdd)", "v(standby)", "v(p0)", "v(n0)", "v(fb)")

# Bias runs: the ring's fb judgement stops eight fb periods after the start and cannot see a current that still
# creeps by a few per cent over microseconds, so the bias alone runs on for BIAS_AFTER and its tail current is
# judged against the mean of its last BIAS_FINAL.
BIAS_RUNS = [(mode, n) for mode in MODES for n in RATIOS]
BIAS_AFTER = 3e-6
BIAS_FINAL = 100e-9
BIAS_TOLERANCE = 0.01
BIAS_STEP = 1e-9
BIAS_PROBES = ("v(vdd)", "v(standby)", "i(vsense_tail)")

SUPPLIES_AND_BIAS = """
* supplies: the bench's own cells rise with the IP's supply
vdd vdd 0 {supply}
vdd_bench vdd_bench 0 {supply}

* vctrl is the loop filter's node, which ctrl holds at vmid through reset; the bench holds it there through
* 1 kohm, about the preset switch, at half the supply as the ladder's vmid
vctl vctrl_src 0 {vmid}
rctl vctrl_src vctrl 1k

xbias n_sel2 n_sel1 n_sel0 trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby 0 preset1 preset0
+ vctrl vctrl ipump iring itrim vhi vmid vlo vdd 0 bias
"""

STARTUP = """
* KLU: with the default sparse solver, factoring took a seventh of the run
.option klu
""" + SUPPLIES_AND_BIAS + """
* ring, phase buffers, divider tap and dummy as in the top
{ring_and_buffers}
* feedback dividers
xdiv2 ring_clk half halfb vdd 0 div2
xdivn half n_sel2 n_sel1 n_sel0 fb vdd 0 divn

* wire loads as in the top; fb also drives the detector's input inverter (estimated) and the logic's clock inverter
cwire_ring_clk ring_clk 0 8f
cwire_half half 0 6f
cwire_dummy dummy_clk 0 4f
cwire_fb fb 0 12f
cdetector_fb fb 0 4f
xfbout fb 0 0 vdd vdd fb_clkb sky130_fd_sc_hd__inv_2
"""


def logic_ties(setting, standby_source=None):
    """Static logic levels from kit tie cells on the bench supply, so that they follow it.

    A standby that moves gets a kit buffer. A tie cell is two resistors, against six transistors for a buffer,
    which are evaluated at every time point.
    """
    levels = setting.bits()
    lines = ["* logic levels"]
    for name in LOGIC_INPUTS:
        if name in ("bypass", "pump_en"):
            continue
        if name == "standby" and standby_source:
            lines.append(f"v_standby s_standby 0 {standby_source}")
            lines.append("xbuf_standby s_standby 0 0 vdd_bench vdd_bench standby sky130_fd_sc_hd__buf_2")
        elif levels[name]:
            lines.append(f"xtie_{name} 0 0 vdd_bench vdd_bench {name} {name}_low sky130_fd_sc_hd__conb_1")
        else:
            lines.append(f"xtie_{name} 0 0 vdd_bench vdd_bench {name}_high {name} sky130_fd_sc_hd__conb_1")
    return "\n".join(lines) + "\n"


def mode_sources(run, mode):
    """Supply, vmid and standby sources of a run from rest, and its nominal reference point."""
    vdd = run.vdd
    if mode == "ramp":
        return f"pwl(0 0 {RAMP:.3e} {vdd})", f"pwl(0 0 {RAMP:.3e} {vdd / 2})", None, 0.9 * RAMP
    if mode == "standby":
        return f"dc {vdd}", f"dc {vdd / 2}", f"pwl(0 {vdd} {RELEASE:.3e} {vdd} {RELEASE + 50e-12:.4e} 0)", RELEASE
    raise BenchError(f"unknown start-up mode {mode}")


def startup_deck(run, mode, n, band):
    """One run from rest: no .ic, the transient starts from an operating point with the supply at 0 V or standby high.

    Returns the deck, the run's full length and the nominal reference point. The deck only sets ngspice up,
    because the session gives the transient piece by piece.
    """
    setting = Setting(n=n, band=band, trim=32, trim_load=1)
    supply, vmid, standby, nominal = mode_sources(run, mode)
    deck = run.preamble(f"start-up by {mode}, N = {n}, band {band}")
    deck += STARTUP.format(supply=supply, vmid=vmid, ring_and_buffers=RING_AND_BUFFERS)
    deck += logic_ties(setting, standby)
    deck += clock_loads(["clk0", "clk90", "clk180", "clk270"])
    deck += "\n".join([".control", "set num_threads=1", "set noaskquit", "set numdgt=12", "set wr_singlescale",
                       "set wr_vecnames", f"save {' '.join(PROBES)}", ".endc", ".end", ""])
    return deck, nominal + AFTER + MARGIN, nominal


BIAS = """
* gear: the bias has no oscillator, and trap rings on the currents of diode loads
.option method=gear klu
""" + SUPPLIES_AND_BIAS + """
xpump_load ipump ipump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the ring's current pins as in the ring: its diodes and the gates of its tail and V2I mirrors, whose copies
* drain into one sensed node held near the ring supply's level
xdring iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
xdtrim itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xtail_ring tail iring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=136 mult=136
xtail_trim tail itrim vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=34 mult=34
vsense_tail tail tail_load 0
rtail tail_load 0 300
cwire_standby standby 0 20f
"""


def bias_deck(run, mode, n):
    """The bias alone from rest, as in the ring runs; returns the run's name and its deck."""
    setting = Setting(n=n, trim=32, trim_load=1)
    supply, vmid, standby, nominal = mode_sources(run, mode)
    name = f"bias_{mode}_n{n}"
    stop = nominal + BIAS_AFTER
    # the bias runs take gear (BIAS) in place of the preamble's trap
    trap = ".option method=trap\n"
    deck = run.preamble(f"bias from rest by {mode}, N = {n}")
    if deck.count(trap) != 1:
        raise BenchError("the preamble has no single trap option for the bias runs to replace")
    deck = deck.replace(trap, "") + BIAS.format(supply=supply, vmid=vmid)
    deck += logic_ties(setting, standby)
    deck += "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                       f"tran {BIAS_STEP:.1e} {stop:.4e} 0 {BIAS_STEP:.1e}", f"wrdata {name}.txt {' '.join(BIAS_PROBES)}",
                       ".endc", ".end", ""])
    return name, deck


def settle_time(t, i, reference, tolerance=BIAS_TOLERANCE, final=BIAS_FINAL):
    """Time from the reference to the last sample more than tolerance off the mean of the final stretch.

    The current must be positive at the end and the waveform must reach past the reference by more than the
    final stretch. A waveform that is within tolerance from the reference on reads 0.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or i.shape != t.shape or t.size < 2:
        raise ValueError("t and i must be one-dimensional and of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise ValueError("t or i holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    if not t[-1] - final > reference:
        raise ValueError(f"the waveform ends {(t[-1] - reference) * 1e9:.1f} ns after its reference, within its final stretch")
    level = float(np.mean(i[t >= t[-1] - final]))
    if not level > 0:
        raise ValueError(f"the current ends at {level:.3e} A: the bias never started")
    off = (t >= reference) & (np.abs(i / level - 1) > tolerance)
    if not np.any(off):
        return 0.0
    return float(t[np.flatnonzero(off)[-1]] - reference)


def reference_point(run, name, mode, data):
    """The supply's rise through 90 % of vdd (ramp) or standby's fall through vdd / 2 (standby) in a run's data."""
    t = data["v(vdd)"][0]
    if mode == "ramp":
        marks = measure.crossings(t, data["v(vdd)"][1], 0.9 * run.vdd, "rise")
        what = "the supply never reached 90 %"
    else:
        marks = measure.crossings(t, data["v(standby)"][1], run.vdd / 2, "fall")
        what = "standby never fell"
    if not len(marks):
        raise BenchError(f"{name}: {what}")
    return float(marks[0])


def bias_run(run, mode, n):
    """One bias run; returns its name, settle time and tail current at the end."""
    name, deck = bias_deck(run, mode, n)
    run.ngspice(name, deck)
    data = measure.read_wrdata(run.folder / f"{name}.txt", BIAS_PROBES)
    t = data["v(vdd)"][0]
    i = data["i(vsense_tail)"][1]
    return name, settle_time(t, i, reference_point(run, name, mode, data)), float(i[-1])


def ring_cycles(t, p, n):
    """Rising crossings of p - n through 0 V and the peak-to-peak of p - n from each crossing to the next."""
    t = np.asarray(t, dtype=float)
    diff = np.asarray(p, dtype=float) - np.asarray(n, dtype=float)
    edges = measure.crossings(t, diff, 0.0, "rise")
    swings = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = diff[np.searchsorted(t, begin):np.searchsorted(t, end) + 1]
        swings.append(float(np.ptp(inside)))
    return edges, np.array(swings)


def swing_start(edges, swings, full=FULL_SWING, tail=TAIL_CYCLES, min_swing=MIN_SWING):
    """The ring's steady differential swing and its final period, or None where it has not started.

    The final period and swing are the medians of the last `tail` cycles, and the final swing must reach
    min_swing. The start is the crossing from which every cycle swings at least `full` of the final swing.
    """
    edges = np.asarray(edges, dtype=float)
    swings = np.asarray(swings, dtype=float)
    if edges.ndim != 1 or swings.ndim != 1 or swings.size != max(edges.size - 1, 0):
        raise ValueError(f"{edges.size} edges need {max(edges.size - 1, 0)} swings, not {swings.size}")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(swings))):
        raise ValueError("edges or swings hold NaN or infinite values")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not strictly increasing")
    if swings.size < tail:
        return None
    period = float(np.median(np.diff(edges)[-tail:]))
    swing = float(np.median(swings[-tail:]))
    if swing < min_swing:
        return None
    steady = swings >= full * swing
    if not steady[-1]:
        return None
    unsteady = np.flatnonzero(~steady)
    first = unsteady[-1] + 1 if unsteady.size else 0
    return float(edges[first]), period


def counting_start(fb_edges, ratio, ring_edges, tolerance=TOLERANCE, tail=FB_TAIL, periods=FB_PERIODS):
    """The fb edge from which every fb period is within tolerance of the final one, and the final fb period.

    The final fb period is the median of the last `tail`, over which the ring must give ratio rising
    crossings a period (one more or fewer in all, where an fb edge falls on a crossing). Returns
    (None, None) unless `periods` steady fb periods follow the start.
    """
    fb = np.asarray(fb_edges, dtype=float)
    ring = np.asarray(ring_edges, dtype=float)
    if fb.ndim != 1 or not np.all(np.isfinite(fb)) or ring.ndim != 1 or not np.all(np.isfinite(ring)):
        raise ValueError("fb and ring edges must be finite numbers")
    if np.any(np.diff(fb) <= 0) or np.any(np.diff(ring) <= 0):
        raise ValueError("fb or ring edges are not strictly increasing")
    if not ratio > 0:
        raise ValueError(f"the ratio must be positive, not {ratio}")
    fb_periods = np.diff(fb)
    if fb_periods.size < max(tail, periods):
        return None, None
    counted = np.count_nonzero((ring >= fb[-1 - tail]) & (ring < fb[-1]))
    if abs(counted - tail * ratio) > 1:
        return None, None
    final = float(np.median(fb_periods[-tail:]))
    steady = np.abs(fb_periods / final - 1) <= tolerance
    unsteady = np.flatnonzero(~steady)
    first = unsteady[-1] + 1 if unsteady.size else 0
    if steady.size - first < periods:
        return None, None
    return float(fb[first]), final


def start_time(t, p, n, fb_edges, ratio, reference):
    """Time from the reference point to a steady differential oscillation with fb counting at 1/ratio of it.

    The ring must swing fully in every cycle from its start, and fb's period must be steady from its own.
    A ring or fb that has stopped by the end of the waveform has no start. Returns (seconds, ring period),
    or (None, None) where there is no start yet. A start before the reference counts as 0.
    """
    end = float(np.asarray(t, dtype=float)[-1])
    edges, swings = ring_cycles(t, p, n)
    ring = swing_start(edges, swings)
    if ring is None:
        return None, None
    ring_start, period = ring
    fb_start, fb_period = counting_start(fb_edges, ratio, edges)
    if fb_start is None:
        return None, period
    if end - edges[-1] > STOPPED * period or end - fb_edges[-1] > STOPPED * fb_period:
        return None, period
    return max(0.0, max(ring_start, fb_start) - reference), period


class Session:
    """One ngspice in pipe mode, so that a transient can stop, be judged and resume. Its transcript is the run's log."""

    def __init__(self, run, name, deck):
        self.log = run.folder / f"{name}.log"
        self.name = name
        self.transcript = []
        self.marks = 0
        (run.folder / f"{name}.sp").write_text(deck)
        self.slot = ngspice_slot()
        self.slot.__enter__()
        self.process = subprocess.Popen(["nice", "-n", str(run.niceness), "ngspice", "-p", f"{name}.sp"], cwd=run.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def send(self, *commands):
        """Run commands and return what they printed. An error line or an ended ngspice fails the bench."""
        self.marks += 1
        mark = f"@@ {self.name} {self.marks}"
        lines = []
        ended = True
        try:
            self.process.stdin.write("\n".join(commands + (f"echo {mark}",)) + "\n")
            self.process.stdin.flush()
            for line in self.process.stdout:
                if line.strip() == mark:
                    ended = False
                    break
                lines.append(line)
        except BrokenPipeError:
            pass
        self.transcript.extend(lines)
        self.log.write_text("".join(self.transcript))
        bad = [line.strip() for line in lines if NGSPICE_FAILURE.search(line)]
        if ended:
            bad.append("ngspice ended before its commands did")
        if bad:
            self.close()
            raise BenchError(f"ngspice failed on {self.name}.sp: {bad[0]} (see {self.log})")
        return "".join(lines)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        rest = self.process.stdout.read()
        code = self.process.wait()
        self.slot.__exit__(None, None, None)
        self.transcript.append(rest)
        self.log.write_text("".join(self.transcript))
        return code

    def __enter__(self):
        return self

    def __exit__(self, *error):
        code = self.close()
        if code != 0 and error[0] is None:
            raise BenchError(f"ngspice exited with code {code} on {self.name}.sp (see {self.log})")


def held(fb_edges, start, periods=HOLD):
    """True once `periods` whole fb periods follow the start."""
    fb = np.asarray(fb_edges, dtype=float)
    if fb.ndim != 1 or not np.all(np.isfinite(fb)):
        raise ValueError("fb edges must be finite numbers")
    if not np.isfinite(start):
        raise ValueError(f"the start must be a finite time, not {start}")
    return int(np.count_nonzero(fb >= start)) > periods


def judge(run, name, mode, n):
    """Reference point, start (None where the ring has not started) and ring period of the waveform written so far."""
    data = measure.read_wrdata(run.folder / f"{name}.txt", PROBES)
    t = data["v(vdd)"][0]
    reference = reference_point(run, name, mode, data)
    fb_edges = measure.crossings(t, data["v(fb)"][1], run.vdd / 2, "rise")
    start, period = start_time(t, data["v(p0)"][1], data["v(n0)"][1], fb_edges, n, reference)
    settled = start is not None and held(fb_edges, reference + start)
    return float(t[-1]), reference, start, period, settled


def startup_run(run, mode, n, band):
    """One run, judged every CHECK of simulated time after the reference and stopped once its start has held."""
    name = f"{mode}_n{n}_b{band}"
    deck, stop, nominal = startup_deck(run, mode, n, band)
    probes = " ".join(PROBES)
    until = nominal + CHECK
    with Session(run, name, deck) as spice:
        first = True
        while True:
            last = until >= stop
            commands = ["delete all"] + ([] if last else [f"stop when time > {until:.4e}"])
            commands += [f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}" if first else "resume", f"wrdata {name}.txt {probes}"]
            spice.send(*commands)
            first = False
            end, reference, start, period, settled = judge(run, name, mode, n)
            if settled or last:
                break
            until += CHECK
        log = spice.send("rusage all")
    analysis = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log, re.M)
    points = re.findall(r"^Accepted timepoints = (\d+)", log, re.M)
    if len(analysis) != 1 or len(points) != 1:
        raise BenchError(f"{name} printed {len(analysis)} analysis times and {len(points)} point counts, one each expected")

    if not settled:
        if end - reference < AFTER - 1e-12:
            raise BenchError(f"{name} ends {(end - reference) * 1e9:.1f} ns after its reference point")
        if start is None:
            print(f"{name}: no steady oscillation with fb counting by the end of the run", file=sys.stderr)
            start = end - reference
    return name, start, period, end - reference, float(analysis[0]), int(points[0])


def startup_bench(run):
    # The transistor loop is the longest run of the sign-off; this bench yields the cores to it.
    run.niceness = 10
    # every run waits for one of the machine's ngspice slots
    with ThreadPoolExecutor(len(RUNS) + len(BIAS_RUNS)) as pool:
        bias = [pool.submit(bias_run, run, *job) for job in BIAS_RUNS]
        results = list(pool.map(lambda job: startup_run(run, *job), RUNS))
        bias = [job.result() for job in bias]

    print(f"start_ns = {max(start for _, start, *_ in results) * 1e9:.1f}")
    for name, start, period, length, analysis, points in results:
        print(f"start_ns_{name} = {start * 1e9:.1f}")
        if period:
            print(f"ring_mhz_{name} = {1e-6 / period:.2f}")
        print(f"length_ns_{name} = {length * 1e9:.1f}")
        print(f"analysis_s_{name} = {analysis:.1f}")
        print(f"points_{name} = {points}")

    print(f"bias_settle_ns = {max(settle for _, settle, _ in bias) * 1e9:.1f}")
    for name, settle, tail in bias:
        print(f"settle_ns_{name} = {settle * 1e9:.1f}")
        print(f"tail_ua_{name} = {tail * 1e6:.2f}")


if __name__ == "__main__":
    sys.exit(main(startup_bench))
