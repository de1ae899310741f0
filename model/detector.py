"""Detector and pump gain with the fine time step held only through each cycle's pulses."""

import numpy as np

from . import blocks, measure
from .blocks import pump_currents
from .sim import T_REF, Setting, logic_sources

# detector and pump gain at both ends of N
GAIN_RATIOS = (8, 16)
# fb offsets a cycle: two settling cycles, then one each side of zero, the points that fix the gain near zero
# phase, which is all the loop takes
OFFSETS = (0, 0, -40e-12, 40e-12)
# The gain needs 5 ps steps only while the pulses run: from GAIN_LEAD before each cycle's first rising edge
# to GAIN_TAIL after its last. Between them the step is held to GAIN_IDLE_STEP.
GAIN_LEAD = 0.5e-9
GAIN_TAIL = 2e-9
GAIN_IDLE_STEP = 50e-12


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


def detector_gain(run, n, vctrl, offsets=OFFSETS):
    """The detector and pump gain near zero phase and the up pulse width at zero offset, from blocks.detector_gain's
    deck over offsets, with the 5 ps step held only through each cycle's pulses."""
    name = f"kpd{n}"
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
    near, _, width = blocks.gain_figures(n, charges, 0.5 * (i_up + i_down), waves["v(up)"], ref_times, run.vdd, offsets)
    return near, width
