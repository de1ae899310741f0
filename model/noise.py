"""Noise budget of the loop, an estimate from simulated sensitivities and device noise."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure
from .sim import (BAND_BITS, F_REF, F_TARGET, N_LOOP, NSEL_BITS, TRIM_BITS, BenchError, Setting, echoed, logic_sources,
                  main, oscillator_deck, tuning_run, tuning_runs, window_levels)

F_OUT = F_TARGET
JITTER_BAND = (10e3, 100e6)
ESTIMATE_NOTE = "estimate from simulated sensitivities and device noise"
PATHS = ("vco", "pump_current", "r_current", "reference")

# ring supply node inside the ring cell, brought out as a pin in these decks
RING_SUPPLY = "vring"
RING_NODES = ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"]
# p_k lags p0 by k/8 of a cycle and n_k lags p_k by half a cycle
NODE_LAG = {f"p{k}": k / 8 for k in range(4)} | {f"n{k}": k / 8 + 0.5 for k in range(4)}
# n_k is p_k half a cycle later with the same loads, so only the p side is sensed and counted twice
SENSED = ["p0", "p1", "p2", "p3"]
# logic inputs of the bias alone
BIAS_ONLY = NSEL_BITS + TRIM_BITS + ["trim_load", "preset1", "preset0"]

KICKS = 20
KICK_SPACING = 5
KICK_CHARGE = 5e-15
KICK_WIDTH = 10e-12
KICK_SETTLE = 2
START = 10e-9
STEPS_PER_CYCLE = 100
SAMPLES = 24
SUPPLY_STEP = 20e-6
STEP_SETTLE = 5e-9
STEP_MEASURE = 10e-9
NOISE_SWEEP = "dec 5 1e3 1e9"
FROZEN_SWEEP = "dec 2 1e3 1e9"
RESET_WIDTH = 140e-12
# band of the tail noise ranking by device
DEVICE_BAND = (100e3, 10e6)


# spectra

@dataclass
class Source:
    """One-sided noise density of one source on a frequency grid.

    path says where it enters: vco (rad^2/Hz of free-running phase at F_OUT), reference (rad^2/Hz of
    reference phase), pump_current (A^2/Hz into vctrl) or r_current (A^2/Hz of the filter resistor's
    short-circuit current).
    """
    name: str
    path: str
    f: np.ndarray
    psd: np.ndarray

    def __post_init__(self):
        if self.path not in PATHS:
            raise ValueError(f"{self.name}: path must be one of {', '.join(PATHS)}, not {self.path!r}")
        self.f = measure._increasing(f"{self.name} frequencies", self.f, 2)
        self.psd = measure._series(f"{self.name} density", self.psd, 2)
        if self.psd.size != self.f.size:
            raise ValueError(f"{self.name}: {self.f.size} frequencies and {self.psd.size} densities")
        if self.f[0] <= 0 or np.any(self.psd <= 0):
            raise ValueError(f"{self.name}: frequencies and densities must be positive")

    def at(self, f):
        """Log-log interpolation; a frequency outside the grid raises."""
        f = np.asarray(f, dtype=float)
        if f.min() < self.f[0] * (1 - 1e-9) or f.max() > self.f[-1] * (1 + 1e-9):
            raise ValueError(f"{self.name} covers {self.f[0]:.3g} to {self.f[-1]:.3g} Hz, "
                             f"not {f.min():.3g} to {f.max():.3g} Hz")
        return np.exp(np.interp(np.log(f), np.log(self.f), np.log(self.psd)))


def l_dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi) / 2)


@dataclass
class Ring:
    """Free-running ring phase noise at F_OUT, with the figures behind it."""
    source: Source
    f0: float
    band: int
    vctrl: float
    gamma_rms: float
    gamma_dc: float
    flicker_corner: float
    kick_residue: float
    hz_per_amp: float
    supply: float
    kvco: float = None

    @property
    def l1mhz_dbc(self):
        return float(l_dbc(self.source.at(1e6)))


@dataclass
class Budget:
    total_ps: float
    shares: list
    f: np.ndarray
    output: dict = field(repr=False)

    def share(self, name):
        return dict(self.shares)[name]


def integrate(f, s):
    """Integral of a density over its grid, trapezoidal in log frequency."""
    f = measure._increasing("frequencies", f, 2)
    s = measure._series("density", s, 2)
    if f.size != s.size:
        raise ValueError("frequencies and density differ in length")
    y = s * f
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(np.log(f))))


def ranked(shares):
    """(name, ps) pairs, largest first."""
    pairs = list(shares.items()) if isinstance(shares, dict) else list(shares)
    for name, value in pairs:
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"share {name} is {value}")
    return sorted(pairs, key=lambda pair: pair[1], reverse=True)


def to_output(loop, source, f):
    """One-sided output phase density (rad^2/Hz at F_OUT) of a source, through the loop."""
    if source.path == "vco":
        gain = np.abs(loop.output_from_vco(f)) ** 2
    elif source.path == "reference":
        gain = np.abs(loop.output_from_reference(f)) ** 2
    elif source.path == "pump_current":
        gain = np.abs(loop.output_from_pump_current(f)) ** 2
    else:
        # Norton equivalent into vctrl: the resistor's noise voltage drives R in series with C1
        series = loop.r + 1 / (2j * np.pi * f * loop.c1)
        gain = np.abs(loop.output_from_pump_current(f)) ** 2 * (loop.r / np.abs(series)) ** 2
    return np.asarray(gain, dtype=float) * source.at(f)


def jitter_budget(loop, ring, sources, folder=None, corner="", points=2001):
    """Integrated rms jitter at F_OUT over JITTER_BAND, in total and by source, largest first."""
    listed = [ring.source if isinstance(ring, Ring) else ring] + list(sources)
    names = [source.name for source in listed]
    if len(set(names)) != len(names):
        raise ValueError(f"a source is listed twice: {names}")
    f = np.geomspace(*JITTER_BAND, points)
    output, shares = {}, {}
    for source in listed:
        output[source.name] = to_output(loop, source, f)
        if not np.all(np.isfinite(output[source.name])):
            raise ValueError(f"{source.name}: the loop's transfer gave a non-finite density")
        shares[source.name] = np.sqrt(integrate(f, output[source.name])) / (2 * np.pi * F_OUT) * 1e12
    total = float(np.sqrt(sum(value ** 2 for value in shares.values())))
    budget = Budget(total, ranked(shares), f, output)
    if folder is not None:
        plot_budget(budget, Path(folder), corner)
    return budget


def plot_budget(budget, folder, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4.5))
    for name, share in budget.shares:
        axis.semilogx(budget.f, l_dbc(budget.output[name]), lw=1, label=f"{name} {share:.2f} ps")
    total = sum(budget.output.values())
    axis.semilogx(budget.f, l_dbc(total), "k--", lw=1.2, label=f"total {budget.total_ps:.2f} ps")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 800 MHz (dBc/Hz)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"tyrstrobe output phase noise by source, schematic, {corner} corner\n({ESTIMATE_NOTE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "noise_budget.png", dpi=80)
    plt.close(figure)


# impulse sensitivity

@dataclass
class Sensitivity:
    """Phase shift per injected charge (rad/C) against the phase of the kick in the cycle (0 to 1)."""
    phase: np.ndarray
    gamma: np.ndarray
    f0: float
    residue: float

    def at(self, phase):
        return np.interp(np.mod(phase, 1.0), self.phase, self.gamma, period=1.0)


def impulse_sensitivity(edges, kick_times, charge, settle=KICK_SETTLE):
    """ISF from one run with charge kicks spaced by several cycles.

    edges are the consecutive rising zero crossings of the ring's differential output. Each kick's delay
    comes from the settled edges (all but the first `settle` cycles after a kick) of the two stretches on
    either side of it, fitted with a cubic in edge index for the ring's own drift plus one step at each
    kick. The phase shift is positive when the edges come early.
    """
    edges = measure._increasing("edges", edges, 4)
    kicks = measure._increasing("kick times", kick_times, 2)
    charge = measure._number("charge", charge)
    if charge == 0:
        raise ValueError("charge is zero")
    period = float(np.median(np.diff(edges)))
    if np.any(np.abs(np.diff(edges) / period - 1) > 0.25):
        raise ValueError("the edges are not those of one steady oscillation")
    spacing = float(np.median(np.diff(kicks)))
    if kicks[0] < edges[1] or kicks[-1] > edges[-1]:
        raise ValueError("the kicks must lie inside the record")

    # settled edges between kicks, the first stretch being everything before the first kick
    bounds = np.concatenate([[kicks[0] - spacing], kicks, [kicks[-1] + spacing]])
    stretches = []
    for number in range(bounds.size - 1):
        begin = bounds[number] + (settle * period if number else 0.0)
        inside = np.flatnonzero((edges > begin) & (edges < bounds[number + 1]))
        if inside.size < 2:
            where = "before the first kick" if number == 0 else f"after kick {number - 1}"
            raise ValueError(f"fewer than two settled edges {where}: space the kicks further")
        stretches.append(inside)

    # two stretches on either side of each kick, a cubic drift and a step at every kick inside
    shifts, residue = np.empty(kicks.size), 0.0
    for number, kick in enumerate(kicks):
        first, last = max(number - 1, 0), min(number + 3, len(stretches))
        index = np.concatenate(stretches[first:last])
        span = (index - np.mean(index)) / (index[-1] - index[0])
        inside = range(first, last - 1)
        design = np.column_stack([span ** power for power in range(4)] +
                                 [(edges[index] > kicks[k]).astype(float) for k in inside])
        solution, _, rank, _ = np.linalg.lstsq(design, edges[index], rcond=None)
        if rank < design.shape[1]:
            raise ValueError(f"the delay of kick {number} cannot be told from the drift")
        residue = max(residue, float(np.max(np.abs(design @ solution - edges[index]))))
        shifts[number] = -2 * np.pi / period * solution[4 + number - first]

    before = np.searchsorted(edges, kicks) - 1
    phase = np.mod((kicks - edges[before]) / period, 1.0)
    order = np.argsort(phase)
    gaps = np.diff(np.concatenate([phase[order], [phase[order][0] + 1]]))
    if gaps.max() > 0.2:
        raise ValueError(f"the kicks leave a gap of {gaps.max():.2f} cycle")
    return Sensitivity(phase[order], shifts[order] / charge, 1 / period, residue / period)


def ring_spectrum(sensitivity, samples, f, f_white):
    """Phase noise density (rad^2/Hz at the ring's own frequency) from node noise sampled over a cycle.

    samples maps node -> device -> (flicker, total), each an array of shape (sample, frequency) of
    short-circuit current densities (A^2/Hz) at the node, sampled at phases k / K of the cycle.
    """
    f = measure._increasing("frequencies", f, 2)
    white_index = int(np.argmin(np.abs(np.log(f / f_white))))
    omega_flicker = np.zeros(f.size)
    omega_white = 0.0
    for node, devices in samples.items():
        if node not in NODE_LAG:
            raise ValueError(f"no phase lag known for node {node}")
        for flicker, total in devices.values():
            flicker, total = np.asarray(flicker), np.asarray(total)
            if flicker.shape != total.shape or flicker.ndim != 2 or flicker.shape[1] != f.size:
                raise ValueError(f"node {node}: the noise samples do not match the frequency grid")
            phases = np.arange(flicker.shape[0]) / flicker.shape[0]
            gamma = sensitivity.at(phases - NODE_LAG[node])
            omega_flicker += np.mean(gamma[:, None] * np.sqrt(flicker), axis=0) ** 2
            omega_white += float(np.mean(gamma ** 2 * total[:, white_index]))
    if omega_white <= 0:
        raise ValueError("the ring's node noise is zero")
    return (omega_flicker + omega_white) / (2 * np.pi * f) ** 2, omega_flicker, omega_white


# ngspice ascii raw files and device noise

def read_raw(path):
    """Vectors of the first plot of an ngspice ascii raw file with real data."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    head = {}
    try:
        number = next(k for k, line in enumerate(lines) if line.startswith("Variables:"))
        for line in lines[:number]:
            key, _, value = line.partition(":")
            head[key.strip()] = value.strip()
        count = int(head["No. Variables"])
        points = int(head["No. Points"])
        names = [lines[number + 1 + k].split()[1] for k in range(count)]
        start = number + 1 + count
        values = lines[start].strip()
    except (StopIteration, KeyError, ValueError, IndexError):
        raise ValueError(f"{path}: no complete header and variable list") from None
    if head.get("Flags") != "real" or values != "Values:":
        raise ValueError(f"{path}: not an ascii raw file of real values")
    fields = " ".join(lines[start + 1:]).split()
    width = len(names) + 1
    if points < 1 or len(fields) != points * width:
        raise ValueError(f"{path}: {len(fields)} fields for {points} points of {len(names)} vectors")
    try:
        table = np.array(fields, dtype=float).reshape(points, width)[:, 1:]
    except ValueError:
        raise ValueError(f"{path}: non-numeric value") from None
    # ngspice can return NaN for one generator of a device (a switch's channel thermal noise at -40 C) and
    # still give a finite device total, so only the vectors that are used are checked
    if not np.all(np.isfinite(table[:, 0])):
        raise ValueError(f"{path}: NaN or infinite value in {names[0]}")
    return {name: table[:, index] for index, name in enumerate(names)}


def device_noise(vectors):
    """{device: (flicker, total)} as densities squared, from a noise1 plot's per-generator vectors."""
    names = [name for name in vectors if re.match(r"onoise[._]", name) and name != "onoise_spectrum"]
    found = {}
    for name in names:
        cuts = [match.start() for match in re.finditer(r"[._]", name)][1:]
        if any(name[:cut] in vectors for cut in cuts):
            continue
        device = re.sub(r"^onoise[._]([a-z]\.)?", "", name)
        flicker = vectors.get(f"{name}.1overf", vectors.get(f"{name}_1overf"))
        total = np.asarray(vectors[name]) ** 2
        flicker = np.zeros_like(total) if flicker is None else np.asarray(flicker) ** 2
        if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))):
            raise ValueError(f"the noise of {device} is not finite")
        found[device] = (flicker, total)
    if not found:
        raise ValueError("the noise plot holds no device contributions (pts_per_summary missing?)")
    return found


