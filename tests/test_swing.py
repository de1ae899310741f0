import numpy as np
import pytest

from model import measure
from model.swing import AMPLITUDES, STEP_CYCLES, drive_pwl


def ring_pair(swing, common, frequency=500e6, cycles=4, points=400):
    t = np.linspace(0, cycles / frequency, cycles * points)
    phase = 2 * np.pi * frequency * t
    return t, common + swing / 4 * np.sin(phase), common - swing / 4 * np.sin(phase)


def square(frequency, cycles, vdd=1.8, points=200, low=0.0, high=None):
    high = vdd if high is None else high
    t = np.linspace(0, cycles / frequency, cycles * points, endpoint=False)
    return t, np.where((t * frequency) % 1 < 0.5, high, low)


def test_differential_swing_is_peak_to_peak_of_the_difference():
    # each side swings 0.35 V about 0.4 V, so p - n runs from -0.7 to 0.7 V
    t, p, n = ring_pair(1.4, 0.4)
    swing, common = measure.differential_swing(t, p, n)
    assert swing == pytest.approx(1.4, rel=1e-3)
    assert common == pytest.approx(0.4, abs=1e-6)


def test_differential_swing_rejects_a_garbled_input():
    t, p, n = ring_pair(1.4, 0.4)
    with pytest.raises(ValueError):
        measure.differential_swing(t, p, n[:-1])
    p[5] = np.nan
    with pytest.raises(ValueError):
        measure.differential_swing(t, p, n)


def test_clock_frequency_counts_rising_edges_and_reads_a_silent_clock_as_zero():
    t, v = square(400e6, 6)
    assert measure.clock_frequency(t, v, 1.8) == pytest.approx(400e6, rel=2e-3)
    assert measure.clock_frequency(t, np.full_like(t, 1.8), 1.8) == 0.0
    # a clock that never crosses mid supply is silent too
    t, v = square(400e6, 6, high=0.8)
    assert measure.clock_frequency(t, v, 1.8) == 0.0


def test_switching_cycles_needs_both_rails():
    _, v = square(400e6, 5)
    assert measure.switching_cycles(v, 1.8) == 4
    # an output that stops at 1.5 V never rises above 90 %
    _, v = square(400e6, 5, high=1.5)
    assert measure.switching_cycles(v, 1.8) == 0
    _, v = square(400e6, 5, low=0.3)
    assert measure.switching_cycles(v, 1.8) == 0


def test_smallest_switching_stops_at_the_first_failure_downwards():
    amplitudes = [1.0, 0.8, 0.6, 0.4, 0.2]
    assert measure.smallest_switching(amplitudes, [4, 4, 4, 1, 0], 3, 4) == 0.6
    # a lone pass below a failure does not count, in either order of the lists
    assert measure.smallest_switching(amplitudes, [4, 4, 0, 4, 0], 3, 4) == 0.8
    assert measure.smallest_switching(amplitudes[::-1], [0, 4, 0, 4, 4], 3, 4) == 0.8
    # extra edges fail as missing ones do
    assert measure.smallest_switching(amplitudes, [4, 8, 4, 4, 0], 3, 4) == 1.0


def test_smallest_switching_fails_without_any_switching_or_with_garbled_lists():
    with pytest.raises(ValueError, match="no switching"):
        measure.smallest_switching([1.0, 0.5], [0, 0], 3, 4)
    with pytest.raises(ValueError):
        measure.smallest_switching([1.0, 0.5], [4], 3, 4)
    with pytest.raises(ValueError):
        measure.smallest_switching([1.0, 1.0], [4, 4], 3, 4)


def test_swing_margin_takes_the_worst_setting_in_either_order():
    swings = {"a": 1.3, "b": 0.65}
    thresholds = {"a": 0.5, "b": 0.5}
    assert measure.swing_margin_pct(swings, thresholds) == pytest.approx(30.0)
    assert measure.swing_margin_pct(dict(reversed(list(swings.items()))), thresholds) == pytest.approx(30.0)
    # a threshold twice as high halves the ratio
    assert measure.swing_margin_pct({"a": 1.3}, {"a": 1.0}) == pytest.approx(30.0)
    assert measure.swing_margin_pct({"a": 0.5}, {"a": 1.0}) == pytest.approx(-50.0)


def test_swing_margin_fails_on_a_missing_or_garbled_input():
    with pytest.raises(ValueError, match="no threshold"):
        measure.swing_margin_pct({"a": 1.3}, {"b": 0.5})
    with pytest.raises(ValueError):
        measure.swing_margin_pct({}, {})
    with pytest.raises(ValueError):
        measure.swing_margin_pct({"a": float("nan")}, {"a": 0.5})
    with pytest.raises(ValueError):
        measure.swing_margin_pct({"a": 1.3}, {"a": 0.0})


def test_drive_steps_the_difference_by_the_amplitude():
    text = drive_pwl(0.4, AMPLITUDES[:3], 500e6, 1)
    values = [float(x) for x in text[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    first = times < STEP_CYCLES / 500e6
    # one side swings a quarter of p - n each way about the common mode
    assert levels[first].max() == pytest.approx(0.4 + AMPLITUDES[0] / 4)
    assert levels[first].min() == pytest.approx(0.4 - AMPLITUDES[0] / 4)
    other = drive_pwl(0.4, AMPLITUDES[:3], 500e6, -1)
    assert [float(x) for x in other[4:-1].split()][1::2][1] == pytest.approx(0.4 - AMPLITUDES[0] / 4)
