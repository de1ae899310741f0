import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.sim import BenchError
from model.transfer import Loop

CASES = Path(__file__).parent / "cases"
TWO_PI_FOUT = 2 * math.pi * 800e6
GRID = np.geomspace(1e3, 1e9, 61)


@dataclass
class Unity:
    """No loop: every source reaches the output as it is, scaled by gain."""
    gain: float = 1.0
    r: float = 25e3
    c1: float = 45e-12

    def output_from_vco(self, f):
        return np.full_like(f, self.gain, dtype=complex)

    def output_from_reference(self, f):
        return np.full_like(f, self.gain, dtype=complex)

    def output_from_pump_current(self, f):
        return np.full_like(f, self.gain, dtype=complex)


def flat(name, level_dbc, path="vco"):
    return noise.Source(name, path, GRID, np.full(GRID.size, 2 * 10 ** (level_dbc / 10)))


# integrator

def test_flat_phase_noise():
    # L = -100 dBc/Hz over 10 kHz to 100 MHz: phase variance 2 * 1e-10 * (1e8 - 1e4) rad^2
    budget = noise.jitter_budget(Unity(), flat("ring", -100), [])
    expected = math.sqrt(2e-10 * (1e8 - 1e4)) / TWO_PI_FOUT * 1e12
    assert expected == pytest.approx(28.13, abs=0.01)
    assert budget.total_ps == pytest.approx(expected, rel=1e-4)


def test_one_over_f_squared():
    # L = -110 dBc/Hz at 1 MHz falling 20 dB/decade: variance 2 * 1e-11 * 1e12 * (1/1e4 - 1/1e8)
    ring = noise.Source("ring", "vco", GRID, 2e-11 * (1e6 / GRID) ** 2)
    budget = noise.jitter_budget(Unity(), ring, [])
    expected = math.sqrt(2e-11 * 1e12 * (1e-4 - 1e-8)) / TWO_PI_FOUT * 1e12
    assert expected == pytest.approx(8.897, abs=0.001)
    assert budget.total_ps == pytest.approx(expected, rel=1e-3)


def test_transfer_gain_and_rss():
    budget = noise.jitter_budget(Unity(gain=3.0), flat("ring", -100), [flat("ref", -106, "reference")])
    ring = math.sqrt(2e-10 * (1e8 - 1e4)) / TWO_PI_FOUT * 1e12 * 3
    ref = ring * 10 ** (-6 / 20)
    assert budget.share("ring") == pytest.approx(ring, rel=1e-4)
    assert budget.share("ref") == pytest.approx(ref, rel=1e-4)
    assert budget.total_ps == pytest.approx(math.hypot(ring, ref), rel=1e-4)


def test_pump_current_path():
    # a flat 1e-24 A^2/Hz through a transfer of 2e4 rad/A
    source = noise.Source("pump", "pump_current", GRID, np.full(GRID.size, 1e-24))
    budget = noise.jitter_budget(Unity(gain=2e4), flat("ring", -300), [source])
    expected = math.sqrt(4e8 * 1e-24 * (1e8 - 1e4)) / TWO_PI_FOUT * 1e12
    assert budget.share("pump") == pytest.approx(expected, rel=1e-4)
    assert budget.shares[0][0] == "pump"


def test_resistor_current_through_c1():
    # 4kT/R short-circuit current; in the band R dominates 1/(w C1) only above 141 kHz
    loop = Unity()
    current = 4 * 1.380649e-23 * 300 / loop.r
    source = noise.Source("r", "r_current", GRID, np.full(GRID.size, current))
    f = np.geomspace(1e4, 1e8, 4001)
    w = 2 * np.pi * f
    expected = current * (w * loop.r * loop.c1) ** 2 / (1 + (w * loop.r * loop.c1) ** 2)
    budget = noise.jitter_budget(loop, flat("ring", -160), [source])
    assert budget.share("r") == pytest.approx(math.sqrt(np.trapezoid(expected, f)) / TWO_PI_FOUT * 1e12, rel=1e-3)


def test_loop_suppresses_ring_inside_bandwidth():
    loop = Loop(n=16, icp=57.6e-6, kpd=1.0, r=25e3, c1=45e-12, c2=0.4e-12, kvco=150e6)
    assert abs(loop.output_from_vco(np.array([1e4]))[0]) < 0.01
    assert abs(loop.output_from_vco(np.array([1e8]))[0]) == pytest.approx(1, abs=0.02)
    ring = noise.Source("ring", "vco", GRID, 2e-11 * (1e6 / GRID) ** 2)
    free = noise.jitter_budget(Unity(), ring, [])
    locked = noise.jitter_budget(loop, ring, [])
    assert locked.total_ps < free.total_ps


