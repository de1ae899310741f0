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
