"""The closed loop at N = 16 from a preset band, trim and control voltage, with a phase error.

The whole transistor loop would take over an hour of CPU a corner to settle, so two runs stand in for it, as
the specification allows: the settling run, with the ring and dividers behavioural and fitted to this corner's
tuning runs and every other block on transistors, runs 1 us from the pump's release and gives the lock wander
and the static phase error; ten reference cycles of the whole transistor loop, started once fb's period is
steady and judged against a twin with the pump held off, show the right count and the pump's correction, and
give the power and the reference spur.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import measure
from .blocks import detector_charges, span_line
from .lock import detector_errors
from .sim import (BAND_BITS, F_REF, F_TARGET, N_LOOP, NSEL_BITS, T_REF, TRIM_BITS, BenchError, Setting, clock_loads, main, pwl,
                  tuning_run, tuning_runs, window_levels)

STEP = 25e-12
# The twin and the pumped transistor runs take half the step: at 25 ps single fb periods of the fast corner's
# twin scattered by up to 6 ps, and a line through five of them read 0.76 ps a cycle on a twin whose periods
# held within 1 ps at 12.5 ps (doc/failures/loop-start-drift-step.md).
PAIR_STEP = 12.5e-12
RUN = 1e-6
TRANSISTOR_CYCLES = 10
TRANSISTOR_WINDOW = (0.75, 1.25)
# the behavioural ring's input stands for the V2I pair's gate (nfet_03v3_nvt, w = 6, l = 0.5), an estimate
RING_INPUT_CAP = 20e-15
INITIAL_ERROR = 100e-12
# the runs start 1 mV below the lock voltage, as the behavioural deck does
START_BELOW = 1e-3
RESET_RELEASE = 5e-9
REFINE_DWELL = 16e-9
MODEL_RUN = 2e-6
# Detector and pump charge over the transistor run's span: two settling cycles, then fb 75 ps early to 150 ps
# late in 25 ps steps. Both runs start 75 to 125 ps late and the charge crosses zero 15 to 25 ps early, so
# every span holds at least three offsets.
DETECTOR_OFFSETS = (0, 0) + tuple(k * 25e-12 for k in range(-3, 7))
# The transistor cycles start only once fb's period is steady: a line through the twin's last STEADY_PERIODS
# fb periods before the pump's release gives the start's drift a cycle, which row start_drift bounds. A line
# rather than each change, because a settled fb period still reads 1 ps up and down from cycle to cycle at the
# 25 ps step.
STEADY_PERIODS = 5
# the pumped run and its twin must agree at the first pumped edge, before the pump has acted
TWIN_MATCH = 10e-12
# the pumped run's reference moves from its last unpumped edge on, by at least this much less than half a cycle
SHIFT_MARGIN = 1e-9
TRIM_FILTER_NODES = ["vtr", "vtf"] + [f"rf{k}" for k in range(1, 10)]
CLOCKS = ["clk0", "clk90", "clk180", "clk270"]
LOGIC_OUT = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "pump_en", "trim_load"]
# ngspice runs at a time; 1 runs the bench's simulations one after another
JOBS = int(os.environ.get("LOOP_JOBS", "3"))


def side_by_side(calls):
    """Each (function, *arguments) with up to JOBS at a time; the results in order."""
    with ThreadPoolExecutor(max(1, JOBS)) as pool:
        futures = [pool.submit(*call) for call in calls]
        return [future.result() for future in futures]


def lock_point(run):
    """The band nearest 800 MHz at vmid, with trim at mid code, and the control voltage that gives 800 MHz in it."""
    levels = window_levels(run)
    vmid = levels["vmid"]
    if abs(vmid - 0.9) > 0.1:
        raise BenchError(f"vmid is {vmid:.3f} V")
    halves = tuning_runs(run, [("bands_fast", N_LOOP, [(band, vmid) for band in range(8)]),
                               ("bands_slow", N_LOOP, [(band, vmid) for band in range(8, 16)])], max(1, JOBS))
    at_vmid = {band: f for found, _ in halves for (band, _), f in found.items()}
    band = min(at_vmid, key=lambda b: abs(at_vmid[b] - F_TARGET))

    # These runs start in the lock band, so its off plates sit at their operating point from the start: after a
    # band change the plates take tens of ns to settle, and a run started in band 8 read the lock band up to
    # 1.7 % fast (doc/failures/ring-plate-keeper-slow.md).
    volts = [vmid - 0.2, vmid, vmid + 0.2]
    # read at the transistor pair's own step, whose integration sets the ring's frequency to about 0.1 %
    found, _ = tuning_run(run, "bracket", N_LOOP, [(band, v) for v in volts], dwell=REFINE_DWELL, start=(band, volts[0]),
                          step=PAIR_STEP)
    freqs = np.array([found[(band, v)] for v in volts])
    order = np.argsort(freqs)
    if not freqs[order[0]] <= F_TARGET <= freqs[order[-1]]:
        raise BenchError(f"band {band} spans {freqs.min() / 1e6:.1f} to {freqs.max() / 1e6:.1f} MHz "
                         f"over vctrl {volts[0]:.2f} to {volts[-1]:.2f} V and misses {F_TARGET / 1e6:.0f} MHz")
    guess = float(np.interp(F_TARGET, freqs[order], np.array(volts)[order]))
    samples = list(zip(volts, freqs))
    for step in range(2):
        found, _ = tuning_run(run, f"refine{step}", N_LOOP, [(band, guess)], dwell=REFINE_DWELL, start=(band, guess),
                              step=PAIR_STEP)
        samples.append((guess, found[(band, guess)]))
        below = max((s for s in samples if s[1] <= F_TARGET), key=lambda s: s[1], default=None)
        above = min((s for s in samples if s[1] >= F_TARGET), key=lambda s: s[1], default=None)
        if below is None or above is None or above[1] == below[1]:
            break
        guess = below[0] + (F_TARGET - below[1]) * (above[0] - below[0]) / (above[1] - below[1])
    kvco = (freqs[2] - freqs[0]) / 0.4
    return band, guess, vmid, kvco, levels["vtrim"], samples


def fitted_ring(samples, v_lock):
    """Gain and curvature of the lock band about the lock voltage, through 800 MHz there by construction."""
    dv = np.array([v for v, _ in samples]) - v_lock
    df = np.array([f for _, f in samples]) - F_TARGET
    (gain, curvature), *_ = np.linalg.lstsq(np.column_stack([dv, dv * dv]), df, rcond=None)
    if not gain > 0:
        raise BenchError(f"the lock band's fitted gain is {gain / 1e6:.1f} MHz/V")
    return float(gain), float(curvature)


# ctrl's cosim vectors, most significant bit first
CTRL_IN = ["ref_clk", "fb_clk", "rst", "cmp_hi", "cmp_lo", "reg_en", "reg_we", "reg_addr3", "reg_addr2", "reg_addr1",
           "reg_addr0"] + [f"reg_wdata{k}" for k in range(7, -1, -1)]
CTRL_OUT = BAND_BITS + TRIM_BITS + ["trim_load"] + NSEL_BITS + ["pump_en", "preset1", "preset0", "bypass", "standby",
                                                                 "lock", "error"]
# register writes on the reference edges after the reset synchroniser: CONTROL forces band and trim with the
# search off, then BAND, then WAIT, as the bias is already at its operating point
CONTROL_FORCED = 0x1A
# The wait holds the pump off after the band write, so that the switched band plates settle before the
# step. fb's period moved by 20 ps a cycle at the release with no wait, and by up to 5 ps a cycle after four.
# After six, the five periods before the release still took in the plates' last step at slow whenever the
# lock point put fb's first edge a few ns later, so the wait is eight.
PLATE_WAIT = 8
FIRST_WRITE_EDGE = 3


def register_writes(band, wait=PLATE_WAIT):
    return [(0x1, CONTROL_FORCED), (0x2, band), (0x4, wait)]


def pumped_edge_index(writes):
    """The first reference edge that ctrl pumps on: the last wait written, counted from the edge of the last
    write, and one more for pump_en to rise."""
    waits = [data for address, data in writes if address == 0x4]
    if not waits:
        raise BenchError("the register writes set no wait")
    return FIRST_WRITE_EDGE + len(writes) - 1 + waits[-1] + 1


def reference_source(vdd, t_ref_delay, stop, shift=(0, 0.0)):
    """The reference as a PWL square wave with 100 ps edges from t_ref_delay, every edge from index shift[0] on
    moved by shift[1], which must leave that cycle longer than half a period."""
    edge, delay = shift
    if not -T_REF / 2 + 200e-12 < delay < T_REF:
        raise BenchError(f"a reference shift of {delay * 1e9:.3f} ns is outside the cycle")
    points = [(0.0, 0.0)]
    k = 0
    while True:
        rise = t_ref_delay + k * T_REF + (delay if k >= edge else 0.0)
        if rise > stop:
            break
        points += [(rise, 0.0), (rise + 100e-12, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + 100e-12, 0.0)]
        k += 1
    pairs = [f"{t:.6e} {v:.4f}" for t, v in points]
    lines = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "vref ref_src 0 pwl(" + "\n+ ".join(lines) + ")\n"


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


TOP = """xtop ref_in n_sel2 n_sel1 n_sel0 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby preset_off preset_off pump_en bypass
+ clk0 clk90 clk180 clk270 ref_clk fb_clk cmp_hi cmp_lo vdd 0 tyrstrobe_analog
"""

# The settling run: the analog top without ring, qbufs and dividers, wired as in spice/tyrstrobe_analog.spice,
# with a phase-integrating ring and a digital divider in their place.
SETTLING_CORE = """xrefbuf ref_in ref vdd 0 refbuf
xrefinv ref 0 0 vdd vdd refb sky130_fd_sc_hd__inv_2
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb ipump pump_en vctrl vdd 0 cp
xlpf vctrl vc1 0 lpf
xwincmp vctrl vhi vlo refb cmp_hi cmp_lo vdd 0 wincmp
xbias n_sel2 n_sel1 n_sel0 trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby 0 preset_off preset_off
+ vctrl vc1 ipump iring itrim vhi vmid vlo vdd 0 bias
* the ring's diodes on the bias's ring and trim currents, as in the ring
xdring iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
xdtrim itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* ring at the lock band and mid trim code, fitted to this corner's tuning runs, and the divide-by-16
vunity unity 0 1
nring vctrl unity ring_out ring_outb vdd 0 fitted_ring
.model fitted_ring ring f0={f_target:.6e} kvco={gain:.6e} kvco2={curvature:.6e} vmid={v_lock:.6f} phase0=0.75 cin={cin:.3e}
aring [ring_out] [ring_d] ring_edges
.model ring_edges adc_bridge in_low={half:.4f} in_high={half:.4f} rise_delay=1p fall_delay=1p
adiv ring_d fb_d divider
.model divider d_fdiv div_factor={n} high_cycles={high} rise_delay=1p fall_delay=1p
afb [fb_d] [fb_term] fb_level
.model fb_level dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
* fb through a copy of divn's output driver, whose edge sets where the detector's input stage switches
xfbp1 fb_outn fb_term vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xfbn1 fb_outn fb_term 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xfbp2 fb fb_outn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfbn2 fb fb_outn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout refb 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_2
xfbout fb 0 0 vdd vdd fb_clkb sky130_fd_sc_hd__inv_2
xfbout2 fb_clkb 0 0 vdd vdd fb_clk sky130_fd_sc_hd__inv_2
* wire loads of the top
cwire_ref ref 0 12f
cwire_refb refb 0 20f
cwire_fb fb 0 12f
cwire_vctrl vctrl 0 30f
cwire_ipump ipump 0 25f
cwire_iring iring 0 25f
cwire_itrim itrim 0 25f
cwire_vhi vhi 0 15f
cwire_vlo vlo 0 15f
cwire_vmid vmid 0 15f
cwire_up up 0 4f
cwire_upb upb 0 4f
cwire_dn dn 0 4f
cwire_dnb dnb 0 4f
cwire_cmp_hi cmp_hi 0 6f
cwire_cmp_lo cmp_lo 0 6f
"""


def loop_deck(run, band, v_start, v_trim, t_ref_delay, stop, ring=None, wait=PLATE_WAIT, shift=(0, 0.0),
              pump_off=False, step=STEP):
    """The loop with the control logic in d_cosim, its outputs through kit buffers.

    ring is None for the whole transistor loop, or (gain, curvature, v_lock) of the lock band for the
    settling run, whose ring and dividers are behavioural. shift moves the reference (reference_source). With
    pump_off the pump's enable is held low by the bench, and ctrl's own enable drives only a load.
    """
    vdd = run.vdd
    so = run.root / "build" / "cosim" / "ctrl_cosim.so"
    if not so.is_file():
        raise BenchError(f"{so} is missing: run make ctrl-cosim first")
    osdi = run.root / "build" / "model" / "ring.osdi"
    if ring is not None and not osdi.is_file():
        raise BenchError(f"{osdi} is missing: run make model-osdi first")
    # the operating point sees the reset values of ctrl's outputs (N = 16, band 8, trim 32, filter bypassed)
    reset_bits = Setting(n=N_LOOP, band=8, trim=32, trim_load=1).bits()
    release = t_ref_delay + RESET_RELEASE
    at = "xtop." if ring is None else ""
    if ring is None:
        deck = run.preamble("whole transistor loop, N = 16")
        deck += f'.include "{run.root / "spice" / "tyrstrobe_analog.spice"}"\n'
    else:
        deck = run.preamble("settling run: behavioural ring and dividers, every other block on transistors, N = 16")
    deck += f"""