def test_plot_written(tmp_path):
    loop = Loop(n=16, icp=57.6e-6, kpd=1.0, r=25e3, c1=45e-12, c2=0.4e-12, kvco=150e6)
    noise.jitter_budget(loop, flat("ring", -100), [flat("bias", -120)], folder=tmp_path, corner="typical")
    assert (tmp_path / "noise_budget.png").stat().st_size > 1000


# shares

@pytest.mark.parametrize("ring, bias", [(-100, -110), (-110, -100)])
def test_shares_largest_first(ring, bias):
    budget = noise.jitter_budget(Unity(), flat("ring", ring), [flat("bias", bias)])
    names = [name for name, _ in budget.shares]
    assert names == (["ring", "bias"] if ring > bias else ["bias", "ring"])
    assert budget.shares[0][1] == pytest.approx(budget.shares[1][1] * 10 ** 0.5, rel=1e-6)


@pytest.mark.parametrize("shares", [{"a": 1.0, "b": float("nan")}, {"a": -1.0}])
def test_shares_garbled(shares):
    with pytest.raises(ValueError):
        noise.ranked(shares)


# tail noise by device

def white_and_flicker(white, corner):
    """A current noise density squared with a flicker corner, on GRID."""
    return white * (1 + corner / GRID)


@pytest.mark.parametrize("first, second", [("xring.xs1", "xbias.xout_ring"), ("xbias.xout_ring", "xring.xs1")])
def test_largest_devices_order(first, second):
    # the first has four times the second's power at every frequency: 80 % and 20 %
    currents = {first: white_and_flicker(4e-24, 1e5), second: white_and_flicker(1e-24, 1e5)}
    top = noise.largest_devices(GRID, currents)
    assert [name for name, _ in top] == [first, second]
    assert top[0][1] == pytest.approx(0.8, rel=1e-9)
    assert top[1][1] == pytest.approx(0.2, rel=1e-9)


def test_largest_devices_weights_low_frequencies():
    # equal at 1 MHz, but flicker makes the first larger in S_i/f^2 over the band
    currents = {"white": white_and_flicker(2e-24, 0.0), "flicker": white_and_flicker(1e-24, 1e6)}
    top = noise.largest_devices(GRID, currents)
    assert top[0][0] == "flicker"
    assert top[0][1] > 0.6


def test_largest_devices_count():
    currents = {f"x{k}": np.full(GRID.size, (k + 1) * 1e-24) for k in range(7)}
    top = noise.largest_devices(GRID, currents)
    assert [name for name, _ in top] == ["x6", "x5", "x4", "x3", "x2"]
    assert top[0][1] == pytest.approx(7 / 28, rel=1e-9)


@pytest.mark.parametrize("edit", ["empty", "short", "nan", "narrow", "zero"])
def test_largest_devices_garbled(edit):
    f, currents = GRID, {"a": np.full(GRID.size, 1e-24), "b": np.full(GRID.size, 2e-24)}
    if edit == "empty":
        currents = {}
    elif edit == "short":
        currents["b"] = currents["b"][:-1]
    elif edit == "nan":
        currents["a"][10] = np.nan
    elif edit == "narrow":
        f = np.geomspace(1e3, 1e6, GRID.size)
    else:
        currents = {"a": np.zeros(GRID.size)}
    with pytest.raises(ValueError):
        noise.largest_devices(f, currents)


def test_source_listed_twice():
    with pytest.raises(ValueError, match="twice"):
        noise.jitter_budget(Unity(), flat("ring", -100), [flat("ring", -110)])


# spectra

@pytest.mark.parametrize("f, psd, path", [
    (GRID, np.ones(GRID.size - 1), "vco"),
    (GRID[::-1], np.ones(GRID.size), "vco"),
    (GRID, np.zeros(GRID.size), "vco"),
    (GRID, np.full(GRID.size, np.nan), "vco"),
    (GRID, np.ones(GRID.size), "supply"),
], ids=["length", "order", "zero", "nan", "path"])
def test_source_garbled(f, psd, path):
    with pytest.raises(ValueError):
        noise.Source("ring", path, f, psd)


