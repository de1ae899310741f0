"""Model bench (python3 -m model.fit): blocks measured at the corner, the fitted behavioural loop and its figures."""

import heapq
import itertools
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import optimize

from . import blocks, measure
from .blocks import pump_currents, trim_time_constant
from .sim import (BANDS, F_REF, T_REF, BenchError, Setting, echoed,
                  logic_sources, main, operating_points, read_time, staircase, window_levels)
from .transfer import Loop

RATIOS = (8, 10, 12, 14, 16)
JOBS = int(os.environ.get("MODEL_JOBS", "3"))
# threads, one a task; JOBS of them simulate at a time
TASKS = 40

# Bands measured at vmid: a walk from band 0 up in which every step only switches units in, because a unit
# switched out takes 30 to 45 ns to settle its bottom plate, and band 8 from its own operating point, which
# leaves the fit of bit terms a spare band.
BAND_WALK = (0, 1, 3, 7, 15)
BAND_ALONE = 8
BAND_MISFIT = 1.0
SLOWEST_BAND = 0.7
# Tuning curve of the lock band, each point from its own operating point. After a 0.2 V step of vctrl the
# ring's frequency settles over about 10 ns, through the bench's 1 kohm or 50 ohm alike.
CURVE_OFFSETS = (0.0, -0.2, 0.2)
NEAREST_BAND = 0.9
VCTRL_RANGE = (0.5, 1.3)
TRIM_TOP = 63
# The band's reach, in the curve run: its lowest frequency at vctrl 0.5 V and trim 0, its highest at 1.3 V and the
# top code. The corners between cannot be ends, because the frequency rises with the trim code at any vctrl.
REACH_POINTS = ((VCTRL_RANGE[0], 0), (VCTRL_RANGE[1], TRIM_TOP))
REACH_SLOWEST = 0.6

# detector and pump gain at both ends of N
GAIN_RATIOS = (8, 16)
# The gain needs 5 ps steps only while the pulses run: from GAIN_LEAD before each cycle's first rising edge
# to GAIN_TAIL after its last. Between them the step is held to GAIN_IDLE_STEP.
GAIN_LEAD = 0.5e-9
GAIN_TAIL = 2e-9
GAIN_IDLE_STEP = 50e-12

# runs of the fitted deck
STEP_RUN = 2e-6
SETTLE_TOLERANCE = 20e-12
COLD_RUN = 30e-6
SETTLED_TAIL = 5e-6
FIRST_REF = 10e-9
# reset ends on a falling reference edge, and DIVIDE is written after ctrl's two-flop reset synchroniser
RESET_RELEASE = 80e-9
WRITE_AFTER = 4
# The lock point moves to the window edge after lock, from 16 to 20 us: an offset there from the start moved the
# band that ctrl's search keeps at the fast corner (doc/failures/model-tracking-band.md).
OFFSET_RAMP = (16e-6, 20e-6)
TRACK_START = 26e-6
TRACK_CODES = 5
# The trim trails the drift (the margin into the window, 32 decisions a code, the trim filter). On the ring
# with nfet keepers it followed only 4 codes of 6.5; on the present ring it followed all 8 of 8, so the ring
# drifts one code more than the trim must follow.
TRACK_LAG = 1
CODE_INTERVAL = 22e-6
TRACK_MARGIN = 3e-3
MAX_STEP = 25e-12
# the oscillator lands a time point on every edge, so the long runs take larger steps in between
CTRL_STEP = 500e-12


@dataclass
class Ratio:
    """What the blocks give at one N."""
    n: int
    bands: dict = field(default_factory=dict)   # band -> Hz at vmid
    band: int = 0
    curve: dict = field(default_factory=dict)   # vctrl -> Hz in the lock band
    f0: float = 0.0
    kvco: float = 0.0
    kvco2: float = 0.0
    band_misfit_pct: float = 0.0
    lock_band_misfit_pct: float = 0.0
    vlock: float = 0.0
    kvco_local: float = 0.0
    trim_lsb: float = 0.0
    reach: tuple = ()   # lowest and highest Hz of the band over VCTRL_RANGE and trim 0 to TRIM_TOP
    iup: float = 0.0
    idn: float = 0.0
    kpd: float = 0.0
    kpd_large: float = 0.0
    treset: float = 0.0

    @property
    def target(self):
        return self.n * F_REF

    @property
    def icp(self):
        return 0.5 * (self.iup + self.idn)

    def frequency(self, vctrl, vmid):
        x = np.asarray(vctrl) - vmid
        return self.f0 + self.kvco * x + self.kvco2 * x * x


@dataclass
class Corner:
    """What the blocks give at the corner, for every N."""
    vmid: float
    vhi: float
    vlo: float
    r: float = 0.0
    c1: float = 0.0
    c2: float = 0.0
    trim_tau: float = 0.0
    ratios: dict = field(default_factory=dict)   # N -> fit in the band nearest N x 50 MHz, for the ctrl decks
    kept: dict = field(default_factory=dict)     # N -> fit in the band that the cold start keeps

    def loop(self, n):
        ratio = self.kept[n]
        return Loop(n=n, icp=ratio.icp, kpd=ratio.kpd, r=self.r, c1=self.c1, c2=self.c2, kvco=ratio.kvco_local)


# tuning curve fit

def fit_curve(volts, freqs, vmid):
    """Quadratic f(vctrl) about vmid: (f0, kvco, kvco2, largest misfit in % of f)."""
    volts = measure._series("vctrl", volts, 3)
    freqs = measure._series("frequencies", freqs, 3)
    if volts.size != freqs.size:
        raise ValueError(f"{volts.size} control voltages for {freqs.size} frequencies")
    if np.any(freqs <= 0):
        raise ValueError("a frequency is not positive")
    kvco2, kvco, f0 = np.polyfit(volts - vmid, freqs, 2)
    misfit = np.max(np.abs(np.polyval([kvco2, kvco, f0], volts - vmid) - freqs) / freqs) * 100
    return float(f0), float(kvco), float(kvco2), float(misfit)


