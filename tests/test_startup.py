from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model.sim import BenchError
from model.startup import (Session, bias_deck, counting_start, held, reference_point, ring_cycles, settle_time, start_time,
                           swing_start)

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


def divider(edges, ratio, offset=0.3e-9):
    """fb edges of a divider by ratio behind the ring's crossings."""
    return np.asarray(edges)[::ratio] + offset


def test_swing_start_after_a_small_phase():
    # 10 cycles at full swing, 5 at a third of it, then 40 at full swing again
    amplitudes = [2.0] * 10 + [0.7] * 5 + [2.0] * 40
    t, p, n, edges = ring([1e-9] * 55, amplitudes)
    start, period = swing_start(*ring_cycles(t, p, n))
    assert start == pytest.approx(edges[15], abs=0.1e-12)
    assert period == pytest.approx(1e-9, rel=1e-6)


@pytest.mark.parametrize("share, first", [(0.89, 5), (0.91, 0)])
def test_a_swing_just_under_the_full_share_is_not_steady(share, first):
    edges = 1e-9 * np.arange(36)
    swings = np.array([4.0 * share] * 5 + [4.0] * 30)
    start, _ = swing_start(edges, swings)
    assert start == pytest.approx(edges[first])


def test_a_latched_ring_has_no_start():
    t = np.arange(0, 100e-9, STEP)
    assert swing_start(*ring_cycles(t, np.full_like(t, 1.2), np.full_like(t, 1.1))) is None


def test_a_small_oscillation_has_no_start():
    t, p, n, _ = ring([1e-9] * 40, [0.2] * 40)
    assert swing_start(*ring_cycles(t, p, n)) is None


def test_a_ring_whose_swing_falls_at_the_end_has_no_start():
    t, p, n, _ = ring([1e-9] * 40, [2.0] * 38 + [1.0] * 2)
    assert swing_start(*ring_cycles(t, p, n)) is None


def test_garbled_cycles_fail():
    with pytest.raises(ValueError):
        swing_start([1e-9, 2e-9, float("nan")], [1.0, 1.0])
    with pytest.raises(ValueError):
        swing_start([1e-9, 3e-9, 2e-9], [1.0, 1.0])
    with pytest.raises(ValueError):
        swing_start([1e-9, 2e-9, 3e-9], [1.0])


RING = 1e-9 * np.arange(400)


def test_counting_start_of_a_known_divider():
    fb = np.concatenate([[100e-9, 130e-9], 150e-9 + 16e-9 * np.arange(6)])
    start, period = counting_start(fb, 16, RING)
    assert start == pytest.approx(150e-9)
    assert period == pytest.approx(16e-9)


@pytest.mark.parametrize("share", [1.0105, 0.9895])
def test_an_fb_period_just_outside_the_tolerance_is_not_steady(share):
    periods = [16e-9 * share] * 3 + [16e-9] * 6
    fb = 100e-9 + np.concatenate([[0], np.cumsum(periods)])
    assert counting_start(fb, 16, RING)[0] == pytest.approx(fb[3])


def test_counting_needs_its_steady_periods_after_the_start():
    fb = np.array([100e-9, 111e-9, 122e-9, 138e-9, 154e-9, 170e-9, 186e-9])
    assert counting_start(fb, 16, RING, periods=5) == (None, None)
    assert counting_start(fb, 16, RING, periods=4)[0] == pytest.approx(122e-9)


def test_a_divider_at_the_wrong_ratio_never_counts():
    assert counting_start(150e-9 + 8e-9 * np.arange(10), 16, RING) == (None, None)
    assert counting_start(150e-9 + 16e-9 * np.arange(10), 8, RING) == (None, None)


def test_two_crossings_too_many_fail_the_count_and_one_does_not():
    fb = 100.5e-9 + 16e-9 * np.arange(8)
    assert counting_start(fb, 16, 0.97e-9 * np.arange(400)) == (None, None)
    assert counting_start(fb, 16, np.sort(np.append(RING, 150.2e-9)))[0] == pytest.approx(fb[0])


def test_garbled_fb_or_ring_edges_fail():
    with pytest.raises(ValueError):
        counting_start([1e-9, "x"], 16, RING)
    with pytest.raises(ValueError):
        counting_start([2e-9, 1e-9, 3e-9], 16, RING)
    with pytest.raises(ValueError):
        counting_start([1e-9, 2e-9, 3e-9], 16, [1e-9, float("nan")])
    with pytest.raises(ValueError):
        counting_start([1e-9, 2e-9, 3e-9], 0, RING)


@pytest.mark.parametrize("fb_late", [False, True])
def test_the_later_of_ring_and_divider_sets_the_start(fb_late):
    amplitudes = [1.0] * 10 + [2.0] * 150
    t, p, n, edges = ring([1e-9] * 160, amplitudes)
    ring_steady = edges[10]
    fb_begin = ring_steady + (30e-9 if fb_late else -5.3e-9)
    fb = np.concatenate([[fb_begin - 25e-9], fb_begin + 8e-9 * np.arange(int((t[-1] - fb_begin) / 8e-9) + 1)])
    start, period = start_time(t, p, n, fb, 8, 10e-9)
    assert period == pytest.approx(1e-9, rel=1e-6)
    assert start == pytest.approx(max(ring_steady, fb_begin) - 10e-9, abs=0.1e-12)


def test_jitter_of_single_cycles_averages_out_over_fb_periods():
    # every cycle 2 % off in turn, 8 cycles an fb period
    periods = [1.02e-9, 0.98e-9] * 60
    t, p, n, edges = ring(periods, [2.0] * 120)
    start, period = start_time(t, p, n, divider(edges, 8), 8, 0.0)
    assert start == pytest.approx(edges[0] + 0.3e-9 - 0.0, abs=0.1e-12)