def test_source_outside_its_grid():
    source = noise.Source("bias", "vco", np.geomspace(1e5, 1e9, 9), np.ones(9))
    with pytest.raises(ValueError, match="covers"):
        noise.jitter_budget(Unity(), flat("ring", -100), [source])


def test_source_interpolates_log_log():
    source = noise.Source("ring", "vco", np.array([1e4, 1e6]), np.array([1e-8, 1e-12]))
    assert source.at(1e5) == pytest.approx(1e-10, rel=1e-9)


# impulse sensitivity

def kicked_record(gamma, charge=5e-15, kicks=24, spacing=5, period=1.25e-9, drift=2e-5, settling=0.0):
    """Edges of a ring that drifts (a steady slope per cycle and a settling of its period with a time
    constant of 40 cycles) and takes a phase step at each kick."""
    index = np.arange(kicks * spacing + 20)
    periods = period * (1 + drift * index + settling * np.exp(-index / 40))
    steady = 10e-9 + np.concatenate([[0.0], np.cumsum(periods[:-1])])
    start = 4 + spacing * np.arange(kicks)
    times = steady[start] + periods[start] * (np.arange(kicks) + 0.5) / kicks
    edges = steady.copy()
    for kick in times:
        before = np.flatnonzero(edges < kick)[-1]
        phase = (kick - edges[before]) / (edges[before + 1] - edges[before])
        shift = -gamma(phase) * charge * period / (2 * np.pi)
        edges[before + 1:] += shift
        # the first edge after a kick carries only part of the step, as the amplitude settles
        edges[before + 1] -= 0.5 * shift
    return edges, times


def gamma_known(phase):
    return 1e12 * (np.sin(2 * np.pi * phase) + 0.2)


@pytest.mark.parametrize("kicks", [noise.KICKS, 24])
def test_isf_known_answer(kicks):
    edges, times = kicked_record(gamma_known, kicks=kicks)
    found = noise.impulse_sensitivity(edges, times, 5e-15)
    assert found.f0 == pytest.approx(800e6, rel=0.01)
    assert found.phase.size == kicks
    assert found.gamma == pytest.approx(gamma_known(found.phase), rel=1e-3, abs=1e10)
    assert np.mean(found.at(np.arange(240) / 240)) == pytest.approx(0.2e12, rel=0.02)
    assert found.residue < 1e-6


def test_isf_settling_ring():
    # the period settles by 1.2 % over the first hundred cycles, as a ring whose bank is still charging
    edges, times = kicked_record(gamma_known, drift=0, settling=0.012)
    found = noise.impulse_sensitivity(edges, times, 5e-15)
    assert found.gamma == pytest.approx(gamma_known(found.phase), rel=1e-3, abs=2e10)
    assert found.residue < 1e-4


def test_isf_sign():
    # a positive charge that makes the edges early is a positive sensitivity
    edges, times = kicked_record(lambda phase: np.full_like(phase, 1e12), drift=0)
    assert np.diff(edges).min() < 1.25e-9
    assert np.all(noise.impulse_sensitivity(edges, times, 5e-15).gamma > 0)
    assert np.all(noise.impulse_sensitivity(edges, times, -5e-15).gamma < 0)


def test_isf_needs_settled_edges():
    edges, times = kicked_record(gamma_known, spacing=3)
    with pytest.raises(ValueError, match="settled"):
        noise.impulse_sensitivity(edges, times, 5e-15, settle=2)


@pytest.mark.parametrize("edit", [
    lambda edges, times: (edges[:3], times),
    lambda edges, times: (np.delete(edges, 40), times),
    lambda edges, times: (edges, times[::2][:8]),
    lambda edges, times: (edges, times + 1e-6),
    lambda edges, times: (edges[::-1], times),
], ids=["short", "missing edge", "gap in phase", "kicks outside", "reversed"])
def test_isf_garbled(edit):
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(*edit(*kicked_record(gamma_known)), 5e-15)


def test_isf_zero_charge():
    with pytest.raises(ValueError, match="charge"):
        noise.impulse_sensitivity(*kicked_record(gamma_known), 0.0)


# ring spectrum from the ISF and sampled node noise

def sensitivity(gamma):
    phase = np.arange(48) / 48
    return noise.Sensitivity(phase, gamma(phase), 800e6, 0.0)