def lock_voltage(f0, kvco, kvco2, vmid, target, span=VCTRL_RANGE):
    """The control voltage in span at which the curve reaches target, and the local gain there."""
    roots = np.roots([kvco2, kvco, f0 - target]) if kvco2 else np.array([(target - f0) / kvco])
    found = [vmid + float(x.real) for x in np.atleast_1d(roots) if abs(x.imag) < 1e-9 and span[0] <= vmid + x.real <= span[1]]
    if not found:
        raise BenchError(f"the lock band does not reach {target / 1e6:.1f} MHz between {span[0]} and {span[1]} V")
    vlock = min(found, key=lambda v: abs(v - vmid))
    gain = kvco + 2 * kvco2 * (vlock - vmid)
    if gain <= 0:
        raise BenchError(f"the tuning curve falls at its lock point ({gain / 1e6:.1f} MHz/V)")
    return vlock, gain


def band_walk(run, n, vmid):
    """The bands of BAND_WALK at vmid and mid trim, in one run."""
    read = read_time(SLOWEST_BAND * n * F_REF)
    found = staircase(run, f"bands{n}", n, [(band, vmid) for band in BAND_WALK], [read] * len(BAND_WALK))
    return {band: f for (band, _), f in found.items()}


def band_alone(run, n, vmid):
    """Band BAND_ALONE at vmid and mid trim, from its own operating point."""
    point = (BAND_ALONE, vmid, 32)
    return operating_points(run, f"band{BAND_ALONE}_{n}", n, [point], read_time(SLOWEST_BAND * n * F_REF))[point]


def band_table_from_bits(freqs):
    """Every band's frequency from a few, with the period linear in the band bits.

    The bank switches one capacitor a bit, so the period is a base plus one term for each bit that is set.
    Returns ({band: Hz}, largest misfit of the measured bands in %).
    """
    bands = sorted(freqs)
    periods = measure._series("band frequencies", [freqs[band] for band in bands], 6)
    if np.any(periods <= 0):
        raise ValueError("a band frequency is not positive")
    periods = 1 / periods
    bits = np.array([[1.0] + [float((band >> k) & 1) for k in range(4)] for band in bands])
    if np.linalg.matrix_rank(bits) < 5:
        raise ValueError("the measured bands do not set every band bit on its own")
    solution, _, _, _ = np.linalg.lstsq(bits, periods, rcond=None)
    misfit = float(np.max(np.abs(bits @ solution / periods - 1))) * 100
    table = {band: 1 / float(np.dot([1.0] + [(band >> k) & 1 for k in range(4)], solution)) for band in BANDS}
    return table, misfit


def tuning_curve(run, n, band, vmid, name=None):
    """The band's frequency over vctrl at mid trim, at the top trim code at vmid, and at REACH_POINTS.

    Returns ({vctrl: Hz}, Hz at the top code, {(vctrl, trim): Hz}).
    """
    volts = [round(vmid + offset, 4) for offset in CURVE_OFFSETS]
    points = [(band, v, 32) for v in volts] + [(band, volts[0], TRIM_TOP)]
    points += [(band, vctrl, trim) for vctrl, trim in REACH_POINTS]
    reads = [read_time(NEAREST_BAND * n * F_REF)] * 4 + [read_time(REACH_SLOWEST * n * F_REF)] * len(REACH_POINTS)
    found = operating_points(run, name or f"curve{n}", n, points, reads)
    return ({v: found[(band, v, 32)] for v in volts}, found[points[3]],
            {(vctrl, trim): found[(band, vctrl, trim)] for vctrl, trim in REACH_POINTS})


def band_reach(points, inside):
    """Lowest and highest frequency of a band, at the two REACH_POINTS.

    inside are the band's frequencies measured between them, which must lie within the reach.
    """
    missing = [point for point in REACH_POINTS if point not in points]
    if missing:
        raise ValueError(f"no reach frequency at (vctrl, trim) {missing}")
    low, high = measure._series("reach frequencies", [points[point] for point in REACH_POINTS], 2)
    inside = measure._series("frequencies inside the reach", inside, 1)
    if low <= 0 or not low < inside.min() <= inside.max() < high:
        raise ValueError(f"the band does not rise with vctrl and trim from {low / 1e6:.2f} to {high / 1e6:.2f} MHz "
                         f"through {inside.min() / 1e6:.2f} to {inside.max() / 1e6:.2f} MHz")
    return float(low), float(high)


def hold_margin_pct(target, reach):
    """The smaller margin each way between target and the band's reach (low, high), in % of target.

    Negative when the reach does not hold the target.
    """
    target = measure._number("target", target)
    reach = measure._series("reach", reach, 2)
    if reach.size != 2 or target <= 0 or not 0 < reach[0] <= reach[1]:
        raise ValueError(f"reach {reach} is not a rising pair of positive frequencies about {target}")
    low, high = reach
    return float(min(high - target, target - low) / target * 100)


def worst_hold_pct(holds):
    """The smallest hold margin over N, holds being {N: %}."""
    if not holds:
        raise ValueError("no hold margin to take the worst of")
    return min(measure._number(f"hold margin at N = {n}", value) for n, value in holds.items())


def band_check(table, band, measured):
    """How far the band table misses a band measured on its own, in percent."""
    measured = measure._number("measured frequency", measured)
    if band not in table or measured <= 0:
        raise ValueError(f"band {band} is not in the table or its frequency is not positive")
    return abs(table[band] / measured - 1) * 100


LPF_AC = """
vbias vbias 0 0.9
rbias vbias vctrl 1e12
iac 0 vctrl dc 0 ac 1
xlpf vctrl vc1 0 lpf
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10g
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata lpf.txt zr zi
quit
.endc
.end
"""


def filter_values(run):
    """R, C1 and C2 of the lpf cell from its impedance at the pump's node."""
    run.ngspice("lpf", run.preamble("loop filter impedance") + LPF_AC)
    freqs, impedance = read_impedance(run.folder / "lpf.txt")
    return fit_filter(freqs, impedance)


