"""Whole transistor loop at N = 16 from a preset band, trim and control voltage, with a phase error."""

import re
import resource
import sys

import numpy as np

from . import measure
from .lock import detector_errors
from .sim import (BAND_BITS, F_REF, F_TARGET, N_LOOP, NSEL_BITS, T_REF, TRIM_BITS, BenchError, Setting, clock_loads, main, pwl,
                  tuning_run, tuning_runs, window_levels)

STEP = 25e-12
RUN = 1e-6
INITIAL_ERROR = 100e-12
PUMP_EDGE_LIMIT = 10
RESET_RELEASE = 5e-9
REFINE_DWELL = 16e-9
MODEL_RUN = 2e-6
TRIM_FILTER_NODES = ["vtr", "vtf"] + [f"rf{k}" for k in range(1, 10)]
CLOCKS = ["clk0", "clk90", "clk180", "clk270"]
LOGIC_OUT = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "pump_en", "trim_load"]


def lock_point(run):
    """The band nearest 800 MHz at vmid, with trim at mid code, and the control voltage that gives 800 MHz in it."""
    levels = window_levels(run)
    vmid = levels["vmid"]
    if abs(vmid - 0.9) > 0.1:
        raise BenchError(f"vmid is {vmid:.3f} V")
    halves = tuning_runs(run, [("bands_fast", N_LOOP, [(band, vmid) for band in range(8)]),
                               ("bands_slow", N_LOOP, [(band, vmid) for band in range(8, 16)])])
    at_vmid = {band: f for found, _ in halves for (band, _), f in found.items()}
    band = min(at_vmid, key=lambda b: abs(at_vmid[b] - F_TARGET))

    volts = [vmid - 0.2, vmid, vmid + 0.2]
    found, _ = tuning_run(run, "bracket", N_LOOP, [(band, v) for v in volts], dwell=REFINE_DWELL)
    freqs = np.array([found[(band, v)] for v in volts])
    order = np.argsort(freqs)
    if not freqs[order[0]] <= F_TARGET <= freqs[order[-1]]:
        raise BenchError(f"band {band} spans {freqs.min() / 1e6:.1f} to {freqs.max() / 1e6:.1f} MHz "
                         f"over vctrl {volts[0]:.2f} to {volts[-1]:.2f} V and misses {F_TARGET / 1e6:.0f} MHz")
    guess = float(np.interp(F_TARGET, freqs[order], np.array(volts)[order]))
    samples = list(zip(volts, freqs))
    for step in range(2):
        found, _ = tuning_run(run, f"refine{step}", N_LOOP, [(band, guess)], dwell=REFINE_DWELL)
        samples.append((guess, found[(band, guess)]))
        below = max((s for s in samples if s[1] <= F_TARGET), key=lambda s: s[1], default=None)
        above = min((s for s in samples if s[1] >= F_TARGET), key=lambda s: s[1], default=None)
        if below is None or above is None or above[1] == below[1]:
            break
        guess = below[0] + (F_TARGET - below[1]) * (above[0] - below[0]) / (above[1] - below[1])
    kvco = (freqs[2] - freqs[0]) / 0.4
    return band, guess, vmid, kvco, levels["vtrim"]


# ctrl's cosim vectors, most significant bit first
CTRL_IN = ["ref_clk", "fb_clk", "rst", "cmp_hi", "cmp_lo", "reg_en", "reg_we", "reg_addr3", "reg_addr2", "reg_addr1",
           "reg_addr0"] + [f"reg_wdata{k}" for k in range(7, -1, -1)]
CTRL_OUT = BAND_BITS + TRIM_BITS + ["trim_load"] + NSEL_BITS + ["pump_en", "preset1", "preset0", "bypass", "standby",
                                                                 "lock", "error"]
# register writes on the reference edges after the reset synchroniser: CONTROL forces band and trim with the
# search off, then BAND, then WAIT = 0 ends the bias wait (the bias is already at its operating point)
CONTROL_FORCED = 0x1A
FIRST_WRITE_EDGE = 3


def register_writes(band):
    return [(0x1, CONTROL_FORCED), (0x2, band), (0x4, 0)]


def register_sources(writes, t_ref_delay, vdd):
    """PWL levels of the register port, each write held from half a cycle before its edge to half a cycle after."""
    levels = {name: [0] * (len(writes) + 2) for name in CTRL_IN[5:]}
    for k, (address, data) in enumerate(writes, start=1):
        levels["reg_en"][k] = levels["reg_we"][k] = 1
        for bit in range(4):
            levels[f"reg_addr{bit}"][k] = (address >> bit) & 1
        for bit in range(8):
            levels[f"reg_wdata{bit}"][k] = (data >> bit) & 1
    times = [0.0] + [t_ref_delay + (FIRST_WRITE_EDGE + k - 0.5) * T_REF for k in range(len(writes) + 1)]
    lines = []
    for name, states in levels.items():
        lines.append(f"v_{name} {name} 0 {pwl([vdd * state for state in states], times, 50e-12)}")
    return "\n".join(lines) + "\n"


