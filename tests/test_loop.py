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

def run_edges(ring_cycles, t_end=12 * T_REF):
    """clk0 and fb edges of a run whose ring runs ring_cycles to each fb cycle."""
    fb = 1e-9 + np.arange(0.0, t_end - 1e-9, T_REF)
    clk = 1.3e-9 + np.arange(0.0, t_end - 1.3e-9, T_REF / ring_cycles)
    return clk, fb


def test_transistor_checks_count_and_sign():
    clk, fb = run_edges(16)
    times = 1e-9 + np.arange(11) * T_REF
    errors = np.linspace(100e-12, 40e-12, 11)
    count, correction = loop.transistor_checks(clk, fb, times, errors)
    assert count == 10
    assert correction == pytest.approx(60e-12, abs=1e-15)


def test_transistor_checks_wrong_sign_fails():
    clk, fb = run_edges(16)
    times = 1e-9 + np.arange(11) * T_REF
    with pytest.raises(BenchError, match="wrong sign"):
        loop.transistor_checks(clk, fb, times, np.linspace(40e-12, 100e-12, 11))


@pytest.mark.parametrize("ring_cycles", [8, 15, 17, 32])
def test_transistor_checks_wrong_count_fails(ring_cycles):
    clk, fb = run_edges(ring_cycles)
    times = 1e-9 + np.arange(11) * T_REF
    with pytest.raises(BenchError, match="ring cycles"):
        loop.transistor_checks(clk, fb, times, np.linspace(100e-12, 40e-12, 11))


def test_transistor_checks_missing_clock_fails():
    _, fb = run_edges(16)
    times = 1e-9 + np.arange(11) * T_REF
    with pytest.raises(BenchError):
        loop.transistor_checks(np.array([]), fb, times, np.linspace(100e-12, 40e-12, 11))


def test_clock_edges_of_a_square_clock():
    t, clk = square(1.25e-9, 20e-9, 0.5e-9, step=1e-12)
    made = loop.LoopRun({"clk0": (t, clk)}, np.array([]), np.array([]), 0.0, 0.0)
    edges = loop.clock_edges(made, VDD)
    assert np.diff(edges) == pytest.approx([1.25e-9] * (len(edges) - 1), abs=2e-12)
    assert edges[0] == pytest.approx(0.5e-9, abs=2e-12)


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
    clk, fb = run_edges(16)
    times = 1e-9 + np.arange(11) * T_REF
    count, correction = loop.transistor_checks(clk, fb, times, np.linspace(-100e-12, -30e-12, 11))
    assert correction == pytest.approx(70e-12, abs=1e-15)
    with pytest.raises(BenchError, match="wrong sign"):
        loop.transistor_checks(clk, fb, times, np.linspace(-30e-12, -100e-12, 11))


def test_free_period_of_the_last_edges_before_release():
    fb = np.array([0.5e-9, 20.5e-9, 40.51e-9, 50e-9])
    assert loop.free_period(fb, 45e-9) == pytest.approx(20.01e-9, abs=1e-15)
    with pytest.raises(BenchError):
        loop.free_period(fb, 15e-9)
    with pytest.raises(BenchError):
        loop.free_period(np.array([0.5e-9, 5e-9]), 45e-9)


# release edge

def test_pumped_edge_index_follows_the_writes():
    writes = loop.register_writes(6)
    assert loop.pumped_edge_index(writes) == 10
    assert loop.pumped_edge_index(writes + [(0x4, loop.PLATE_WAIT)]) == 11


class FakeRun:
    vdd = VDD

    def __init__(self, folder):
        self.folder = folder

    def ngspice(self, name, deck):
        return ""


def release_waves(release_after):
    """ref every T_REF from 2 ns, fb 100 ps behind it, pump_en rising 3 ns after reference edge release_after."""
    t = np.arange(0.0, 14 * T_REF, 1e-12)
    ref = np.where(((t - 2e-9) % T_REF < T_REF / 2) & (t >= 2e-9), VDD, 0.0)
    fb = np.where(((t - 2.1e-9) % T_REF < T_REF / 2) & (t >= 2.1e-9), VDD, 0.0)
    pump = np.where(t > 2e-9 + release_after * T_REF + 3e-9, VDD, 0.0)
    return {"ref": (t, ref), "fb": (t, fb), "vctrl": (t, t * 0 + 0.9), "pump_en": (t, pump)}


@pytest.mark.parametrize("release_after, fails", [(9, False), (8, True), (10, True)])
def test_loop_run_checks_the_release_edge(monkeypatch, tmp_path, release_after, fails):
    monkeypatch.setattr(loop, "loop_deck", lambda *args: "deck loop.txt")
    monkeypatch.setattr(loop, "read_loop", lambda run, name, transistor=True: release_waves(release_after))
    if fails:
        with pytest.raises(BenchError, match="expected"):
            loop.loop_run(FakeRun(tmp_path), "pre", 6, 0.9, 0.8, 2e-9, T_REF / 2)
    else:
        made = loop.loop_run(FakeRun(tmp_path), "pre", 6, 0.9, 0.8, 2e-9, T_REF / 2)
        assert made.pumped_edge == pytest.approx(2e-9 + 10 * T_REF, abs=30e-12)
        assert made.release == pytest.approx(2e-9 + 9 * T_REF + 3e-9, abs=30e-12)
        assert made.release < made.pumped_edge


def test_pre_run_error_from_the_edges_before_release(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "loop_deck", lambda *args: "deck loop.txt")
    monkeypatch.setattr(loop, "read_loop", lambda run, name, transistor=True: release_waves(9))
    error, period = loop.pre_run(FakeRun(tmp_path), "pre", 6, 0.9, 0.8, 2e-9, 0.0)
    assert error == pytest.approx(100e-12, abs=2e-12)
    assert period == pytest.approx(T_REF, abs=2e-12)


# detector offsets

@pytest.mark.parametrize("zero", [-45e-12, -20e-12, 5e-12])
@pytest.mark.parametrize("start", [-200e-12, -120e-12, -50e-12, 50e-12, 130e-12, 200e-12])
def test_detector_offsets_hold_three_in_every_span(start, zero):
    offsets = np.array(loop.DETECTOR_OFFSETS[2:])
    low, high = min(start, zero) - 25e-12, max(start, zero) + 25e-12
    assert offsets.min() <= low and offsets.max() >= high
    assert np.count_nonzero((offsets >= low - 1e-15) & (offsets <= high + 1e-15)) >= 3
    assert loop.DETECTOR_OFFSETS[:2] == (0, 0)
    assert np.all(np.diff(offsets) > 0)


def test_side_by_side_keeps_the_order():
    assert loop.side_by_side([(pow, 2, 3), (pow, 3, 2), (divmod, 7, 2)]) == [8, 9, (3, 1)]
    with pytest.raises(ZeroDivisionError):
        loop.side_by_side([(divmod, 1, 0)])
