import numpy as np
import pytest

from model import cold_start
from model.parameters import Corner, Ratio
from model.sim import T_REF


def decaying(sign, final=4e-12, start=300e-12, tau=2e-6, cycles=1500):
    ref = 1e-6 + np.arange(cycles) * T_REF
    errors = final + sign * start * np.exp(-(ref - ref[0]) / tau)
    return ref, ref + errors, ref[0] + tau * np.log(start / 20e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_a_decaying_error(sign):
    ref, fb, expected = decaying(sign)
    settled, final = cold_start.settling_time(ref, fb, 20e-12, 5e-6)
    assert final == pytest.approx(4e-12, abs=0.1e-12)
    # the figure falls on the first reference edge inside the band
    assert expected <= settled < expected + T_REF


def test_settling_time_counts_a_slipped_cycle_as_unsettled():
    ref, fb, expected = decaying(1, start=10e-12)
    late = ref[(ref > 5e-6)][0]
    fb = np.delete(fb, np.flatnonzero(ref == late))
    settled, _ = cold_start.settling_time(ref, fb, 20e-12, 5e-6)
    assert settled == pytest.approx(late + T_REF)


def test_settling_time_needs_a_settled_tail():
    ref, fb, _ = decaying(1, tau=20e-6)
    with pytest.raises(ValueError, match="still moving"):
        cold_start.settling_time(ref, fb, 20e-12, 5e-6)


def test_settling_time_refuses_garbled_edges():
    ref, fb, _ = decaying(1)
    with pytest.raises(ValueError):
        cold_start.settling_time(ref[::-1], fb, 20e-12, 5e-6)
    with pytest.raises(ValueError):
        cold_start.settling_time(ref, [], 20e-12, 5e-6)


def written(n):
    return {line.split()[0] for line in cold_start.ctrl_logic(n, "ctrl.so").splitlines() if line.startswith("v_reg") and "pwl" in line}


def test_register_write_only_for_a_new_ratio():
    assert written(16) == set()
    assert written(12) == {"v_reg_en_a", "v_reg_we_a", "v_reg_w3", "v_reg_w2"}


def test_register_write_spans_one_rising_reference_edge():
    line = next(line for line in cold_start.ctrl_logic(10, "ctrl.so").splitlines() if line.startswith("v_reg_en_a"))
    times = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()[0::2]]
    rise, fall = times[2], times[4]
    edges = cold_start.FIRST_REF + T_REF * np.arange(20)
    inside = edges[(edges > rise) & (edges < fall)]
    # two rising edges release ctrl's reset synchroniser before the one that takes the write
    assert inside.size == 1 and np.count_nonzero((edges > cold_start.RESET_RELEASE) & (edges < inside[0])) >= 2
    assert not np.any(np.isclose(edges, cold_start.RESET_RELEASE, rtol=0, atol=1e-12))


def levels_at(line, times):
    numbers = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    return np.interp(times, numbers[0::2], numbers[1::2])


def test_back_to_back_writes_hold_enable_and_change_fields_at_the_boundary():
    start = cold_start.first_write()
    lines = {line.split()[0]: line for line in cold_start.register_sources(
        [(start, cold_start.BAND, 5), (start + T_REF, cold_start.CONTROL, 0x4A)]).splitlines()}
    middle = [start + T_REF / 2, start + 3 * T_REF / 2]
    assert list(levels_at(lines["v_reg_en_a"], middle + [start + 5 * T_REF / 2])) == [1, 1, 0]
    # BAND is address 2, CONTROL address 1
    assert list(levels_at(lines["v_reg_a1"], middle)) == [1, 0]
    assert list(levels_at(lines["v_reg_a0"], middle)) == [0, 1]
    assert list(levels_at(lines["v_reg_w6"], middle)) == [0, 1]
    assert list(levels_at(lines["v_reg_w0"], middle)) == [1, 0]
    assert lines["v_reg_a3"].endswith(" 0 0")


def test_forced_start_writes_release_standby_last():
    writes = cold_start.forced_writes(8, 6, 1.01e-6)
    assert [(address, data) for _, address, data in writes] == [(0, 8), (2, 6), (1, 0x4A), (1, 0x0A)]
    assert writes[-1][0] == 1.01e-6


