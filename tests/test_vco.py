import pytest

from model.sim import BenchError
from model.vco import drift_span_pct, lock_band, worst_drift_pct


def tuning_table(n, slope):
    """Bands 200 MHz apart at 0.5 V, each rising by slope over 0.5 to 1.3 V, band 0 fastest."""
    table = {}
    for band in range(16):
        table[(n, band, 0.5)] = 1.2e9 - 50e6 * band
        table[(n, band, 1.3)] = 1.2e9 - 50e6 * band + slope
    return table


def test_drift_span_is_the_spread_over_the_27c_value():
    assert drift_span_pct({-40: 790e6, 27: 800e6, 125: 812e6}) == pytest.approx(2.75)


def test_drift_span_counts_a_middle_extreme():
    assert drift_span_pct({-40: 780e6, 27: 800e6, 125: 780e6}) == pytest.approx(2.5)
    assert drift_span_pct({-40: 800e6, 27: 760e6, 125: 800e6}) == pytest.approx(100 * 40 / 760)


def test_drift_span_needs_every_temperature():
    with pytest.raises(BenchError, match="125"):
        drift_span_pct({-40: 790e6, 27: 800e6})


def test_drift_span_refuses_a_dead_ring():
    with pytest.raises(BenchError):
        drift_span_pct({-40: 0.0, 27: 800e6, 125: 812e6})
    with pytest.raises(BenchError):
        drift_span_pct({-40: float("nan"), 27: 800e6, 125: 812e6})


def test_lock_band_interpolates_to_vmid():
    # at vmid = 0.9 V a band is at its 0.5 V value plus half the slope: 1.2 GHz - 50 MHz x band + 100 MHz
    assert lock_band(tuning_table(16, 200e6), 16, 0.9) == 10
    # at N = 8 the target lies beyond the slowest band, which is the nearest
    assert lock_band(tuning_table(8, 200e6), 8, 0.9) == 15


def test_lock_band_follows_the_slope_sign_and_size():
    # a steeper slope moves vmid up by 100 MHz more, so the band nearest 800 MHz is two codes slower
    assert lock_band(tuning_table(16, 600e6), 16, 0.9) == 14
    assert lock_band(tuning_table(16, 200e6), 16, 0.7) == 9


def test_worst_drift_takes_the_larger_span_in_either_order():
    cold = {-40: 770e6, 27: 800e6, 125: 805e6}
    flat = {-40: 399e6, 27: 400e6, 125: 401e6}
    assert worst_drift_pct({8: flat, 16: cold}) == pytest.approx(4.375)
    assert worst_drift_pct({8: cold, 16: flat}) == pytest.approx(4.375)