.option klu
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
* reference through 50 ohm with 100 ps edges
rref ref_src ref_in 50
"""
    deck += reference_source(vdd, t_ref_delay, stop, shift)
    if ring is None:
        deck += TOP + clock_loads(CLOCKS)
    else:
        gain, curvature, v_lock = ring
        deck += SETTLING_CORE.format(f_target=F_TARGET, gain=gain, curvature=curvature, v_lock=v_lock, cin=RING_INPUT_CAP,
                                     half=vdd / 2, n=N_LOOP, high=N_LOOP // 2, vdd=vdd)
    deck += f"""cfb_logic fb_clk 0 3f
* The run starts from C1 and C2 preset by .ic, so ctrl's preset outputs are left open and the preset
* switches held off; in forced mode ctrl never presets.
v_preset_off s_preset_off 0 dc 0
xbuf_preset_off s_preset_off 0 0 vdd_bench vdd_bench preset_off sky130_fd_sc_hd__buf_2

* control logic in d_cosim
* d_cosim acts only on events and its outputs are low at the operating point, so reset is asserted
* by an edge at 10 ps; the release comes after the first reference edge.
v_rst rst 0 pwl(0 {vdd} 10p {vdd} 60p 0 {release:.6e} 0 {release + 50e-12:.6e} {vdd})
"""
    deck += register_sources(register_writes(band, wait), t_ref_delay, vdd)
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
        if name in ("preset1", "preset0", "lock", "error") or (ring is not None and name in ("bypass", *BAND_BITS)):
            deck += f"cload_{name} l_{name} 0 2f\n"
        elif name == "pump_en" and pump_off:
            deck += "cload_pump_en l_pump_en 0 2f\nv_pump_off s_pump_off 0 dc 0\n"
            deck += "xbuf_pump_en s_pump_off 0 0 vdd_bench vdd_bench pump_en sky130_fd_sc_hd__buf_2\n"
        else:
            deck += f"xbuf_{name} l_{name} 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2\n"
    deck += f".ic v({at}vctrl)={v_start:.6f} v({at}vc1)={v_start:.6f}"
    deck += f" v(xtop.p0)={0.75 * vdd:.3f} v(xtop.n0)={0.35 * vdd:.3f}\n" if ring is None else "\n"
    # Preset the trim filter to the mid code's level, measured on the oscillator bench, as the run starts at mid code.
    deck += ".ic " + " ".join(f"v({at}xbias.{node})={v_trim:.6f}" for node in TRIM_FILTER_NODES) + "\n"
    # Every logic pin must hold ctrl's reset value at the operating point too. From code 0 the DAC node swings
    # 30 mV in the first nanosecond, the bypassed filter follows, and the 0.5 mV left when trim_load falls drifts
    # the ring for microseconds (doc/failures/loop-trim-kick.md).
    held = (BAND_BITS if ring is None else []) + TRIM_BITS + NSEL_BITS + ["trim_load"]
    deck += ".ic " + " ".join(f"v({name})={vdd if reset_bits[name] else 0}" for name in held) + "\n"
    vectors = " ".join(loop_vectors(ring is None).values())
    # XSPICE devices cut trtol to 1, which triples the number of steps; the step bound holds either way.
    control = [".control"] + ([f"pre_osdi {osdi}"] if ring is not None else [])
    control += ["set xtrtol=7", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
                f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", f"wrdata loop.txt {vectors}", "quit", ".endc", ".end", ""]
    return deck + "\n".join(control)


def model_residue(run, gain, curvature, v_lock, step, detector, f_start):
    """The behavioural loop from the same start, its ring the lock band fitted about the lock voltage and its
    detector and pump the line fitted to their measured charge over the step's span.

    The ring's frequency is scaled so that it starts at f_start, the twin's over the transistor cycles, and
    detector is (gain, phase of zero charge, pump current). Returns the phase errors, one per reference cycle.
    """
    kpd, phase_zero, icp = detector
    offset = -START_BELOW
    scale = f_start / (F_TARGET + gain * offset + curvature * offset * offset)
    text = (run.root / "model" / "loop_behavioural.sp").read_text()
    # the deck's ring runs at f0 at vmid, so vmid is the lock voltage; its presets stay off in this run
    params = {"vdd": f"{run.vdd}", "f0": f"{F_TARGET:.6e}", "kvco": f"{gain:.6e}", "kvco2": f"{curvature:.6e}",
              "vmid": f"{v_lock:.6f}", "step0": f"{step:.6e}", "fstep": f"{scale - 1:.6e}", "kpd": f"{kpd:.6f}",
              "iup": f"{icp:.6e}", "idn": f"{icp:.6e}", "tref_detector": f"{max(0.0, phase_zero):.6e}",
              "tfb_detector": f"{max(0.0, -phase_zero):.6e}"}
    replacements = [(r"^\.lib .*$", ""), (r"^\.option scale=1u$", ""), (r"^\.include \.\./spice/lpf\.spice$", ""),
                    (r"^pre_osdi ring\.osdi$", f"pre_osdi {run.root / 'build' / 'model' / 'ring.osdi'}")]
    replacements += [(rf"^\.param {name} = .*$", f".param {name} = {value}") for name, value in params.items()]
    for pattern, new in replacements:
        text, count = re.subn(pattern, new, text, flags=re.M)
        if count != 1:
            raise BenchError(f"the behavioural deck has {count} lines for {pattern}, one expected")
    lines = text.split("\n")
    deck = run.preamble(lines[0].lstrip("* ")) + "\n".join(lines[1:])
    run.ngspice("model", deck)
    return detector_errors(run.folder, run.vdd, MODEL_RUN)[1]


def loop_vectors(transistor):
    """The vectors that a loop run writes, by role, in their order: ref and fb at the detector, vctrl and
    ctrl's pump enable (before its buffer, so a twin with the pump held off still shows ctrl's release), and on
    transistors clk0 and the supply current."""
    at = "xtop." if transistor else ""
    roles = {"ref": f"v({at}ref)", "fb": f"v({at}fb)", "vctrl": f"v({at}vctrl)", "pump_en": "v(l_pump_en)"}
    if transistor:
        roles |= {"clk0": "v(clk0)", "supply": "i(vdd)"}
    return roles


def read_loop(run, name, transistor=True):
    """Waveforms of a run by role."""
    roles = loop_vectors(transistor)
    data = measure.read_wrdata(run.folder / name, list(roles.values()))
    return {role: data[vector] for role, vector in roles.items()}


def detector_edges(data, vdd, name):
    half = vdd / 2
    t, ref = data["ref"]
    ref_edges = measure.crossings(t, ref, half, "rise")
    t, fb = data["fb"]
    fb_edges = measure.crossings(t, fb, half, "rise")
    if len(ref_edges) < 2 or len(fb_edges) < 3:
        raise BenchError(f"{name} gave {len(ref_edges)} reference and {len(fb_edges)} fb edges")
    return ref_edges, fb_edges


def first_pumped_edge(data, ref_edges, vdd, name):
    """The first reference edge at the detector after ctrl releases the pump: its index, its time and the
    release's time."""
    t, pump = data["pump_en"]
    rises = measure.crossings(t, pump, vdd / 2, "rise")
    if not len(rises):
        raise BenchError(f"ctrl never released the pump in {name}")
    later = ref_edges[ref_edges > rises[0]]
    if not len(later):
        raise BenchError(f"{name} ends before the first pumped reference edge")
    return int(np.argmax(ref_edges > rises[0])), float(later[0]), float(rises[0])