def test_ring_spectrum_constant_isf():
    f = np.geomspace(1e3, 1e9, 13)
    samples = 24
    flicker = np.tile(1e-18 * 1e3 / f, (samples, 1))
    total = flicker + 4e-24
    s_phi, omega_flicker, omega_white = noise.ring_spectrum(sensitivity(lambda x: np.full_like(x, 2e12)),
                                                            {"p0": {"m1": (flicker, total)}}, f, 800e6)
    assert omega_white == pytest.approx(4e24 * (4e-24 + 1e-18 * 1e3 / 1e9), rel=1e-9)
    assert omega_flicker == pytest.approx(4e24 * 1e-18 * 1e3 / f, rel=1e-9)
    assert s_phi == pytest.approx((omega_flicker + omega_white) / (2 * np.pi * f) ** 2, rel=1e-12)


def test_ring_spectrum_flicker_of_half_cycle_device():
    # a device active in the first half of the cycle only, against a sine ISF
    f = np.geomspace(1e3, 1e9, 13)
    samples = 24
    on = (np.arange(samples) < samples // 2).astype(float)
    flicker = np.outer(on, 1e-18 * 1e3 / f)
    _, omega_flicker, _ = noise.ring_spectrum(sensitivity(lambda x: 1e12 * np.sin(2 * np.pi * x)),
                                              {"p0": {"m1": (flicker, flicker + 1e-24)}}, f, 800e6)
    c0 = 1e12 * np.sum(np.sin(2 * np.pi * np.arange(samples // 2) / samples)) / samples
    assert c0 == pytest.approx(1e12 / math.tan(math.pi / samples) / samples)
    assert omega_flicker == pytest.approx(c0 ** 2 * 1e-18 * 1e3 / f, rel=1e-6)


def test_ring_spectrum_devices_add_in_power():
    # two devices in opposite halves each keep their own flicker; added as one they would cancel
    f = np.geomspace(1e3, 1e9, 13)
    on = (np.arange(24) < 12).astype(float)
    isf = sensitivity(lambda x: 1e12 * np.sin(2 * np.pi * x))
    first = np.outer(on, 1e-18 / f)
    second = np.outer(1 - on, 1e-18 / f)
    _, alone, _ = noise.ring_spectrum(isf, {"p0": {"m1": (first, first + 1e-24)}}, f, 800e6)
    _, both, _ = noise.ring_spectrum(isf, {"p0": {"m1": (first, first + 1e-24), "m2": (second, second + 1e-24)}}, f, 800e6)
    assert both == pytest.approx(2 * alone, rel=1e-9)


def test_ring_spectrum_node_lag():
    # p2 lags p0 by a quarter cycle, so its ISF is read a quarter cycle earlier
    f = np.geomspace(1e3, 1e9, 13)
    isf = sensitivity(lambda x: 1e12 * np.sin(2 * np.pi * x))
    quarter, half = np.zeros((24, f.size)), np.zeros((24, f.size))
    quarter[6] = half[12] = 1e-24
    _, _, p0 = noise.ring_spectrum(isf, {"p0": {"m1": (0 * quarter, quarter)}}, f, 800e6)
    _, _, p2 = noise.ring_spectrum(isf, {"p2": {"m1": (0 * half, half)}}, f, 800e6)
    assert p0 == pytest.approx(1e24 * 1e-24 / 24, rel=1e-9)
    assert p2 == pytest.approx(p0, rel=1e-9)
    with pytest.raises(ValueError, match="zero"):
        noise.ring_spectrum(isf, {"p2": {"m1": (0 * quarter, quarter)}}, f, 800e6)


@pytest.mark.parametrize("samples", [
    {"q0": {"m1": (np.ones((24, 13)), np.ones((24, 13)))}},
    {"p0": {"m1": (np.ones((24, 12)), np.ones((24, 12)))}},
    {"p0": {"m1": (np.ones((24, 13)), np.ones((23, 13)))}},
    {"p0": {"m1": (np.zeros((24, 13)), np.zeros((24, 13)))}},
], ids=["unknown node", "grid", "shape", "silent"])
def test_ring_spectrum_garbled(samples):
    with pytest.raises(ValueError):
        noise.ring_spectrum(sensitivity(lambda x: np.ones_like(x)), samples, np.geomspace(1e3, 1e9, 13), 800e6)


# ngspice raw files and netlists

def test_raw_and_devices():
    vectors = noise.read_raw(CASES / "noise_frozen_raw.txt")
    assert vectors["frequency"] == pytest.approx([1e3, 1e6, 1e9])
    devices = noise.device_noise(vectors)
    assert sorted(devices) == ["rctl", "xring.x0.xpp.msky130_fd_pr__pfet_01v8", "xring.xtring.msky130_fd_pr__pfet_01v8"]
    flicker, total = devices["xring.x0.xpp.msky130_fd_pr__pfet_01v8"]
    assert flicker == pytest.approx(1e-18 * 1e3 / np.array([1e3, 1e6, 1e9]), rel=1e-9)
    assert total - flicker == pytest.approx(4e-24, rel=1e-9)
    assert devices["rctl"][0] == pytest.approx(0, abs=1e-40)
    assert noise.in_cells("xring.x0.xpp.msky130_fd_pr__pfet_01v8", "xring", ["x0", "x1"])
    assert not noise.in_cells("xring.xtring.msky130_fd_pr__pfet_01v8", "xring", ["x0", "x1"])


def _edited(tmp_path, edit):
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(edit((CASES / "noise_frozen_raw.txt").read_text().splitlines())) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: [line.replace("Flags: real", "Flags: complex") for line in lines],
    lambda lines: lines[:-1] + ["\tabc"],
    lambda lines: [line.replace(" 1\t1.000000000000000e+06", " 1\tnan") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("Variables:")],
    lambda lines: lines[:10],
    lambda lines: [line.replace("No. Points: 3", "No. Points: three") for line in lines],
    lambda lines: [],
], ids=["short", "complex", "text", "nan", "no variables", "cut in header", "points", "empty"])
def test_raw_garbled(tmp_path, edit):
    with pytest.raises(ValueError):
        noise.read_raw(_edited(tmp_path, edit))


def test_raw_nan_generator(tmp_path):
    # a NaN in one generator is read; a NaN in a device total is refused
    lines = (CASES / "noise_frozen_raw.txt").read_text().splitlines()
    values = lines.index("Values:")
    generator = values + 1 + 4
    total = values + 1 + 2
    path = tmp_path / "nan.txt"
    path.write_text("\n".join(lines[:generator] + ["\tnan"] + lines[generator + 1:]) + "\n")
    assert len(noise.device_noise(noise.read_raw(path))) == 3
    path.write_text("\n".join(lines[:total] + ["\tnan"] + lines[total + 1:]) + "\n")
    with pytest.raises(ValueError, match="xring.x0.xpp"):
        noise.device_noise(noise.read_raw(path))


def test_raw_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        noise.read_raw(tmp_path / "absent.raw")


def test_raw_without_devices():
    with pytest.raises(ValueError, match="device"):
        noise.device_noise({"frequency": np.ones(3), "onoise_spectrum": np.ones(3)})


def test_ring_tap(tmp_path):
    text, cells = noise.ring_tap(CASES / "noise_ring.spice")
    assert text.splitlines()[0] == ".subckt ring_tap vctrl iring p0 p1 n0 n1 vdd vss vring"
    assert text.rstrip().endswith(".ends ring_tap")
    assert cells == ["x0", "x1"]
    renamed = tmp_path / "renamed.spice"
    renamed.write_text((CASES / "noise_ring.spice").read_text().replace("vring", "vsupply"))
    with pytest.raises(BenchError, match="vring"):
        noise.ring_tap(renamed)
    with pytest.raises(BenchError, match="no ring"):
        noise.ring_tap(CASES / "noise_frozen_raw.txt")
    with pytest.raises(BenchError, match="missing"):
        noise.ring_tap(tmp_path / "absent.spice")


# reference path edges

def test_edge_jitter_known_answer():
    # 4e-24 A^2/Hz for tau = 0.9 V / 1e10 V/s = 90 ps, into 10 fF slewing at 1e10 V/s
    variance, slow = noise.edge_jitter(4e-24, np.array([1e-20]), 10e-15, 1e10, 1.8)
    assert variance == pytest.approx(2e-24 * 90e-12 / (1e-4) ** 2, rel=1e-12)
    assert math.sqrt(variance) == pytest.approx(0.134e-12, rel=0.01)
    assert slow == pytest.approx([1e-20 * (90e-12 / 1e-4) ** 2], rel=1e-12)
    faster, _ = noise.edge_jitter(4e-24, 0.0, 10e-15, 2e10, 1.8)
    assert faster == pytest.approx(variance / 8, rel=1e-12)


def test_reference_phase_known_answer():
    # 1 ps rms on every reference edge: 2 (1e-12)^2 / 50 MHz of timing density
    density = noise.reference_phase(1e-24, np.zeros(3))
    assert density == pytest.approx((2 * math.pi * 50e6) ** 2 * 2e-24 / 50e6, rel=1e-12)
