"""Whole transistor loop at N = 16 from a preset band, trim and control voltage, with a phase error."""

import resource

import numpy as np

from . import measure
from .bench import (BAND_BITS, F_REF, F_TARGET, N_LOOP, NSEL_BITS, T_REF, BenchError, Setting, clock_loads,
                    logic_sources, sweep_frequencies, window_levels)

STEP = 25e-12
RUN = 1e-6
INITIAL_ERROR = 100e-12
RELEASE_EDGE = 2
RESET_RELEASE = 1e-9
CLOCKS = ["clk0", "clk90", "clk180", "clk270"]
LOGIC_OUT = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "pump_en", "trim_load"]


def lock_point(run):
    """The band nearest 800 MHz at vmid, with trim at mid code, and the control voltage that gives 800 MHz in it."""
    vmid = window_levels(run)["vmid"]
    if abs(vmid - 0.9) > 0.1:
        raise BenchError(f"vmid is {vmid:.3f} V")
    points = [(Setting(n=N_LOOP, band=band, trim=32), vmid) for band in range(16)]
    at_vmid, _ = sweep_frequencies(run, "bands_vmid", points)
    band = int(np.argmin(np.abs(at_vmid - F_TARGET)))

    volts = [vmid - 0.2, vmid, vmid + 0.2]
    setting = Setting(n=N_LOOP, band=band, trim=32)
    freqs, _ = sweep_frequencies(run, "lock_bracket", [(setting, v) for v in volts])
    order = np.argsort(freqs)
    if not freqs[order[0]] <= F_TARGET <= freqs[order[-1]]:
        raise BenchError(f"band {band} spans {freqs.min() / 1e6:.1f} to {freqs.max() / 1e6:.1f} MHz "
                         f"over vctrl {volts[0]:.2f} to {volts[-1]:.2f} V and misses {F_TARGET / 1e6:.0f} MHz")
    guess = float(np.interp(F_TARGET, freqs[order], np.array(volts)[order]))
    samples = list(zip(volts, freqs))
    for _ in range(2):
        f_guess, _ = sweep_frequencies(run, "lock_refine", [(setting, guess)])
        samples.append((guess, float(f_guess[0])))
        below = max((s for s in samples if s[1] <= F_TARGET), key=lambda s: s[1], default=None)
        above = min((s for s in samples if s[1] >= F_TARGET), key=lambda s: s[1], default=None)
        if below is None or above is None or above[1] == below[1]:
            break
        guess = below[0] + (F_TARGET - below[1]) * (above[0] - below[0]) / (above[1] - below[1])
    kvco = (freqs[2] - freqs[0]) / 0.4
    return band, guess, vmid, kvco, at_vmid


def loop_deck(run, band, v_start, t_ref_delay, stop, release):
    """The whole transistor loop with the logic in d_cosim behind kit buffers."""
    vdd = run.vdd
    so = run.root / "build" / "cosim" / "loop_logic.so"
    if not so.is_file():
        raise BenchError(f"{so} is missing: run make cosim first")
    top = run.root / "spice" / "tyrstrobe_analog.spice"
    deck = run.preamble("whole transistor loop, N = 16")
    deck += f'.include "{top}"\n'
    deck += f"""
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
* reference through 50 ohm with 100 ps edges
vref ref_src 0 pulse(0 {vdd} {t_ref_delay:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})
rref ref_src ref_in 50
xtop ref_in n_sel2 n_sel1 n_sel0 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby preset1 preset0 pump_en bypass
+ clk0 clk90 clk180 clk270 ref_clk fb_clk cmp_hi cmp_lo vdd 0 tyrstrobe_analog
cfb_logic fb_clk 0 3f
"""
    setting = Setting(n=N_LOOP, band=band)
    deck += logic_sources(setting, vdd, names=NSEL_BITS + BAND_BITS + ["standby", "preset1", "preset0", "bypass"])
    deck += clock_loads(CLOCKS)
    deck += f"""
* control logic in d_cosim, its outputs through kit buffers
v_rst rst_src 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {vdd})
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
    deck += "\n".join([".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
                       "save v(xtop.ref) v(xtop.fb) v(clk0) v(xtop.vctrl) i(vdd)",
                       f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
                       "wrdata loop.txt v(xtop.ref) v(xtop.fb) v(clk0) v(xtop.vctrl) i(vdd)",
                       "quit", ".endc", ".end", ""])
    return deck


def read_loop(run, name):
    names = ["v(xtop.ref)", "v(xtop.fb)", "v(clk0)", "v(xtop.vctrl)", "i(vdd)"]
    data = measure.read_wrdata(run.folder / name, names)
    return {key: data[key] for key in names}


def loop_bench(run):
    band, v_lock, vmid, kvco, at_vmid = lock_point(run)
    v_start = v_lock - 1e-3
    half = run.vdd / 2

    # pre-run with the pump held off: where the fb edges fall
    pre_stop = 90e-9
    deck = loop_deck(run, band, v_start, 5e-9, pre_stop, release=1.0)
    run.ngspice("prerun", deck.replace("loop.txt", "prerun.txt"))
    data = read_loop(run, "prerun.txt")
    t, ref = data["v(xtop.ref)"]
    ref_edges = measure.crossings(t, ref, half, "rise")
    t, fb = data["v(xtop.fb)"]
    fb_edges = measure.crossings(t, fb, half, "rise")
    if len(ref_edges) < 2 or len(fb_edges) < 3:
        raise BenchError(f"the pre-run gave {len(ref_edges)} reference and {len(fb_edges)} fb edges")
    ref_delay = float(ref_edges[0] - (5e-9 + 50e-12))
    first_pumped = RELEASE_EDGE * T_REF
    candidates = [edge for edge in fb_edges if edge - INITIAL_ERROR - first_pumped - ref_delay > 2e-9]
    if not candidates:
        raise BenchError("no fb edge late enough in the pre-run to place the reference against")
    t_fb = candidates[0]
    t_ref_delay = t_fb - INITIAL_ERROR - first_pumped - ref_delay

    # the run itself
    stop = t_ref_delay + first_pumped + RUN
    deck = loop_deck(run, band, v_start, t_ref_delay, stop, release=RESET_RELEASE)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run.ngspice("loop", deck)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    data = read_loop(run, "loop.txt")
    t, ref = data["v(xtop.ref)"]
    ref_edges = measure.crossings(t, ref, half, "rise")
    ref_edges = ref_edges[ref_edges > t_ref_delay + first_pumped - T_REF / 4]
    t_fb_wave, fb = data["v(xtop.fb)"]
    fb_edges = measure.crossings(t_fb_wave, fb, half, "rise")
    ref_edges = ref_edges[ref_edges < fb_edges[-1] - T_REF / 2]
    times, errors = measure.phase_errors(ref_edges, fb_edges)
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
