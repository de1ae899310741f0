"""Corner environment, ngspice runs and shared decks of the command benches."""

import contextlib
import fcntl
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure

F_REF = 50e6
T_REF = 1 / F_REF
N_LOOP = 16
F_TARGET = N_LOOP * F_REF
BANDS = range(16)
EDGE_VCTRL = (0.5, 1.3)
# Tuning runs: 20 ns for the ring to start, then a segment for each band and control voltage, of which
# the first 4 ns settle and the rest (at least two cycles of the slowest band) is measured.
SWEEP_STEP = 20e-12
START = 20e-9
SETTLE = 4e-9
SEGMENT = 18e-9
TRIM_FROM = 10e-9
# Point and staircase runs: the first reading starts 16 ns after the ring's start. From 10 ns on, band 0 at N = 8
# read 0.19 % fast and a cold start at N = 10 then kept a band that the fitted curve cannot lock.
FIRST_READ = 16e-9
EDGE_CYCLES = 3.5

LOGIC_INPUTS = ["n_sel2", "n_sel1", "n_sel0", "band3", "band2", "band1", "band0",
                "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
                "trim_load", "standby", "preset1", "preset0", "bypass", "pump_en"]
TRIM_BITS = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
BAND_BITS = ["band3", "band2", "band1", "band0"]
NSEL_BITS = ["n_sel2", "n_sel1", "n_sel0"]


# lines of an ngspice log that void its run
NGSPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such command"
                             r"|could not find a valid modelname|unable to open", re.I)


class BenchError(RuntimeError):
    pass


# ngspice slots: one lock file a core, shared by every bench and fault on the machine
SLOT_FOLDER = Path(os.environ.get("NGSPICE_SLOT_FOLDER", "/tmp/tyrstrobe-ngspice-slots"))
SLOT_POLL = 0.2


def slot_count():
    count = int(os.environ.get("NGSPICE_SLOTS", len(os.sched_getaffinity(0))))
    if count < 1:
        raise BenchError(f"NGSPICE_SLOTS must be at least 1, not {count}")
    return count


@contextlib.contextmanager
def ngspice_slot():
    """Hold one of the machine's ngspice slots for the life of one ngspice process."""
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    paths = [SLOT_FOLDER / f"slot{k}" for k in range(slot_count())]
    while True:
        for path in paths:
            handle = open(path, "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield path.name
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL)


@dataclass
class Setting:
    """Static logic levels of one operating point."""
    n: int = 16
    band: int = 8
    trim: int = 32
    trim_load: int = 0
    standby: int = 0
    preset: int = 0
    bypass: int = 0
    pump_en: int = 0

    def bits(self):
        n_sel = (self.n - 8) // 2
        if self.n not in (8, 10, 12, 14, 16):
            raise BenchError(f"N = {self.n} is not a ratio of the divider")
        levels = {}
        levels |= {name: (n_sel >> (2 - k)) & 1 for k, name in enumerate(NSEL_BITS)}
        levels |= {name: (self.band >> (3 - k)) & 1 for k, name in enumerate(BAND_BITS)}
        levels |= {name: (self.trim >> (5 - k)) & 1 for k, name in enumerate(TRIM_BITS)}
        levels |= {"trim_load": self.trim_load, "standby": self.standby, "preset1": self.preset >> 1,
                   "preset0": self.preset & 1, "bypass": self.bypass, "pump_en": self.pump_en}
        return levels


