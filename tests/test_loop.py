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


def test_transistor_checks_count_and_correction():
    clk, fb = run_edges(16)
    times = 1e-9 + np.arange(11) * T_REF
    errors = np.linspace(100e-12, 40e-12, 11)
    count, correction = loop.transistor_checks(clk, fb, times, errors)
    assert count == 10
    assert correction == pytest.approx(60e-12, abs=1e-15)


def test_transistor_checks_report_a_move_away_from_zero():
    # the pump's share is judged against the twin, so a run that drifts away is reported, not failed
    clk, fb = run_edges(16)
    times = 1e-9 + np.arange(11) * T_REF
    _, correction = loop.transistor_checks(clk, fb, times, np.linspace(40e-12, 100e-12, 11))
    assert correction == pytest.approx(-60e-12, abs=1e-15)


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


def test_transistor_checks_early_start_corrects_upwards():
    clk, fb = run_edges(16)
    times = 1e-9 + np.arange(11) * T_REF
    count, correction = loop.transistor_checks(clk, fb, times, np.linspace(-100e-12, -30e-12, 11))
    assert correction == pytest.approx(70e-12, abs=1e-15)
    _, correction = loop.transistor_checks(clk, fb, times, np.linspace(-30e-12, -100e-12, 11))
    assert correction == pytest.approx(-70e-12, abs=1e-15)


def test_free_period_of_the_last_edges_before_release():
    fb = np.array([0.5e-9, 20.5e-9, 40.51e-9, 50e-9])
    assert loop.free_period(fb, 45e-9) == pytest.approx(20.01e-9, abs=1e-15)
    with pytest.raises(BenchError):
        loop.free_period(fb, 15e-9)
    with pytest.raises(BenchError):
        loop.free_period(np.array([0.5e-9, 5e-9]), 45e-9)


# release edge

def test_pumped_edge_index_follows_the_writes():
    writes = loop.register_writes(6, 4)
    assert loop.pumped_edge_index(writes) == 10
    assert loop.pumped_edge_index(writes + [(0x4, 4)]) == 11
    assert loop.pumped_edge_index(loop.register_writes(6, 7)) == 13


def test_pumped_edge_index_without_a_wait_fails():
    with pytest.raises(BenchError):
        loop.pumped_edge_index([(0x1, loop.CONTROL_FORCED), (0x2, 6)])


class FakeRun:
    vdd = VDD

    def __init__(self, folder):
        self.folder = folder

    def ngspice(self, name, deck):
        return ""


INDEX = loop.pumped_edge_index(loop.register_writes(6))


def release_waves(release_after):
    """ref every T_REF from 2 ns, fb 100 ps behind it, pump_en rising 3 ns after reference edge release_after."""
    t = np.arange(0.0, (INDEX + 4) * T_REF, 1e-12)
    ref = np.where(((t - 2e-9) % T_REF < T_REF / 2) & (t >= 2e-9), VDD, 0.0)
    fb = np.where(((t - 2.1e-9) % T_REF < T_REF / 2) & (t >= 2.1e-9), VDD, 0.0)
    pump = np.where(t > 2e-9 + release_after * T_REF + 3e-9, VDD, 0.0)
    return {"ref": (t, ref), "fb": (t, fb), "vctrl": (t, t * 0 + 0.9), "pump_en": (t, pump)}


@pytest.mark.parametrize("release_after, fails", [(INDEX - 1, False), (INDEX - 2, True), (INDEX, True)])
def test_loop_run_checks_the_release_edge(monkeypatch, tmp_path, release_after, fails):
    monkeypatch.setattr(loop, "loop_deck", lambda *args: "deck loop.txt")
    monkeypatch.setattr(loop, "read_loop", lambda run, name, transistor=True: release_waves(release_after))
    if fails:
        with pytest.raises(BenchError, match="expected"):
            loop.loop_run(FakeRun(tmp_path), "pre", 6, 0.9, 0.8, 2e-9, T_REF / 2)
    else:
        made = loop.loop_run(FakeRun(tmp_path), "pre", 6, 0.9, 0.8, 2e-9, T_REF / 2)
        assert made.pumped_edge == pytest.approx(2e-9 + INDEX * T_REF, abs=30e-12)
        assert made.release == pytest.approx(2e-9 + (INDEX - 1) * T_REF + 3e-9, abs=30e-12)
        assert made.release < made.pumped_edge


def test_pre_run_error_from_the_edges_before_release(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "loop_deck", lambda *args: "deck loop.txt")
    monkeypatch.setattr(loop, "read_loop", lambda run, name, transistor=True: release_waves(INDEX - 1))
    error, period = loop.pre_run(FakeRun(tmp_path), "pre", 6, 0.9, 0.8, 2e-9, 0.0)
    assert error == pytest.approx(100e-12, abs=2e-12)
    assert period == pytest.approx(T_REF, abs=2e-12)


# detector offsets

@pytest.mark.parametrize("zero", [-45e-12, -20e-12, 5e-12])
@pytest.mark.parametrize("start", [75e-12, 100e-12, 125e-12])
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


# reference and its move

