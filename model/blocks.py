"""Block measurements that more than one bench needs: the pump's currents, the detector and pump's gain, the trim filter."""

import numpy as np

from . import measure
from .sim import LOGIC_INPUTS, T_REF, BenchError, Setting, echoed, logic_sources

# fb offsets a cycle, two settling cycles first
OFFSETS = (0, 0, -40e-12, 40e-12, -1e-9, 1e-9)
NEAR_ZERO = 50e-12
FIRST_EDGE = 5e-9
# The pulse widths need a fine step: at 20 ps the gain read 1.17 in one run and 1.52 in another.
GAIN_STEP = 5e-12


BIAS_AND_PUMP = """
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vctl vctrl 0 dc {vctrl:.5f}
xbias n_sel2 n_sel1 n_sel0 trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby 0 preset1 preset0
+ vctrl vctrl ipump iring itrim vhi vmid vlo vdd 0 bias
xring_load iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim_load itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp up upb dn dnb ipump pump_en vctrl vdd 0 cp
cwire_ipump ipump 0 25f
"""

BIAS_INPUTS = [name for name in LOGIC_INPUTS if not name.startswith("band") and name != "bypass"]


def static_inputs(levels, vdd):
    lines = []
    for name, level in levels.items():
        lines.append(f"v_{name} s_{name} 0 dc {vdd * level:.4f}")
        lines.append(f"xbuf_{name} s_{name} 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


def pump_currents(run, n, vctrl, name=None):
    """Up and down currents into vctrl held at the lock voltage, from operating points at N."""
    deck = run.preamble(f"pump currents at N = {n}") + BIAS_AND_PUMP.format(vdd=run.vdd, vctrl=vctrl)
    deck += logic_sources(Setting(n=n, pump_en=1), run.vdd, names=BIAS_INPUTS)
    deck += static_inputs({"up": 0, "upb": 1, "dn": 0, "dnb": 1}, run.vdd)
    states = {"off": (0, 0), "up": (1, 0), "dn": (0, 1)}
    control = [".control"]
    for state, (up, dn) in states.items():
        control += [f"alter v_up dc = {run.vdd * up:.4f}", f"alter v_upb dc = {run.vdd * (1 - up):.4f}",
                    f"alter v_dn dc = {run.vdd * dn:.4f}", f"alter v_dnb dc = {run.vdd * (1 - dn):.4f}",
                    "op", f"echo pump {state} $&i(vctl)", "destroy all"]
    control += ["quit", ".endc", ".end", ""]
    found = echoed(run.ngspice(name or f"pump{n}", deck + "\n".join(control)), "pump", list(states))
    up = found["up"] - found["off"]
    down = found["off"] - found["dn"]
    if up <= 0 or down <= 0:
        raise BenchError(f"the pump at N = {n} gives {up * 1e6:.2f} uA up and {down * 1e6:.2f} uA down")
    return up, down


def edge_pwl(times, vdd, width=T_REF / 2, edge=100e-12):
    """Rising edges at the given times, each held high for width."""
    points = [(0.0, 0.0)]
    for t in times:
        points += [(t - edge / 2, 0.0), (t + edge / 2, vdd), (t + width - edge / 2, vdd), (t + width + edge / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def detector_charges(run, n, vctrl, offsets, name, klu=False):
    """Charge into vctrl, held at vctrl, in each reference cycle with fb offset by each of offsets, at N, with
    ngspice's KLU solver where klu.

    Returns the charges, the mean of the up and down currents at the same vctrl, and the up waveform.
    """
    i_up, i_down = pump_currents(run, n, vctrl, name=f"{name}_pump")
    ref_times = [FIRST_EDGE + k * T_REF for k in range(len(offsets))]
    fb_times = [t + offset for t, offset in zip(ref_times, offsets)]
    deck = run.preamble(f"detector and pump charge at N = {n}") + BIAS_AND_PUMP.format(vdd=run.vdd, vctrl=vctrl)
    deck = deck.replace("xcp up upb", "xpfd ref fb up upb dn dnb vdd 0 pfd\nxcp up upb")
    deck += logic_sources(Setting(n=n, pump_en=1), run.vdd, names=BIAS_INPUTS)
    deck += f"v_ref s_ref 0 {edge_pwl(ref_times, run.vdd)}\nxbuf_ref s_ref 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__buf_4\n"
    deck += f"v_fb s_fb 0 {edge_pwl(fb_times, run.vdd)}\nxbuf_fb s_fb 0 0 vdd_bench vdd_bench fb sky130_fd_sc_hd__buf_4\n"
    deck += "cwire_ref ref 0 12f\ncwire_fb fb 0 12f\n"
    stop = ref_times[-1] + T_REF
    deck += ".option klu\n" if klu else ""
    deck += "\n".join([".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
                       "save i(vctl) v(up)", f"tran 1p {stop:.6e} 0 {GAIN_STEP:.3e}", f"wrdata {name}.txt i(vctl) v(up)", "quit", ".endc", ".end", ""])
    run.ngspice(name, deck)
    waves = measure.read_wrdata(run.folder / f"{name}.txt", ["i(vctl)", "v(up)"])
    t, current = waves["i(vctl)"]
    return cycle_charges(t, current, ref_times), 0.5 * (i_up + i_down), waves["v(up)"], ref_times


def detector_gain(run, n, vctrl):
    """Detector and pump gain near zero phase and at 1 ns, and the up pulse width at zero offset, at N.

    The gain is the charge a cycle into vctrl against the fb offset, from the detector and pump with the
    bias, over the mean of the up and down currents at the same vctrl.
    """
    charges, icp, up, ref_times = detector_charges(run, n, vctrl, OFFSETS, f"kpd{n}")
    return gain_figures(n, charges, icp, up, ref_times, run.vdd)


def gain_figures(n, charges, icp, up, ref_times, vdd, offsets=OFFSETS):
    """Gain near zero phase and at the largest offset, and the up pulse width at zero offset, from a run over offsets
    whose second cycle has none."""
    t, up = up
    rises = measure.crossings(t, up, vdd / 2, "rise")
    falls = measure.crossings(t, up, vdd / 2, "fall")
    zero = ref_times[1]
    rise = rises[(rises > zero - 1e-9) & (rises < zero + 2e-9)]
    fall = falls[falls > rise[0]] if len(rise) else falls[:0]
    if not len(rise) or not len(fall):
        raise BenchError(f"no up pulse at zero offset at N = {n}")
    try:
        near, large = gain_from_charges(offsets, charges, icp)
    except ValueError as error:
        raise BenchError(f"detector and pump at N = {n}: {error}") from None
    return near, large, float(fall[0] - rise[0])


def span_line(offsets, charges, icp, start, margin=25e-12, settling=2):
    """The line through the detector and pump's charge over the span of a phase step, as gain and phase of zero charge.

    The span runs from the step's start to the phase where the measured charge crosses zero, widened by margin
    each way; the first settling cycles are left out. The gain is the line's slope over icp.
    """
    offsets, charges, icp = charge_inputs(offsets, charges, icp, settling + 3)
    offsets, charges = offsets[settling:], charges[settling:]
    start = measure._number("start", start)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(charges) <= 0):
        raise ValueError("charge does not rise with the fb delay at every offset: an edge or the pump's sign is swapped")
    if not charges[0] < 0 < charges[-1]:
        raise ValueError("the charge does not cross zero within the offsets")
    zero = float(np.interp(0.0, charges, offsets))
    low, high = min(start, zero) - margin, max(start, zero) + margin
    inside = (offsets >= low) & (offsets <= high)
    if offsets[0] > low or offsets[-1] < high:
        raise ValueError(f"the offsets do not cover {low * 1e12:.0f} to {high * 1e12:.0f} ps")
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three offsets within the step's span")
    slope, intercept = np.polyfit(offsets[inside], charges[inside], 1)
    return slope / icp, -intercept / slope


def cycle_charges(t, current, ref_times):
    """Charge into the held vctrl in each reference cycle, from a quarter cycle before its edge."""
    t = measure._increasing("t", t, 2)
    current = measure._series("current", current, 2)
    charges = []
    for edge in ref_times:
        begin, end = edge - T_REF / 4, edge + 3 * T_REF / 4
        if begin < t[0] or end > t[-1]:
            raise BenchError(f"the pump current does not cover the cycle at {edge:.3e} s")
        inside = (t > begin) & (t < end)
        times = np.concatenate([[begin], t[inside], [end]])
        values = np.concatenate([[np.interp(begin, t, current)], current[inside], [np.interp(end, t, current)]])
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))))
    return charges


