import math
from pathlib import Path

import numpy as np
import pytest

from model import measure

CASES = Path(__file__).parent / "cases"
NAMES = ["v(ref)", "v(fb)"]


# wrdata reader

@pytest.mark.parametrize("case", ["wrdata_paired.txt", "wrdata_single.txt"])
def test_wrdata_clocks(case):
    data = measure.read_wrdata(CASES / case, NAMES)
    t, ref = data["v(ref)"]
    _, fb = data["v(fb)"]
    ref_edges = measure.crossings(t, ref, 0.9, "rise")
    assert ref_edges == pytest.approx([1.05e-9, 6.05e-9, 11.05e-9, 16.05e-9], abs=1e-15)
    assert measure.crossings(t, ref, 0.9, "fall")[0] == pytest.approx(3.55e-9, abs=1e-15)
    times, errors = measure.phase_errors(ref_edges, measure.crossings(t, fb, 0.9, "rise"))
    assert errors == pytest.approx([150e-12] * 4, abs=1e-15)
    assert measure.frequency(t, ref, 0.9, 1) == pytest.approx(200e6, rel=1e-6)


def test_wrdata_layouts_agree():
    paired = measure.read_wrdata(CASES / "wrdata_paired.txt", NAMES)
    single = measure.read_wrdata(CASES / "wrdata_single.txt", NAMES)
    for name in NAMES:
        np.testing.assert_array_equal(paired[name][0], single[name][0])
        np.testing.assert_array_equal(paired[name][1], single[name][1])


def _copy_with(tmp_path, edit):
    lines = (CASES / "wrdata_paired.txt").read_text().splitlines()
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:],
    lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:],
    lambda lines: lines[:5] + ["nan " + lines[5].split(None, 1)[1]] + lines[6:],
    lambda lines: lines[:5] + [lines[7], lines[6]] + lines[8:],
    lambda lines: lines[:1],
    lambda lines: [],
], ids=["short line", "non-numeric", "long line", "nan", "time reversed", "one row", "empty"])
def test_wrdata_garbled(tmp_path, edit):
    with pytest.raises(ValueError):
        measure.read_wrdata(_copy_with(tmp_path, edit), NAMES)


def test_wrdata_missing_file_and_wrong_names(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", NAMES)
    with pytest.raises(ValueError, match="columns"):
        measure.read_wrdata(CASES / "wrdata_paired.txt", ["v(ref)", "v(fb)", "v(x)"])
    with pytest.raises(ValueError, match="header"):
        measure.read_wrdata(CASES / "wrdata_single.txt", ["v(fb)", "v(ref)"])


# edges and phase

def test_crossings_rise_and_fall_differ():
    t = np.arange(0, 4.01, 0.25)
    v = np.tile([0, 1, 1, 0], 5)[: t.size].astype(float)
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.0625, 1.0625, 2.0625, 3.0625])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([0.6875, 1.6875, 2.6875, 3.6875])
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.25, "up")


def test_phase_error_sign_and_pairing():
    ref = np.arange(10) * 20e-9
    _, lagging = measure.phase_errors(ref, ref + 30e-12)
    _, leading = measure.phase_errors(ref, ref - 30e-12)
    assert lagging == pytest.approx([30e-12] * 10, abs=1e-18)
    assert leading == pytest.approx([-30e-12] * 10, abs=1e-18)

    # a second fb edge before or after the true one
    with pytest.raises(ValueError, match="pairs with no reference"):
        measure.phase_errors(ref[:2], [-8e-9, 1e-9, 21e-9])
    with pytest.raises(ValueError, match="pairs with no reference"):
        measure.phase_errors(ref[:2], [1e-9, 9e-9, 21e-9])


def test_phase_error_fails():
    ref = np.arange(5) * 20e-9
    with pytest.raises(ValueError):
        measure.phase_errors(ref, [])
    with pytest.raises(ValueError):
        measure.phase_errors([], ref)
    with pytest.raises(ValueError, match="no fb edge"):
        measure.phase_errors(ref, np.delete(ref, 2) + 1e-9)
    with pytest.raises(ValueError, match="pairs with no reference"):
        measure.phase_errors(ref, np.arange(10) * 10e-9 + 1e-9)


