import numpy as np
import pytest

from model.sim import BenchError, Setting, oscillator_deck
from model.vco import (BAND_WALK, FLOORS, SWITCH_IN_SETTLE, UNIT_SETTLE, SupplyView, band_floor, band_settle,
                       check_supplies, drift_bands, drift_span_pct, drift_walks, kvco_spread_pct, largest_unit_out,
                       local_kvco, lock_band, supply_pushing, worst_drift_pct)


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


def test_worst_drift_over_bands_and_ratios():
    drift = {(8, 7): {-40: 399e6, 27: 400e6, 125: 401e6}, (8, 8): {-40: 385e6, 27: 400e6, 125: 402e6},
             (16, 8): {-40: 800e6, 27: 800e6, 125: 808e6}}
    assert worst_drift_pct(drift) == pytest.approx(4.25)
    with pytest.raises(BenchError):
        worst_drift_pct({})


def test_drift_bands_either_side_of_the_lock_band():
    assert drift_bands(8) == [7, 8, 9]
    # clipped at both ends of the bank
    assert drift_bands(0) == [0, 1]
    assert drift_bands(15) == [14, 15]
    with pytest.raises(BenchError):
        drift_bands(16)


def curve_points(slope, curvature=0.0, f0=600e6):
    volts = [round(v + side * 0.05, 4) for v in (0.6, 0.9, 1.2) for side in (-1, 1)]
    return {v: f0 + slope * (v - 0.9) + curvature * (v - 0.9) ** 2 for v in volts}


def test_local_kvco_of_a_known_curve():
    slopes = local_kvco(curve_points(150e6, curvature=-100e6))
    # d/dv of 150 MHz/V x (v - 0.9) - 100 MHz/V2 x (v - 0.9)^2 at 0.6, 0.9 and 1.2 V
    assert slopes == pytest.approx({0.6: 210e6, 0.9: 150e6, 1.2: 90e6}, rel=1e-9)
    assert local_kvco(curve_points(300e6))[0.9] == pytest.approx(300e6, rel=1e-9)
    # a falling curve gives a negative gain, not its magnitude
    assert local_kvco(curve_points(-150e6))[0.9] == pytest.approx(-150e6, rel=1e-9)


def test_local_kvco_refuses_a_missing_or_garbled_point():
    points = curve_points(150e6)
    del points[1.25]
    with pytest.raises(BenchError):
        local_kvco(points)
    with pytest.raises(ValueError):
        local_kvco(curve_points(150e6) | {0.55: float("nan")})
    with pytest.raises(BenchError):
        local_kvco(curve_points(150e6) | {0.85: 0.0})


def test_kvco_spread_of_known_gains():
    # mean 150 MHz/V, largest deviation 60 MHz/V
    assert kvco_spread_pct({(8, 0.6): 210e6, (8, 0.9): 150e6, (8, 1.2): 90e6}) == pytest.approx(40.0)
    assert kvco_spread_pct({(8, 0.6): 150e6, (16, 0.6): 150e6}) == pytest.approx(0.0)


def test_kvco_spread_takes_the_worst_side_in_either_order():
    assert kvco_spread_pct({1: 100e6, 2: 100e6, 3: 160e6}) == pytest.approx(100 * 40 / 120)
    assert kvco_spread_pct({1: 160e6, 2: 100e6, 3: 100e6}) == pytest.approx(100 * 40 / 120)
    assert kvco_spread_pct({1: 80e6, 2: 140e6, 3: 140e6}) == pytest.approx(100 * 40 / 120)


@pytest.mark.parametrize("slopes", [{}, {1: 150e6}, {1: 150e6, 2: np.nan}, {1: 150e6, 2: "x"}, {1: -150e6, 2: -140e6}])
def test_kvco_spread_refuses_missing_garbled_or_falling_gains(slopes):
    with pytest.raises((BenchError, ValueError)):
        kvco_spread_pct(slopes)


def test_band_walk_visits_every_band_once_switching_one_unit_a_step():
    assert sorted(BAND_WALK) == list(range(16))
    assert BAND_WALK[0] == 0
    for before, after in zip(BAND_WALK, BAND_WALK[1:]):
        assert bin(before ^ after).count("1") == 1


def test_band_settle_waits_by_the_largest_unit_switched_out():
    assert band_settle(0, 1) == SWITCH_IN_SETTLE
    assert band_settle(1, 3) == SWITCH_IN_SETTLE
    assert band_settle(3, 2) == UNIT_SETTLE[0]
    assert band_settle(2, 1) == UNIT_SETTLE[1]
    assert band_settle(1, 2) == UNIT_SETTLE[0]
    # 7 to 8 switches unit 3 in and units 0, 1 and 2 out
    assert band_settle(7, 8) == UNIT_SETTLE[2]
    assert SWITCH_IN_SETTLE < UNIT_SETTLE[0] < UNIT_SETTLE[1] < UNIT_SETTLE[2]
    # unit 3 out is a step no walk takes
    with pytest.raises(BenchError):
        band_settle(8, 7)
    with pytest.raises(BenchError):
        band_settle(15, 16)


