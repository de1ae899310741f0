"""Oscillator and loop benches (python3 -m model.bench vco|loop), run by signoff at each corner."""

import os
import re
import resource
import subprocess
import sys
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
# Each tuning point is a transient of its own: 14 ns for the ring to start and settle, then at least
# four cycles of the slowest band. The points are shared among a few ngspice runs side by side.
SWEEP_STEP = "20p"
SWEEP_STOP = "28n"
SWEEP_SAVE = "12n"
WORKERS = 3

LOGIC_INPUTS = ["n_sel2", "n_sel1", "n_sel0", "band3", "band2", "band1", "band0",
                "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
                "trim_load", "standby", "preset1", "preset0", "bypass", "pump_en"]
TRIM_BITS = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
BAND_BITS = ["band3", "band2", "band1", "band0"]
NSEL_BITS = ["n_sel2", "n_sel1", "n_sel0"]


class BenchError(RuntimeError):
    pass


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
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        self.root = Path.cwd()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    def preamble(self, title):
        return "\n".join([f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"', ".option method=trap", ""])

    def ngspice(self, name, deck):
        """Run a deck in batch mode; any error or a non-zero exit fails the bench."""
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=self.folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
        text = log.read_text(errors="replace") if log.exists() else ""
        text += done.stdout + done.stderr
        bad = [line for line in text.splitlines()
               if re.search(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such command"
                            r"|could not find a valid modelname|unable to open", line, re.I)]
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


def clock_loads(names):
    """Each clock output drives one clkbuf_8 with 50 fF of wire, on the bench supply."""
    lines = ["* output loads"]
    for name in names:
        lines.append(f"xload_{name} {name} 0 0 vdd_bench vdd_bench {name}_far sky130_fd_sc_hd__clkbuf_8")
        lines.append(f"cload_{name} {name}_far 0 50f")
    return "\n".join(lines) + "\n"


OSCILLATOR = """
* bias, ring and buffers, vctrl from the bench
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vctl vctrl_src 0 dc 0.9
rctl vctrl_src vctrl 1k
xbias n_sel2 n_sel1 n_sel0 trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby preset1 preset0
+ vctrl ipump iring itrim_bias vhi vmid vlo vdd 0 bias
vmeter_itrim itrim itrim_bias 0
xpump_load ipump ipump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xring vctrl vmid iring itrim band3 band2 band1 band0 p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring
xq0 p0 n0 0 0 standby clk0 vdd 0 qbuf
xq90 p2 n2 0 0 standby clk90 vdd 0 qbuf
xq180 n0 p0 0 0 standby clk180 vdd 0 qbuf
xq270 n2 p2 0 0 standby clk270 vdd 0 qbuf
xqfb p1 n1 0 0 standby ring_clk vdd 0 qbuf
xqdummy p3 n3 0 0 standby dummy_clk vdd 0 qbuf
* divider input and dummy, estimated
cdiv_in ring_clk 0 12f
cdummy dummy_clk 0 4f
.ic v(p0)={vhigh} v(n0)={vlow}
"""


def oscillator_deck(run, title, setting, skip=()):
    text = run.preamble(title)
    text += OSCILLATOR.format(vdd=run.vdd, vhigh=0.75 * run.vdd, vlow=0.35 * run.vdd)
    text += logic_sources(setting, run.vdd, skip=skip + ("bypass", "pump_en"))
    text += clock_loads(["clk0", "clk90", "clk180", "clk270"])
    return text


def sweep_frequencies(run, name, points, workers=WORKERS):
    """Frequency of clk0 at each (setting, vctrl) point, one transient each, split over a few ngspice runs."""
    chunks = [list(range(len(points)))[k::workers] for k in range(min(workers, len(points)))]

    def one(k, indices):
        deck = oscillator_deck(run, f"{name}: tuning points, part {k}", points[indices[0]][0])
        control = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "op",
                   *(f"echo level {key} $&v({key})" for key in ("vmid", "vhi", "vlo")), "destroy all"]
        for index in indices:
            setting, vctrl = points[index]
            control.append(alter_setting(setting, run.vdd, NSEL_BITS + BAND_BITS + TRIM_BITS).rstrip())
            control.append(f"alter vctl dc = {vctrl:.5f}")
            control.append(f"tran {SWEEP_STEP} {SWEEP_STOP} {SWEEP_SAVE} {SWEEP_STEP}")
            control.append(f"wrdata {name}_{index:03d}.txt v(clk0)")
            control.append("destroy all")
        control += ["quit", ".endc", ".end", ""]
        return run.ngspice(f"{name}_{k}", deck + "\n".join(control))

    with ThreadPoolExecutor(len(chunks)) as pool:
        logs = list(pool.map(one, range(len(chunks)), chunks))
    results = []
    for index, (setting, vctrl) in enumerate(points):
        t, v = measure.read_wrdata(run.folder / f"{name}_{index:03d}.txt", ["v(clk0)"])["v(clk0)"]
        edges = measure.crossings(t, v, run.vdd / 2, "rise")
        if len(edges) < 4:
            raise BenchError(f"the ring gave {len(edges)} edges at N = {setting.n}, band {setting.band}, "
                             f"vctrl = {vctrl:.3f} V, trim {setting.trim}: it does not oscillate there")
        results.append(measure.frequency(t, v, run.vdd / 2, 1))
    return np.array(results), echoed(logs[0], "level", ("vmid", "vhi", "vlo"))


def window_levels(run):
    """vhi, vmid and vlo of the bias at the operating point."""
    deck = oscillator_deck(run, "window levels", Setting(n=16))
    control = [".control", "op", *(f"echo level {key} $&v({key})" for key in ("vmid", "vhi", "vlo")),
               "quit", ".endc", ".end", ""]
    return echoed(run.ngspice("levels", deck + "\n".join(control)), "level", ("vmid", "vhi", "vlo"))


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


TRIM_FILTER = """
* trim filter step: the bias alone, its pins held by diodes as in the ring and pump
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vctl vctrl 0 dc 0.9
xbias n_sel2 n_sel1 n_sel0 trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby preset1 preset0
+ vctrl ipump iring itrim_bias vhi vmid vlo vdd 0 bias
vmeter_itrim itrim itrim_bias 0
xpump_load ipump ipump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xring_load iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim_load itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def trim_time_constant(run):
    """Time constant of the filtered trim current after a code step from 16 to 32 with trim_load low."""
    deck = run.preamble("trim filter time constant")
    deck += TRIM_FILTER.format(vdd=run.vdd)
    setting = Setting(n=16, trim=16)
    deck += logic_sources(setting, run.vdd, skip=("bypass", "pump_en", "trim5", "trim4"))
    step = run.vdd
    deck += f"v_trim5 s_trim5 0 pwl(0 0 1u 0 1.001u {step})\nxbuf_trim5 s_trim5 0 0 vdd_bench vdd_bench trim5 sky130_fd_sc_hd__buf_2\n"
    deck += f"v_trim4 s_trim4 0 pwl(0 {step} 1u {step} 1.001u 0)\nxbuf_trim4 s_trim4 0 0 vdd_bench vdd_bench trim4 sky130_fd_sc_hd__buf_2\n"
    deck += "\n".join([".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "tran 20n 81u 0 50n",
                       "wrdata tau.txt i(vmeter_itrim)", "quit", ".endc", ".end", ""])
    run.ngspice("tau", deck)
    t, i = measure.read_wrdata(run.folder / "tau.txt", ["i(vmeter_itrim)"])["i(vmeter_itrim)"]
    before = float(np.interp(0.99e-6, t, i))
    after = float(i[-1])
    if abs(after - before) < 1e-9:
        raise BenchError("the trim code step did not move the trim current")
    target = before + (1 - np.exp(-1)) * (after - before)
    rising = after > before
    cross = measure.crossings(t, i, target, "rise" if rising else "fall")
    cross = cross[cross > 1e-6]
    if not len(cross):
        raise BenchError("the trim current never reached 63 % of its step")
    return (cross[0] - 1e-6) * 1e6


def vco_bench(run):
    points, layout = [], []
    for n in (8, 16):
        for band in BANDS:
            for vctrl in ((0.5, 1.3) if n == 8 else (0.5, 0.9, 1.3)):
                points.append((Setting(n=n, band=band, trim=32), vctrl))
                layout.append((n, band, vctrl))
    for n in (8, 16):
        for code in (0, 32, 63):
            points.append((Setting(n=n, band=8, trim=code), 0.9))
            layout.append((n, "trim", code))
    freqs, levels = sweep_frequencies(run, "tuning", points)
    table = {key: f for key, f in zip(layout, freqs)}
    f_low = table[(8, 15, 0.5)]
    f_high = table[(16, 0, 1.3)]
    overlaps = []
    for n in (8, 16):
        for band in range(15):
            fast_lo, fast_hi = table[(n, band, 0.5)], table[(n, band, 1.3)]
            slow_lo, slow_hi = table[(n, band + 1, 0.5)], table[(n, band + 1, 1.3)]
            narrower = min(fast_hi - fast_lo, slow_hi - slow_lo)
            if narrower <= 0:
                raise BenchError(f"band {band} or {band + 1} at N = {n} does not rise with vctrl")
            overlaps.append(100 * (slow_hi - fast_lo) / narrower)

    # one trim step in frequency: DAC current steps from operating points, times the ring's gain in Hz/A
    lsb = []
    for n in (8, 16):
        currents = trim_currents(run, n)
        ends = [table[(n, "trim", code)] for code in (0, 32, 63)]
        gain = (ends[2] - ends[0]) / (currents[63] - currents[0])
        steps = np.abs(np.diff(currents)) * abs(gain) / ends[1]
        lsb.append(100 * float(steps.max()))
    tau = trim_time_constant(run)

    plot_tuning(run, table, levels)
    print(f"vmid_v = {levels['vmid']:.4f}")
    print(f"f_low_mhz = {f_low / 1e6:.2f}")
    print(f"f_high_mhz = {f_high / 1e6:.2f}")
    print(f"band_overlap_pct = {min(overlaps):.2f}")
    print(f"trim_lsb_pct = {max(lsb):.4f}")
    print(f"trim_tau_us = {tau:.3f}")
    for n in (8, 16):
        kvco = (table[(n, 8, 1.3)] - table[(n, 8, 0.5)]) / 0.8
        print(f"kvco{n}_mhz_per_v = {kvco / 1e6:.1f}")


def plot_tuning(run, table, levels):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
    for axis, n in zip(axes, (8, 16)):
        for band in BANDS:
            volts = [v for v in (0.5, 0.9, 1.3) if (n, band, v) in table]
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


def main(argv):
    if len(argv) != 2 or argv[1] not in ("vco", "loop"):
        print("usage: python3 -m model.bench vco|loop", file=sys.stderr)
        return 2
    try:
        run = Run()
        if argv[1] == "vco":
            vco_bench(run)
        else:
            from .loop import loop_bench
            loop_bench(run)
    except (BenchError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