def read_impedance(path):
    lines = path.read_text().split("\n") if path.is_file() else []
    if not lines or lines[0].split() != ["frequency", "zr", "zi"]:
        raise BenchError(f"{path} has no impedance table")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path} holds a non-numeric line") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 10:
        raise BenchError(f"{path} is not a table of frequency, real and imaginary impedance")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def filter_impedance(freqs, r, c1, c2):
    s = 2j * np.pi * np.asarray(freqs)
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


def fit_filter(freqs, impedance, guess=(25e3, 45e-12, 0.4e-12)):
    """R, C1 and C2 that fit the impedance, and the largest misfit in percent."""
    freqs = measure._series("frequencies", freqs, 10)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != freqs.shape or not np.all(np.isfinite(impedance)):
        raise ValueError("the impedance must be finite and match the frequencies")

    def misfit(logs):
        model = filter_impedance(freqs, *np.exp(logs))
        error = (model - impedance) / np.abs(impedance)
        return np.concatenate([error.real, error.imag])

    found = optimize.least_squares(misfit, np.log(guess), x_scale=1.0, xtol=1e-12, ftol=1e-12)
    r, c1, c2 = np.exp(found.x)
    worst = float(np.max(np.abs(filter_impedance(freqs, r, c1, c2) - impedance) / np.abs(impedance))) * 100
    return float(r), float(c1), float(c2), worst


def step_windows(ref_times, fb_times, lead=GAIN_LEAD, tail=GAIN_TAIL):
    """(begin, end) of the fine-step window of each cycle, from its first rising edge to its last."""
    ref = measure._increasing("reference edges", ref_times, 1)
    fb = measure._series("fb edges", fb_times, 1)
    if fb.size != ref.size:
        raise ValueError(f"{ref.size} reference edges for {fb.size} fb edges")
    begins, ends = np.minimum(ref, fb) - lead, np.maximum(ref, fb) + tail
    if np.any(begins[1:] <= ends[:-1]):
        raise ValueError("the fine-step windows of two cycles overlap")
    return list(zip(begins.tolist(), ends.tolist()))


def step_bound(windows, fine, coarse, edge=10e-12):
    """Netlist lines that bound the time step to fine inside the windows and to coarse elsewhere.

    The behavioural oscillator lands a time point every half cycle of its own frequency, so on nodes of its
    own it serves as a step bound, running at 1 / (2 fine) inside the windows and 1 / (2 coarse) outside.
    """
    if not 0 < fine < coarse:
        raise ValueError("the fine step must be positive and below the coarse one")
    slow = fine / coarse
    points = [(0.0, slow)]
    for begin, end in windows:
        if begin - edge <= points[-1][0]:
            raise ValueError("the windows must be increasing and apart")
        points += [(begin - edge, slow), (begin, 1.0), (end, 1.0), (end + edge, slow)]
    return "\n".join(["* time step bound, no load on the circuit",
                      f"vstep_scale step_scale 0 pwl({' '.join(f'{t:.6e} {v:.6g}' for t, v in points)})",
                      "nstep_bound 0 step_scale step_out step_outb vdd_bench 0 step_bound",
                      f".model step_bound ring f0={0.5 / fine:.6e} kvco=0 vmid=0", ""])


def detector_gain(run, n, vctrl):
    """blocks.detector_gain's figures from the same deck, with the 5 ps step held only through each cycle's pulses."""
    name = f"kpd{n}"
    offsets = blocks.OFFSETS
    i_up, i_down = pump_currents(run, n, vctrl, name=f"{name}_pump")
    ref_times = [blocks.FIRST_EDGE + k * T_REF for k in range(len(offsets))]
    fb_times = [t + offset for t, offset in zip(ref_times, offsets)]
    deck = run.preamble(f"detector and pump charge at N = {n}") + blocks.BIAS_AND_PUMP.format(vdd=run.vdd, vctrl=vctrl)
    deck = deck.replace("xcp up upb", "xpfd ref fb up upb dn dnb vdd 0 pfd\nxcp up upb")
    deck += logic_sources(Setting(n=n, pump_en=1), run.vdd, names=blocks.BIAS_INPUTS)
    for node, times in (("ref", ref_times), ("fb", fb_times)):
        deck += f"v_{node} s_{node} 0 {blocks.edge_pwl(times, run.vdd)}\n"
        deck += f"xbuf_{node} s_{node} 0 0 vdd_bench vdd_bench {node} sky130_fd_sc_hd__buf_4\ncwire_{node} {node} 0 12f\n"
    deck += step_bound(step_windows(ref_times, fb_times), blocks.GAIN_STEP, GAIN_IDLE_STEP)
    stop = ref_times[-1] + T_REF
    deck += "\n".join([".control", f"pre_osdi {run.root / 'build' / 'model' / 'ring.osdi'}", "option klu", "set numdgt=12",
                       "set wr_singlescale", "set wr_vecnames", "save i(vctl) v(up)",
                       f"tran 1p {stop:.6e} 0 {GAIN_IDLE_STEP:.3e}", f"wrdata {name}.txt i(vctl) v(up)", "quit", ".endc", ".end", ""])
    run.ngspice(name, deck)
    waves = measure.read_wrdata(run.folder / f"{name}.txt", ["i(vctl)", "v(up)"])
    t, current = waves["i(vctl)"]
    charges = blocks.cycle_charges(t, current, ref_times)
    return blocks.gain_figures(n, charges, 0.5 * (i_up + i_down), waves["v(up)"], ref_times, run.vdd)


# blocks at the corner

def shared_blocks(run, corner):
    """The corner's filter and trim filter, and the detector and pump gain at each N with vctrl at vmid."""
    corner.r, corner.c1, corner.c2, misfit = filter_values(run)
    if misfit > 2:
        raise BenchError(f"R, C1 and C2 fit the lpf cell's impedance only within {misfit:.1f} %")
    corner.trim_tau = trim_time_constant(run) * 1e-6