def ring_cells(subckt):
    """Instance names of the non-kit cells (delay stages) inside the ring subcircuit."""
    cells = []
    for line in subckt.splitlines():
        tokens = [token for token in line.split() if "=" not in token]
        if tokens and tokens[0].lower().startswith("x") and not tokens[-1].startswith("sky130_fd_pr__"):
            cells.append(tokens[0].lower())
    if not cells:
        raise BenchError("the ring subcircuit holds no delay cells")
    return cells


def tap(netlist, cell, node):
    """A cell's subcircuit with one inner node as an extra last pin ({cell}_tap), and its body."""
    if not Path(netlist).is_file():
        raise BenchError(f"{netlist} is missing")
    text = Path(netlist).read_text(errors="replace")
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"{netlist} holds no {cell} subcircuit")
    body = found.group(2)
    if not re.search(rf"(?<![\w.]){node}(?![\w.])", body):
        raise BenchError(f"the {cell} subcircuit has no node {node}")
    header = f".subckt {cell}_tap {' '.join(found.group(1).split())} {node}"
    return f"{header}\n{body}.ends {cell}_tap\n", body


def ring_tap(netlist):
    """The ring with its supply node as an extra last pin (ring_tap), and its delay cells."""
    text, body = tap(netlist, "ring", RING_SUPPLY)
    return text, ring_cells(body)


