"""Whole transistor loop at N = 16 from a preset band, trim and control voltage, with a phase error."""

import re
import resource

import numpy as np

from . import measure
from .lock import detector_errors
from .bench import (BAND_BITS, F_REF, F_TARGET, N_LOOP, NSEL_BITS, T_REF, TRIM_BITS, BenchError, Setting, clock_loads,
                    logic_sources, tuning_run, tuning_runs, window_levels)

STEP = 25e-12
RUN = 1e-6
INITIAL_ERROR = 100e-12
RELEASE_EDGE = 3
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


def loop_deck(run, band, v_start, v_trim, t_ref_delay, stop, release):
    """The whole transistor loop with the logic in d_cosim behind kit buffers."""
    vdd = run.vdd
    so = run.root / "build" / "cosim" / "loop_logic.so"
    if not so.is_file():
        raise BenchError(f"{so} is missing: run make cosim first")
    top = run.root / "spice" / "tyrstrobe_analog.spice"
    bits = Setting(n=N_LOOP, band=band).bits()
    static = {name: "static_hi" if bits[name] else "static_lo" for name in NSEL_BITS + BAND_BITS + ["standby", "preset1", "preset0", "bypass"]}
    deck = run.preamble("whole transistor loop, N = 16")
    deck += f'.include "{top}"\n'
    deck += f"""
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
* reference through 50 ohm with 100 ps edges
vref ref_src 0 pulse(0 {vdd} {t_ref_delay:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})
rref ref_src ref_in 50
xtop ref_in {static["n_sel2"]} {static["n_sel1"]} {static["n_sel0"]} {static["band3"]} {static["band2"]} {static["band1"]} {static["band0"]}
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_load {static["standby"]} {static["preset1"]} {static["preset0"]} pump_en {static["bypass"]}
+ clk0 clk90 clk180 clk270 ref_clk fb_clk cmp_hi cmp_lo vdd 0 tyrstrobe_analog
cfb_logic fb_clk 0 3f
* static settings: one kit buffer for each level
v_static_hi s_static_hi 0 dc {vdd}
xbuf_static_hi s_static_hi 0 0 vdd_bench vdd_bench static_hi sky130_fd_sc_hd__buf_2
v_static_lo s_static_lo 0 dc 0
xbuf_static_lo s_static_lo 0 0 vdd_bench vdd_bench static_lo sky130_fd_sc_hd__buf_2
"""
    deck += clock_loads(CLOCKS)
    deck += f"""
* control logic in d_cosim, its outputs through kit buffers
* d_cosim acts only on events and its outputs are low at the operating point, so reset is asserted
* by an edge at 10 ps; the release comes after the first reference edge.
v_rst rst_src 0 pwl(0 {vdd} 10p {vdd} 60p 0 {release:.6e} 0 {release + 50e-12:.6e} {vdd})
a_in [ref_clk rst_src cmp_hi cmp_lo] [d_ref d_rst d_hi d_lo] logic_in
a_logic [d_ref d_rst d_hi d_lo] [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_pump d_load] logic_model
a_out [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_pump d_load] [l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 l_pump l_load] logic_out
.model logic_in adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4f} t_rise=50p t_fall=50p)
.model logic_model d_cosim simulation="{so}" delay=1p
"""
    for short, name in zip(["t5", "t4", "t3", "t2", "t1", "t0", "pump", "load"], LOGIC_OUT):
        deck += f"xbuf_{name} l_{short} 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2\n"
    deck += f".ic v(xtop.vctrl)={v_start:.6f} v(xtop.xlpf.vc1)={v_start:.6f} v(xtop.p0)={0.75 * vdd:.3f} v(xtop.n0)={0.35 * vdd:.3f}\n"
    # d_cosim's outputs are all low at the operating point, so the trim filter would start from code 0.
    # Preset it to the mid code's level, measured on the oscillator bench, as the run starts at mid code.
    deck += ".ic " + " ".join(f"v(xtop.xbias.{node})={v_trim:.6f}" for node in TRIM_FILTER_NODES) + "\n"
    # The DAC must hold the mid code at the operating point too. From code 0 its node swings 30 mV in the
    # first nanosecond, the bypassed filter follows, and the 0.5 mV left when trim_load falls drifts the ring
    # for microseconds (doc/failures/loop-trim-kick.md).
    deck += ".ic " + " ".join(f"v({name})={vdd if bits[name] else 0}" for name in TRIM_BITS) + "\n"
    # XSPICE devices cut trtol to 1, which triples the number of steps; the 25 ps bound holds either way.
    deck += "\n".join([".control", "set xtrtol=7", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
                       "save v(xtop.ref) v(xtop.fb) v(clk0) v(xtop.vctrl) i(vdd)",
                       f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
                       "wrdata loop.txt v(xtop.ref) v(xtop.fb) v(clk0) v(xtop.vctrl) i(vdd)",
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
    names = ["v(xtop.ref)", "v(xtop.fb)", "v(clk0)", "v(xtop.vctrl)", "i(vdd)"]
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


def loop_bench(run):
    band, v_lock, vmid, kvco, v_trim = lock_point(run)
    v_start = v_lock - 1e-3
    half = run.vdd / 2

    # pre-runs with the pump held off: where the fb edges fall
    # The first pre-run places the reference anywhere, so its detector pulses are long and they move vctrl
    # through the pump's switches. The second repeats the run's own start up to the first pumped edge, with the
    # reference already 100 ps ahead, and its fb edge sets the final delay.
    pre_stop = 84e-9
    deck = loop_deck(run, band, v_start, v_trim, 5e-9, pre_stop, release=2 * pre_stop)
    run.ngspice("prerun", deck.replace("loop.txt", "prerun.txt"))
    ref_edges, fb_edges = detector_edges(read_loop(run, "prerun.txt"), run.vdd, "prerun.txt")
    ref_delay = float(ref_edges[0] - (5e-9 + 50e-12))
    first_pumped = RELEASE_EDGE * T_REF
    candidates = [edge for edge in fb_edges if edge - INITIAL_ERROR - first_pumped - ref_delay > 0.5e-9]
    if not candidates:
        raise BenchError("no fb edge late enough in the pre-run to place the reference against")
    t_ref_delay = candidates[0] - INITIAL_ERROR - first_pumped - ref_delay

    check_stop = t_ref_delay + first_pumped + T_REF / 2
    deck = loop_deck(run, band, v_start, v_trim, t_ref_delay, check_stop, release=2 * check_stop)
    run.ngspice("prerun2", deck.replace("loop.txt", "prerun2.txt"))
    ref_edges, fb_edges = detector_edges(read_loop(run, "prerun2.txt"), run.vdd, "prerun2.txt")
    ref_pumped = ref_edges[np.argmin(abs(ref_edges - (t_ref_delay + first_pumped)))]
    after = fb_edges[fb_edges > ref_pumped - T_REF / 4]
    if not len(after) or after[0] - ref_pumped > T_REF / 4:
        raise BenchError("the second pre-run has no fb edge near the first pumped reference edge")
    t_ref_delay += float(after[0] - ref_pumped) - INITIAL_ERROR

    # the run itself
    stop = t_ref_delay + first_pumped + RUN
    deck = loop_deck(run, band, v_start, v_trim, t_ref_delay, stop, release=t_ref_delay + RESET_RELEASE)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run.ngspice("loop", deck)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    data = read_loop(run, "loop.txt")
    ref_edges, fb_edges = detector_edges(data, run.vdd, "loop.txt")
    ref_edges = ref_edges[ref_edges > t_ref_delay + first_pumped - T_REF / 4]
    ref_edges = ref_edges[ref_edges < fb_edges[-1] - T_REF / 2]
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    if not 0.75 * INITIAL_ERROR < errors[0] < 1.25 * INITIAL_ERROR:
        raise BenchError(f"the first pumped cycle starts {errors[0] * 1e12:.1f} ps off, not near {INITIAL_ERROR * 1e12:.0f} ps: "
                         "the fb edges moved between the pre-run and the run")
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
    if len(modelled) < 90:
        raise BenchError(f"the behavioural run gave {len(modelled)} cycles, 90 needed")

    plot_lock(run, times, errors, data["v(xtop.vctrl)"], t_ref_delay + first_pumped)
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