def ratio_blocks(run, corner, n, walk, alone, gains):
    """The ring's bands, the lock band's tuning curve and trim step, the pump and the detector gain at N.

    walk and alone are the band_walk and band_alone runs at N, and gains maps the ratios of GAIN_RATIOS to
    their detector_gain runs, all started elsewhere.
    """
    try:
        bands, misfit = band_table_from_bits(walk.result() | {BAND_ALONE: alone.result()})
    except ValueError as error:
        raise BenchError(f"band table at N = {n}: {error}") from None
    if misfit > BAND_MISFIT:
        raise BenchError(f"the band periods at N = {n} miss a sum of bit terms by up to {misfit:.2f} %")
    ratio = Ratio(n=n, bands=bands, band_misfit_pct=misfit)
    ratio = band_fit(run, corner, ratio, min(ratio.bands, key=lambda b: abs(ratio.bands[b] - ratio.target)))
    ends = {k: gains[k].result() for k in GAIN_RATIOS}
    ratio.kpd, ratio.kpd_large, ratio.treset = (float(np.interp(n, GAIN_RATIOS, [ends[k][j] for k in GAIN_RATIOS]))
                                                for j in range(3))
    return ratio


def band_fit(run, corner, ratio, band, name=None, table_check=True):
    """The ratio fitted in one band: its tuning curve, lock point, trim step and reach, and the pump at the lock point.

    With table_check, the band table must meet the band's own vmid point within BAND_MISFIT.
    """
    n = ratio.n
    ratio = replace(ratio, band=band)

    # the band at vmid, measured on its own, checks the table again
    ratio.curve, top, points = tuning_curve(run, n, band, corner.vmid, name)
    at_vmid = ratio.curve[round(corner.vmid, 4)]
    ratio.lock_band_misfit_pct = band_check(ratio.bands, band, at_vmid)
    if table_check and ratio.lock_band_misfit_pct > BAND_MISFIT:
        raise BenchError(f"the band table at N = {n} misses band {band} by {ratio.lock_band_misfit_pct:.2f} %")
    ratio.f0, ratio.kvco, ratio.kvco2, _ = fit_curve(list(ratio.curve), list(ratio.curve.values()), corner.vmid)
    ratio.vlock, ratio.kvco_local = lock_voltage(ratio.f0, ratio.kvco, ratio.kvco2, corner.vmid, ratio.target)
    ratio.trim_lsb = (top / at_vmid - 1) / (TRIM_TOP - 32)
    if ratio.trim_lsb <= 0:
        raise BenchError(f"the trim DAC lowers the frequency at N = {n}")
    try:
        ratio.reach = band_reach(points, list(ratio.curve.values()) + [top])
    except ValueError as error:
        raise BenchError(f"band {band} at N = {n}: {error}") from None

    ratio.iup, ratio.idn = pump_currents(run, n, ratio.vlock, name=f"{name}_pump" if name else None)
    return ratio


def kept_fit(run, corner, n, ratio, cold):
    """The ratio fitted in the band that the cold start keeps: the fit already made when that is the nearest band,
    else the kept band's own curve, reach and pump."""
    ratio = ratio.result()
    kept = round(cold.result()[2]["band_end"])
    if kept not in BANDS:
        raise BenchError(f"the cold start at N = {n} ends in band {kept}")
    if kept == ratio.band:
        return ratio
    # The loop's figures come from the kept band's own curve, so a table that misses it by more than BAND_MISFIT
    # is printed rather than fatal. The fast corner's N = 8 kept band 12, which the table missed by 1.08 %.
    return band_fit(run, corner, ratio, kept, name=f"kept{n}", table_check=False)


def window(run):
    levels = window_levels(run)
    corner = Corner(vmid=levels["vmid"], vhi=levels["vhi"], vlo=levels["vlo"])
    if not 0.7 < corner.vmid < 1.1:
        raise BenchError(f"vmid is {corner.vmid:.3f} V")
    return corner


class Slots:
    """At most a given number of ngspice runs at a time. A freed slot goes to the waiting run whose task
    was ranked first, so the longest chain of runs never queues behind the others."""

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.tickets = itertools.count()
        self.condition = threading.Condition()
        self.task = threading.local()

    def ranked(self, rank, work, *args):
        self.task.rank = rank
        return work(*args)

    def limit(self, simulate):
        """simulate (a Run's ngspice) behind the slots."""
        def ngspice(name, deck):
            ticket = (getattr(self.task, "rank", math.inf), next(self.tickets))
            with self.condition:
                heapq.heappush(self.waiting, ticket)
                self.condition.wait_for(lambda: self.free > 0 and self.waiting[0] == ticket)
                heapq.heappop(self.waiting)
                self.free -= 1
                self.condition.notify_all()
            try:
                return simulate(name, deck)
            finally:
                with self.condition:
                    self.free += 1
                    self.condition.notify_all()
        return ngspice


# the fitted deck