class Run:
    """One corner's environment as signoff hands it over, and the ngspice runs made in its folder."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        self.root = Path.cwd()
        self.niceness = 0
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    def preamble(self, title):
        return "\n".join([f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"', ".option method=trap", ""])

    def ngspice(self, name, deck):
        """Run a deck in batch mode; any error or a non-zero exit fails the bench."""
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        # ngspice's OpenMP device loop runs two threads by default; the corners already share the cores
        if deck.count(".control\n") != 1:
            raise BenchError(f"{name} needs exactly one .control block")
        path.write_text(deck.replace(".control\n", ".control\nset num_threads=1\n"))
        with ngspice_slot():
            done = subprocess.run(["nice", "-n", str(self.niceness), "ngspice", "-b", path.name, "-o", log.name],
                                  cwd=self.folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        text = log.read_text(errors="replace") if log.exists() else ""
        text += done.stdout + done.stderr
        bad = [line for line in text.splitlines() if NGSPICE_FAILURE.search(line)]
        if done.returncode != 0 or bad:
            reason = bad[0].strip() if bad else f"exit code {done.returncode}"
            raise BenchError(f"ngspice failed on {path.name}: {reason} (see {log})")
        return text


def echoed(log, tag, names):
    """Values that a deck printed as `echo TAG NAME VALUE`; each must appear exactly once."""
    found = {}
    for name, value in re.findall(rf"^{re.escape(tag)} (\S+) (\S+)\s*$", log, re.M):
        if name in found:
            raise BenchError(f"{tag} {name} was printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{tag} {name} is not a number: {value!r}") from None
        if not np.isfinite(found[name]):
            raise BenchError(f"{tag} {name} is {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the deck printed no {tag} value for {', '.join(missing)}")
    return found


def logic_sources(setting, vdd, names=LOGIC_INPUTS, skip=()):
    """Static logic levels, each through a kit buffer on the bench supply."""
    levels = setting.bits()
    lines = ["* logic levels through kit buffers"]
    for name in names:
        if name in skip:
            continue
        lines.append(f"v_{name} s_{name} 0 dc {vdd * levels[name]:.4f}")
        lines.append(f"xbuf_{name} s_{name} 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


def alter_setting(setting, vdd, names):
    levels = setting.bits()
    return "\n".join(f"alter v_{name} dc = {vdd * levels[name]:.4f}" for name in names) + "\n"


def clock_loads(names, wire_on_net=False):
    """Each clock output drives one clkbuf_8 on the bench supply with 50 fF of wire after it, or with the
    wire on the clock net itself where wire_on_net, the heavier load for the output's timing."""
    lines = ["* output loads"]
    for name in names:
        lines.append(f"xload_{name} {name} 0 0 vdd_bench vdd_bench {name}_far sky130_fd_sc_hd__clkbuf_8")
        lines.append(f"cload_{name} {name if wire_on_net else name + '_far'} 0 50f")
    return "\n".join(lines) + "\n"


# the pump's diode, the ring and its six qbufs, wired as in the top
RING_AND_BUFFERS = """xpump_load ipump ipump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xring vctrl vmid iring itrim band3 band2 band1 band0 p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring
xq0 p0 n0 0 0 standby clk0 vdd 0 qbuf
xq90 p2 n2 0 0 standby clk90 vdd 0 qbuf
xq180 n0 p0 0 0 standby clk180 vdd 0 qbuf
xq270 n2 p2 0 0 standby clk270 vdd 0 qbuf
xqfb p1 n1 0 0 standby ring_clk vdd 0 qbuf
xqdummy p3 n3 0 0 standby dummy_clk vdd 0 qbuf
"""

OSCILLATOR = """
* bias, ring and buffers, vctrl from the bench
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vctl vctrl_src 0 dc 0.9
rctl vctrl_src vctrl 1k
xbias n_sel2 n_sel1 n_sel0 trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby 0 preset1 preset0
+ vctrl vctrl ipump iring itrim_bias vhi vmid vlo vdd 0 bias
vmeter_itrim itrim itrim_bias 0
{ring_and_buffers}* divider input and dummy, estimated
cdiv_in ring_clk 0 12f
cdummy dummy_clk 0 4f
{start}
"""


def pair_start(vdd):
    """The oscillator deck's kick: p0 held high and n0 low for the operating point."""
    return f".ic v(p0)={0.75 * vdd} v(n0)={0.35 * vdd}"


# Stage 0 has just switched, so stage 1 alone is driven against its held outputs and the operating point only
# has to solve the bias. With p0 and n0 alone held, the other stages fought stage 0's drivers.
RUNNING_RING = {"p0": 0, "n0": 1, "p1": 1, "n1": 0, "p2": 1, "n2": 0, "p3": 1, "n3": 0}


def running_start(vdd):
    """Every ring output held where a running ring has it, high at 0.75 vdd and low at 0 V."""
    return ".ic " + " ".join(f"v({node})={0.75 * vdd * high:.4f}" for node, high in RUNNING_RING.items())


def oscillator_deck(run, title, setting, skip=(), start=None, wire_on_net=False):
    text = run.preamble(title)
    text += OSCILLATOR.format(vdd=run.vdd, start=start or pair_start(run.vdd), ring_and_buffers=RING_AND_BUFFERS)
    text += logic_sources(setting, run.vdd, skip=skip + ("bypass", "pump_en"))
    text += clock_loads(["clk0", "clk90", "clk180", "clk270"], wire_on_net)
    return text


def pwl(levels, times, edge):
    """A PWL source text that holds levels[k] from times[k] on, with edges of the given length."""
    pairs = [f"0 {levels[0]:.5f}"]
    for level, before, at in zip(levels[1:], levels, times[1:]):
        pairs.append(f"{at:.6e} {before:.5f} {at + edge:.6e} {level:.5f}")
    return "pwl(" + " ".join(pairs) + ")"