def loop_deck(run, band, v_start, v_trim, t_ref_delay, stop):
    """The whole transistor loop with the control logic in d_cosim, its outputs through kit buffers."""
    vdd = run.vdd
    so = run.root / "build" / "cosim" / "ctrl_cosim.so"
    if not so.is_file():
        raise BenchError(f"{so} is missing: run make ctrl-cosim first")
    top = run.root / "spice" / "tyrstrobe_analog.spice"
    # the operating point sees the reset values of ctrl's outputs (N = 16, band 8, trim 32, filter bypassed)
    reset_bits = Setting(n=N_LOOP, band=8, trim=32, trim_load=1).bits()
    release = t_ref_delay + RESET_RELEASE
    deck = run.preamble("whole transistor loop, N = 16")
    deck += f'.include "{top}"\n'
    deck += f"""
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
* reference through 50 ohm with 100 ps edges
vref ref_src 0 pulse(0 {vdd} {t_ref_delay:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})
rref ref_src ref_in 50
xtop ref_in n_sel2 n_sel1 n_sel0 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby preset_off preset_off pump_en bypass
+ clk0 clk90 clk180 clk270 ref_clk fb_clk cmp_hi cmp_lo vdd 0 tyrstrobe_analog
cfb_logic fb_clk 0 3f
* The run starts from C1 and C2 preset by .ic, so ctrl's preset outputs are left open and the preset
* switches held off; in forced mode ctrl never presets.
v_preset_off s_preset_off 0 dc 0
xbuf_preset_off s_preset_off 0 0 vdd_bench vdd_bench preset_off sky130_fd_sc_hd__buf_2
"""
    deck += clock_loads(CLOCKS)
    deck += f"""
* control logic in d_cosim
* d_cosim acts only on events and its outputs are low at the operating point, so reset is asserted
* by an edge at 10 ps; the release comes after the first reference edge.
v_rst rst 0 pwl(0 {vdd} 10p {vdd} 60p 0 {release:.6e} 0 {release + 50e-12:.6e} {vdd})
"""
    deck += register_sources(register_writes(band), t_ref_delay, vdd)
    digital_in = [f"d_{name}" for name in CTRL_IN]
    digital_out = [f"d_{name}" for name in CTRL_OUT]
    deck += f"a_in [{' '.join(CTRL_IN)}] [{' '.join(digital_in)}] logic_in\n"
    deck += f"a_logic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic_model\n"
    deck += f"a_out [{' '.join(digital_out)}] [{' '.join('l_' + name for name in CTRL_OUT)}] logic_out\n"
    deck += f"""
.model logic_in adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4f} t_rise=50p t_fall=50p)
.model logic_model d_cosim simulation="{so}" delay=1p
"""
    for name in CTRL_OUT:
        if name in ("preset1", "preset0", "lock", "error"):
            deck += f"cload_{name} l_{name} 0 2f\n"
        else:
            deck += f"xbuf_{name} l_{name} 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2\n"
    deck += f".ic v(xtop.vctrl)={v_start:.6f} v(xtop.vc1)={v_start:.6f} v(xtop.p0)={0.75 * vdd:.3f} v(xtop.n0)={0.35 * vdd:.3f}\n"
    # Preset the trim filter to the mid code's level, measured on the oscillator bench, as the run starts at mid code.
    deck += ".ic " + " ".join(f"v(xtop.xbias.{node})={v_trim:.6f}" for node in TRIM_FILTER_NODES) + "\n"
    # Every logic pin must hold ctrl's reset value at the operating point too. From code 0 the DAC node swings
    # 30 mV in the first nanosecond, the bypassed filter follows, and the 0.5 mV left when trim_load falls drifts
    # the ring for microseconds (doc/failures/loop-trim-kick.md).
    held = BAND_BITS + TRIM_BITS + NSEL_BITS + ["trim_load"]
    deck += ".ic " + " ".join(f"v({name})={vdd if reset_bits[name] else 0}" for name in held) + "\n"
    # XSPICE devices cut trtol to 1, which triples the number of steps; the 25 ps bound holds either way.
    deck += "\n".join([".control", "set xtrtol=7", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
                       "save v(xtop.ref) v(xtop.fb) v(clk0) v(xtop.vctrl) i(vdd) v(pump_en)",
                       f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
                       "wrdata loop.txt v(xtop.ref) v(xtop.fb) v(clk0) v(xtop.vctrl) i(vdd) v(pump_en)",
                       "quit", ".endc", ".end", ""])
    return deck