def behavioural_deck(run, corner, n, title, tstop, logic=None, drift=None, initial=None, band_table=True, step=MAX_STEP,
                     ratio=None):
    """The behavioural loop with this corner's parameters at N, fitted in the nearest band unless ratio is given.

    logic replaces the fixed settings (band in the fitted band, mid trim code, pump on, no preset).
    initial maps nodes to starting voltages in place of the phase-step start.
    """
    ratio = ratio or corner.ratios[n]
    text = (run.root / "model" / "loop_behavioural.sp").read_text()
    factors = [ratio.bands[band] / ratio.bands[ratio.band] for band in BANDS] if band_table else [1.0] * len(BANDS)
    table = ", ".join(f"{band}, {factor:.6f}" for band, factor in zip(BANDS, factors))
    params = {"vdd": run.vdd, "n": n, "f0": ratio.f0, "kvco": ratio.kvco, "kvco2": ratio.kvco2, "vmid": corner.vmid,
              "vhi": corner.vhi, "vlo": corner.vlo, "iup": ratio.iup, "idn": ratio.idn, "kpd": ratio.kpd,
              "treset": ratio.treset, "trim_lsb": ratio.trim_lsb, "trim_tau": corner.trim_tau}
    replacements = [(r"^\.lib .*$", ""), (r"^\.option scale=1u$", ""), (r"^\.include \.\./spice/lpf\.spice$", ""),
                    (r"^pre_osdi ring\.osdi$", f"pre_osdi {run.root / 'build' / 'model' / 'ring.osdi'}"),
                    (r"^bband band_factor 0 .*$", f"bband band_factor 0 v = pwl(v(band), {table})"),
                    (r"^tran 25p \$tstop 0 25p$", f"tran {step:.3e} {tstop:.6e} 0 {step:.3e}")]
    replacements += [(rf"^\.param {name} = .*$", f".param {name} = {value:.8g}") for name, value in params.items()]
    replacements.append((r"^vband band 0 .*$", f"vband band 0 {ratio.band}"))
    if drift is not None:
        replacements.append((r"^vdrift drift 0 .*$", f"vdrift drift 0 {drift}"))
    for pattern, new in replacements:
        text, count = re.subn(pattern, new, text, flags=re.M)
        if count != 1:
            raise BenchError(f"the behavioural deck has {count} lines for {pattern}, one expected")
    if logic is not None:
        text, count = re.subn(r"^\* logic: fixed settings\n.*?^\* end of logic\n", logic.replace("\\", "\\\\"), text, flags=re.M | re.S)
        if count != 1:
            raise BenchError("the behavioural deck has no fixed logic section")
    if initial is not None:
        start = " ".join(f"v({node})={value:.6g}" for node, value in initial.items())
        text, count = re.subn(r"^\.ic v\(vctrl\)=.*$", f".ic {start}", text, flags=re.M)
        if count != 1:
            raise BenchError("the behavioural deck has no .ic line for vctrl")
    lines = text.split("\n")
    return run.preamble(title) + "\n".join(lines[1:])


def osdi_ready(run):
    osdi = run.root / "build" / "model" / "ring.osdi"
    source = run.root / "model" / "ring.va"
    if not osdi.is_file() or osdi.stat().st_mtime < source.stat().st_mtime:
        raise BenchError(f"{osdi} is missing or older than {source}: run make model-osdi first")


def phase_step(run, corner, n, step=MAX_STEP):
    """The fixed deck in the kept band from 1 mV below lock with a 100 ps phase error: the deck's error against the
    transfer function's."""
    name = f"step{n}"
    deck = behavioural_deck(run, corner, n, f"phase step at N = {n}", STEP_RUN, band_table=False, step=step,
                            ratio=corner.kept[n])
    # from the lock voltage itself, so that the phase step is the only disturbance
    deck, count = re.subn(r"^\.param vstart = .*$", ".param vstart = {vlock}", deck, flags=re.M)
    if count != 1:
        raise BenchError("the behavioural deck has no vstart")
    run.ngspice(name, deck.replace("detector.txt", f"{name}.txt"))
    waves = measure.read_wrdata(run.folder / f"{name}.txt", ["v(ref_probe)", "v(fb_probe)", "v(vctrl)", "v(vc1)"])
    t, ref = waves["v(ref_probe)"]
    _, fb = waves["v(fb_probe)"]
    if t[-1] < STEP_RUN * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {t[-1]:.3e} s")
    times, errors = measure.phase_errors(measure.crossings(t, ref, run.vdd / 2, "rise"), measure.crossings(t, fb, run.vdd / 2, "rise"))
    return step_agreement(corner.loop(n), times, errors)


def step_agreement(loop, times, errors):
    """Largest difference between the phase errors and the transfer function's step response, in % of the first error.

    The detector delivers each cycle's charge at the cycle's start, where the continuous model spreads it over
    the whole cycle, so the error at each later reference edge is compared with the response half a cycle on.
    """
    times = measure._increasing("times", times, 10)
    errors = measure._series("phase errors", errors, 10)
    if times.size != errors.size:
        raise ValueError("times and phase errors differ in length")
    step = errors[0]
    if abs(step) < 1e-12:
        raise ValueError("the run starts with no phase error")
    half = 0.5 * float(np.median(np.diff(times)))
    expected = step * loop.error_step(times[1:] - times[0] + half)
    return float(np.max(np.abs(errors[1:] - expected)) / abs(step) * 100)


# cold start and tracking with the control logic

CTRL_LOGIC = """* logic: the control logic in d_cosim
* reset is asserted by an edge at 10 ps, because d_cosim acts only on events
v_rst rst_a 0 pwl(0 1 10p 1 60p 0 {release:.6e} 0 {release_end:.6e} 1)
{register}
a_in [rst_a reg_en_a reg_we_a reg_a3 reg_a2 reg_a1 reg_a0 reg_w7 reg_w6 reg_w5 reg_w4 reg_w3 reg_w2 reg_w1 reg_w0]
+ [rst_d reg_en_d reg_we_d reg_a3_d reg_a2_d reg_a1_d reg_a0_d
+ reg_w7_d reg_w6_d reg_w5_d reg_w4_d reg_w3_d reg_w2_d reg_w1_d reg_w0_d] ctrl_in
.model ctrl_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
actrl [ref_d fb_d rst_d cmp_hi_d cmp_lo_d reg_en_d reg_we_d reg_a3_d reg_a2_d reg_a1_d reg_a0_d
+ reg_w7_d reg_w6_d reg_w5_d reg_w4_d reg_w3_d reg_w2_d reg_w1_d reg_w0_d]
+ [b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 ld s2 s1 s0 pe p1 p0 byp stb lk er] ctrl_model
.model ctrl_model d_cosim simulation="{library}" delay=1p
aout [b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 ld s2 s1 s0 pe p1 p0 byp stb lk er]
+ [b3_a b2_a b1_a b0_a t5_a t4_a t3_a t2_a t1_a t0_a trim_load s2_a s1_a s0_a pump_en preset1 preset0 bypass_flag standby_flag
+ lock_flag error_flag] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p
bband_code band 0 v = 8 * v(b3_a) + 4 * v(b2_a) + 2 * v(b1_a) + v(b0_a)
btrim_code trim_code 0 v = 32 * v(t5_a) + 16 * v(t4_a) + 8 * v(t3_a) + 4 * v(t2_a) + 2 * v(t1_a) + v(t0_a)
bnsel_code nsel 0 v = 4 * v(s2_a) + 2 * v(s1_a) + v(s0_a)
* end of logic
"""