def stepped_sources(run, deck, steps, starts):
    """The oscillator deck with vctrl and the band bits stepped through the (band, vctrl) steps at the starts."""
    old = "vctl vctrl_src 0 dc 0.9"
    if deck.count(old) != 1:
        raise BenchError(f"the oscillator deck has no line {old!r}")
    deck = deck.replace(old, "vctl vctrl_src 0 " + pwl([v for _, v in steps], starts, 100e-12))
    for k, bit in enumerate(BAND_BITS):
        levels = [run.vdd * ((band >> (3 - k)) & 1) for band, _ in steps]
        deck += f"v_{bit} s_{bit} 0 {pwl(levels, starts, 50e-12)}\n"
        deck += f"xbuf_{bit} s_{bit} 0 0 vdd_bench vdd_bench {bit} sky130_fd_sc_hd__buf_2\n"
    return deck


def tuning_run(run, name, n, segments, trims=(), dwell=None, start=(8, 0.9), step=SWEEP_STEP, swing=False):
    """Frequencies of clk0 at one ratio N, trim at mid code.

    One transient walks through the (band, vctrl) segments, starting from the start band and vctrl (band 8
    at 0.9 V unless given), so the ring starts once. A run whose segments keep the start's band measures
    no band change, so no band plate settles in it. Then a transient from the operating point for each trim
    code in trims, at the start band and vctrl, because the trim filter would take tens of us to follow a
    code step. step bounds the staircase's time step; the trim runs keep SWEEP_STEP. Returns
    ({(band, vctrl): Hz}, {code: Hz}). With swing, a silent segment reads 0 Hz instead of failing the run,
    and a third dict gives the ring's (swing, common mode) of p0 and n0 under the same keys, the trim codes
    under ("trim", code).
    """
    dwell = dwell or SEGMENT
    steps = [start] + list(segments)
    starts = [0.0] + [START + k * dwell for k in range(len(segments))]
    stop = START + len(segments) * dwell

    deck = oscillator_deck(run, f"{name}: tuning at N = {n}", Setting(n=n, band=8, trim=32), skip=("vctl",) + tuple(BAND_BITS),
                           start=running_start(run.vdd))
    deck = stepped_sources(run, deck, steps, starts)
    # only clk0 is kept, so that a long staircase holds a few MB rather than most of a GB
    vectors = ["v(clk0)", "v(p0)", "v(n0)"] if swing else ["v(clk0)"]
    control = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors),
               f"tran {step:.3e} {stop:.6e} {START - SETTLE:.6e} {step:.3e}",
               f"wrdata {name}_stairs.txt {' '.join(vectors)}", "destroy all"]
    for code in trims:
        control.append(alter_setting(Setting(n=n, trim=code), run.vdd, TRIM_BITS).rstrip())
        control.append(f"tran {SWEEP_STEP:.3e} {START:.6e} {TRIM_FROM:.6e} {SWEEP_STEP:.3e}")
        control.append(f"wrdata {name}_trim{code}.txt {' '.join(vectors)}")
        control.append("destroy all")
    control += ["quit", ".endc", ".end", ""]
    dc_starts(run.ngspice(name, deck + "\n".join(control)), 1 + len(trims), name)

    found, trimmed, swings = {}, {}, {}
    stairs = measure.read_wrdata(run.folder / f"{name}_stairs.txt", vectors)
    for k, (band, vctrl) in enumerate(segments):
        begin = starts[k + 1] + SETTLE
        found[(band, vctrl)], swings[(band, vctrl)] = window_reading(run, stairs, begin, starts[k + 1] + dwell,
                                                                     f"N = {n}, band {band}, vctrl {vctrl:.3f} V", swing)
    for code in trims:
        waves = measure.read_wrdata(run.folder / f"{name}_trim{code}.txt", vectors)
        trimmed[code], swings[("trim", code)] = window_reading(run, waves, TRIM_FROM, START, f"N = {n}, trim {code}", swing)
    if swing:
        return found, trimmed, swings
    return found, trimmed


def dc_starts(log, count, name):
    """Check that each of a run's count transients started from a solved operating point.

    When gmin and source stepping both fail, ngspice takes its operating point from a 10 us transient instead,
    which leaves the bias's 10 and 18 us filters short of their levels. At ss, -40 C and 1.71 V such a start
    held the ring sink's gate at 0.59 V rather than 0.80 V, and the ring gave no edge for 49 ns.
    """
    if re.search(r"transient op started", log, re.I):
        raise BenchError(f"{name}: ngspice found no operating point and fell back to a transient op")
    found = len(re.findall(r"^\s*Initial Transient Solution\s*$", log, re.M))
    if found != count:
        raise BenchError(f"{name}: {found} initial transient solutions in the log, {count} expected")