def model_residue(run, kvco, v_lock, vmid):
    """The behavioural loop from the same start, its ring set to the measured gain and lock voltage.

    Only the oscillator is set from this corner's runs (the pump current and detector are nominal), so
    the figures are the model's and are printed as such. Returns the phase errors, one per reference cycle.
    """
    text = (run.root / "model" / "loop_behavioural.sp").read_text()
    f0 = F_TARGET - kvco * (v_lock - vmid)
    replacements = [
        (r"^\.lib .*$", ""),
        (r"^\.option scale=1u$", ""),
        (r"^\.include \.\./spice/lpf\.spice$", ""),
        (r"^\.param vdd = .*$", f".param vdd = {run.vdd}"),
        (r"^\.param f0 = .*$", f".param f0 = {f0:.6e}"),
        (r"^\.param kvco = .*$", f".param kvco = {kvco:.6e}"),
        (r"^\.param vmid = .*$", f".param vmid = {vmid:.6f}"),
        (r"^pre_osdi ring\.osdi$", f"pre_osdi {run.root / 'build' / 'model' / 'ring.osdi'}"),
    ]
    for pattern, new in replacements:
        text, count = re.subn(pattern, new, text, flags=re.M)
        if count != 1:
            raise BenchError(f"the behavioural deck has {count} lines for {pattern}, one expected")
    lines = text.split("\n")
    deck = run.preamble(lines[0].lstrip("* ")) + "\n".join(lines[1:])
    run.ngspice("model", deck)
    return detector_errors(run.folder, run.vdd, MODEL_RUN)[1]


def read_loop(run, name):
    names = ["v(xtop.ref)", "v(xtop.fb)", "v(clk0)", "v(xtop.vctrl)", "i(vdd)", "v(pump_en)"]
    data = measure.read_wrdata(run.folder / name, names)
    return {key: data[key] for key in names}


def detector_edges(data, vdd, name):
    half = vdd / 2
    t, ref = data["v(xtop.ref)"]
    ref_edges = measure.crossings(t, ref, half, "rise")
    t, fb = data["v(xtop.fb)"]
    fb_edges = measure.crossings(t, fb, half, "rise")
    if len(ref_edges) < 2 or len(fb_edges) < 3:
        raise BenchError(f"{name} gave {len(ref_edges)} reference and {len(fb_edges)} fb edges")
    return ref_edges, fb_edges


def first_pumped_edge(data, ref_edges, vdd, name):
    """The first reference edge at the detector after ctrl releases the pump."""
    t, pump = data["v(pump_en)"]
    rises = measure.crossings(t, pump, vdd / 2, "rise")
    if not len(rises):
        raise BenchError(f"ctrl never released the pump in {name}")
    later = ref_edges[ref_edges > rises[0]]
    if not len(later):
        raise BenchError(f"{name} ends before the first pumped reference edge")
    return int(np.argmax(ref_edges > rises[0])), float(later[0])


def nearest_error(fb_edges, ref_edge, expected):
    """fb minus reference for the fb edge nearest to where the error was expected.

    Before the pump runs fb may be slower than the reference, so the nearest edge may lie up to half of
    fb's own period away.
    """
    nearest = int(np.argmin(abs(fb_edges - ref_edge - expected)))
    fb = fb_edges[nearest]
    spacing = np.diff(fb_edges[max(nearest - 1, 0):nearest + 2])
    reach = max(T_REF, float(spacing.max()) if len(spacing) else 0.0) / 2
    if abs(fb - ref_edge - expected) > reach:
        raise BenchError("no fb edge within half a cycle of the expected one")
    return float(fb - ref_edge)


def pre_run(run, name, band, v_start, v_trim, t_ref_delay, stop, expected):
    """A run with the same start up to the first pumped edge: its index, the phase error there and fb's period."""
    deck = loop_deck(run, band, v_start, v_trim, t_ref_delay, stop)
    run.ngspice(name, deck.replace("loop.txt", f"{name}.txt"))
    data = read_loop(run, f"{name}.txt")
    ref_edges, fb_edges = detector_edges(data, run.vdd, f"{name}.txt")
    index, edge = first_pumped_edge(data, ref_edges, run.vdd, f"{name}.txt")
    error = nearest_error(fb_edges, edge, expected)
    later = fb_edges[fb_edges > edge + error]
    period = float(later[0] - (edge + error)) if len(later) else T_REF
    return index, error, period