def ctrl_logic(n, library, first_ref=FIRST_REF, release=RESET_RELEASE):
    """The logic section with reset released mid-cycle and, for N other than 16, DIVIDE written on the next rising edge."""
    fall = first_ref + T_REF / 2
    write = (fall + np.ceil((release - fall) / T_REF + WRITE_AFTER) * T_REF) if n != 16 else None
    names = ["reg_en_a", "reg_we_a"] + [f"reg_a{k}" for k in (3, 2, 1, 0)] + [f"reg_w{k}" for k in range(7, -1, -1)]
    levels = {"reg_en_a": 1, "reg_we_a": 1} | {f"reg_a{k}": 0 for k in range(4)} | {f"reg_w{k}": (n >> k) & 1 for k in range(8)}
    register = []
    for name in names:
        if write is None or not levels[name]:
            register.append(f"v_{name} {name} 0 0")
        else:
            register.append(f"v_{name} {name} 0 pwl(0 0 {write:.6e} 0 {write + 50e-12:.6e} 1 {write + T_REF:.6e} 1 {write + T_REF + 50e-12:.6e} 0)")
    return CTRL_LOGIC.format(release=release, release_end=release + 50e-12, register="\n".join(register), library=library)


def ctrl_deck(run, corner, n, library, title, tstop, drift=None):
    deck = behavioural_deck(run, corner, n, title, tstop, logic=ctrl_logic(n, library), drift=drift,
                            initial={"vctrl": 0.0, "vc1": 0.0, "vtf": 0.0}, step=CTRL_STEP)
    phase0 = 1 - F_REF * (FIRST_REF - 1e-12)
    deck, count = re.subn(r"phase0=\{1 - fref \* \(tref1 - tdigital\)\}", f"phase0={phase0:.9f}", deck)
    if count != 1:
        raise BenchError("the behavioural deck's reference has no phase0 to set")
    return deck


CHECKS = """meas tran lock_end find v(lock_flag) at={end:.6e}
meas tran error_max max v(error_flag) from=0 to={stop:.6e}
meas tran nsel_end find v(nsel) at={end:.6e}
meas tran bypass_max max v(bypass_flag) from={after:.6e} to={stop:.6e}
meas tran standby_max max v(standby_flag) from={after:.6e} to={stop:.6e}
meas tran trim_end find v(trim_code) at={end:.6e}
meas tran band_end find v(band) at={end:.6e}
"""
CHECKED = ["lock_end", "error_max", "nsel_end", "bypass_max", "standby_max", "trim_end", "band_end"]


