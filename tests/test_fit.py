import numpy as np
import pytest

from model import blocks, fit, sim
from model.sim import BenchError, T_REF
from model.transfer import Loop

VMID = 0.9


def test_curve_fit_recovers_a_quadratic():
    volts = VMID + np.array(fit.CURVE_OFFSETS)
    freqs = 790e6 + 140e6 * (volts - VMID) - 60e6 * (volts - VMID) ** 2
    f0, kvco, kvco2, misfit = fit.fit_curve(volts, freqs, VMID)
    assert (f0, kvco, kvco2) == pytest.approx((790e6, 140e6, -60e6), rel=1e-6)
    assert misfit < 1e-6


def test_curve_fit_sees_a_factor_of_two_in_gain():
    volts = VMID + np.array(fit.CURVE_OFFSETS)
    _, low, _, _ = fit.fit_curve(volts, 800e6 + 75e6 * (volts - VMID), VMID)
    _, high, _, _ = fit.fit_curve(volts, 800e6 + 150e6 * (volts - VMID), VMID)
    assert high / low == pytest.approx(2, rel=1e-6)


def test_curve_fit_reports_its_misfit():
    volts = VMID + np.array([-0.4, -0.2, 0, 0.2, 0.4])
    freqs = 800e6 + 150e6 * (volts - VMID)
    freqs[1] *= 1.01
    assert fit.fit_curve(volts, freqs, VMID)[3] > 0.3


@pytest.mark.parametrize("volts, freqs", [([0.5, 0.9], [7e8, 8e8]), ([0.5, 0.9, 1.3], [7e8, "x", 9e8]),
                                          ([0.5, 0.9, 1.3], [7e8, np.nan, 9e8]), ([0.5, 0.9, 1.3], [7e8, 8e8])])
def test_curve_fit_refuses_missing_or_garbled_data(volts, freqs):
    with pytest.raises(ValueError):
        fit.fit_curve(volts, freqs, VMID)


def test_lock_voltage_and_local_gain():
    vlock, gain = fit.lock_voltage(780e6, 150e6, 50e6, VMID, 800e6)
    x = vlock - VMID
    assert 780e6 + 150e6 * x + 50e6 * x * x == pytest.approx(800e6, rel=1e-9)
    assert gain == pytest.approx(150e6 + 100e6 * x, rel=1e-9)


def test_lock_voltage_outside_the_range_fails():
    with pytest.raises(BenchError):
        fit.lock_voltage(600e6, 150e6, 0, VMID, 800e6)


def test_band_table_from_bits():
    codes = list(fit.BAND_WALK) + [fit.BAND_ALONE]
    period = {b: 1 / 1.2e9 + sum(((b >> k) & 1) * step for k, step in enumerate((20e-12, 41e-12, 79e-12, 160e-12))) for b in range(16)}
    table, misfit = fit.band_table_from_bits({b: 1 / period[b] for b in codes})
    assert misfit < 1e-9
    assert [table[b] for b in range(16)] == pytest.approx([1 / period[b] for b in range(16)], rel=1e-9)


def test_band_table_from_bits_reports_its_misfit():
    freqs = {b: 1.2e9 / (1 + 0.05 * b) for b in (0, 1, 2, 4, 8, 15)}
    freqs[15] *= 1.02
    assert fit.band_table_from_bits(freqs)[1] > 0.5


def test_band_walk_only_switches_units_in():
    codes = fit.BAND_WALK
    assert all(earlier & ~later == 0 for earlier, later in zip(codes, codes[1:]))
    fit.band_table_from_bits({b: 1e9 / (1 + 0.05 * b) for b in codes + (fit.BAND_ALONE,)})


def test_band_check_of_a_band_measured_on_its_own():
    table = {5: 802e6, 6: 760e6}
    assert fit.band_check(table, 5, 800e6) == pytest.approx(0.25, rel=1e-9)
    assert fit.band_check(table, 5, 401e6) == pytest.approx(100, rel=1e-9)
    # a band measured slow misses by as much as one measured fast
    assert fit.band_check({5: 800e6}, 5, 802e6) == pytest.approx(0.2494, rel=1e-3)


