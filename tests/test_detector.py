import numpy as np
import pytest

from model import blocks, detector
from model.sim import T_REF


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


def test_step_windows_cover_both_edges_of_each_cycle():
    ref = [5e-9, 25e-9, 45e-9]
    fb = [5e-9, 24e-9, 46e-9]
    windows = detector.step_windows(ref, fb, lead=0.5e-9, tail=2e-9)
    assert np.array(windows) == pytest.approx(np.array([(4.5e-9, 7e-9), (23.5e-9, 27e-9), (44.5e-9, 48e-9)]), rel=1e-9)


@pytest.mark.parametrize("ref, fb", [([5e-9, 25e-9], [5e-9]), ([5e-9, 6e-9], [5e-9, 6e-9]), ([25e-9, 5e-9], [25e-9, 5e-9]),
                                     ([5e-9, np.nan], [5e-9, 25e-9])])
def test_step_windows_refuse_garbled_or_overlapping_edges(ref, fb):
    with pytest.raises(ValueError):
        detector.step_windows(ref, fb)


def step_scale(text):
    line = next(line for line in text.splitlines() if line.startswith("vstep_scale"))
    values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_step_bound_is_fine_only_inside_the_windows():
    text = detector.step_bound([(4.5e-9, 7e-9), (23.5e-9, 27e-9)], 5e-12, 50e-12)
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
        detector.step_bound(windows, fine, coarse)


def test_model_offsets_fix_the_gain_near_zero():
    offsets = np.array(detector.OFFSETS)
    icp = 57.6e-6
    charges = 1.6 * icp * offsets + 3e-15
    assert blocks.gain_from_charges(offsets, charges, icp)[0] == pytest.approx(1.6, rel=1e-6)
    assert blocks.gain_from_charges(offsets, charges, 2 * icp)[0] == pytest.approx(0.8, rel=1e-6)
    with pytest.raises(ValueError, match="swapped"):
        blocks.gain_from_charges(offsets, -charges, icp)
    # the second cycle, which gives the pulse width, has no offset
    assert offsets[1] == 0