def in_cells(device, instance, cells):
    return any(device.startswith(f"{instance}.{cell}.") for cell in cells)


# decks

def simulate(run, name, deck, outputs):
    """Run a deck after removing its outputs, so that a file left by an earlier run is never read."""
    for output in outputs:
        (run.folder / output).unlink(missing_ok=True)
    return run.ngspice(name, deck)


def tapped_oscillator(run, title, setting, vctrl):
    deck = oscillator_deck(run, title, setting)
    deck = deck.replace("vctl vctrl_src 0 dc 0.9", f"vctl vctrl_src 0 dc {vctrl:.5f}")
    deck, count = re.subn(r"^(xring .* vdd 0) ring$", r"\1 ring_supply ring_tap", deck, flags=re.M)
    if count != 1:
        raise BenchError("the oscillator deck's ring instance was not found")
    tap, cells = ring_tap(run.netlist)
    return deck + tap, cells


def bias_point(run, setting, vctrl):
    """Ring pin currents and vmid that the bias gives at this setting and vctrl, from an operating point."""
    deck, _ = tapped_oscillator(run, "bias operating point", setting, vctrl)
    deck, count = re.subn(r"^(\+ vctrl vctrl ipump) iring ", r"\1 iring_bias ", deck, flags=re.M)
    if count != 1:
        raise BenchError("the oscillator deck's bias instance was not found")
    deck += "vmeter_iring iring iring_bias 0\n"
    control = [".control", "op", "echo point iring $&i(vmeter_iring)", "echo point itrim $&i(vmeter_itrim)",
               "echo point vmid $&v(vmid)", "quit", ".endc", ".end", ""]
    return echoed(run.ngspice("noise_point", deck + "\n".join(control)), "point", ("iring", "itrim", "vmid"))