def free_period(fb_edges, release):
    """fb's period over its last two edges before the pump's release."""
    before = fb_edges[fb_edges < release]
    if len(before) < 2:
        raise BenchError(f"{len(before)} fb edges before the pump's release, two needed")
    period = float(before[-1] - before[-2])
    if not 0.5 * T_REF < period < 2 * T_REF:
        raise BenchError(f"fb ran at a period of {period * 1e9:.2f} ns before the pump's release")
    return period


def free_running_error(fb_edges, release, ref_edge, expected):
    """fb minus reference at ref_edge, for the fb edge nearest to where the error was expected, had the pump
    stayed off.

    The fb edges after the pump's release already carry its correction (in a pre-run the detector may hold a
    pulse of many ns when the pump opens), so the last two fb edges before the release are carried on at
    their spacing. Returns the error and fb's period.
    """
    period = free_period(fb_edges, release)
    last = fb_edges[fb_edges < release][-1]
    steps = np.round((ref_edge + expected - last) / period)
    fb = last + steps * period
    if steps < 0 or abs(fb - ref_edge - expected) > period / 2:
        raise BenchError("no fb edge within half a cycle of the expected one")
    return float(fb - ref_edge), period


@dataclass
class LoopRun:
    """A loop run's waveforms by role, its detector edges and the pump's release."""
    data: dict
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    pumped_edge: float
    release: float