@pytest.mark.parametrize("band, measured", [(7, 800e6), (5, "x"), (5, np.nan), (5, 0.0)])
def test_band_check_refuses_a_missing_band_or_garbled_frequency(band, measured):
    with pytest.raises(ValueError):
        fit.band_check({5: 802e6, 6: 760e6}, band, measured)


def test_band_table_needs_every_bit():
    with pytest.raises(ValueError):
        fit.band_table_from_bits({0: 1e9, 1: 0.98e9, 2: 0.96e9, 4: 0.93e9, 15: 0.7e9})
    with pytest.raises(ValueError, match="every band bit"):
        fit.band_table_from_bits({0: 1e9, 1: 0.98e9, 2: 0.96e9, 3: 0.95e9, 4: 0.93e9, 7: 0.9e9})


def test_detector_gain_from_charges():
    offsets = np.array(blocks.OFFSETS)
    icp = 57.6e-6
    charges = 1.6 * icp * offsets + 3e-15
    charges[np.abs(offsets) > blocks.NEAR_ZERO] = 1.0 * icp * offsets[np.abs(offsets) > blocks.NEAR_ZERO] + 3e-15
    near, large = blocks.gain_from_charges(offsets, charges, icp)
    assert near == pytest.approx(1.6, rel=1e-6)
    assert large == pytest.approx(1.0, rel=1e-6)
    # a factor of two in the pump current shows
    assert blocks.gain_from_charges(offsets, charges, 2 * icp)[0] == pytest.approx(0.8, rel=1e-6)


def test_detector_gain_with_a_swapped_edge_fails():
    offsets = np.array(blocks.OFFSETS)
    with pytest.raises(ValueError, match="swapped"):
        blocks.gain_from_charges(offsets, -57.6e-6 * offsets, 57.6e-6)


def test_detector_gain_needs_both_signs_and_enough_offsets():
    with pytest.raises(ValueError):
        blocks.gain_from_charges([0, 10e-12, 1e-9], [0, 1e-16, 1e-14], 57.6e-6)
    with pytest.raises(ValueError):
        blocks.gain_from_charges([-30e-12, 0, 30e-12, 1e-9], [-1e-15, 0, 1e-15, 3e-14], 57.6e-6)


def test_cycle_charges_of_known_pulses():
    edges = [5e-9 + k * T_REF for k in range(3)]
    t = np.linspace(0, 70e-9, 70001)
    current = np.zeros_like(t)
    for edge, width, sign in zip(edges, (200e-12, 300e-12, 500e-12), (1, -1, 1)):
        current[(t >= edge + 100e-12) & (t < edge + 100e-12 + width)] = sign * 50e-6
    charges = blocks.cycle_charges(t, current, edges)
    assert charges == pytest.approx([1e-14, -1.5e-14, 2.5e-14], rel=2e-3)


def test_filter_fit_recovers_r_c1_c2():
    freqs = np.logspace(3, 10, 71)
    impedance = fit.filter_impedance(freqs, 28e3, 41e-12, 0.45e-12)
    r, c1, c2, misfit = fit.fit_filter(freqs, impedance)
    assert (r, c1, c2) == pytest.approx((28e3, 41e-12, 0.45e-12), rel=1e-4)
    assert misfit < 0.01
    r2, _, _, _ = fit.fit_filter(freqs, fit.filter_impedance(freqs, 56e3, 41e-12, 0.45e-12))
    assert r2 / r == pytest.approx(2, rel=1e-4)


def test_impedance_table_must_be_complete(tmp_path):
    path = tmp_path / "lpf.txt"
    path.write_text("frequency zr zi\n1e3 1 2\n")
    with pytest.raises(BenchError):
        fit.read_impedance(path)
    path.write_text("frequency zr\n" + "".join(f"{10 ** k} 1\n" for k in range(12)))
    with pytest.raises(BenchError):
        fit.read_impedance(path)
    with pytest.raises(BenchError):
        fit.read_impedance(tmp_path / "missing.txt")