def kick_run(run, setting, vctrl, point, f_guess):
    """One transient of the ring and its buffers with charge kicks into p0, then a step of supply current.

    The bias is replaced by sinks at its operating currents (as on the ring testbench), which saves a
    quarter of the run and keeps the trim filter from drifting under the kicks.
    """
    period = 1 / f_guess
    kicks = START + period * (KICK_SPACING * np.arange(KICKS) + (np.arange(KICKS) + 0.5) / KICKS)
    step_at = kicks[-1] + KICK_SPACING * period
    stop = step_at + STEP_SETTLE + STEP_MEASURE
    step = period / STEPS_PER_CYCLE
    deck, _ = tapped_oscillator(run, "ring impulse sensitivity", setting, vctrl)
    deck, count = re.subn(r"^xbias .*\n\+ .*\n", "", deck, flags=re.M)
    deck, loads = re.subn(r"^(vmeter_itrim|xpump_load) .*\n", "", deck, flags=re.M)
    # the buffers of the inputs that only the bias takes now drive nothing
    unused = "|".join(BIAS_ONLY)
    deck, buffers = re.subn(rf"^(v|xbuf)_({unused}) .*\n", "", deck, flags=re.M)
    if count != 1 or loads != 2 or buffers != 2 * len(BIAS_ONLY):
        raise BenchError("the oscillator deck's bias was not found")
    pulses = ["0 0"] + [f"{t - KICK_WIDTH / 2:.6e} 0 {t:.6e} {2 * KICK_CHARGE / KICK_WIDTH:.6e} {t + KICK_WIDTH / 2:.6e} 0"
                        for t in kicks]
    deck += f"""
* bias stand-ins at the operating point
iiring iring 0 dc {point["iring"]:.6e}
iitrim itrim 0 dc {point["itrim"]:.6e}
vvmid vmid 0 dc {point["vmid"]:.5f}
* charge kicks into p0, triangles of {KICK_CHARGE * 1e15:g} fC
ikick 0 p0 pwl({' '.join(pulses)})
* supply current step for the ring's gain in Hz/A
istep 0 ring_supply pwl(0 0 {step_at:.6e} 0 {step_at + 100e-12:.6e} {SUPPLY_STEP:.4e})
"""
    vectors = " ".join(f"v({node})" for node in RING_NODES + ["ring_supply"])
    control = [".control", "option klu", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
               f"tran {step:.4e} {stop:.6e} {START - 5e-9:.6e} {step:.4e}",
               f"wrdata noise_kicks.txt {vectors}", "quit", ".endc", ".end", ""]
    simulate(run, "noise_kicks", deck + "\n".join(control), ["noise_kicks.txt"])
    waves = measure.read_wrdata(run.folder / "noise_kicks.txt", [f"v({node})" for node in RING_NODES + ["ring_supply"]])
    return waves, kicks, step_at


def differential_edges(waves):
    t, p = waves["v(p0)"]
    _, n = waves["v(n0)"]
    return measure.crossings(t, p - n, 0.0, "rise")