def loop_run(run, name, band, v_start, v_trim, t_ref_delay, after_release, ring=None, wait=PLATE_WAIT, shift=(0, 0.0),
             pump_off=False, step=STEP):
    """A loop run to after_release past the first pumped reference edge, which must be the one that the
    register writes set. A twin with the pump held off counts ctrl's release all the same."""
    index = pumped_edge_index(register_writes(band, wait))
    stop = t_ref_delay + index * T_REF + shift[1] + after_release
    deck = loop_deck(run, band, v_start, v_trim, t_ref_delay, stop, ring, wait, shift, pump_off, step)
    run.ngspice(name, deck.replace("loop.txt", f"{name}.txt"))
    data = read_loop(run, f"{name}.txt", ring is None)
    ref_edges, fb_edges = detector_edges(data, run.vdd, f"{name}.txt")
    found, pumped_edge, release = first_pumped_edge(data, ref_edges, run.vdd, f"{name}.txt")
    if found != index:
        raise BenchError(f"ctrl released the pump before reference edge {found} in {name}, edge {index} expected "
                         "from the register writes")
    return LoopRun(data, ref_edges, fb_edges, pumped_edge, release)


def pre_run(run, name, band, v_start, v_trim, t_ref_delay, expected, ring=None):
    """A run with the same start to half a cycle after the first pumped edge: the free-running phase error there
    and fb's period."""
    made = loop_run(run, name, band, v_start, v_trim, t_ref_delay, T_REF / 2, ring)
    return free_running_error(made.fb_edges, made.release, made.pumped_edge, expected)