def decaying(sign, final=4e-12, start=300e-12, tau=2e-6, cycles=1500):
    ref = 1e-6 + np.arange(cycles) * T_REF
    errors = final + sign * start * np.exp(-(ref - ref[0]) / tau)
    return ref, ref + errors, ref[0] + tau * np.log(start / 20e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_a_decaying_error(sign):
    ref, fb, expected = decaying(sign)
    settled, final = fit.settling_time(ref, fb, 20e-12, 5e-6)
    assert final == pytest.approx(4e-12, abs=0.1e-12)
    # the figure falls on the first reference edge inside the band
    assert expected <= settled < expected + T_REF


def test_settling_time_counts_a_slipped_cycle_as_unsettled():
    ref, fb, expected = decaying(1, start=10e-12)
    late = ref[(ref > 5e-6)][0]
    fb = np.delete(fb, np.flatnonzero(ref == late))
    settled, _ = fit.settling_time(ref, fb, 20e-12, 5e-6)
    assert settled == pytest.approx(late + T_REF)


def test_settling_time_needs_a_settled_tail():
    ref, fb, _ = decaying(1, tau=20e-6)
    with pytest.raises(ValueError, match="still moving"):
        fit.settling_time(ref, fb, 20e-12, 5e-6)


def test_settling_time_refuses_garbled_edges():
    ref, fb, _ = decaying(1)
    with pytest.raises(ValueError):
        fit.settling_time(ref[::-1], fb, 20e-12, 5e-6)
    with pytest.raises(ValueError):
        fit.settling_time(ref, [], 20e-12, 5e-6)


def test_step_agreement_of_the_transfer_functions_own_response():
    loop = Loop(n=16, icp=57.6e-6, kpd=1.0, r=25e3, c1=45e-12, c2=0.4e-12, kvco=150e6)
    times = 1e-6 + np.arange(100) * T_REF
    errors = 100e-12 * np.concatenate([[1], loop.error_step(times[1:] - times[0] + T_REF / 2)])
    assert fit.step_agreement(loop, times, errors) < 0.01
    slower = Loop(n=16, icp=28.8e-6, kpd=1.0, r=25e3, c1=45e-12, c2=0.4e-12, kvco=150e6)
    assert fit.step_agreement(slower, times, errors) > 10


def written(n):
    return {line.split()[0] for line in fit.ctrl_logic(n, "ctrl.so").splitlines() if line.startswith("v_reg") and "pwl" in line}


def test_register_write_only_for_a_new_ratio():
    assert written(16) == set()
    assert written(12) == {"v_reg_en_a", "v_reg_we_a", "v_reg_w3", "v_reg_w2"}


def test_register_write_spans_one_rising_reference_edge():
    line = next(line for line in fit.ctrl_logic(10, "ctrl.so").splitlines() if line.startswith("v_reg_en_a"))
    times = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()[0::2]]
    rise, fall = times[2], times[4]
    edges = fit.FIRST_REF + T_REF * np.arange(20)
    inside = edges[(edges > rise) & (edges < fall)]
    # two rising edges release ctrl's reset synchroniser before the one that takes the write
    assert inside.size == 1 and np.count_nonzero((edges > fit.RESET_RELEASE) & (edges < inside[0])) >= 2
    assert not np.any(np.isclose(edges, fit.RESET_RELEASE, rtol=0, atol=1e-12))


def drift_points(source):
    numbers = np.array([float(x) for x in source[4:-1].split()])
    return numbers[0::2], numbers[1::2]


@pytest.mark.parametrize("vlock, sign", [(0.95, -1), (0.85, 1)])
def test_tracking_drift_pushes_vctrl_out_of_the_nearer_window_edge(vlock, sign):
    ratio = fit.Ratio(n=16, f0=800e6 + 150e6 * (0.9 - vlock), kvco=150e6, kvco2=0.0, vlock=vlock, trim_lsb=8e-4)
    ratio.bands = {4: 850e6, 5: 800e6, 6: 750e6}
    ratio.band = 5
    corner = fit.Corner(vmid=0.9, vhi=1.0, vlo=0.8)
    source, stop = fit.tracking_drift(ratio, corner)
    times, values = drift_points(source)
    aim = 1.0 - fit.TRACK_MARGIN if sign < 0 else 0.8 + fit.TRACK_MARGIN
    # no offset until after lock, then the offset moves the lock point to the aim and holds to the drift's start
    assert values[times <= fit.OFFSET_RAMP[0]] == pytest.approx(0.0, abs=1e-15)
    offset = float(np.interp(fit.TRACK_START, times, values))
    assert float(np.interp(fit.OFFSET_RAMP[1], times, values)) == pytest.approx(offset, rel=1e-12)
    assert ratio.frequency(aim, 0.9) * (1 + offset) == pytest.approx(800e6, rel=1e-9)
    assert np.sign(values[-1] - offset) == sign
    assert abs(values[-1] - offset) / 8e-4 == pytest.approx(fit.TRACK_CODES + fit.TRACK_LAG, rel=1e-6)
    assert stop == pytest.approx(fit.TRACK_START + (fit.TRACK_CODES + fit.TRACK_LAG) * fit.CODE_INTERVAL, rel=1e-9)