def loop_bench(run):
    band, v_lock, vmid, kvco, v_trim = lock_point(run)
    v_start = v_lock - 1e-3
    half = run.vdd / 2

    # pre-runs: where the fb edge falls at the first pumped reference edge
    # ctrl switches the band from its reset value to the forced one on a reference edge, so the fb edges move
    # with the reference's delay as well. The two pre-runs give the error at two delays, and the run takes the
    # delay that the line through them puts at the initial error.
    first_delay = T_REF / 2 + 2e-9
    index, first_error, period = pre_run(run, "prerun", band, v_start, v_trim, first_delay,
                                         first_delay + PUMP_EDGE_LIMIT * T_REF, 0.0)
    if first_delay + first_error - INITIAL_ERROR < 1e-9:
        first_error += period
    second_delay = first_delay + first_error - INITIAL_ERROR
    stop = second_delay + (index + 0.5) * T_REF
    index2, second_error, _ = pre_run(run, "prerun2", band, v_start, v_trim, second_delay, stop, INITIAL_ERROR)
    if index2 != index:
        raise BenchError(f"the pump was released at reference edge {index} in one pre-run and {index2} in the other")
    slope = (second_error - first_error) / (second_delay - first_delay) if abs(second_delay - first_delay) > 1e-12 else -1.0
    if not -1.5 < slope < -0.5:
        raise BenchError(f"the phase error moved by {slope:.2f} s/s with the reference's delay, near -1 expected")
    t_ref_delay = second_delay + (INITIAL_ERROR - second_error) / slope
    first_pumped = index * T_REF

    # the run itself
    stop = t_ref_delay + first_pumped + RUN
    deck = loop_deck(run, band, v_start, v_trim, t_ref_delay, stop)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run.ngspice("loop", deck)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    data = read_loop(run, "loop.txt")
    ref_edges, fb_edges = detector_edges(data, run.vdd, "loop.txt")
    index_run, pumped_edge = first_pumped_edge(data, ref_edges, run.vdd, "loop.txt")
    if index_run != index:
        raise BenchError(f"the pump was released at reference edge {index_run} in the run and {index} in the pre-runs")
    ref_edges = ref_edges[ref_edges >= pumped_edge - T_REF / 4]
    ref_edges = ref_edges[ref_edges < fb_edges[-1] - T_REF / 2]
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    if not 0.75 * INITIAL_ERROR < errors[0] < 1.25 * INITIAL_ERROR:
        raise BenchError(f"the first pumped cycle starts {errors[0] * 1e12:.1f} ps off, not near {INITIAL_ERROR * 1e12:.0f} ps: "
                         "the fb edges moved between the pre-runs and the run")
    wander = measure.lock_wander(errors, 10)
    static = measure.static_phase_error(errors, 10)
    window = (times[-11], times[-1])

    t_clk, clk = data["v(clk0)"]
    clk_edges = measure.crossings(t_clk, clk, half, "rise")
    clk_edges = clk_edges[(clk_edges >= window[0]) & (clk_edges < window[1])]
    f_vco = (len(clk_edges) - 1) / (clk_edges[-1] - clk_edges[0])
    spur = measure.reference_spur_dbc(clk_edges, F_REF, f_vco)
    t_i, current = data["i(vdd)"]
    power = measure.mean_power(t_i, run.vdd, current, window[0], window[1], current="source")

    modelled = model_residue(run, kvco, v_lock, vmid)
    if len(modelled) < max(90, len(errors)):
        raise BenchError(f"the behavioural run gave {len(modelled)} cycles, {max(90, len(errors))} needed")
    model_error = np.max(np.abs(errors - modelled[:len(errors)])) / errors[0]

    plot_lock(run, times, errors, data["v(xtop.vctrl)"], pumped_edge)
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {v_lock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"lock_wander_ps = {wander * 1e12:.3f}")
    print(f"static_phase_error_ps = {static * 1e12:.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vco_mhz = {f_vco / 1e6:.3f}")
    print(f"cycles = {len(errors)}")
    print(f"model_window_ps = {np.mean(modelled[len(errors) - 10:len(errors)]) * 1e12:.3f}")
    print(f"model_residue_ps = {np.mean(modelled[80:90]) * 1e12:.3f}")
    print(f"model_error_pct = {100 * model_error:.2f}")
    print(f"cpu_s = {cpu:.1f}")


def plot_lock(run, times, errors, vctrl, release):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.plot((times - release) * 1e9, errors * 1e12, marker=".", lw=1)
    upper.axhline(0, color="k", lw=0.5)
    upper.set_ylabel("phase error (ps)")
    t, v = vctrl
    upper.set_title(f"tyrstrobe lock, whole loop on schematic transistors, N = 16, {run.corner} corner")
    lower.plot((t - release) * 1e9, v, lw=0.8)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time from pump release (ns)")
    figure.tight_layout()
    figure.savefig(run.folder / "lock.png", dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(main(loop_bench))