def placed_run(run, name, band, v_start, v_trim, after_release, ring, window=(0.75, 1.25)):
    """The settling run, its reference placed by a pre-run so that the first pumped cycle starts INITIAL_ERROR
    late, within the window (shares of INITIAL_ERROR).

    The behavioural ring keeps one band, so the error moves by exactly minus the reference's delay. Returns
    the run and the phase errors from its first pumped reference edge on.
    """
    first_delay = T_REF / 2 + 2e-9
    first_error, period = pre_run(run, f"{name}_prerun", band, v_start, v_trim, first_delay, 0.0, ring)
    if first_delay + first_error - INITIAL_ERROR < 1e-9:
        first_error += period
    made = loop_run(run, name, band, v_start, v_trim, first_delay + first_error - INITIAL_ERROR, after_release, ring)
    times, errors = pumped_errors(made)
    if not window[0] * INITIAL_ERROR < errors[0] < window[1] * INITIAL_ERROR:
        raise BenchError(f"the first pumped cycle of {name} starts {errors[0] * 1e12:.1f} ps off, not near "
                         f"{INITIAL_ERROR * 1e12:.0f} ps: the fb edges moved between the pre-run and the run")
    return made, times, errors


def pumped_errors(made):
    """Reference edges and phase errors of a run from its first pumped edge on, every edge whose half cycle
    either side lies within the run."""
    end = made.data["fb"][0][-1]
    ref_edges = made.ref_edges[made.ref_edges >= made.pumped_edge - T_REF / 4]
    ref_edges = ref_edges[ref_edges <= end - T_REF / 2]
    return measure.phase_errors(ref_edges, made.fb_edges)