@pytest.mark.parametrize("writes", [[(1e-6, 1, 0x0A), (1e-6 + T_REF / 2, 2, 3)], [(1e-6, 16, 0)], [(1e-6, 1, 256)]])
def test_register_sources_refuse_overlapping_or_outside_writes(writes):
    with pytest.raises(cold_start.BenchError):
        cold_start.register_sources(writes)


def drift_points(source):
    numbers = np.array([float(x) for x in source[4:-1].split()])
    return numbers[0::2], numbers[1::2]


@pytest.mark.parametrize("vlock, sign", [(0.95, -1), (0.85, 1)])
def test_tracking_drift_pushes_vctrl_out_of_the_nearer_window_edge(vlock, sign):
    ratio = Ratio(n=16, f0=800e6 + 150e6 * (0.9 - vlock), kvco=150e6, kvco2=0.0, vlock=vlock, trim_lsb=8e-4)
    ratio.bands = {4: 850e6, 5: 800e6, 6: 750e6}
    ratio.band = 5
    corner = Corner(vmid=0.9, vhi=1.0, vlo=0.8)
    source, stop = cold_start.tracking_drift(ratio, corner)
    times, values = drift_points(source)
    aim = 1.0 - cold_start.TRACK_MARGIN if sign < 0 else 0.8 + cold_start.TRACK_MARGIN
    # no offset until after lock, then the offset moves the lock point to the aim and holds to the drift's start
    assert values[times <= cold_start.OFFSET_RAMP[0]] == pytest.approx(0.0, abs=1e-15)
    offset = float(np.interp(cold_start.TRACK_START, times, values))
    assert float(np.interp(cold_start.OFFSET_RAMP[1], times, values)) == pytest.approx(offset, rel=1e-12)
    assert ratio.frequency(aim, 0.9) * (1 + offset) == pytest.approx(800e6, rel=1e-9)
    assert np.sign(values[-1] - offset) == sign
    assert abs(values[-1] - offset) / 8e-4 == pytest.approx(cold_start.TRACK_CODES + cold_start.TRACK_LAG, rel=1e-6)
    assert stop == pytest.approx(cold_start.TRACK_START + (cold_start.TRACK_CODES + cold_start.TRACK_LAG) * cold_start.CODE_INTERVAL, rel=1e-9)


def test_tracking_drift_follows_the_band_that_ctrl_keeps():
    ratio = Ratio(n=16, f0=800e6, kvco=150e6, kvco2=0.0, trim_lsb=8e-4)
    ratio.bands = {4: 850e6, 5: 800e6, 6: 760e6}
    ratio.band = 5
    corner = Corner(vmid=0.9, vhi=1.0, vlo=0.8)
    source, _ = cold_start.tracking_drift(ratio, corner, band=6)
    times, values = drift_points(source)
    offset = float(np.interp(cold_start.TRACK_START, times, values))
    # in band 6 the ring locks above vmid, so the drift aims at vhi
    assert 760 / 800 * ratio.frequency(1.0 - cold_start.TRACK_MARGIN, 0.9) * (1 + offset) == pytest.approx(800e6, rel=1e-7)


def logic_levels(lock=1.0, band=6.0):
    return {"lock_end": lock, "band_end": band, "error_max": 0.0, "nsel_end": 4.0, "bypass_max": 0.0,
            "standby_max": 0.0, "trim_end": 30.0}


def test_cold_figure_of_a_settled_loop_counts_from_the_release():
    ref, fb, expected = decaying(1)
    cold = cold_start.cold_figure(logic_levels(), ref, fb, run_length=ref[-1] + T_REF)
    assert cold.settled and cold.declared and cold.band == 6
    assert expected - cold_start.RESET_RELEASE <= cold.time < expected - cold_start.RESET_RELEASE + T_REF
    assert cold.final == pytest.approx(4e-12, abs=0.1e-12)


@pytest.mark.parametrize("tau", [10e-6, 20e-6])
def test_cold_figure_of_a_slow_loop_is_the_run_length(tau):
    # a pump at a fifth of its current settles about five times slower
    ref, fb, _ = decaying(1, tau=tau)
    cold = cold_start.cold_figure(logic_levels(), ref, fb, run_length=30e-6)
    assert not cold.settled and "still moving" in cold.why
    assert cold.time == pytest.approx(30e-6 - cold_start.RESET_RELEASE, rel=1e-12)