def run_ctrl(run, name, deck, stop, extra=(), extra_names=()):
    """Run a deck with the control logic and read its detector edges and the checked logic levels."""
    checks = CHECKS.format(end=stop - 1e-9, stop=stop, after=RESET_RELEASE + 10e-9) + "".join(line + "\n" for line in extra)
    names = CHECKED + list(extra_names)
    checks += "".join(f"echo check {key} $&{key}\n" for key in names)
    deck = deck.replace("wrdata detector.txt v(ref_probe) v(fb_probe) v(vctrl) v(vc1)",
                        f"wrdata {name}.txt v(ref_probe) v(fb_probe)\n" + checks)
    log = run.ngspice(name, deck)
    found = echoed(log, "check", names)
    waves = measure.read_wrdata(run.folder / f"{name}.txt", ["v(ref_probe)", "v(fb_probe)"])
    # these waveforms run to a hundred megabytes, and the edges are all the bench keeps of them
    (run.folder / f"{name}.txt").unlink()
    t, ref = waves["v(ref_probe)"]
    _, fb = waves["v(fb_probe)"]
    if t[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {t[-1]:.3e} s")
    return found, measure.crossings(t, ref, run.vdd / 2, "rise"), measure.crossings(t, fb, run.vdd / 2, "rise")


def check_logic(found, n, name):
    if found["error_max"] > 0.5:
        raise BenchError(f"{name}: the control logic raised error")
    if found["lock_end"] < 0.5:
        raise BenchError(f"{name}: the control logic has not declared lock at the end of the run")
    if round(found["nsel_end"]) != (n - 8) // 2:
        raise BenchError(f"{name}: n_sel is {found['nsel_end']:.2f} at the end, {(n - 8) // 2} expected")
    if found["bypass_max"] > 0.5 or found["standby_max"] > 0.5:
        raise BenchError(f"{name}: bypass or standby was set after reset")


def cycle_errors(ref_edges, fb_edges):
    """Phase error at each reference edge, NaN in a cycle without exactly one fb edge near it."""
    ref = measure._increasing("reference edges", ref_edges, 2)
    fb = measure._increasing("fb edges", fb_edges, 1)
    errors = np.full(ref.size, np.nan)
    bounds = np.concatenate([[ref[0] - T_REF / 2], 0.5 * (ref[1:] + ref[:-1]), [ref[-1] + T_REF / 2]])
    counts = np.searchsorted(fb, bounds[1:]) - np.searchsorted(fb, bounds[:-1])
    for k in np.flatnonzero(counts == 1):
        errors[k] = fb[np.searchsorted(fb, bounds[k])] - ref[k]
    return ref, errors


def settling_time(ref_edges, fb_edges, tolerance, tail):
    """Time of the first reference edge after which every phase error stays within tolerance of the final phase.

    The final phase is the mean of the errors over the last `tail` seconds, each of which must already be
    within tolerance of it, with a trend over the tail under a quarter of the tolerance. Returns (time, final phase).
    """
    ref, errors = cycle_errors(ref_edges, fb_edges)
    last = ref >= ref[-1] - tail
    if np.count_nonzero(last) < 10 or np.any(np.isnan(errors[last])):
        raise ValueError("the run ends without a locked tail to take the final phase from")
    final = float(np.mean(errors[last]))
    drift = np.polyfit(ref[last] - ref[-1], errors[last], 1)[0] * tail
    if abs(drift) > tolerance / 4:
        raise ValueError(f"the phase is still moving in the run's last part ({drift * 1e12:.1f} ps over its tail)")
    outside = np.isnan(errors) | (np.abs(errors - final) > tolerance)
    if np.any(outside[last]):
        raise ValueError("the phase is still moving in the run's last part")
    bad = np.flatnonzero(outside)
    settled = ref[bad[-1] + 1] if bad.size else ref[0]
    return float(settled), final


def cold_start(run, corner, n, library):
    name = f"cold{n}"
    deck = ctrl_deck(run, corner, n, library, f"cold start at N = {n}", COLD_RUN)
    found, ref, fb = run_ctrl(run, name, deck, COLD_RUN)
    check_logic(found, n, name)
    try:
        settled, final = settling_time(ref, fb, SETTLE_TOLERANCE, SETTLED_TAIL)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    return settled - RESET_RELEASE, final, found


def tracking_drift(ratio, corner, band=None):
    """A drift that, once the loop has locked, puts the lock point just inside the window edge, then ramps the
    ring out of it.

    band is the band that ctrl's search keeps, which may be a neighbour of the fit's nearest band.
    Returns the drift source text and the run's stop time.
    """
    factor = ratio.bands[band] / ratio.bands[ratio.band] if band is not None else 1.0
    vlock, _ = lock_voltage(factor * ratio.f0, factor * ratio.kvco, factor * ratio.kvco2, corner.vmid, ratio.target)
    upper = vlock >= corner.vmid
    aim = corner.vhi - TRACK_MARGIN if upper else corner.vlo + TRACK_MARGIN
    offset = float(ratio.frequency(vlock, corner.vmid) / ratio.frequency(aim, corner.vmid)) - 1
    # the ring slows to push vctrl up and out of the window, and speeds up to push it down
    rate = (-1 if upper else 1) * ratio.trim_lsb / CODE_INTERVAL
    stop = TRACK_START + (TRACK_CODES + TRACK_LAG) * CODE_INTERVAL
    points = [(0.0, 0.0), (OFFSET_RAMP[0], 0.0), (OFFSET_RAMP[1], offset), (TRACK_START, offset),
              (stop, offset + rate * (stop - TRACK_START))]
    source = "pwl(" + " ".join(f"{t:.6e} {value:.6e}" for t, value in points) + ")"
    return source, stop


def tracking(run, corner, n, library, cold=None):
    """The largest phase excursion while the ring drifts by TRACK_CODES trim codes and the tracker follows.

    cold is the cold-start run at N, whose kept band sets where the drift starts.
    """
    name = f"track{n}"
    ratio = corner.ratios[n]
    band = round(cold.result()[2]["band_end"]) if cold is not None else None
    drift, stop = tracking_drift(ratio, corner, band)
    deck = ctrl_deck(run, corner, n, library, f"tracking at N = {n}", stop, drift=f"{drift}")
    extra = [f"meas tran trim_start find v(trim_code) at={TRACK_START:.6e}",
             f"meas tran lock_min min v(lock_flag) from={TRACK_START:.6e} to={stop:.6e}"]
    found, ref, fb = run_ctrl(run, name, deck, stop, extra, ["trim_start", "lock_min"])
    check_logic(found, n, name)
    if found["lock_min"] < 0.5:
        raise BenchError(f"{name}: lock dropped while the ring drifted")
    moved = abs(found["trim_end"] - found["trim_start"])
    if moved < TRACK_CODES - 0.5:
        raise BenchError(f"{name}: the trim followed the drift by {moved:.0f} codes, {TRACK_CODES} needed")
    times, errors = cycle_errors(ref, fb)
    before = (times > TRACK_START - 5e-6) & (times <= TRACK_START)
    after = times > TRACK_START
    if np.any(np.isnan(errors[before | after])) or np.count_nonzero(before) < 100:
        raise BenchError(f"{name}: the loop is not locked from {TRACK_START - 5e-6:.1e} s on")
    baseline = float(np.mean(errors[before]))
    return float(np.max(np.abs(errors[after] - baseline))), moved


# the bench

def ctrl_library(run):
    library = run.root / "build" / "cosim" / "ctrl_cosim.so"
    if not library.is_file():
        raise BenchError(f"{library} is missing: run make ctrl-cosim first")
    return library


def jitter(run, corner, n=16):
    """Integrated jitter through the fitted loop at N, an estimate from simulated sensitivities and device noise."""
    from . import noise

    ratio = corner.kept[n]
    ring = noise.ring_phase_noise(run, Setting(n=n, band=ratio.band), ratio.vlock)
    sources, _ = noise.source_spectra(run, ring, ratio.treset)
    return ring, noise.jitter_budget(corner.loop(n), ring, sources.values(), run.folder, run.corner)


def model_bench(run, library=None):
    # The transistor loop at the same corner is the longest run; this bench yields the cores to it.
    run.niceness = 10
    osdi_ready(run)
    library = library or ctrl_library(run)
    corner = window(run)

    # Every task has a thread of its own and waits for an ngspice slot only while it simulates, so a task
    # that waits on another holds no slot. Slots go to tasks in the order they are started here.
    slots = Slots(max(1, JOBS))
    run.ngspice = slots.limit(run.ngspice)
    with ThreadPoolExecutor(TASKS) as pool:
        order = itertools.count()

        def start(work, *args):
            return pool.submit(slots.ranked, next(order), work, *args)

        def fitted(n, task, *args):
            shared.result()
            corner.ratios[n] = ratios[n].result()
            return task(run, corner, n, *args)

        def kept_loop(n, task, *args):
            shared.result()
            corner.kept[n] = kept[n].result()
            return task(run, corner, n, *args)

        def band_runs(n):
            walk = start(band_walk, run, n, corner.vmid)
            alone = start(band_alone, run, n, corner.vmid)
            return walk, alone

        # N = 16 first, with the tracking run and the noise budget, the bench's longest runs, right behind its fit
        walk, alone = band_runs(16)
        gains = {n: start(detector_gain, run, n, corner.vmid) for n in GAIN_RATIOS}
        shared = start(shared_blocks, run, corner)
        ratios = {16: start(ratio_blocks, run, corner, 16, walk, alone, gains)}
        colds = {16: start(fitted, 16, cold_start, library)}
        track = start(fitted, 16, tracking, library, colds[16])
        kept = {16: start(kept_fit, run, corner, 16, ratios[16], colds[16])}
        noise = start(kept_loop, 16, jitter)
        for n in RATIOS:
            if n != 16:
                walk, alone = band_runs(n)
                ratios[n] = start(ratio_blocks, run, corner, n, walk, alone, gains)
        colds |= {n: start(fitted, n, cold_start, library) for n in RATIOS if n != 16}
        kept |= {n: start(kept_fit, run, corner, n, ratios[n], colds[n]) for n in RATIOS if n != 16}
        steps = {n: start(kept_loop, n, phase_step) for n in RATIOS}
        failures = []

        def outcome(task):
            try:
                return task.result()
            except (BenchError, ValueError) as error:
                failures.append(error)
                return None

        tracked = outcome(track)
        noisy = outcome(noise)
        colds = {n: outcome(colds[n]) for n in RATIOS}
        agreement = {n: outcome(steps[n]) for n in RATIOS}
        # a failed cold start is already among the failures, and leaves no kept band
        for n in RATIOS:
            if colds[n] and n not in corner.kept:
                found = outcome(kept[n])
                if found:
                    corner.kept[n] = found

    # every figure that was measured is printed before a failure ends the bench
    loops = {n: corner.loop(n) for n in corner.kept}
    holds = {n: hold_margin_pct(ratio.target, ratio.reach) for n, ratio in corner.kept.items()}
    bandwidths = {n: loop.bandwidth() for n, loop in loops.items()}
    peaking = {n: loop.peaking_db() for n, loop in loops.items()}
    print_blocks(corner)
    for n in RATIOS:
        if n in bandwidths:
            print(f"bw{n}_mhz = {bandwidths[n] / 1e6:.3f}")
            print(f"peaking{n}_db = {peaking[n]:.3f}")
        if colds[n]:
            print(f"cold_start{n}_us = {colds[n][0] * 1e6:.3f}")
            print(f"final_phase{n}_ps = {colds[n][1] * 1e12:.2f}")
            print(f"cold_band{n} = {colds[n][2]['band_end']:.0f}")
        if agreement[n] is not None:
            print(f"model_tf_error{n}_pct = {agreement[n]:.2f}")
    if len(bandwidths) == len(RATIOS):
        print(f"bw_min_mhz = {min(bandwidths.values()) / 1e6:.3f}")
        print(f"bw_max_mhz = {max(bandwidths.values()) / 1e6:.3f}")
        print(f"peaking_db = {max(peaking.values()):.3f}")
    if all(colds.values()):
        print(f"cold_start_us = {max(cold[0] for cold in colds.values()) * 1e6:.3f}")
    if len(holds) == len(RATIOS):
        print(f"hold_pct = {worst_hold_pct(holds):.3f}")
    if tracked:
        print(f"track_codes = {tracked[1]:.0f}")
        print(f"track_step_ps = {tracked[0] * 1e12:.2f}")
    if all(value is not None for value in agreement.values()):
        print(f"model_tf_error_pct = {max(agreement.values()):.2f}")
    if noisy:
        ring, budget = noisy
        print(f"ring_l1mhz_dbc = {ring.l1mhz_dbc:.2f}")
        print(f"# jitter: {noise_note()}")
        for name, share in budget.shares:
            print(f"jitter_{name}_ps = {share:.3f}")
        print(f"jitter_rms_ps = {budget.total_ps:.3f}")
    if failures:
        raise BenchError("; ".join(str(error) for error in failures))


def noise_note():
    from . import noise
    return noise.ESTIMATE_NOTE


def print_blocks(corner):
    if not corner.r:
        return
    print(f"vmid_v = {corner.vmid:.4f}")
    print(f"vhi_v = {corner.vhi:.4f}")
    print(f"vlo_v = {corner.vlo:.4f}")
    print(f"r_kohm = {corner.r / 1e3:.3f}")
    print(f"c1_pf = {corner.c1 * 1e12:.3f}")
    print(f"c2_pf = {corner.c2 * 1e12:.4f}")
    print(f"trim_tau_us = {corner.trim_tau * 1e6:.3f}")
    for n, ratio in corner.ratios.items():
        print(f"band{n} = {ratio.band}")
        print(f"band_misfit{n}_pct = {ratio.band_misfit_pct:.3f}")
    # the loop's figures, in the band that the cold start keeps
    for n, ratio in corner.kept.items():
        print(f"loop_band{n} = {ratio.band}")
        print(f"vlock{n}_v = {ratio.vlock:.4f}")
        print(f"kvco{n}_mhz_per_v = {ratio.kvco_local / 1e6:.2f}")
        print(f"lock_band_misfit{n}_pct = {ratio.lock_band_misfit_pct:.3f}")
        print(f"trim_lsb{n}_pct = {ratio.trim_lsb * 100:.4f}")
        print(f"reach{n}_low_mhz = {ratio.reach[0] / 1e6:.2f}")
        print(f"reach{n}_high_mhz = {ratio.reach[1] / 1e6:.2f}")
        print(f"hold{n}_pct = {hold_margin_pct(ratio.target, ratio.reach):.3f}")
        print(f"iup{n}_ua = {ratio.iup * 1e6:.3f}")
        print(f"idn{n}_ua = {ratio.idn * 1e6:.3f}")
        print(f"kpd{n} = {ratio.kpd:.3f}")
        print(f"kpd_large{n} = {ratio.kpd_large:.3f}")
        print(f"treset{n}_ps = {ratio.treset * 1e12:.1f}")


if __name__ == "__main__":
    sys.exit(main(model_bench))