def test_tracking_drift_follows_the_band_that_ctrl_keeps():
    ratio = fit.Ratio(n=16, f0=800e6, kvco=150e6, kvco2=0.0, trim_lsb=8e-4)
    ratio.bands = {4: 850e6, 5: 800e6, 6: 760e6}
    ratio.band = 5
    corner = fit.Corner(vmid=0.9, vhi=1.0, vlo=0.8)
    source, _ = fit.tracking_drift(ratio, corner, band=6)
    times, values = drift_points(source)
    offset = float(np.interp(fit.TRACK_START, times, values))
    # in band 6 the ring locks above vmid, so the drift aims at vhi
    assert 760 / 800 * ratio.frequency(1.0 - fit.TRACK_MARGIN, 0.9) * (1 + offset) == pytest.approx(800e6, rel=1e-7)



def test_staircase_times():
    starts, windows, stop = sim.stair_times([5e-9, 7e-9, 6e-9])
    settle, first = sim.SETTLE, sim.FIRST_READ
    assert starts == pytest.approx([0, first + 5e-9, first + 5e-9 + settle + 7e-9], rel=1e-12)
    assert windows[0] == pytest.approx((first, first + 5e-9), rel=1e-12)
    # every later segment is read after its settle, for its own time
    assert [end - begin for begin, end in windows] == pytest.approx([5e-9, 7e-9, 6e-9], rel=1e-9)
    assert [begin - start for start, (begin, _) in zip(starts[1:], windows[1:])] == pytest.approx([settle] * 2, rel=1e-9)
    assert stop == pytest.approx(windows[-1][1], rel=1e-12)
    assert sim.stair_times([5e-9])[2] == pytest.approx(first + 5e-9, rel=1e-12)


def test_staircase_times_with_a_settle_for_each_step():
    starts, windows, stop = sim.stair_times([5e-9, 7e-9, 6e-9], [10e-9, 3e-9])
    first = sim.FIRST_READ
    assert starts == pytest.approx([0, first + 5e-9, first + 5e-9 + 10e-9 + 7e-9], rel=1e-12)
    assert [begin - start for start, (begin, _) in zip(starts[1:], windows[1:])] == pytest.approx([10e-9, 3e-9], rel=1e-9)
    assert [end - begin for begin, end in windows] == pytest.approx([5e-9, 7e-9, 6e-9], rel=1e-9)
    assert stop == pytest.approx(first + 5e-9 + 10e-9 + 7e-9 + 3e-9 + 6e-9, rel=1e-12)
    # with the settles swapped the run ends at the same time, the second segment is read earlier and the third alike
    swapped = sim.stair_times([5e-9, 7e-9, 6e-9], [3e-9, 10e-9])
    assert swapped[2] == pytest.approx(stop, rel=1e-12)
    assert swapped[1][1][0] < windows[1][0] and swapped[1][2][0] == pytest.approx(windows[2][0], rel=1e-12)


@pytest.mark.parametrize("settles", [[10e-9], [10e-9, 3e-9, 3e-9], [10e-9, 0.0], [10e-9, np.nan]])
def test_staircase_times_refuse_a_wrong_or_garbled_settle(settles):
    with pytest.raises(ValueError):
        sim.stair_times([5e-9, 7e-9, 6e-9], settles)


@pytest.mark.parametrize("reads", [[], [5e-9, -1e-9], [5e-9, np.nan], ["x"]])
def test_staircase_times_refuse_garbled_read_times(reads):
    with pytest.raises(ValueError):
        sim.stair_times(reads)