def test_static_error_and_wander():
    rising = np.concatenate([[500e-12] * 5, np.arange(10) * 1e-12 - 20e-12])
    assert measure.static_phase_error(rising) == pytest.approx(15.5e-12)
    assert measure.static_phase_error(-rising) == pytest.approx(15.5e-12)
    assert measure.lock_wander(rising) == pytest.approx(9e-12)
    assert measure.lock_wander(rising[::-1][:10]) == pytest.approx(9e-12)
    assert measure.lock_wander(np.array([3, -1, 4, 1, 5, 9, 2, 6, 5, 3]) * 1e-12) == pytest.approx(10e-12)
    with pytest.raises(ValueError):
        measure.static_phase_error(rising[:9])
    with pytest.raises(ValueError):
        measure.lock_wander([1e-12] * 9 + [math.nan])


# spur

F_REF = 50e6
F_VCO = 800e6


def _edges(deviation, cycles=10, offset=1e-4):
    period = (1 + offset) / F_VCO
    t = 3.1e-9 + np.arange(int(cycles * F_VCO / F_REF)) * period
    return t + deviation * np.sin(2 * np.pi * F_REF * t + 0.7)


def test_spur_known_sideband():
    # 1 ps peak edge deviation: beta = 2 pi 800 MHz 1 ps, sideband -51.99 dBc
    expected = 20 * math.log10(2 * math.pi * F_VCO * 1e-12 / 2)
    assert measure.reference_spur_dbc(_edges(1e-12), F_REF, F_VCO) == pytest.approx(expected, abs=0.05)
    assert measure.reference_spur_dbc(_edges(2e-12), F_REF, F_VCO) == pytest.approx(expected + 6.02, abs=0.05)


def test_spur_clean_clock():
    assert measure.reference_spur_dbc(_edges(0.0), F_REF, F_VCO) < -100


def test_spur_fails():
    with pytest.raises(ValueError, match="reference period"):
        measure.reference_spur_dbc(_edges(1e-12, cycles=0.9), F_REF, F_VCO)
    with pytest.raises(ValueError, match="f_vco"):
        measure.reference_spur_dbc(_edges(1e-12), F_REF, F_VCO / 2)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(_edges(1e-12)[::-1], F_REF, F_VCO)


# power and frequency

def test_mean_power_signs_and_window():
    t = np.linspace(0, 10e-9, 101)
    drawn = 1e-3 * t / 10e-9
    assert measure.mean_power(t, 1.8, -drawn, 2.5e-9, 7.5e-9, current="source") == pytest.approx(0.9e-3)
    assert measure.mean_power(t, np.full_like(t, 1.8), drawn, 2.5e-9, 7.5e-9, current="load") == pytest.approx(0.9e-3)
    assert measure.mean_power(t, 1.8, -drawn, 0, 10e-9, current="source") == pytest.approx(0.9e-3)
    assert measure.mean_power(t, 1.8, -drawn, 5e-9, 10e-9, current="source") == pytest.approx(1.35e-3)
    with pytest.raises(ValueError, match="sign"):
        measure.mean_power(t, 1.8, drawn, 0, 10e-9, current="source")
    with pytest.raises(ValueError):
        measure.mean_power(t, 1.8, -drawn, 0, 11e-9, current="source")
    with pytest.raises(ValueError):
        measure.mean_power(t, 1.8, -drawn[:-1], 0, 10e-9, current="source")


def test_frequency():
    t = np.linspace(0, 10e-9, 4001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 800e6 * t)
    assert measure.frequency(t, v, 0.9, 2) == pytest.approx(800e6, rel=1e-5)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.9, 7)
    with pytest.raises(ValueError):
        measure.frequency(t[:1], v[:1], 0.9, 0)
    with pytest.raises(ValueError):
        measure.frequency(t, np.where(t > 5e-9, np.nan, v), 0.9, 0)