def test_a_ring_without_fb_has_no_start():
    t, p, n, _ = ring([1e-9] * 50, [2.0] * 50)
    assert start_time(t, p, n, [], 8, 0.0) == (None, pytest.approx(1e-9, rel=1e-6))


def test_a_ring_that_stopped_has_no_start():
    t, p, n, edges = ring([1e-9] * 100, [2.0] * 100, stop=140e-9)
    fb = divider(edges, 8)
    assert start_time(t[t < 118e-9], p[t < 118e-9], n[t < 118e-9], fb, 8, 0.0)[0] is not None
    assert start_time(t, p, n, fb, 8, 0.0)[0] is None


def test_a_start_before_the_reference_counts_as_zero():
    t, p, n, edges = ring([1e-9] * 60, [2.0] * 60)
    start, _ = start_time(t, p, n, divider(edges, 8), 8, 30e-9)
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


def settling(tau, begin=0.2e-6, stop=4e-6, level=1e-3, step=1e-9):
    t = np.arange(0, stop, step)
    return t, level * (1 - np.exp(-np.clip(t - begin, 0, None) / tau))


def test_settle_time_of_an_exponential():
    # within 1 % from begin + tau ln 100 on
    t, i = settling(100e-9)
    assert settle_time(t, i, 0.1e-6) == pytest.approx(0.1e-6 + 100e-9 * np.log(100), abs=2e-9)
    t, i = settling(200e-9)
    assert settle_time(t, i, 0.1e-6) == pytest.approx(0.1e-6 + 200e-9 * np.log(100), abs=2e-9)


def test_settle_time_sees_a_late_creep_and_an_overshoot():
    t, i = settling(50e-9)
    # 3 % that creeps back with 1 us: within 1 % of the final mean (0.06 % low) after 1 us x ln(0.03 / 0.01058)
    creep = i * (1 - 0.03 * np.exp(-t / 1e-6))
    assert settle_time(t, creep, 0) == pytest.approx(1e-6 * np.log(0.03 / 0.01058), abs=3e-9)
    bump = i * (1 + 0.02 * ((t > 1.5e-6) & (t < 1.6e-6)))
    assert settle_time(t, bump, 0) == pytest.approx(1.6e-6, abs=2e-9)


def test_settle_time_from_the_reference_on():
    t, i = settling(100e-9, begin=0)
    assert settle_time(t, i, 1e-6) == 0.0
    assert settle_time(t, i, 0.2e-6) == pytest.approx(100e-9 * np.log(100) - 0.2e-6, abs=2e-9)


def test_settle_time_fails_on_bad_input():
    t, i = settling(100e-9)
    with pytest.raises(ValueError):
        settle_time(t, -i, 0)
    with pytest.raises(ValueError):
        settle_time(t, np.zeros_like(i), 0)
    with pytest.raises(ValueError):
        settle_time(t, i[:-1], 0)
    with pytest.raises(ValueError):
        settle_time(t[::-1], i, 0)
    bad = i.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        settle_time(t, bad, 0)
    with pytest.raises(ValueError):
        settle_time(t, i, t[-1] - 50e-9)


def ramp_data(rise_at=100e-9, fall_at=300e-9, vdd=1.8):
    """Supply rising 0 to vdd over 100 ns from rise_at; standby falling over 1 ns at fall_at."""
    t = np.arange(0, 600e-9, 0.5e-9)
    supply = np.clip((t - rise_at) / 100e-9, 0, 1) * vdd
    standby = np.clip(1 - (t - fall_at) / 1e-9, 0, 1) * vdd
    return {"v(vdd)": (t, supply), "v(standby)": (t, standby)}


@pytest.mark.parametrize("rise_at, fall_at", [(100e-9, 300e-9), (250e-9, 120e-9)])
def test_reference_point_of_each_mode(rise_at, fall_at):
    run = SimpleNamespace(vdd=1.8)
    data = ramp_data(rise_at, fall_at)
    # the supply passes 90 % 90 ns into its ramp; standby passes vdd / 2 half-way down its fall
    assert reference_point(run, "r", "ramp", data) == pytest.approx(rise_at + 90e-9, abs=0.1e-9)
    assert reference_point(run, "s", "standby", data) == pytest.approx(fall_at + 0.5e-9, abs=0.1e-9)


def test_reference_point_fails_without_its_edge():
    run = SimpleNamespace(vdd=1.8)
    t, _ = ramp_data()["v(vdd)"]
    flat = {"v(vdd)": (t, np.full(t.size, 1.5)), "v(standby)": (t, np.full(t.size, 1.8))}
    with pytest.raises(BenchError, match="90 %"):
        reference_point(run, "r", "ramp", flat)
    with pytest.raises(BenchError, match="standby never fell"):
        reference_point(run, "s", "standby", flat)


def test_bias_deck_takes_gear_in_place_of_the_preamble_trap():
    run = SimpleNamespace(vdd=1.8, preamble=lambda title: f"* {title}\n.option method=trap\n")
    name, deck = bias_deck(run, "standby", 8)
    assert name == "bias_standby_n8"
    assert "method=trap" not in deck and ".option method=gear klu" in deck


def test_bias_deck_fails_without_the_preamble_trap():
    run = SimpleNamespace(vdd=1.8, preamble=lambda title: f"* {title}\n")
    with pytest.raises(BenchError, match="trap"):
        bias_deck(run, "ramp", 16)