def test_read_time_holds_the_edge_cycles_of_the_slowest_frequency():
    assert sim.read_time(350e6) == pytest.approx(10e-9, rel=1e-9)
    assert sim.read_time(700e6) == pytest.approx(5e-9, rel=1e-9)
    # rounded up to the next 0.1 ns
    assert sim.read_time(400e6) == pytest.approx(8.8e-9, rel=1e-9)


def test_curve_starts_at_vmid():
    # the trim run is compared with the first segment of the curve, which must be vmid
    assert fit.CURVE_OFFSETS[0] == 0


def test_step_windows_cover_both_edges_of_each_cycle():
    ref = [5e-9, 25e-9, 45e-9]
    fb = [5e-9, 24e-9, 46e-9]
    windows = fit.step_windows(ref, fb, lead=0.5e-9, tail=2e-9)
    assert np.array(windows) == pytest.approx(np.array([(4.5e-9, 7e-9), (23.5e-9, 27e-9), (44.5e-9, 48e-9)]), rel=1e-9)


@pytest.mark.parametrize("ref, fb", [([5e-9, 25e-9], [5e-9]), ([5e-9, 6e-9], [5e-9, 6e-9]), ([25e-9, 5e-9], [25e-9, 5e-9]),
                                     ([5e-9, np.nan], [5e-9, 25e-9])])
def test_step_windows_refuse_garbled_or_overlapping_edges(ref, fb):
    with pytest.raises(ValueError):
        fit.step_windows(ref, fb)


def step_scale(text):
    line = next(line for line in text.splitlines() if line.startswith("vstep_scale"))
    values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_step_bound_is_fine_only_inside_the_windows():
    text = fit.step_bound([(4.5e-9, 7e-9), (23.5e-9, 27e-9)], 5e-12, 50e-12)
    # the oscillator lands a time point every half cycle: 100 GHz is 5 ps
    f0 = float(next(x for x in text.split() if x.startswith("f0=")).split("=")[1])
    assert 0.5 / f0 == pytest.approx(5e-12, rel=1e-6)
    times, scale = step_scale(text)
    bound = 0.5 / (f0 * np.interp([1e-9, 5e-9, 6.9e-9, 15e-9, 25e-9, 30e-9], times, scale))
    assert bound == pytest.approx([50e-12, 5e-12, 5e-12, 50e-12, 5e-12, 50e-12], rel=1e-6)


@pytest.mark.parametrize("windows, fine, coarse", [([(4.5e-9, 7e-9)], 50e-12, 5e-12), ([(4.5e-9, 7e-9), (6e-9, 9e-9)], 5e-12, 50e-12),
                                                   ([(4.5e-9, 7e-9)], 0, 50e-12)])
def test_step_bound_refuses_swapped_steps_or_overlapping_windows(windows, fine, coarse):
    with pytest.raises(ValueError):
        fit.step_bound(windows, fine, coarse)


def test_slots_go_to_the_first_ranked_task_and_never_exceed_their_count():
    import threading

    slots = fit.Slots(1)
    order, held, running, most = [], threading.Event(), [0], [0]
    lock = threading.Lock()

    def simulate(name, deck):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        if name == "first":
            held.wait(5)
        order.append(name)
        with lock:
            running[0] -= 1
        return name

    ngspice = slots.limit(simulate)
    first = threading.Thread(target=slots.ranked, args=(9, ngspice, "first", ""))
    first.start()
    while not slots.free == 0:
        pass
    waiting = [threading.Thread(target=slots.ranked, args=(rank, ngspice, f"rank{rank}", "")) for rank in (5, 1, 3)]
    for thread in waiting:
        thread.start()
    while len(slots.waiting) < 3:
        pass
    held.set()
    for thread in [first] + waiting:
        thread.join(5)
    assert order == ["first", "rank1", "rank3", "rank5"]
    assert most[0] == 1


def test_slots_pass_a_failed_run_on_and_free_its_slot():
    slots = fit.Slots(1)

    def simulate(name, deck):
        raise BenchError(f"ngspice failed on {name}")

    ngspice = slots.limit(simulate)
    with pytest.raises(BenchError):
        ngspice("a", "")
    assert slots.free == 1