def charge_inputs(offsets, charges, icp, minimum):
    """Offsets and charges as arrays of one length, at least minimum long, and a positive pump current."""
    offsets = measure._series("offsets", offsets, minimum)
    charges = measure._series("charges", charges, minimum)
    if offsets.size != charges.size:
        raise ValueError(f"{offsets.size} offsets for {charges.size} charges")
    icp = measure._number("icp", icp)
    if icp <= 0:
        raise ValueError("icp must be positive")
    return offsets, charges, icp


def gain_from_charges(offsets, charges, icp, near=NEAR_ZERO):
    """Detector and pump gain near zero phase and at the largest offsets, as charge over icp times offset."""
    offsets, charges, icp = charge_inputs(offsets, charges, icp, 3)
    small = np.abs(offsets) <= near
    if np.unique(offsets[small]).size < 3:
        raise ValueError(f"fewer than three distinct offsets within {near * 1e12:.0f} ps")
    slope = np.polyfit(offsets[small], charges[small], 1)[0]
    large = np.abs(offsets) == np.max(np.abs(offsets))
    if np.unique(offsets[large]).size != 2:
        raise ValueError("the largest offset needs both signs")
    top, bottom = np.argmax(np.where(large, offsets, -np.inf)), np.argmin(np.where(large, offsets, np.inf))
    slope_large = (charges[top] - charges[bottom]) / (offsets[top] - offsets[bottom])
    if slope <= 0 or slope_large <= 0:
        raise ValueError("charge does not rise with the fb delay: an edge or the pump's sign is swapped")
    return slope / icp, slope_large / icp


TRIM_FILTER = """
* trim filter step: the bias alone, its pins held by diodes as in the ring and pump
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vctl vctrl 0 dc 0.9
xbias n_sel2 n_sel1 n_sel0 trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby 0 preset1 preset0
+ vctrl vctrl ipump iring itrim_bias vhi vmid vlo vdd 0 bias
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
    deck += "\n".join([".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "save i(vmeter_itrim)", "tran 20n 81u 0 50n",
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
