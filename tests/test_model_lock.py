import numpy as np
import pytest

from model.lock import VECTORS, lock_figures

PERIOD = 20e-9


def clock(edges, time, rise=10e-12, vdd=1.8):
    """Clock with 50 % duty whose rising edges start at the given times."""
    points, levels = [0.0], [0.0]
    for start in edges:
        points += [start, start + rise, start + PERIOD / 2, start + PERIOD / 2 + rise]
        levels += [0.0, vdd, vdd, 0.0]
    return np.interp(time, points, levels)


def write_run(run, errors, stop=None):
    ref_edges = np.arange(len(errors)) * PERIOD + 1e-9
    stop = stop or len(errors) * PERIOD
    time = np.union1d(np.linspace(0, stop, 4001), np.concatenate(
        [ref_edges, ref_edges + 10e-12, ref_edges + errors, ref_edges + errors + 10e-12]))
    time = time[time <= stop]
    columns = [time, clock(ref_edges, time), clock(ref_edges + errors, time),
               np.full(time.size, 0.9), np.full(time.size, 0.9)]
    np.savetxt(run / "detector.txt", np.column_stack(columns), header=" ".join(["time"] + VECTORS),
               comments="")
    return stop


def test_figures_from_a_known_run(tmp_path):
    errors = np.concatenate([[100e-12, 60e-12, 30e-12], np.full(10, 2e-12)])
    errors[-3] = 5e-12
    stop = write_run(tmp_path, errors)
    figures = lock_figures(tmp_path, 1.8, stop)
    assert figures["phase_error_first_ps"] == pytest.approx(100, abs=1e-3)
    assert figures["static_phase_error_ps"] == pytest.approx(2.3, abs=1e-3)
    assert figures["lock_wander_ps"] == pytest.approx(3, abs=1e-3)
    table = np.loadtxt(tmp_path / "phase_error.txt")
    assert table[:, 2] == pytest.approx(errors * 1e12, abs=1e-3)


def test_fb_leading_gives_negative_error(tmp_path):
    stop = write_run(tmp_path, np.full(12, -40e-12))
    assert lock_figures(tmp_path, 1.8, stop)["phase_error_last_ps"] == pytest.approx(-40, abs=1e-3)


def test_short_transient_fails(tmp_path):
    stop = write_run(tmp_path, np.full(12, 1e-12))
    with pytest.raises(ValueError, match="stopped"):
        lock_figures(tmp_path, 1.8, 2 * stop)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError):
        lock_figures(tmp_path, 1.8, 1e-6)


def test_garbled_waveform_fails(tmp_path):
    stop = write_run(tmp_path, np.full(12, 1e-12))
    path = tmp_path / "detector.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        lock_figures(tmp_path, 1.8, stop)