def temperature_tag(temp):
    """A temperature in C as it goes into file and figure names: -40 as m40c, 27.0 as 27c."""
    return f"{'m' if temp < 0 else ''}{abs(round(temp))}c"


def segment_frequency(t, v, vdd, begin, end, where):
    inside = (t >= begin) & (t <= end)
    edges = measure.crossings(t[inside], v[inside], vdd / 2, "rise")
    if len(edges) < 3:
        raise BenchError(f"the ring gave {len(edges)} edges in {(end - begin) * 1e9:.1f} ns at {where}: it does not oscillate there")
    return (len(edges) - 1) / float(edges[-1] - edges[0])


def read_time(slowest):
    """Time that holds EDGE_CYCLES of the slowest frequency a segment can meet, to 0.1 ns."""
    return np.ceil(EDGE_CYCLES / slowest * 1e10) / 1e10


def stair_times(reads, settles=None):
    """Switch time of each segment of a staircase (0 for the first), the window it is read over, and the stop.

    The first segment is read from FIRST_READ on; every later one settles first, for SETTLE or for its own
    time in settles (one a segment after the first).
    """
    reads = measure._series("read times", reads, 1)
    if np.any(reads <= 0):
        raise ValueError("a read time is not positive")
    settles = np.full(len(reads) - 1, SETTLE) if settles is None else measure._series("settle times", settles, 0)
    if len(settles) != len(reads) - 1:
        raise ValueError(f"{len(settles)} settle times for {len(reads) - 1} steps")
    if np.any(settles <= 0):
        raise ValueError("a settle time is not positive")
    starts, windows, stop = [0.0], [(FIRST_READ, FIRST_READ + reads[0])], FIRST_READ + reads[0]
    for read, settle in zip(reads[1:], settles):
        starts.append(stop)
        windows.append((stop + settle, stop + settle + read))
        stop += settle + read
    return starts, windows, float(stop)


def staircase(run, name, n, segments, reads, settles=None, swing=False):
    """Frequencies of clk0 at N and mid trim over (band, vctrl) segments in one transient: {(band, vctrl): Hz}.

    The run starts at the first segment's band and vctrl, whose segment is read from FIRST_READ on. Every
    later segment settles (SETTLE, or its own time in settles) and is then read for its own time in reads.
    With swing, a silent segment reads 0 Hz instead of failing the run, and a second dict gives the ring's
    (swing, common mode) of p0 and n0 under the same keys.
    """
    if len(reads) != len(segments):
        raise BenchError(f"{name}: {len(segments)} segments for {len(reads)} read times")
    starts, windows, stop = stair_times(reads, settles)

    first_band, _ = segments[0]
    deck = oscillator_deck(run, f"{name}: tuning at N = {n}", Setting(n=n, band=first_band, trim=32), skip=tuple(BAND_BITS))
    deck = stepped_sources(run, deck, segments, starts)
    vectors = ["v(clk0)", "v(p0)", "v(n0)"] if swing else ["v(clk0)"]
    control = [".control", "option klu", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors),
               f"tran {SWEEP_STEP:.3e} {stop:.6e} {FIRST_READ:.6e} {SWEEP_STEP:.3e}", f"wrdata {name}_stairs.txt {' '.join(vectors)}",
               "quit", ".endc", ".end", ""]
    run.ngspice(name, deck + "\n".join(control))

    waves = measure.read_wrdata(run.folder / f"{name}_stairs.txt", vectors)
    found, swings = {}, {}
    for (band, vctrl), (begin, end) in zip(segments, windows):
        where = f"N = {n}, band {band}, vctrl {vctrl:.3f} V"
        found[(band, vctrl)], ring = window_reading(run, waves, begin, end, where, swing)
        if swing:
            swings[(band, vctrl)] = ring
    return (found, swings) if swing else found


def window_reading(run, waves, begin, end, where, swing):
    """clk0's frequency over one window, and with swing the ring's (swing, common mode) there.

    Without swing a silent window fails the run; with it a silent clk0 reads 0 Hz.
    """
    t, v = waves["v(clk0)"]
    if not swing:
        return segment_frequency(t, v, run.vdd, begin, end, where), None
    inside = (t >= begin) & (t <= end)
    ring = measure.differential_swing(t[inside], waves["v(p0)"][1][inside], waves["v(n0)"][1][inside])
    return measure.clock_frequency(t[inside], v[inside], run.vdd), ring