def steady_drift(fb_edges, release):
    """fb's period change per cycle at the release: the slope of a line through the last STEADY_PERIODS periods
    before it."""
    before = measure._increasing("fb edges", fb_edges, 1)
    before = before[before < release]
    if len(before) < STEADY_PERIODS + 1:
        raise BenchError(f"{len(before)} fb edges before the pump's release, {STEADY_PERIODS + 1} needed")
    periods = np.diff(before[-(STEADY_PERIODS + 1):])
    return float(np.polyfit(np.arange(STEADY_PERIODS), periods, 1)[0])


def placement_shift(ref_edge, fb_edges, error):
    """The move of the reference from its last unpumped edge on that puts ref_edge, the twin's first pumped
    reference edge, error ahead of one of the twin's fb edges: the smallest move of at least SHIFT_MARGIN
    more than minus half a cycle."""
    ref_edge = measure._number("reference edge", ref_edge)
    moves = measure._increasing("fb edges", fb_edges, 1) - error - ref_edge
    moves = moves[moves >= -T_REF / 2 + SHIFT_MARGIN]
    if not len(moves) or moves[0] > T_REF / 2 + SHIFT_MARGIN:
        raise BenchError("the twin has no fb edge within a cycle of its first pumped reference edge")
    return float(moves[0])


def twin_errors(pumped_times, twin):
    """The twin's phase errors at the pumped run's reference edges."""
    _, errors = measure.phase_errors(pumped_times, twin.fb_edges)
    return errors


def pump_correction(pumped, twin, model):
    """The pumped run's correction towards zero relative to its twin, over the model's relative to a ring left at
    the twin's drift, both over the same cycles from the pumped run's first error.

    A dead pump gives a ratio near 0, a reversed one a negative ratio. Returns the ratio and the two corrections.
    """
    pumped = measure._series("pumped errors", pumped, 2)
    twin = measure._series("twin errors", twin, 2)
    model = measure._series("model errors", model, 2)
    if not len(pumped) == len(twin) == len(model):
        raise ValueError(f"{len(pumped)} pumped, {len(twin)} twin and {len(model)} model errors")
    sign = np.sign(pumped[0])
    if sign == 0:
        raise ValueError("the pumped run starts at zero error")
    drift = twin[-1] - twin[0]
    transistor = sign * (drift - (pumped[-1] - pumped[0]))
    modelled = sign * (drift - (model[-1] - model[0]))
    if not modelled > 0:
        raise ValueError(f"the model corrects by {modelled * 1e12:.2f} ps, towards zero expected")
    return float(transistor / modelled), float(transistor), float(modelled)


def model_error(pumped, model):
    """Largest gap between the pumped run and the model over the same cycles, over the first error."""
    pumped = measure._series("pumped errors", pumped, 2)
    model = measure._series("model errors", model, len(pumped))
    if pumped[0] == 0:
        raise ValueError("the pumped run starts at zero error")
    return float(np.max(np.abs(pumped - model[:len(pumped)])) / abs(pumped[0]))


@dataclass
class TransistorRuns:
    """The ten pumped transistor cycles and their twin, with the start's drift and the reference's move."""
    made: LoopRun
    times: np.ndarray
    errors: np.ndarray
    twin: LoopRun
    twin_errors: np.ndarray
    drift: float
    shift: float