def test_band_reach_is_its_two_ends():
    points = {(0.5, 0): 700e6, (1.3, 63): 900e6}
    assert fit.band_reach(points, [760e6, 800e6, 840e6]) == pytest.approx((700e6, 900e6), rel=1e-12)


@pytest.mark.parametrize("inside", [[690e6, 800e6], [800e6, 910e6], [700e6, 800e6]])
def test_band_reach_refuses_a_band_that_does_not_rise_through_it(inside):
    with pytest.raises(ValueError):
        fit.band_reach({(0.5, 0): 700e6, (1.3, 63): 900e6}, inside)


@pytest.mark.parametrize("points", [{(0.5, 0): 7e8}, {(0.5, 0): 9e8, (1.3, 63): 7e8}, {(0.5, 0): 7e8, (1.3, 63): "x"},
                                    {(0.5, 0): np.nan, (1.3, 63): 9e8}, {(0.5, 0): 0.0, (1.3, 63): 9e8}])
def test_band_reach_refuses_a_missing_swapped_or_garbled_point(points):
    with pytest.raises(ValueError):
        fit.band_reach(points, [8e8])


def test_hold_margin_is_the_smaller_side():
    # 800 MHz in a reach of 760 to 880 MHz: 5 % below, 10 % above
    assert fit.hold_margin_pct(800e6, (760e6, 880e6)) == pytest.approx(5.0, rel=1e-9)
    assert fit.hold_margin_pct(800e6, (720e6, 832e6)) == pytest.approx(4.0, rel=1e-9)
    # a reach that stops short of the target gives a negative margin
    assert fit.hold_margin_pct(800e6, (810e6, 900e6)) == pytest.approx(-1.25, rel=1e-9)
    assert fit.hold_margin_pct(400e6, (300e6, 390e6)) == pytest.approx(-2.5, rel=1e-9)


@pytest.mark.parametrize("target, reach", [(800e6, (880e6, 760e6)), (800e6, (760e6,)), (800e6, (760e6, "x")),
                                           (np.nan, (760e6, 880e6)), (0.0, (760e6, 880e6)), (800e6, (0.0, 880e6))])
def test_hold_margin_refuses_a_garbled_reach(target, reach):
    with pytest.raises(ValueError):
        fit.hold_margin_pct(target, reach)


def test_worst_hold_in_either_order():
    assert fit.worst_hold_pct({8: 6.5, 16: 4.25}) == pytest.approx(4.25)
    assert fit.worst_hold_pct({8: 4.25, 16: 6.5}) == pytest.approx(4.25)
    assert fit.worst_hold_pct({8: 6.5, 12: -1.0, 16: 4.25}) == pytest.approx(-1.0)


@pytest.mark.parametrize("holds", [{}, {8: 5.0, 16: np.nan}, {8: 5.0, 16: "x"}])
def test_worst_hold_refuses_an_empty_or_garbled_set(holds):
    with pytest.raises(ValueError):
        fit.worst_hold_pct(holds)


def test_reach_points_are_the_ends_of_vctrl_and_trim():
    assert fit.REACH_POINTS == ((0.5, 0), (1.3, 63))


class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def test_kept_fit_reuses_the_fit_of_a_kept_nearest_band():
    ratio = fit.Ratio(n=12, band=6, kvco=150e6)
    assert fit.kept_fit(None, None, 12, Done(ratio), Done((12e-6, 0.0, {"band_end": 6.0}))) is ratio


def test_kept_fit_measures_another_kept_band(monkeypatch):
    measured = []
    monkeypatch.setattr(fit, "band_fit", lambda run, corner, ratio, band, name=None, table_check=True:
                        measured.append((band, name, table_check)) or band)
    ratio = fit.Ratio(n=12, band=7)
    assert fit.kept_fit(None, None, 12, Done(ratio), Done((12e-6, 0.0, {"band_end": 6.0}))) == 6
    assert measured == [(6, "kept12", False)]


def test_kept_fit_refuses_a_band_outside_the_bank():
    with pytest.raises(BenchError):
        fit.kept_fit(None, None, 12, Done(fit.Ratio(n=12, band=7)), Done((12e-6, 0.0, {"band_end": 16.0})))
