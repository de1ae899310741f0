from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model.sim import BenchError
from model.startup import Session, counting_start, held, ring_cycles, start_time, steady_start

STEP = 5e-12


def ring(periods, amplitudes, begin=20e-9, stop=None):
    """p and n of a ring that is still until begin and then runs the given cycles (period, amplitude)."""
    edges = begin + np.concatenate([[0], np.cumsum(periods)])
    stop = stop or edges[-1]
    t = np.arange(0, stop, STEP)
    phase = np.interp(t, edges, np.arange(edges.size), left=0, right=edges.size - 1)
    amplitude = np.interp(t, edges[:-1], amplitudes, left=0, right=amplitudes[-1])
    # a small offset so that the still ring does not sit exactly on zero
    diff = amplitude * np.sin(2 * np.pi * phase) - 1e-3
    return t, 0.9 + diff / 2, 0.9 - diff / 2, edges


def test_ring_cycles_of_a_known_signal():
    t, p, n, edges = ring([1e-9] * 10, [2.0] * 10)
    found, swings = ring_cycles(t, p, n)
    assert found[:10] == pytest.approx(edges[:10], abs=0.1e-12)
    assert swings[:9] == pytest.approx([4.0] * 9, rel=1e-3)


def test_steady_start_after_a_slow_and_a_small_phase():
    # 10 cycles 5 % slow at full swing, then 5 at the right period and a third of the swing, then 40 steady
    periods = [1.05e-9] * 10 + [1e-9] * 45
    amplitudes = [2.0] * 10 + [0.7] * 5 + [2.0] * 40
    t, p, n, edges = ring(periods, amplitudes)
    start, period = steady_start(*ring_cycles(t, p, n))
    assert start == pytest.approx(edges[15], abs=0.1e-12)
    assert period == pytest.approx(1e-9, rel=1e-6)


def test_a_period_off_by_just_over_the_tolerance_is_not_steady():
    periods = [1.0105e-9] * 5 + [1e-9] * 30
    t, p, n, edges = ring(periods, [2.0] * 35)
    start, _ = steady_start(*ring_cycles(t, p, n))
    assert start == pytest.approx(edges[5], abs=0.1e-12)


def test_a_latched_ring_has_no_start():
    t = np.arange(0, 100e-9, STEP)
    assert steady_start(*ring_cycles(t, np.full_like(t, 1.2), np.full_like(t, 1.1))) is None


def test_a_small_oscillation_has_no_start():
    t, p, n, _ = ring([1e-9] * 40, [0.2] * 40)
    assert steady_start(*ring_cycles(t, p, n)) is None


def test_a_ring_still_drifting_at_the_end_has_no_start():
    periods = list(np.linspace(1.1e-9, 1e-9, 30)) + [1.05e-9]
    t, p, n, _ = ring(periods, [2.0] * 31)
    assert steady_start(*ring_cycles(t, p, n)) is None


def test_garbled_cycles_fail():
    with pytest.raises(ValueError):
        steady_start([1e-9, 2e-9, float("nan")], [1.0, 1.0])
    with pytest.raises(ValueError):
        steady_start([1e-9, 3e-9, 2e-9], [1.0, 1.0])
    with pytest.raises(ValueError):
        steady_start([1e-9, 2e-9, 3e-9], [1.0])


def test_counting_start_of_a_known_divider():
    fb = np.concatenate([[100e-9, 130e-9], 150e-9 + 16e-9 * np.arange(6)])
    assert counting_start(fb, 16e-9) == pytest.approx(150e-9)


def test_counting_needs_two_periods_after_its_start():
    fb = np.array([100e-9, 120e-9, 136e-9])
    assert counting_start(fb, 16e-9) is None
    assert counting_start(np.append(fb, 152e-9), 16e-9) == pytest.approx(120e-9)


def test_a_divider_at_the_wrong_ratio_never_counts():
    assert counting_start(150e-9 + 8e-9 * np.arange(10), 16e-9) is None


def test_garbled_fb_edges_fail():
    with pytest.raises(ValueError):
        counting_start([1e-9, "x"], 16e-9)
    with pytest.raises(ValueError):
        counting_start([2e-9, 1e-9, 3e-9], 16e-9)
    with pytest.raises(ValueError):
        counting_start([1e-9, 2e-9, 3e-9], 0)


@pytest.mark.parametrize("fb_late", [False, True])
def test_the_later_of_ring_and_divider_sets_the_start(fb_late):
    periods = [1.05e-9] * 10 + [1e-9] * 100
    t, p, n, edges = ring(periods, [2.0] * 110)
    ring_steady = edges[10]
    fb_begin = ring_steady + (30e-9 if fb_late else -5e-9)
    fb = np.concatenate([[fb_begin - 25e-9], fb_begin + 8e-9 * np.arange(8)])
    start, period = start_time(t, p, n, fb, 8, 10e-9)
    assert period == pytest.approx(1e-9, rel=1e-6)
    assert start == pytest.approx(max(ring_steady, fb_begin) - 10e-9, abs=0.1e-12)


def test_a_ring_without_fb_has_no_start():
    t, p, n, _ = ring([1e-9] * 50, [2.0] * 50)
    assert start_time(t, p, n, [], 8, 0.0) == (None, pytest.approx(1e-9, rel=1e-6))


def test_a_start_before_the_reference_counts_as_zero():
    t, p, n, _ = ring([1e-9] * 60, [2.0] * 60)
    fb = 20e-9 + 8e-9 * np.arange(7)
    start, _ = start_time(t, p, n, fb, 8, 30e-9)
    assert start == 0.0


def test_held_counts_whole_fb_periods_after_the_start():
    fb = 100e-9 + 16e-9 * np.arange(10)
    assert held(fb, 100e-9, periods=9)
    assert not held(fb, 100e-9 + 1e-12, periods=9)
    assert held(fb, fb[1], periods=8)
    assert not held(fb, fb[1], periods=9)


def test_held_fails_on_garbled_input():
    with pytest.raises(ValueError):
        held([1e-9, float("nan")], 0.0)
    with pytest.raises(ValueError):
        held([1e-9, 2e-9], float("nan"))


def pulse_rc(folder, name, stops):
    deck = (Path(__file__).parent / "cases" / "pulse_rc.sp").read_text()
    with Session(SimpleNamespace(folder=folder, niceness=0), name, deck) as spice:
        for k, stop in enumerate(stops):
            spice.send("delete all", f"stop when time > {stop}", "tran 10p 30n 0 10p" if k == 0 else "resume")
        spice.send("delete all", "resume" if stops else "tran 10p 30n 0 10p", f"wrdata {name}.txt v(out)")
    return np.loadtxt(folder / f"{name}.txt")


def test_a_stopped_and_resumed_transient_is_the_whole_one(tmp_path):
    whole = pulse_rc(tmp_path, "whole", [])
    pieces = pulse_rc(tmp_path, "pieces", [7e-9, 19e-9])
    assert whole.shape == pieces.shape and np.array_equal(whole, pieces)


def test_an_ngspice_error_fails_the_session(tmp_path):
    deck = (Path(__file__).parent / "cases" / "pulse_rc.sp").read_text()
    with pytest.raises(BenchError, match="no such vector"):
        with Session(SimpleNamespace(folder=tmp_path, niceness=0), "garbled", deck) as spice:
            spice.send("tran 10p 30n 0 10p", "wrdata garbled.txt v(nowhere)")