def transistor_runs(run, band, v_start, v_trim, after_release):
    """The twin with the pump held off, then the pumped run with its reference moved so that its first pumped
    cycle starts INITIAL_ERROR late.

    Up to the last unpumped reference edge the two decks are the same, so the twin's fb edges there are the
    pumped run's. The twin runs half a cycle further, for the pumped run's longer last cycle. ctrl counts its
    wait in reference edges, so moving the reference from the last unpumped edge on leaves the band write
    and the plates' settling where they were, and the first pumped edge is still the one that the writes set.
    """
    t_ref_delay = T_REF / 2 + 2e-9
    twin = loop_run(run, "twin", band, v_start, v_trim, t_ref_delay, after_release + T_REF / 2 + SHIFT_MARGIN,
                    pump_off=True, step=PAIR_STEP)
    drift = steady_drift(twin.fb_edges, twin.release)
    shift = placement_shift(twin.pumped_edge, twin.fb_edges, INITIAL_ERROR)
    index = pumped_edge_index(register_writes(band))
    made = loop_run(run, "loop", band, v_start, v_trim, t_ref_delay, after_release, shift=(index - 1, shift),
                    step=PAIR_STEP)
    times, errors = pumped_errors(made)
    if not TRANSISTOR_WINDOW[0] * INITIAL_ERROR < errors[0] < TRANSISTOR_WINDOW[1] * INITIAL_ERROR:
        raise BenchError(f"the first pumped cycle starts {errors[0] * 1e12:.1f} ps off, not near "
                         f"{INITIAL_ERROR * 1e12:.0f} ps as the twin placed it")
    twin_at = twin_errors(times, twin)
    if abs(errors[0] - twin_at[0]) > TWIN_MATCH:
        raise BenchError(f"the pumped run and its twin differ by {(errors[0] - twin_at[0]) * 1e12:.1f} ps at the "
                         "first pumped edge, before the pump has acted")
    return TransistorRuns(made, times, errors, twin, twin_at, drift, shift)


def clock_edges(made, vdd):
    """clk0's rising edges in a transistor run."""
    t, clk = made.data["clk0"]
    return measure.crossings(t, clk, vdd / 2, "rise")


def transistor_checks(clk_edges, fb_edges, times, errors):
    """Ring cycles in each fb cycle over the transistor run's pumped cycles, and its correction towards zero
    (the pump's own share is judged against the twin)."""
    fb_edges = fb_edges[(fb_edges >= times[0] - T_REF / 2) & (fb_edges <= times[-1] + T_REF / 2)]
    counts = [int(np.count_nonzero((clk_edges >= a) & (clk_edges < b))) for a, b in zip(fb_edges[:-1], fb_edges[1:])]
    if len(counts) < TRANSISTOR_CYCLES - 1 or set(counts) != {N_LOOP}:
        raise BenchError(f"the transistor run counted {sorted(set(counts))} ring cycles in {len(counts)} fb cycles, "
                         f"{N_LOOP} in each expected")
    return len(counts), float((errors[0] - errors[-1]) * np.sign(errors[0]))


def clock_figures(made, clk_edges, vdd, window):
    """clk0's frequency, its reference spur and the supply's mean power over a window of a transistor run."""
    clk_edges = clk_edges[(clk_edges >= window[0]) & (clk_edges < window[1])]
    f_vco = (len(clk_edges) - 1) / (clk_edges[-1] - clk_edges[0])
    t_i, current = made.data["supply"]
    power = measure.mean_power(t_i, vdd, current, window[0], window[1], current="source")
    return f_vco, measure.reference_spur_dbc(clk_edges, F_REF, f_vco), power


