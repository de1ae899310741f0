import numpy as np
import pytest

from model import loop
from model.sim import F_TARGET, T_REF, BenchError

VDD = 1.8


def square(period, t_end, first, step=5e-12):
    """A clock of the given period, rising first at `first`, sampled every step."""
    t = np.arange(0.0, t_end, step)
    phase = ((t - first) / period) % 1.0
    return t, np.where((t >= first - period / 2) & (phase < 0.5), VDD, 0.0)


# fitted ring

def test_fitted_ring_known_quadratic():
    v_lock = 0.86
    volts = [0.66, 0.86, 1.06, 0.855, 0.861]
    samples = [(v, F_TARGET + 150e6 * (v - v_lock) + 40e6 * (v - v_lock) ** 2) for v in volts]
    gain, curvature = loop.fitted_ring(samples, v_lock)
    assert gain == pytest.approx(150e6, rel=1e-6)
    assert curvature == pytest.approx(40e6, rel=1e-6)


def test_fitted_ring_falling_gain_fails():
    samples = [(v, F_TARGET - 150e6 * (v - 0.9)) for v in (0.7, 0.9, 1.1)]
    with pytest.raises(BenchError):
        loop.fitted_ring(samples, 0.9)


def test_fitted_ring_garbled_sample_fails():
    samples = [(0.7, 770e6), (0.9, float("nan")), (1.1, 830e6)]
    with pytest.raises(BenchError):
        loop.fitted_ring(samples, 0.9)


# transistor run checks

def run_data(ring_cycles, t_end=12 * T_REF):
    fb_period = T_REF
    t, fb = square(fb_period, t_end, 1e-9)
    _, clk = square(fb_period / ring_cycles, t_end, 1e-9 + 0.3e-9)
    return {"clk0": (t, clk), "fb": (t, fb)}


def test_transistor_checks_count_and_sign():
    data = run_data(16)
    times = 1e-9 + np.arange(11) * T_REF
    errors = np.linspace(100e-12, 40e-12, 11)
    count, correction = loop.transistor_checks(data, times, errors, VDD)
    assert count == 10
    assert correction == pytest.approx(60e-12, abs=1e-15)


def test_transistor_checks_wrong_sign_fails():
    data = run_data(16)
    times = 1e-9 + np.arange(11) * T_REF
    with pytest.raises(BenchError, match="wrong sign"):
        loop.transistor_checks(data, times, np.linspace(40e-12, 100e-12, 11), VDD)


@pytest.mark.parametrize("ring_cycles", [8, 15, 17, 32])
def test_transistor_checks_wrong_count_fails(ring_cycles):
    data = run_data(ring_cycles)
    times = 1e-9 + np.arange(11) * T_REF
    with pytest.raises(BenchError, match="ring cycles"):
        loop.transistor_checks(data, times, np.linspace(100e-12, 40e-12, 11), VDD)


def test_transistor_checks_missing_clock_fails():
    data = run_data(16)
    t, _ = data["clk0"]
    data["clk0"] = (t, np.zeros_like(t))
    times = 1e-9 + np.arange(11) * T_REF
    with pytest.raises(BenchError):
        loop.transistor_checks(data, times, np.linspace(100e-12, 40e-12, 11), VDD)


# run files

@pytest.mark.parametrize("transistor", [True, False])
def test_read_loop_roles_follow_the_written_order(tmp_path, transistor):
    names = list(loop.loop_vectors(transistor).values())
    t = np.arange(4) * 1e-9
    columns = [t] + [t * 0 + k for k in range(1, len(names) + 1)]
    text = " time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{c[i]:.6e}" for c in columns) for i in range(4)) + "\n"
    (tmp_path / "run.txt").write_text(text)

    class Run:
        folder = tmp_path

    data = loop.read_loop(Run, "run.txt", transistor)
    for k, role in enumerate(loop.loop_vectors(transistor), start=1):
        assert data[role][1] == pytest.approx([k] * 4)


def test_read_loop_wrong_order_fails(tmp_path):
    names = list(loop.loop_vectors(True).values())[::-1]
    (tmp_path / "run.txt").write_text(" time " + " ".join(names) + "\n" + " ".join(["0"] * (len(names) + 1)) + "\n")

    class Run:
        folder = tmp_path

    with pytest.raises(ValueError):
        loop.read_loop(Run, "run.txt", True)


# pre-run placement

def test_free_running_error_ignores_edges_after_release():
    # fb every 20.004 ns before the release at 162 ns; the edge after it moved by the pump's correction
    before = 0.5e-9 + np.arange(9) * 20.004e-9
    fb = np.append(before, [before[-1] + 20.5e-9, before[-1] + 41e-9])
    error, period = loop.free_running_error(fb, 162e-9, 172e-9, 0.0)
    assert period == pytest.approx(20.004e-9, abs=1e-15)
    assert error == pytest.approx(before[-1] + 20.004e-9 - 172e-9, abs=1e-15)


def test_free_running_error_picks_the_edge_near_the_expected_error():
    fb = 0.5e-9 + np.arange(9) * 20e-9
    early, _ = loop.free_running_error(fb, 162e-9, 180.4e-9, 0.1e-9)
    late, _ = loop.free_running_error(fb, 162e-9, 171.0e-9, 0.1e-9)
    assert early == pytest.approx(0.1e-9, abs=1e-15)
    assert late == pytest.approx(9.5e-9, abs=1e-15)


@pytest.mark.parametrize("fb", [np.array([150e-9]), np.array([100e-9, 100.5e-9]), np.array([20e-9, 120e-9])])
def test_free_running_error_bad_edges_fail(fb):
    with pytest.raises(BenchError):
        loop.free_running_error(fb, 162e-9, 172e-9, 0.0)


def test_secant_lands_on_the_initial_error():
    # error falls 1.5 s/s with the delay; 12 ns gives -4.6 ns
    points = [(12e-9, -4.6e-9), (7.3e-9, 2.45e-9)]
    delay = loop.secant(points)
    slope = (2.45e-9 + 4.6e-9) / (7.3e-9 - 12e-9)
    assert 2.45e-9 + slope * (delay - 7.3e-9) == pytest.approx(loop.INITIAL_ERROR, abs=1e-16)
    # the order of the two points does not matter
    assert loop.secant(points[::-1]) == pytest.approx(delay, abs=1e-16)


@pytest.mark.parametrize("points", [[(10e-9, 1e-9), (12e-9, 3e-9)], [(10e-9, 1e-9), (12e-9, -9e-9)]])
def test_secant_implausible_slope_fails(points):
    with pytest.raises(BenchError):
        loop.secant(points)


def test_transistor_checks_early_start_corrects_upwards():
    data = run_data(16)
    times = 1e-9 + np.arange(11) * T_REF
    count, correction = loop.transistor_checks(data, times, np.linspace(-100e-12, -30e-12, 11), VDD)
    assert correction == pytest.approx(70e-12, abs=1e-15)
    with pytest.raises(BenchError, match="wrong sign"):
        loop.transistor_checks(data, times, np.linspace(-30e-12, -100e-12, 11), VDD)