def reference_rises(text):
    values = [float(v) for v in text.split("pwl(")[1].split(")")[0].replace("\n+", " ").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rising = (levels[1:] > levels[:-1])
    return 0.5 * (times[1:][rising] + times[:-1][rising])


def test_reference_source_moves_the_edges_from_the_shift_on():
    plain = reference_rises(loop.reference_source(VDD, 12e-9, 200e-9))
    moved = reference_rises(loop.reference_source(VDD, 12e-9, 200e-9, (5, 3e-9)))
    assert plain == pytest.approx(12.05e-9 + np.arange(len(plain)) * T_REF, abs=1e-15)
    assert moved[:5] == pytest.approx(plain[:5], abs=1e-15)
    assert moved[5:] - plain[5:len(moved)] == pytest.approx(np.full(len(moved) - 5, 3e-9), abs=1e-15)


def test_reference_source_moves_back_within_the_cycle():
    moved = reference_rises(loop.reference_source(VDD, 12e-9, 200e-9, (5, -8e-9)))
    assert moved[5] - moved[4] == pytest.approx(T_REF - 8e-9, abs=1e-15)
    assert np.all(np.diff(moved) > 0)


@pytest.mark.parametrize("delay", [-T_REF / 2, T_REF, float("nan")])
def test_reference_source_shift_outside_the_cycle_fails(delay):
    with pytest.raises(BenchError):
        loop.reference_source(VDD, 12e-9, 200e-9, (5, delay))


# steady start

def settling_edges(changes, period=20.01e-9, count=12):
    """fb edges whose period moves by changes[k] at cycle k, then stays."""
    periods = np.full(count, period)
    for k, change in enumerate(changes):
        periods[k + 1:] += change
    return 1e-9 + np.concatenate([[0.0], np.cumsum(periods)])


def test_steady_drift_known_answer():
    # 3 ps then 1 ps a cycle while the plates settle, then 0.2 ps a cycle
    edges = settling_edges([3e-12, 1e-12] + [0.2e-12] * 9)
    drift = loop.steady_drift(edges, edges[-1] + 1e-9)
    assert drift == pytest.approx(0.2e-12, abs=1e-15)
    falling = settling_edges([-0.3e-12] * 11)
    assert loop.steady_drift(falling, falling[-1] + 1e-9) == pytest.approx(-0.3e-12, abs=1e-15)


@pytest.mark.parametrize("changes, slope", [([0.6e-12] * 11, 0.6e-12), ([-0.6e-12] * 11, -0.6e-12)])
def test_steady_drift_keeps_the_sign_of_a_moving_period(changes, slope):
    edges = settling_edges(changes)
    assert loop.steady_drift(edges, edges[-1] + 1e-9) == pytest.approx(slope, abs=1e-15)


@pytest.mark.parametrize("step", [3e-12, -4e-12])
def test_steady_drift_sees_a_late_step(step):
    edges = settling_edges([0.1e-12] * 9 + [step])
    assert abs(loop.steady_drift(edges, edges[-1] + 1e-9)) > 0.5e-12


def test_steady_drift_reads_through_the_step_noise():
    # fb periods of a twin at the typical corner before its release, 1 ps up and down about a settled value
    periods = np.array([21960.75, 20783.53, 19931.30, 20004.41, 20004.92, 20006.04, 20004.90, 20004.94]) * 1e-12
    edges = 18.165e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    assert loop.steady_drift(edges, edges[-1] + 1e-9) == pytest.approx(0.104e-12, abs=1e-15)
    assert abs(loop.steady_drift(edges[:-2], edges[-3] + 1e-9)) > 0.5e-12


def test_steady_drift_ignores_edges_after_release():
    edges = settling_edges([0.1e-12] * 8 + [50e-12, 50e-12])
    assert loop.steady_drift(edges, edges[-4] + 1e-9) == pytest.approx(0.1e-12, abs=1e-15)


@pytest.mark.parametrize("edges", [np.array([1e-9, 21e-9, 41e-9]), np.array([1e-9, np.nan, 41e-9, 61e-9, 81e-9, 101e-9])])
def test_steady_drift_short_or_garbled_fails(edges):
    with pytest.raises((BenchError, ValueError)):
        loop.steady_drift(edges, 200e-9)


# placement

def test_placement_shift_known_answer():
    fb = 3e-9 + np.arange(12) * 20.004e-9
    ref_edge = 150e-9
    shift = loop.placement_shift(ref_edge, fb, 100e-12)
    assert fb - (ref_edge + shift) == pytest.approx(np.full(12, 100e-12) + np.arange(-7, 5) * 20.004e-9, abs=1e-15)
    assert -T_REF / 2 < shift <= T_REF / 2 + loop.SHIFT_MARGIN


def test_placement_shift_backwards_when_the_fb_edge_is_near():
    fb = np.array([100e-9, 145e-9, 165e-9])
    assert loop.placement_shift(150e-9, fb, 100e-12) == pytest.approx(-5.1e-9, abs=1e-15)
    # too far back for the reference's previous cycle, so the next fb edge is taken
    fb = np.array([100e-9, 140.5e-9, 160.5e-9])
    assert loop.placement_shift(150e-9, fb, 100e-12) == pytest.approx(10.4e-9, abs=1e-15)


def test_placement_shift_without_a_near_edge_fails():
    with pytest.raises(BenchError):
        loop.placement_shift(150e-9, np.array([100e-9, 120e-9]), 100e-12)
    with pytest.raises(BenchError):
        loop.placement_shift(150e-9, np.array([100e-9, 200e-9]), 100e-12)
    with pytest.raises(ValueError):
        loop.placement_shift(float("nan"), np.array([100e-9, 160e-9]), 100e-12)


# pump correction against the twin and the model

K = np.arange(11)


def test_pump_correction_of_a_working_pump():
    # the twin drifts 2 ps a cycle away; the pump takes 6 ps a cycle back, the model 5 ps
    twin = 100e-12 + 2e-12 * K
    pumped = 100e-12 - 4e-12 * K
    model = 100e-12 - 3e-12 * K
    ratio, transistor, modelled = loop.pump_correction(pumped, twin, model)
    assert transistor == pytest.approx(60e-12, abs=1e-16)
    assert modelled == pytest.approx(50e-12, abs=1e-16)
    assert ratio == pytest.approx(1.2, abs=1e-9)
    # model and run swapped
    assert loop.pump_correction(model, twin, pumped)[0] == pytest.approx(50 / 60, abs=1e-9)


def test_pump_correction_of_a_dead_pump_that_drifts_towards_zero():
    # the old check passed this run: it moves towards zero, but only as its twin does
    twin = 100e-12 - 3e-12 * K
    ratio, transistor, _ = loop.pump_correction(twin + 0.1e-12, twin, 100e-12 - 8e-12 * K)
    assert abs(ratio) < 0.01
    assert transistor == pytest.approx(0.0, abs=1e-16)


def test_pump_correction_of_a_reversed_pump_is_negative():
    twin = 100e-12 + 0.5e-12 * K
    ratio, _, _ = loop.pump_correction(100e-12 + 5.5e-12 * K, twin, 100e-12 - 4.5e-12 * K)
    assert ratio == pytest.approx(-1.0, abs=1e-9)


def test_pump_correction_from_an_early_start():
    twin = -100e-12 - 1e-12 * K
    ratio, transistor, modelled = loop.pump_correction(-100e-12 + 5e-12 * K, twin, -100e-12 + 2e-12 * K)
    assert transistor == pytest.approx(60e-12, abs=1e-16)
    assert modelled == pytest.approx(30e-12, abs=1e-16)
    assert ratio == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("pumped, twin, model", [
    (100e-12 - 4e-12 * K, 100e-12 + 0 * K, 100e-12 + 1e-12 * K),
    (100e-12 - 4e-12 * K[:10], 100e-12 + 0 * K, 100e-12 - 4e-12 * K),
    (100e-12 - 4e-12 * K, 100e-12 + 0 * K, np.append(100e-12 - 4e-12 * K[:10], np.nan)),
    (np.array([]), np.array([]), np.array([])),
    (0 * K, 0 * K, -1e-12 * K)])
def test_pump_correction_bad_input_fails(pumped, twin, model):
    with pytest.raises(ValueError):
        loop.pump_correction(pumped, twin, model)


def test_model_error_known_answer():
    pumped = 100e-12 - 6e-12 * K
    model = 100e-12 - 3e-12 * K
    assert loop.model_error(pumped, np.append(model, [1e-9] * 5)) == pytest.approx(0.3, abs=1e-12)
    assert loop.model_error(-pumped, -model) == pytest.approx(0.3, abs=1e-12)


def test_model_error_short_or_garbled_fails():
    with pytest.raises(ValueError):
        loop.model_error(100e-12 - 6e-12 * K, 100e-12 - 3e-12 * K[:10])
    with pytest.raises(ValueError):
        loop.model_error(np.append(100e-12 - 6e-12 * K[:10], np.nan), 100e-12 - 3e-12 * K)


# pumped cycles

def pumped_run(fb_lag, end):
    ref = 2e-9 + np.arange(0, 20) * T_REF
    ref = ref[ref < end]
    fb = ref + fb_lag
    fb = fb[fb < end]
    t = np.array([0.0, end])
    return loop.LoopRun({"fb": (t, t * 0)}, ref, fb, ref[3], ref[3] - 10e-9)


@pytest.mark.parametrize("lag", [100e-12, -100e-12])
def test_pumped_errors_hold_every_cycle_within_the_run(lag):
    # from the first pumped edge (the fourth) to the run's end 0.75 cycles after the 14th edge
    made = pumped_run(lag, 2e-9 + 13.75 * T_REF)
    times, errors = loop.pumped_errors(made)
    assert times == pytest.approx(made.ref_edges[3:14], abs=1e-15)
    assert errors == pytest.approx(np.full(11, lag), abs=1e-15)


def test_pumped_errors_leave_out_a_cycle_cut_short():
    made = pumped_run(100e-12, 2e-9 + 13.25 * T_REF)
    times, _ = loop.pumped_errors(made)
    assert len(times) == 10
