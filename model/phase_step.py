"""Phase step of the behavioural loop against its transfer function."""

import re

import numpy as np

from . import measure
from .behavioural import MAX_STEP, behavioural_deck
from .sim import BenchError

STEP_RUN = 2e-6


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