def operating_points(run, name, n, points, read, swing=False, temp=None):
    """Frequencies of clk0 at N, each (band, vctrl, trim) point in a transient from its own operating point,
    read from FIRST_READ for read (one time, or one a point): {(band, vctrl, trim): Hz}. With swing, a silent
    point reads 0 Hz and a second dict gives the ring's (swing, common mode) under the same keys. With temp,
    every point is run at that temperature in C rather than the corner's."""
    reads = [read] * len(points) if np.isscalar(read) else list(read)
    if len(reads) != len(points):
        raise BenchError(f"{name}: {len(points)} points for {len(reads)} read times")
    band, vctrl, trim = points[0]
    deck = oscillator_deck(run, f"{name}: tuning at N = {n}", Setting(n=n, band=band, trim=trim))
    old = "vctl vctrl_src 0 dc 0.9"
    if deck.count(old) != 1:
        raise BenchError(f"the oscillator deck has no line {old!r}")
    deck = deck.replace(old, f"vctl vctrl_src 0 dc {vctrl:.5f}")
    vectors = ["v(clk0)", "v(p0)", "v(n0)"] if swing else ["v(clk0)"]
    control = [".control", "option klu", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors)]
    if temp is not None:
        control.append(f"option temp={temp}")
    for k, ((band, vctrl, trim), read) in enumerate(zip(points, reads)):
        control += [f"alter vctl dc = {vctrl:.5f}", alter_setting(Setting(n=n, band=band, trim=trim), run.vdd, BAND_BITS + TRIM_BITS).rstrip(),
                    f"tran {SWEEP_STEP:.3e} {FIRST_READ + read:.6e} {FIRST_READ:.6e} {SWEEP_STEP:.3e}",
                    f"wrdata {name}_{k}.txt {' '.join(vectors)}", "destroy all"]
    control += ["quit", ".endc", ".end", ""]
    run.ngspice(name, deck + "\n".join(control))

    found, swings = {}, {}
    for k, (point, read) in enumerate(zip(points, reads)):
        waves = measure.read_wrdata(run.folder / f"{name}_{k}.txt", vectors)
        where = f"N = {n}, band {point[0]}, vctrl {point[1]:.3f} V, trim {point[2]}"
        found[point], ring = window_reading(run, waves, FIRST_READ, FIRST_READ + read, where, swing)
        if swing:
            swings[point] = ring
    return (found, swings) if swing else found


def tuning_runs(run, jobs, workers=None):
    """Several tuning runs side by side, one ngspice each: each job is tuning_run's arguments after run."""
    with ThreadPoolExecutor(workers or len(jobs)) as pool:
        return list(pool.map(lambda job: tuning_run(run, *job), jobs))


def window_levels(run):
    """vhi, vmid and vlo of the bias at the operating point, and its trim filter level at N = 16 and mid code."""
    deck = oscillator_deck(run, "window levels", Setting(n=16, trim=32))
    control = [".control", "op", *(f"echo level {key} $&v({key})" for key in ("vmid", "vhi", "vlo")),
               "echo level vtrim $&v(xbias.vtf)", "quit", ".endc", ".end", ""]
    return echoed(run.ngspice("levels", deck + "\n".join(control)), "level", ("vmid", "vhi", "vlo", "vtrim"))


def trim_currents(run, n):
    """Trim DAC current into the bias for every code, from operating points."""
    deck = oscillator_deck(run, f"trim DAC at N = {n}", Setting(n=n, trim=0))
    control = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames"]
    for code in range(64):
        control.append(alter_setting(Setting(n=n, trim=code), run.vdd, TRIM_BITS).rstrip())
        control.append("op")
        control.append(f"echo trim code{code} $&i(vmeter_itrim)")
        control.append("destroy all")
    control += ["quit", ".endc", ".end", ""]
    log = run.ngspice(f"trim{n}", deck + "\n".join(control))
    found = echoed(log, "trim", [f"code{code}" for code in range(64)])
    return np.array([found[f"code{code}"] for code in range(64)])


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@contextlib.contextmanager
def cpu_report():
    """Print cpu_min, the CPU minutes of every child process waited for, when the block ends, failed or not."""
    try:
        yield
    finally:
        # every simulation the bench waited for, so the sign-off's CPU can be summed from the logs
        print(f"cpu_min = {children_cpu_s() / 60:.1f}", flush=True)


def main(bench):
    """Run one bench at the corner that signoff hands over; a failed simulation exits non-zero."""
    with cpu_report():
        try:
            bench(Run())
        except (BenchError, ValueError) as error:
            print(f"bench failed: {error}", file=sys.stderr)
            return 1
    return 0