def frozen_noise(run, setting, vctrl, vmid, levels):
    """Short-circuit noise at the sensed ring nodes with every ring node and the supply held at sampled levels.

    levels: {node: array of sampled values}, for RING_NODES and ring_supply. Returns the frequency grid and
    {node: {device: (flicker, total)}} with arrays of shape (sample, frequency), ring delay cells only.
    """
    tap, cells = ring_tap(run.netlist)
    deck = run.preamble("ring noise at frozen points of its cycle") + tap
    deck += f"""
vdd vdd 0 {run.vdd}
vdd_bench vdd_bench 0 {run.vdd}
vctl vctrl 0 dc {vctrl:.5f}
vmidsrc vmid 0 dc {vmid:.5f}
* tail off, the supply is held
xring vctrl vmid vdd vdd band3 band2 band1 band0 {' '.join(RING_NODES)} vdd 0 ring_supply ring_tap
"""
    deck += logic_sources(setting, run.vdd, names=BAND_BITS)
    held = RING_NODES + ["ring_supply"]
    for node in held:
        deck += f"vf_{node} {node} 0 dc {levels[node][0]:.6f} ac 1\n"
    for node in SENSED:
        deck += f"hs_{node} sense_{node} 0 vf_{node} 1\n"
    control = [".control", "set filetype=ascii"]
    count = len(levels["p0"])
    for k in range(count):
        control += [f"alter vf_{node} dc = {levels[node][k]:.6f}" for node in held]
        for node in SENSED:
            control += [f"noise v(sense_{node}) vf_{node} {FROZEN_SWEEP} 1", "setplot noise1",
                        f"write noise_frozen_{k}_{node}.raw", "destroy all"]
    control += ["quit", ".endc", ".end", ""]
    simulate(run, "noise_frozen", deck + "\n".join(control),
             [f"noise_frozen_{k}_{node}.raw" for k in range(count) for node in SENSED])

    samples, f = {}, None
    for node in SENSED:
        rows = []
        for k in range(count):
            path = run.folder / f"noise_frozen_{k}_{node}.raw"
            vectors = read_raw(path)
            path.unlink()
            if f is None:
                f = vectors["frequency"]
            rows.append({device: pair for device, pair in device_noise(vectors).items() if in_cells(device, "xring", cells)})
        devices = set(rows[0])
        if not devices or any(set(row) != devices for row in rows):
            raise BenchError(f"node {node}: the ring's devices differ between samples")
        samples[node] = {device: (np.array([row[device][0] for row in rows]), np.array([row[device][1] for row in rows]))
                         for device in sorted(devices)}
    return f, samples


def ring_phase_noise(run, setting=None, vctrl=None):
    """Free-running phase noise of the ring at F_OUT from .noise at SAMPLES points of its cycle and the ISF.

    Without a setting and vctrl, the band nearest F_OUT at vmid and the vctrl that gives F_OUT in it are found.
    """
    kvco = None
    if setting is None or vctrl is None:
        band, vctrl, kvco = lock_point(run, window_levels(run)["vmid"])
        setting = Setting(n=N_LOOP, band=band)
    point = bias_point(run, setting, vctrl)
    waves, kicks, step_at = kick_run(run, setting, vctrl, point, F_OUT)
    edges = differential_edges(waves)
    kicked = edges[edges < step_at]
    sensitivity = impulse_sensitivity(kicked, kicks, KICK_CHARGE)

    # a settled cycle before the first kick
    period = 1 / sensitivity.f0
    begin = edges[edges < kicks[0]][-2]
    times = begin + period * np.arange(SAMPLES) / SAMPLES
    sampled = {}
    for node in RING_NODES + ["ring_supply"]:
        t, v = waves[f"v({node})"]
        sampled[node] = np.interp(times, t, v)
    f, samples = frozen_noise(run, setting, vctrl, point["vmid"], sampled)
    s_phi, flicker, white = ring_spectrum(sensitivity, samples, f, sensitivity.f0)
    # the n side doubles the sensed p side; phase at F_OUT scales with F_OUT / f0
    scale = 2 * (F_OUT / sensitivity.f0) ** 2
    ratio = np.log(flicker / white)
    corner = float(np.exp(np.interp(0.0, ratio[::-1], np.log(f)[::-1])))

    # ring gain in Hz/A from the supply current step
    before = edges[(edges > step_at - STEP_MEASURE) & (edges < step_at)]
    after = edges[(edges > step_at + STEP_SETTLE) & (edges < step_at + STEP_SETTLE + STEP_MEASURE)]
    if before.size < 3 or after.size < 3:
        raise BenchError("too few edges around the supply current step")
    f_before = (before.size - 1) / (before[-1] - before[0])
    f_after = (after.size - 1) / (after[-1] - after[0])
    t, supply = waves["v(ring_supply)"]
    window = (t > kicks[0] - 4 * period) & (t < kicks[0])
    # the kicks' phases are not evenly spread, so the ISF is averaged on an even grid
    gamma = sensitivity.at(np.arange(240) / 240)
    return Ring(Source("ring", "vco", f, s_phi * scale), sensitivity.f0, setting.band, vctrl,
                float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma)), corner,
                sensitivity.residue, (f_after - f_before) / SUPPLY_STEP, float(np.mean(supply[window])), kvco)


