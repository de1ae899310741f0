import numpy as np
import pytest

from model import sim, tuning
from model.cold_start import ColdStart
from model.parameters import Ratio
from model.sim import BenchError

VMID = 0.9


def test_curve_fit_recovers_a_quadratic():
    volts = VMID + np.array(tuning.CURVE_OFFSETS)
    freqs = 790e6 + 140e6 * (volts - VMID) - 60e6 * (volts - VMID) ** 2
    f0, kvco, kvco2, misfit = tuning.fit_curve(volts, freqs, VMID)
    assert (f0, kvco, kvco2) == pytest.approx((790e6, 140e6, -60e6), rel=1e-6)
    assert misfit < 1e-6


def test_curve_fit_sees_a_factor_of_two_in_gain():
    volts = VMID + np.array(tuning.CURVE_OFFSETS)
    _, low, _, _ = tuning.fit_curve(volts, 800e6 + 75e6 * (volts - VMID), VMID)
    _, high, _, _ = tuning.fit_curve(volts, 800e6 + 150e6 * (volts - VMID), VMID)
    assert high / low == pytest.approx(2, rel=1e-6)


def test_curve_fit_reports_its_misfit():
    volts = VMID + np.array([-0.4, -0.2, 0, 0.2, 0.4])
    freqs = 800e6 + 150e6 * (volts - VMID)
    freqs[1] *= 1.01
    assert tuning.fit_curve(volts, freqs, VMID)[3] > 0.3


@pytest.mark.parametrize("volts, freqs", [([0.5, 0.9], [7e8, 8e8]), ([0.5, 0.9, 1.3], [7e8, "x", 9e8]),
                                          ([0.5, 0.9, 1.3], [7e8, np.nan, 9e8]), ([0.5, 0.9, 1.3], [7e8, 8e8])])
def test_curve_fit_refuses_missing_or_garbled_data(volts, freqs):
    with pytest.raises(ValueError):
        tuning.fit_curve(volts, freqs, VMID)


def test_lock_voltage_and_local_gain():
    vlock, gain = tuning.lock_voltage(780e6, 150e6, 50e6, VMID, 800e6)
    x = vlock - VMID
    assert 780e6 + 150e6 * x + 50e6 * x * x == pytest.approx(800e6, rel=1e-9)
    assert gain == pytest.approx(150e6 + 100e6 * x, rel=1e-9)


def test_lock_voltage_outside_the_range_fails():
    with pytest.raises(BenchError):
        tuning.lock_voltage(600e6, 150e6, 0, VMID, 800e6)


def test_band_table_from_bits():
    codes = list(tuning.BAND_WALK) + list(tuning.BANDS_ALONE)
    period = {b: 1 / 1.2e9 + sum(((b >> k) & 1) * step for k, step in enumerate((20e-12, 41e-12, 79e-12, 160e-12))) for b in range(16)}
    table, misfit = tuning.band_table_from_bits({b: 1 / period[b] for b in codes})
    assert misfit < 1e-9
    assert [table[b] for b in range(16)] == pytest.approx([1 / period[b] for b in range(16)], rel=1e-9)


def test_band_table_from_bits_follows_a_bank_that_grows_the_period_less_than_its_capacitance():
    codes = list(tuning.BAND_WALK) + list(tuning.BANDS_ALONE)
    swept = {b: sum(((b >> k) & 1) * step for k, step in enumerate((20e-12, 41e-12, 79e-12, 160e-12))) for b in range(16)}
    period = {b: 1 / 1.2e9 + swept[b] - 2e8 * swept[b] ** 2 for b in range(16)}
    table, misfit = tuning.band_table_from_bits({b: 1 / period[b] for b in codes})
    assert misfit < 1e-6
    assert [table[b] for b in range(16)] == pytest.approx([1 / period[b] for b in range(16)], rel=1e-6)


def test_band_table_from_bits_reports_its_misfit():
    freqs = {b: 1.2e9 / (1 + 0.05 * b) for b in (0, 1, 2, 4, 8, 12, 15)}
    assert tuning.band_table_from_bits(freqs)[1] < 1e-6
    freqs[12] *= 1.02
    assert 0.5 < tuning.band_table_from_bits(freqs)[1] < 2


def test_band_walk_only_switches_units_in():
    codes = tuning.BAND_WALK
    assert all(earlier & ~later == 0 for earlier, later in zip(codes, codes[1:]))
    tuning.band_table_from_bits({b: 1e9 / (1 + 0.05 * b) for b in codes + tuning.BANDS_ALONE})


def test_band_check_of_a_band_measured_on_its_own():
    table = {5: 802e6, 6: 760e6}
    assert tuning.band_check(table, 5, 800e6) == pytest.approx(0.25, rel=1e-9)
    assert tuning.band_check(table, 5, 401e6) == pytest.approx(100, rel=1e-9)
    # a band measured slow misses by as much as one measured fast
    assert tuning.band_check({5: 800e6}, 5, 802e6) == pytest.approx(0.2494, rel=1e-3)


@pytest.mark.parametrize("band, measured", [(7, 800e6), (5, "x"), (5, np.nan), (5, 0.0)])
def test_band_check_refuses_a_missing_band_or_garbled_frequency(band, measured):
    with pytest.raises(ValueError):
        tuning.band_check({5: 802e6, 6: 760e6}, band, measured)


def test_band_table_needs_every_bit_and_a_spare_band():
    with pytest.raises(ValueError, match="at least 7"):
        tuning.band_table_from_bits({0: 1e9, 1: 0.98e9, 2: 0.96e9, 4: 0.93e9, 8: 0.8e9, 15: 0.7e9})
    with pytest.raises(ValueError, match="every band bit"):
        tuning.band_table_from_bits({0: 1e9, 1: 0.98e9, 2: 0.96e9, 3: 0.95e9, 4: 0.93e9, 6: 0.91e9, 7: 0.9e9})


