import numpy as np
import pytest

from model import blocks

OFFSETS = (0, 0) + tuple(k * 25e-12 for k in range(-9, 10))
ICP = 40e-6


def line_charges(gain, zero, offsets=OFFSETS, icp=ICP):
    return [gain * icp * (offset - zero) for offset in offsets]


def test_span_line_of_a_known_line():
    gain, zero = blocks.span_line(OFFSETS, line_charges(1.4, -20e-12), ICP, 110e-12)
    assert gain == pytest.approx(1.4, rel=1e-9)
    assert zero == pytest.approx(-20e-12, abs=1e-15)

    # a factor of two in the pump current shows
    assert blocks.span_line(OFFSETS, line_charges(1.4, -20e-12), 2 * ICP, 110e-12)[0] == pytest.approx(0.7, rel=1e-9)


def test_span_line_takes_only_the_step_span():
    # gain 1 with a zero at -60 ps for fb late, gain 2 through the origin for fb early
    offsets = np.array(OFFSETS)
    charges = np.where(offsets > 0, ICP * (offsets + 60e-12), 2 * ICP * offsets)
    charges[offsets == 0] = 0.5 * ICP * 60e-12
    late = blocks.span_line(OFFSETS, charges, ICP, 150e-12)
    early = blocks.span_line(OFFSETS, charges, ICP, -150e-12)
    assert early[0] == pytest.approx(2.0, rel=0.1)
    assert late[0] < 1.4
    assert late[1] < early[1] - 5e-12


def test_span_line_with_a_swapped_sign_fails():
    with pytest.raises(ValueError, match="swapped"):
        blocks.span_line(OFFSETS, line_charges(-1.4, 0.0), ICP, 100e-12)


def test_span_line_with_garbled_input_fails():
    charges = line_charges(1.4, -20e-12)
    with pytest.raises(ValueError):
        blocks.span_line(OFFSETS, charges[:-1], ICP, 100e-12)
    charges[5] = float("nan")
    with pytest.raises(ValueError):
        blocks.span_line(OFFSETS, charges, ICP, 100e-12)
    with pytest.raises(ValueError, match="cover"):
        blocks.span_line(OFFSETS, line_charges(1.4, -20e-12), ICP, 400e-12)
    with pytest.raises(ValueError, match="cross zero"):
        blocks.span_line(OFFSETS, line_charges(1.4, -400e-12), ICP, 100e-12)


@pytest.mark.parametrize("icp", [0.0, -ICP, float("nan"), "x"])
def test_charge_inputs_bad_current_fails(icp):
    with pytest.raises(ValueError):
        blocks.charge_inputs(OFFSETS, line_charges(1.4, 0.0), icp, 3)


def test_charge_inputs_shared_by_both_fits():
    with pytest.raises(ValueError, match="offsets for"):
        blocks.gain_from_charges(OFFSETS, line_charges(1.4, 0.0)[:-1], ICP)
    with pytest.raises(ValueError, match="offsets for"):
        blocks.span_line(OFFSETS, line_charges(1.4, 0.0)[:-1], ICP, 100e-12)
    with pytest.raises(ValueError, match="positive"):
        blocks.span_line(OFFSETS, line_charges(1.4, 0.0), -ICP, 100e-12)
    offsets, charges, icp = blocks.charge_inputs(OFFSETS, line_charges(1.4, 0.0), ICP, 3)
    assert offsets.size == charges.size == len(OFFSETS) and icp == ICP


def test_span_line_on_the_loop_offsets():
    from model.loop import DETECTOR_OFFSETS
    for start in (75e-12, 100e-12, 125e-12):
        gain, zero = blocks.span_line(DETECTOR_OFFSETS, line_charges(1.2, -18e-12, DETECTOR_OFFSETS), ICP, start)
        assert gain == pytest.approx(1.2, rel=1e-9)
        assert zero == pytest.approx(-18e-12, abs=1e-15)


@pytest.mark.parametrize("start", [75e-12, 100e-12, 125e-12])
def test_loop_offsets_give_the_fine_grid_line_for_a_late_start(start):
    from model.loop import DETECTOR_OFFSETS
    # a step of 40 ps around zero, slope 1 outside it, so the line depends on which offsets fall in the span
    def charge(offset):
        return ICP * (offset + 40e-12 * np.tanh(offset / 30e-12) + 20e-12)

    fine = (0, 0) + tuple(k * 25e-12 for k in range(-9, 10))
    coarse = blocks.span_line(DETECTOR_OFFSETS, [charge(x) for x in DETECTOR_OFFSETS], ICP, start)
    assert coarse == pytest.approx(blocks.span_line(fine, [charge(x) for x in fine], ICP, start), rel=1e-9)