def loop_bench(run):
    band, v_lock, vmid, kvco, v_trim, samples = lock_point(run)
    gain, curvature = fitted_ring(samples, v_lock)
    v_start = v_lock - START_BELOW

    # the transistor runs, the settling run and the detector run side by side
    after = (TRANSISTOR_CYCLES + 0.75) * T_REF
    pair, settling, detector = side_by_side([
        (transistor_runs, run, band, v_start, v_trim, after),
        (placed_run, run, "settle", band, v_start, v_trim, RUN, (gain, curvature, v_lock)),
        (detector_charges, run, N_LOOP, v_lock, DETECTOR_OFFSETS, "pump_charge", True)])
    made, times, errors = pair.made, pair.times, pair.errors
    settled, s_times, s_errors = settling
    charges, icp, _, _ = detector

    clk_edges = clock_edges(made, run.vdd)
    count, correction = transistor_checks(clk_edges, made.fb_edges, times, errors)
    if len(s_errors) < 11:
        raise BenchError(f"the settling run gave {len(s_errors)} pumped cycles")
    wander = measure.lock_wander(s_errors, 10)
    static = measure.static_phase_error(s_errors, 10)

    f_vco, spur, power = clock_figures(made, clk_edges, run.vdd, (times[0], times[-1]))

    try:
        kpd, phase_zero = span_line(DETECTOR_OFFSETS, charges, icp, errors[0])
    except ValueError as error:
        raise BenchError(f"detector and pump charge: {error}") from None
    # The model's ring runs at the twin's mean fb period over the ten cycles, which holds the ring's own step
    # when trim_load falls at the release; the model error is then judged on the steady start.
    twin_period = T_REF + (pair.twin_errors[-1] - pair.twin_errors[0]) / (len(errors) - 1)
    f_start = N_LOOP / twin_period
    modelled = model_residue(run, gain, curvature, v_lock, errors[0], (kpd, phase_zero, icp), f_start)
    if len(modelled) < max(90, len(s_errors)):
        raise BenchError(f"the behavioural run gave {len(modelled)} cycles, {max(90, len(s_errors))} needed")
    ratio, pumped_share, model_share = pump_correction(errors, pair.twin_errors, modelled[:len(errors)])
    mismatch = model_error(errors, modelled)

    plot_lock(run, s_times, s_errors, settled.data["vctrl"], settled.pumped_edge, times, errors, pair.twin_errors)
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {v_lock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"ring_gain_mhz_per_v = {gain / 1e6:.1f}")
    print(f"initial_error_ps = {s_errors[0] * 1e12:.2f}")
    print(f"lock_wander_ps = {wander * 1e12:.3f}")
    print(f"static_phase_error_ps = {static * 1e12:.3f}")
    print(f"settling_cycles = {len(s_errors)}")
    print(f"start_slope_ps = {pair.drift * 1e12:.3f}")
    print(f"start_drift_ps = {abs(pair.drift) * 1e12:.3f}")
    print(f"reference_shift_ns = {pair.shift * 1e9:.3f}")
    print(f"transistor_initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"transistor_correction_ps = {correction * 1e12:.2f}")
    print(f"twin_start_offset_ps = {(errors[0] - pair.twin_errors[0]) * 1e12:.2f}")
    print(f"twin_drift_ps = {(pair.twin_errors[-1] - pair.twin_errors[0]) * 1e12:.2f}")
    print(f"pump_correction_ps = {pumped_share * 1e12:.2f}")
    print(f"model_correction_ps = {model_share * 1e12:.2f}")
    print(f"pump_correction_ratio = {ratio:.3f}")
    print(f"transistor_fb_cycles = {count}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vco_mhz = {f_vco / 1e6:.3f}")
    print(f"transistor_start_mhz = {f_start / 1e6:.4f}")
    print(f"pump_ua = {icp * 1e6:.3f}")
    print(f"detector_span_gain = {kpd:.3f}")
    print(f"detector_zero_ps = {phase_zero * 1e12:.2f}")
    print(f"model_window_ps = {np.mean(modelled[len(s_errors) - 10:len(s_errors)]) * 1e12:.3f}")
    print(f"model_residue_ps = {np.mean(modelled[80:90]) * 1e12:.3f}")
    print(f"model_error_pct = {100 * mismatch:.2f}")


def whole_bench(run):
    """The whole transistor loop for 1 us after the release, outside the sign-off run (about an hour of CPU).
    A pump-off pre-run to the first pumped edge places it, as the twin does in the loop bench."""
    band, v_lock, vmid, kvco, v_trim, samples = lock_point(run)
    v_start = v_lock - START_BELOW
    t_ref_delay = T_REF / 2 + 2e-9
    pre = loop_run(run, "prerun", band, v_start, v_trim, t_ref_delay, T_REF + SHIFT_MARGIN, pump_off=True)
    drift = steady_drift(pre.fb_edges, pre.release)
    shift = placement_shift(pre.pumped_edge, pre.fb_edges, INITIAL_ERROR)
    index = pumped_edge_index(register_writes(band))
    made = loop_run(run, "loop", band, v_start, v_trim, t_ref_delay, RUN, shift=(index - 1, shift))
    times, errors = pumped_errors(made)
    clk_edges = clock_edges(made, run.vdd)
    count, correction = transistor_checks(clk_edges, made.fb_edges, times, errors)
    _, spur, power = clock_figures(made, clk_edges, run.vdd, (times[-11], times[-1]))
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {v_lock:.4f}")
    print(f"start_slope_ps = {drift * 1e12:.3f}")
    print(f"start_drift_ps = {abs(drift) * 1e12:.3f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"lock_wander_ps = {measure.lock_wander(errors, 10) * 1e12:.3f}")
    print(f"static_phase_error_ps = {measure.static_phase_error(errors, 10) * 1e12:.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"fb_cycles = {count}")


def plot_lock(run, times, errors, vctrl, release, t_whole, e_whole, e_twin):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.plot((times - release) * 1e9, errors * 1e12, marker=".", lw=1, label="settling run (ring and dividers behavioural)")
    upper.plot((t_whole - t_whole[0]) * 1e9, e_whole * 1e12, marker="x", lw=0, label="whole loop on transistors")
    upper.plot((t_whole - t_whole[0]) * 1e9, e_twin * 1e12, marker="+", lw=0, label="its twin, pump held off")
    upper.axhline(0, color="k", lw=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.legend(fontsize=7)
    t, v = vctrl
    upper.set_title(f"tyrstrobe lock, N = 16, {run.corner} corner, schematic")
    lower.plot((t - release) * 1e9, v, lw=0.8)
    lower.set_ylabel("vctrl, settling run (V)")
    lower.set_xlabel("time from the first pumped reference edge (ns)")
    figure.tight_layout()
    figure.savefig(run.folder / "lock.png", dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(main(whole_bench if sys.argv[1:] == ["whole"] else loop_bench))