def test_curve_starts_at_vmid():
    # the trim run is compared with the first segment of the curve, which must be vmid
    assert tuning.CURVE_OFFSETS[0] == 0


def test_band_reach_is_its_two_ends():
    points = {(0.5, 0): 700e6, (1.3, 63): 900e6}
    assert tuning.band_reach(points, [760e6, 800e6, 840e6]) == pytest.approx((700e6, 900e6), rel=1e-12)


@pytest.mark.parametrize("inside", [[690e6, 800e6], [800e6, 910e6], [700e6, 800e6]])
def test_band_reach_refuses_a_band_that_does_not_rise_through_it(inside):
    with pytest.raises(ValueError):
        tuning.band_reach({(0.5, 0): 700e6, (1.3, 63): 900e6}, inside)


@pytest.mark.parametrize("points", [{(0.5, 0): 7e8}, {(0.5, 0): 9e8, (1.3, 63): 7e8}, {(0.5, 0): 7e8, (1.3, 63): "x"},
                                    {(0.5, 0): np.nan, (1.3, 63): 9e8}, {(0.5, 0): 0.0, (1.3, 63): 9e8}])
def test_band_reach_refuses_a_missing_swapped_or_garbled_point(points):
    with pytest.raises(ValueError):
        tuning.band_reach(points, [8e8])


def test_hold_margin_is_the_smaller_side():
    # 800 MHz in a reach of 760 to 880 MHz: 5 % below, 10 % above
    assert tuning.hold_margin_pct(800e6, (760e6, 880e6)) == pytest.approx(5.0, rel=1e-9)
    assert tuning.hold_margin_pct(800e6, (720e6, 832e6)) == pytest.approx(4.0, rel=1e-9)
    # a reach that stops short of the target gives a negative margin
    assert tuning.hold_margin_pct(800e6, (810e6, 900e6)) == pytest.approx(-1.25, rel=1e-9)
    assert tuning.hold_margin_pct(400e6, (300e6, 390e6)) == pytest.approx(-2.5, rel=1e-9)


@pytest.mark.parametrize("target, reach", [(800e6, (880e6, 760e6)), (800e6, (760e6,)), (800e6, (760e6, "x")),
                                           (np.nan, (760e6, 880e6)), (0.0, (760e6, 880e6)), (800e6, (0.0, 880e6))])
def test_hold_margin_refuses_a_garbled_reach(target, reach):
    with pytest.raises(ValueError):
        tuning.hold_margin_pct(target, reach)


def test_worst_hold_in_either_order():
    assert tuning.worst_hold_pct({8: 6.5, 16: 4.25}) == pytest.approx(4.25)
    assert tuning.worst_hold_pct({8: 4.25, 16: 6.5}) == pytest.approx(4.25)
    assert tuning.worst_hold_pct({8: 6.5, 12: -1.0, 16: 4.25}) == pytest.approx(-1.0)


@pytest.mark.parametrize("holds", [{}, {8: 5.0, 16: np.nan}, {8: 5.0, 16: "x"}])
def test_worst_hold_refuses_an_empty_or_garbled_set(holds):
    with pytest.raises(ValueError):
        tuning.worst_hold_pct(holds)


def test_reach_points_are_the_ends_of_vctrl_and_trim():
    assert tuning.REACH_POINTS == ((0.5, 0), (1.3, 63))


class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def settled(band):
    return ColdStart(12e-6, 0.0, band, declared=True, settled=True)


def test_kept_fit_reuses_the_fit_of_a_kept_nearest_band():
    ratio = Ratio(n=12, band=6, kvco=150e6)
    assert tuning.kept_fit(None, None, 12, Done(ratio), Done(settled(6))) is ratio


def test_kept_fit_measures_another_kept_band(monkeypatch):
    measured = []
    monkeypatch.setattr(tuning, "band_fit", lambda run, corner, ratio, band, name=None, table_check=True:
                        measured.append((band, name, table_check)) or band)
    ratio = Ratio(n=12, band=7)
    assert tuning.kept_fit(None, None, 12, Done(ratio), Done(settled(6))) == 6
    assert measured == [(6, "kept12", False)]


def test_kept_fit_refuses_a_band_outside_the_bank():
    with pytest.raises(BenchError):
        tuning.kept_fit(None, None, 12, Done(Ratio(n=12, band=7)), Done(settled(16)))


@pytest.mark.parametrize("declared", [True, False])
def test_kept_fit_of_a_cold_start_that_has_not_settled_is_the_nearest_band(declared):
    ratio = Ratio(n=12, band=7)
    cold = ColdStart(29.92e-6, float("nan"), 3, declared=declared, settled=False)
    assert tuning.kept_fit(None, None, 12, Done(ratio), Done(cold)) is ratio


def test_walk_reads_hold_three_cycles_of_each_band_at_the_typical_corner():
    # band frequencies over N x 50 MHz at the typical corner, N = 8 and 16
    shares = {8: {0: 1.401, 1: 1.360, 3: 1.243, 7: 1.052, 15: 0.785}, 16: {0: 1.302, 1: 1.247, 3: 1.133, 7: 0.952, 15: 0.715}}
    for n, bands in shares.items():
        for band in tuning.BAND_WALK:
            floor = tuning.WALK_SHARES[band] * tuning.SLOWEST_BAND * n * 50e6
            assert floor < bands[band] * n * 50e6
            assert sim.read_time(floor) * bands[band] * n * 50e6 >= 3.5