def lock_point(run, vmid):
    """Band nearest F_OUT at vmid, the control voltage that gives F_OUT in it, and K_vco there."""
    halves = tuning_runs(run, [("noise_bands_fast", N_LOOP, [(band, vmid) for band in range(8)]),
                               ("noise_bands_slow", N_LOOP, [(band, vmid) for band in range(8, 16)])])
    at_vmid = {band: f for found, _ in halves for (band, _), f in found.items()}
    band = min(at_vmid, key=lambda b: abs(at_vmid[b] - F_OUT))
    volts = [vmid - 0.2, vmid + 0.2]
    found, _ = tuning_run(run, "noise_bracket", N_LOOP, [(band, v) for v in volts], dwell=16e-9)
    low, high = found[(band, volts[0])], found[(band, volts[1])]
    if not min(low, high) <= F_OUT <= max(low, high):
        raise BenchError(f"band {band} spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz and misses {F_OUT / 1e6:.0f} MHz")
    kvco = (high - low) / (volts[1] - volts[0])
    return band, volts[0] + (F_OUT - low) / kvco, kvco


def largest_devices(f, currents, count=5, band=DEVICE_BAND):
    """The count largest (device, share) pairs, share being a device's part of the summed S_i/f^2 over the band.

    currents: {device: current noise density squared (A^2/Hz) on the grid f}.
    """
    f = measure._increasing("frequencies", f, 2)
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9) or inside.sum() < 2:
        raise ValueError(f"the grid {f[0]:.3g} to {f[-1]:.3g} Hz does not cover {band[0]:.3g} to {band[1]:.3g} Hz")
    if not currents:
        raise ValueError("no device noise to rank")
    powers = {}
    for device, density in currents.items():
        density = measure._series(f"{device} density", density, 2)
        if density.size != f.size:
            raise ValueError(f"{device}: {density.size} densities on {f.size} frequencies")
        powers[device] = integrate(f[inside], density[inside] / f[inside] ** 2)
    whole = sum(powers.values())
    if not whole > 0:
        raise ValueError("the devices' noise sums to zero")
    return ranked({device: power / whole for device, power in powers.items()})[:count]


def bias_noise(run, ring):
    """Tail current noise into the ring supply (bias, V2I and tail devices), as free-running phase noise."""
    deck, cells = tapped_oscillator(run, "tail current noise", Setting(n=N_LOOP, band=ring.band), ring.vctrl)
    deck += f"""
* supply held at its mean level in oscillation, its current sensed
vf_supply ring_supply 0 dc {ring.supply:.6f} ac 1
hs_supply sense_supply 0 vf_supply 1
"""
    control = [".control", "set filetype=ascii", f"noise v(sense_supply) vf_supply {NOISE_SWEEP} 1", "setplot noise1",
               "write noise_tail.raw", "quit", ".endc", ".end", ""]
    simulate(run, "noise_tail", deck + "\n".join(control), ["noise_tail.raw"])
    vectors = read_raw(run.folder / "noise_tail.raw")
    devices = device_noise(vectors)
    chosen = [device for device in devices
              if device.startswith("xbias.") or (device.startswith("xring.") and not in_cells(device, "xring", cells))]
    if not chosen:
        raise BenchError("no bias or tail device reached the ring supply")
    current = sum(devices[device][1] for device in chosen)
    f = vectors["frequency"]

    # largest devices, a guide to where the tail noise comes from
    top = largest_devices(f, {device: devices[device][1] for device in chosen})
    print(f"# tail current noise by device, share of S_i/f^2 over 100 kHz to 10 MHz ({ESTIMATE_NOTE})")
    inside = (f >= DEVICE_BAND[0]) & (f <= DEVICE_BAND[1])
    for k, (device, share) in enumerate(top, 1):
        flicker, total = (integrate(f[inside], part[inside] / f[inside] ** 2) for part in devices[device])
        print(f"# bias_device{k} {device}, {100 * flicker / total:.0f} % of it flicker")
        print(f"bias_device{k}_pct = {100 * share:.1f}")
    gain = ring.hz_per_amp * F_OUT / ring.f0
    return Source("bias", "vco", f, gain ** 2 * current / f ** 2)


PUMP = """
* pump with both sources on, as during the detector's reset pulse, vctrl held and its current sensed
vsense_vctrl vctrl_src vctrl dc 0
hs_vctrl sense_vctrl 0 vsense_vctrl 1
xcp up upb dn dnb ipump_cp pump_en vctrl vdd 0 cp
xlpf vctrl vc1_held 0 lpf
vf_vc1 vc1_held 0 dc {vctrl:.5f} ac 1
hs_vc1 sense_vc1 0 vf_vc1 1
"""