def test_cold_figure_without_a_declared_lock_is_not_settled():
    ref, fb, _ = decaying(1)
    cold = cold_start.cold_figure(logic_levels(lock=0.0), ref, fb, run_length=30e-6)
    assert not cold.settled and not cold.declared
    assert cold.time == pytest.approx(30e-6 - cold_start.RESET_RELEASE, rel=1e-12)


@pytest.mark.parametrize("garble", ["reversed", "empty", "nan"])
def test_cold_figure_refuses_garbled_edges(garble):
    ref, fb, _ = decaying(1)
    fb = {"reversed": fb[::-1], "empty": fb[:0], "nan": np.where(np.arange(fb.size) == 5, np.nan, fb)}[garble]
    with pytest.raises(ValueError):
        cold_start.cold_figure(logic_levels(), ref, fb)


def loss_found(lock_off, pump_off, error_on, locked=1.0):
    return {"lock_off": lock_off, "pump_off": pump_off, "error_on": error_on, "lock_at_stop": locked}


def stopped_reference():
    # rising edges at 10 ns and every 20 ns after, as in the deck, the last one three quarters of a cycle before the stop
    return np.arange(cold_start.FIRST_REF + 50 * T_REF, cold_start.REF_LOSS_STOP, T_REF)


def test_reference_loss_is_the_latest_of_the_three_from_the_last_edge():
    ref = stopped_reference()
    last = ref[-1]
    for order in [(150e-9, 180e-9, 230e-9), (230e-9, 180e-9, 150e-9), (180e-9, 230e-9, 150e-9)]:
        found = loss_found(*(last + t for t in order))
        figure, why = cold_start.reference_loss(found, ref)
        assert figure == pytest.approx(230e-9, abs=1e-15) and why == ""


def test_reference_loss_has_no_figure_where_an_event_never_came():
    ref = stopped_reference()
    last = ref[-1]
    figure, why = cold_start.reference_loss(loss_found(last + 100e-9, float("nan"), last + 120e-9), ref)
    assert figure is None and "pump_off" in why
    # a lock that fell before the stop and never again is no answer to it
    figure, why = cold_start.reference_loss(loss_found(last - 5e-6, last + 90e-9, last + 95e-9), ref)
    assert figure is None and "lock_off" in why


def test_reference_loss_needs_a_locked_loop_at_the_stop():
    ref = stopped_reference()
    figure, why = cold_start.reference_loss(loss_found(*(ref[-1] + 1e-7,) * 3, locked=0.0), ref)
    assert figure is None and "not locked" in why


@pytest.mark.parametrize("garble", ["empty", "late", "early", "nan"])
def test_reference_loss_refuses_edges_that_do_not_stop_at_the_stop(garble):
    ref = stopped_reference()
    if garble == "empty":
        ref = ref[:0]
    elif garble == "late":
        ref = np.append(ref, cold_start.REF_LOSS_STOP + T_REF)
    elif garble == "early":
        ref = ref[:-5]
    else:
        ref = ref.copy()
        ref[3] = np.nan
    with pytest.raises(cold_start.BenchError):
        cold_start.reference_loss(loss_found(*(cold_start.REF_LOSS_STOP + 1e-7,) * 3), ref)


def test_rises_counts_only_rising_crossings_after_the_time():
    t = np.linspace(0, 10e-6, 10001)
    pulses = ((t > 2e-6) & (t < 3e-6)) | ((t > 5e-6) & (t < 6e-6)) | (t > 8e-6)
    found = cold_start.rises(t, pulses.astype(float), 4e-6)
    assert found.size == 2 and found[0] == pytest.approx(5e-6, abs=2e-9) and found[1] == pytest.approx(8e-6, abs=2e-9)
    # the inverse rises where the pulses fall, and a level high from the start is no rise
    assert cold_start.rises(t, 1.0 - pulses, 0) == pytest.approx([3e-6, 6e-6], abs=2e-9)


def test_rises_refuses_a_garbled_waveform():
    with pytest.raises(ValueError):
        cold_start.rises([0, 1e-9], [0.0, float("nan")], 0)
