import numpy as np
import pytest

import re

from model.quad import KICK, KICK_MID, duty_cycles, kick, phase_figures, quadrature_deviations

PERIOD = 1.25e-9


def phases(cycles=3, shifts=(0.0, 0.0, 0.0, 0.0), start=1e-9):
    base = start + PERIOD * np.arange(cycles + 1)
    return [base + k * PERIOD / 4 + shift for k, shift in enumerate(shifts)]


def clock(rise, fall, stop, step=1e-12):
    """A square clock at vdd = 1.8 with straight 10 ps edges crossing 0.9 V at the given times."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for up, down in zip(rise, fall):
        v = np.maximum(v, np.clip((t - up) / 10e-12 + 0.5, 0, 1) * np.clip((down - t) / 10e-12 + 0.5, 0, 1))
    return t, 1.8 * v


def test_ideal_quadrature_has_no_error():
    deviations = quadrature_deviations([edges[:-1] if k else edges for k, edges in enumerate(phases())])
    assert deviations.shape == (3, 4)
    assert np.max(np.abs(deviations)) < 1e-18


def test_a_late_phase_moves_two_spacings_by_its_delay():
    rises = phases(shifts=(0.0, 3e-12, 0.0, 0.0))
    deviations = quadrature_deviations([rises[0]] + [edges[:-1] for edges in rises[1:]])
    assert deviations[0] == pytest.approx([3e-12, -3e-12, 0, 0], abs=1e-18)


def test_swapped_phases_give_half_a_period():
    rises = phases()
    swapped = [rises[0], rises[3][:-1], rises[2][:-1], rises[1][:-1]]
    assert np.max(np.abs(quadrature_deviations(swapped))) == pytest.approx(PERIOD / 2)


@pytest.mark.parametrize("cycle", [0, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_the_worst_cycle_counts_wherever_it_is(cycle, sign):
    rises = [edges[:-1] if k else edges for k, edges in enumerate(phases())]
    rises[2] = rises[2].copy()
    rises[2][cycle] += sign * 7e-12
    rises[2][2 - cycle] += sign * 2e-12
    deviations = quadrature_deviations(rises)
    assert np.max(np.abs(deviations)) == pytest.approx(7e-12, abs=1e-18)
    assert deviations[cycle, 1] == pytest.approx(sign * 7e-12, abs=1e-18)


def test_a_missing_edge_fails():
    rises = [edges[:-1] if k else edges for k, edges in enumerate(phases())]
    rises[3] = np.delete(rises[3], 1)
    with pytest.raises(ValueError, match="clk270 rises 0 times"):
        quadrature_deviations(rises)


def test_an_extra_edge_fails():
    rises = [edges[:-1] if k else edges for k, edges in enumerate(phases())]
    rises[1] = np.sort(np.append(rises[1], rises[1][0] + 0.1e-9))
    with pytest.raises(ValueError, match="clk90 rises 2 times"):
        quadrature_deviations(rises)


@pytest.mark.parametrize("bad", [["a", "b"], [1e-9, float("nan")], [2e-9, 1e-9]])
def test_garbled_edges_fail(bad):
    rises = [edges[:-1] if k else edges for k, edges in enumerate(phases())]
    rises[1] = bad
    with pytest.raises(ValueError):
        quadrature_deviations(rises)


def test_three_phases_fail():
    with pytest.raises(ValueError, match="four"):
        quadrature_deviations(phases()[:3])


def test_duty_cycle_of_a_known_clock():
    rises = np.array([0, 1, 2, 3]) * PERIOD
    falls = rises[:-1] + 0.48 * PERIOD
    assert duty_cycles(rises, falls) == pytest.approx([0.48] * 3)


@pytest.mark.parametrize("order", [(0.47, 0.53), (0.53, 0.47)])
def test_duty_cycles_keep_each_cycle(order):
    rises = np.array([0, 1, 2]) * PERIOD
    falls = rises[:-1] + np.array(order) * PERIOD
    duties = duty_cycles(rises, falls)
    assert (duties.min(), duties.max()) == pytest.approx((0.47, 0.53))
    assert duties[0] == pytest.approx(order[0])


def test_a_cycle_without_a_fall_fails():
    rises = np.array([0, 1, 2]) * PERIOD
    with pytest.raises(ValueError, match="falls 0 times"):
        duty_cycles(rises, [0.5 * PERIOD])


def test_phase_figures_from_waveforms():
    stop = 30e-9
    data = {}
    for k, name in enumerate(["clk0", "clk90", "clk180", "clk270"]):
        rise = 0.2e-9 + k * PERIOD / 4 + PERIOD * np.arange(23) + (4e-12 if name == "clk180" else 0)
        high = 0.49 if name == "clk90" else 0.5
        data[f"v({name})"] = clock(rise, rise + high * PERIOD, stop)
    figures = phase_figures(data, 1.8, 1e-9)
    assert figures["quad_error_ps"] == pytest.approx(4, abs=0.01)
    assert figures["duty_min_pct"] == pytest.approx(49, abs=0.01)
    assert figures["duty_max_pct"] == pytest.approx(50, abs=0.01)
    assert figures["f_mhz"] == pytest.approx(800, abs=0.01)
    assert figures["cycles"] == 21


def test_phase_figures_need_five_cycles():
    data = {}
    for k, name in enumerate(["clk0", "clk90", "clk180", "clk270"]):
        rise = 0.2e-9 + k * PERIOD / 4 + PERIOD * np.arange(6)
        data[f"v({name})"] = clock(rise, rise + 0.5 * PERIOD, 8e-9)
    with pytest.raises(Exception, match="4 whole cycles after 1.0 ns, 5 needed"):
        phase_figures(data, 1.8, 1e-9)


def test_kick_is_the_ring_mode_around_mid_swing():
    levels = {name: float(value) for name, value in re.findall(r"v\((\w+)\)=(\S+)", kick(1.8))}
    assert len(levels) == 8
    differential = [levels[f"p{stage}"] - levels[f"n{stage}"] for stage in range(4)]
    assert differential == pytest.approx([KICK * 1.8, KICK * 1.8 * 0.7071, 0, -KICK * 1.8 * 0.7071], abs=2e-4)
    assert [levels[f"p{stage}"] + levels[f"n{stage}"] for stage in range(4)] == pytest.approx([2 * KICK_MID * 1.8] * 4, abs=2e-4)