def pump_and_filter_noise(run, vctrl, reset_width):
    """Pump output current noise in its lock state (on only for the reset pulse), and R's current noise."""
    deck = oscillator_deck(run, "pump and filter noise", Setting(n=N_LOOP))
    deck = deck.replace("vctl vctrl_src 0 dc 0.9", f"vctl vctrl_src 0 dc {vctrl:.5f} ac 1")
    deck = deck.replace("rctl vctrl_src vctrl 1k\n", "")
    # the pump takes the bias's pump current in place of the bench's diode load
    deck, count = re.subn(r"^xpump_load ipump .*$", "vmeter_ipump ipump ipump_cp 0", deck, flags=re.M)
    if count != 1:
        raise BenchError("the oscillator deck's pump load was not found")
    deck += PUMP.format(vctrl=vctrl)
    levels = {"up": 1, "upb": 0, "dn": 1, "dnb": 0, "pump_en": 1}
    for name, level in levels.items():
        deck += f"v_{name} s_{name} 0 dc {run.vdd * level:.4f}\n"
        deck += f"xbuf_{name} s_{name} 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2\n"
    control = [".control", "set filetype=ascii", "op", "echo pump icp $&i(vmeter_ipump)",
               f"noise v(sense_vctrl) vctl {NOISE_SWEEP} 1", "setplot noise1", "write noise_pump.raw", "destroy all",
               f"noise v(sense_vc1) vf_vc1 {NOISE_SWEEP} 1", "setplot noise1", "write noise_filter.raw",
               "quit", ".endc", ".end", ""]
    log = simulate(run, "noise_pump", deck + "\n".join(control), ["noise_pump.raw", "noise_filter.raw"])
    icp = abs(echoed(log, "pump", ["icp"])["icp"])

    vectors = read_raw(run.folder / "noise_pump.raw")
    devices = device_noise(vectors)
    chosen = [device for device in devices if device.startswith(("xcp.", "xbias."))]
    if not chosen:
        raise BenchError("no pump or bias device reached vctrl")
    flicker = sum(devices[device][0] for device in chosen)
    total = sum(devices[device][1] for device in chosen)
    duty = reset_width * F_REF
    # gated white noise keeps the duty of its power; flicker, slow against the gate, keeps the duty of its amplitude
    pump = Source("pump", "pump_current", vectors["frequency"], duty * (total - flicker) + duty ** 2 * flicker)

    vectors = read_raw(run.folder / "noise_filter.raw")
    devices = device_noise(vectors)
    chosen = [device for device in devices if device.startswith("xlpf.")]
    if not chosen:
        raise BenchError("the loop filter shows no noise device")
    resistor = Source("r", "r_current", vectors["frequency"], sum(devices[device][1] for device in chosen))
    return pump, resistor, icp


REFERENCE = """
* reference through 50 ohm with 100 ps edges, receiver and detector with their top-level loads
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p {half:.6e} {period:.6e})
rref ref_src ref_in 50
xrefbuf ref_in ref vdd 0 mid refbuf_tap
xrefinv ref 0 0 vdd vdd refb sky130_fd_sc_hd__inv_2
cwire_ref ref 0 12f
xpfd ref fb up upb dn dnb vdd 0 refn pfd_tap
v_fb s_fb 0 dc 0
xbuf_fb s_fb 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
cwire_up up 0 4f
cwire_upb upb 0 4f
cwire_dn dn 0 4f
cwire_dnb dnb 0 4f
"""
# each node of the reference path: the node, its driving input, its edge on a rising reference and its devices
REFERENCE_NODES = [("mid", "ref_in", "fall", "xrefbuf."), ("ref", "mid", "rise", "xrefbuf."),
                   ("refn", "ref", "fall", "xpfd.xinr.")]


def reference_deck(run, title):
    refbuf, _ = tap(run.netlist, "refbuf", "mid")
    pfd, _ = tap(run.netlist, "pfd", "refn")
    text = run.preamble(title) + refbuf + pfd + f"vdd vdd 0 {run.vdd}\n"
    return text + REFERENCE.format(vdd=run.vdd, half=1 / F_REF / 2 - 100e-12, period=1 / F_REF)


def edge_timing(t, v, vdd, edge):
    """Crossing time of vdd/2 and the slope there (V/s), for the first edge of the given sense."""
    times = measure.crossings(t, v, vdd / 2, edge)
    if not times.size:
        raise BenchError(f"no {edge} edge at vdd/2")
    k = int(np.searchsorted(t, times[0]))
    return float(times[0]), abs(float((v[k] - v[k - 1]) / (t[k] - t[k - 1])))