def test_largest_unit_out():
    assert largest_unit_out(0, 15) == -1
    assert largest_unit_out(15, 0) == 3
    assert largest_unit_out(6, 5) == 1
    assert largest_unit_out(5, 6) == 0
    with pytest.raises(BenchError):
        largest_unit_out(-1, 3)


def test_band_floor_interpolates_the_period():
    fastest, slowest = FLOORS[(8, 0.5)]
    assert band_floor(8, 0.5, 0) == pytest.approx(fastest, rel=1e-12)
    assert band_floor(8, 0.5, 15) == pytest.approx(slowest, rel=1e-12)
    # a third of the way in period, not in frequency
    assert band_floor(8, 0.5, 5) == pytest.approx(1 / (2 / (3 * fastest) + 1 / (3 * slowest)), rel=1e-12)
    for n, vctrl in FLOORS:
        floors = [band_floor(n, vctrl, band) for band in range(16)]
        assert all(a > b for a, b in zip(floors, floors[1:]))
    with pytest.raises(BenchError):
        band_floor(10, 0.5, 3)
    with pytest.raises(BenchError):
        band_floor(8, 0.9, 3)
    with pytest.raises(BenchError):
        band_floor(8, 0.5, 16)


def test_drift_walks_chain_bands_with_small_steps_only():
    # 5 to 6 switches unit 0 out, 6 to 7 switches unit 0 in: one walk
    assert drift_walks([5, 6, 7]) == [[5, 6, 7]]
    # 7 and 8 differ in four units, three of them switched out one way and unit 3 the other
    assert drift_walks([6, 7, 8]) == [[6, 7], [8]]
    assert drift_walks([8, 7, 6]) == [[8], [6, 7]]
    assert drift_walks([14, 15]) == [[14, 15]]
    assert drift_walks([15, 14]) == [[14, 15]]
    assert drift_walks([3]) == [[3]]


def test_drift_walks_cover_every_band_exactly_once():
    for lock in range(16):
        bands = drift_bands(lock)
        walks = drift_walks(bands)
        assert sorted(band for walk in walks for band in walk) == sorted(bands)
        for walk in walks:
            for before, after in zip(walk, walk[1:]):
                assert largest_unit_out(before, after) <= 1


def test_drift_walks_refuse_empty_or_repeated_bands():
    with pytest.raises(BenchError):
        drift_walks([])
    with pytest.raises(BenchError):
        drift_walks([6, 6, 7])


def test_supply_pushing_of_known_frequencies():
    # the ends only: (741.0 - 689.2) MHz over 0.18 V
    assert supply_pushing({1.71: 689.2e6, 1.80: 716.2e6, 1.89: 741.0e6}) == pytest.approx(51.8e6 / 0.18, rel=1e-9)
    # a ring that slows as the supply rises gives a negative pushing
    assert supply_pushing({1.71: 741.0e6, 1.80: 716.2e6, 1.89: 689.2e6}) == pytest.approx(-51.8e6 / 0.18, rel=1e-9)


@pytest.mark.parametrize("frequencies", [{1.71: 689.2e6, 1.89: 741.0e6}, {1.71: 0.0, 1.80: 716.2e6, 1.89: 741.0e6},
                                         {1.71: 689.2e6, 1.80: np.nan, 1.89: 741.0e6},
                                         {1.71: 689.2e6, 1.80: 716.2e6, 1.89: -741.0e6},
                                         {1.71: 689.2e6, 1.80: 716.2e6, 1.89: "x"}, {}])
def test_supply_pushing_refuses_a_missing_or_garbled_point(frequencies):
    with pytest.raises(BenchError):
        supply_pushing(frequencies)


class Corner:
    vdd = 1.8
    folder = "corner"

    def preamble(self, title):
        return f"* {title}\n"


def test_supply_view_moves_every_supply_of_the_deck_alone():
    corner = Corner()
    view = SupplyView(corner, 1.71)
    deck = oscillator_deck(view, "view", Setting(n=16, band=8, trim=32))
    for line in ("vdd vdd 0 1.71", "vdd_bench vdd_bench 0 1.71", "v_band3 s_band3 0 dc 1.7100", "v_band2 s_band2 0 dc 0.0000"):
        assert line in deck.splitlines()
    assert "1.8" not in deck
    assert view.folder == "corner" and corner.vdd == 1.8


def test_check_supplies_refuses_a_supply_off_its_value():
    t = np.linspace(0, 30e-9, 7)
    waves = {"v(vdd)": (t, np.full(7, 1.71)), "v(vdd_bench)": (t, np.full(7, 1.71))}
    check_supplies(waves, 1.71, "here")
    with pytest.raises(BenchError, match="vdd"):
        check_supplies(waves, 1.80, "here")
    with pytest.raises(BenchError, match="vdd_bench"):
        check_supplies(waves | {"v(vdd_bench)": (t, np.full(7, 1.80))}, 1.71, "here")
    with pytest.raises(BenchError, match="vdd_bench"):
        check_supplies({"v(vdd)": waves["v(vdd)"]}, 1.71, "here")