def reference_noise(run):
    """Edge jitter of the reference receiver and the detector's input inverter, as reference phase noise.

    Each node is frozen at its crossing (its input held where the transient has it, the node held at
    vdd/2) for its short-circuit noise current S and its capacitance C. The noise is integrated over the
    time the edge takes to reach vdd/2 (tau = vdd / (2 SR)), so an edge moves by the charge over C SR.
    """
    deck = reference_deck(run, "reference path edges")
    control = [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "tran 2p 4n 1n 2p",
               "wrdata noise_refedges.txt v(ref_in) v(mid) v(ref) v(refn)", "quit", ".endc", ".end", ""]
    simulate(run, "noise_refedges", deck + "\n".join(control), ["noise_refedges.txt"])
    waves = measure.read_wrdata(run.folder / "noise_refedges.txt", ["v(ref_in)", "v(mid)", "v(ref)", "v(refn)"])

    f, timing_white, timing_flicker = None, 0.0, 0.0
    for node, driver, edge, prefix in REFERENCE_NODES:
        t, v = waves[f"v({node})"]
        crossing, slope = edge_timing(t, v, run.vdd, edge)
        t_in, v_in = waves[f"v({driver})"]
        held = float(np.interp(crossing, t_in, v_in))
        deck = reference_deck(run, f"reference path frozen at the {node} edge")
        if driver == "ref_in":
            deck = re.sub(r"^(vref|rref) .*\n", "", deck, flags=re.M)
        deck += f"vf_{driver} {driver} 0 dc {held:.6f}\n"
        deck += f"vf_{node} {node} 0 dc {run.vdd / 2:.5f} ac 1\nhs_{node} sense_{node} 0 vf_{node} 1\n"
        control = [".control", "set filetype=ascii", "ac lin 1 1e9 1e9", f"let admittance = imag(i(vf_{node}))",
                   "echo frozen cap $&admittance", "destroy all",
                   f"noise v(sense_{node}) vf_{node} {NOISE_SWEEP} 1", "setplot noise1", f"write noise_ref_{node}.raw",
                   "quit", ".endc", ".end", ""]
        log = simulate(run, f"noise_ref_{node}", deck + "\n".join(control), [f"noise_ref_{node}.raw"])
        capacitance = abs(echoed(log, "frozen", ["cap"])["cap"]) / (2 * np.pi * 1e9)
        vectors = read_raw(run.folder / f"noise_ref_{node}.raw")
        devices = device_noise(vectors)
        chosen = [device for device in devices if device.startswith(prefix)]
        if not chosen or capacitance <= 0:
            raise BenchError(f"the reference path shows no device noise or no capacitance at {node}")
        flicker = sum(devices[device][0] for device in chosen)
        white = float(sum(devices[device][1] for device in chosen)[-1] - flicker[-1])
        f = vectors["frequency"] if f is None else f

        variance, slow = edge_jitter(white, flicker, capacitance, slope, run.vdd)
        timing_white += variance
        timing_flicker = timing_flicker + slow
    return Source("ref", "reference", f, reference_phase(timing_white, timing_flicker))


def edge_jitter(white, flicker, capacitance, slope, vdd):
    """Variance (s^2) of one edge from white current noise, and the timing density (s^2/Hz) from flicker.

    The edge integrates the node's noise current for tau = vdd / (2 SR), and a charge q moves it by q / (C SR).
    """
    tau = vdd / 2 / slope
    return white / 2 * tau / (capacitance * slope) ** 2, np.asarray(flicker) * (tau / (capacitance * slope)) ** 2


def reference_phase(variance, flicker):
    """Reference phase density (rad^2/Hz): one edge a reference cycle samples the white part."""
    return (2 * np.pi * F_REF) ** 2 * (2 * variance / F_REF + np.asarray(flicker))


def source_spectra(run, ring, reset_width=RESET_WIDTH):
    """The sources other than the ring: bias and V2I, pump, loop filter resistor and reference path."""
    bias = bias_noise(run, ring)
    pump, resistor, icp = pump_and_filter_noise(run, ring.vctrl, reset_width)
    return {"bias": bias, "pump": pump, "r": resistor, "ref": reference_noise(run)}, icp


def noise_bench(run, argv=None):
    """python3 -m model.noise [--band B --vctrl V --kvco HZ_PER_V]: the budget at one corner, N = 16.

    The loop filter and the detector gain are the design values here; the model bench uses its fitted ones.
    """
    import argparse

    from .transfer import Loop

    parser = argparse.ArgumentParser(prog="python3 -m model.noise")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--kvco", type=float)
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    given = [args.band is not None, args.vctrl is not None, args.kvco is not None]
    if any(given) and not all(given):
        raise BenchError("give --band, --vctrl and --kvco together, or none of them")

    setting = Setting(n=N_LOOP, band=args.band) if all(given) else None
    ring = ring_phase_noise(run, setting, args.vctrl)
    sources, icp = source_spectra(run, ring)
    kvco = ring.kvco or args.kvco
    loop = Loop(n=N_LOOP, icp=icp, kpd=1.0, r=25e3, c1=45e-12, c2=0.4e-12, kvco=kvco)
    budget = jitter_budget(loop, ring, sources.values(), run.folder, run.corner)

    print(f"# {ESTIMATE_NOTE}; schematic, band {ring.band}, vctrl {ring.vctrl:.4f} V, ring at {ring.f0 / 1e6:.1f} MHz")
    print("# loop filter and detector gain at their design values (R 25 kohm, C1 45 pF, C2 0.4 pF, K_pd 1)")
    print(f"ring_l1mhz_dbc = {ring.l1mhz_dbc:.2f}")
    print(f"ring_flicker_corner_khz = {ring.flicker_corner / 1e3:.1f}")
    print(f"isf_rms_rad_per_fc = {ring.gamma_rms * 1e-15:.4e}")
    print(f"isf_dc_rad_per_fc = {ring.gamma_dc * 1e-15:.4e}")
    print(f"kick_fit_residue_cycles = {ring.kick_residue:.3e}")
    print(f"ring_mhz_per_ma = {ring.hz_per_amp * 1e-9:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    for name, share in budget.shares:
        print(f"jitter_{name}_ps = {share:.3f}")
    print(f"jitter_rms_ps = {budget.total_ps:.3f}")


if __name__ == "__main__":
    sys.exit(main(noise_bench))
