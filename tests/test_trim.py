import math

import numpy as np
import pytest

from model.sim import BenchError
from model.trim import (GAIN_CODES, code_frequencies, code_inputs, current_deck, dac_currents, edge_frequency, step_pct,
                        sweep_codes, trim_figures, unmatched_steps)

UNIT = 100e-9
F0 = 700e6
GAIN = 3e12


def staircase(wide_code=None, wide=1.0):
    steps = np.full(63, UNIT)
    if wide_code is not None:
        steps[wide_code] *= wide
    return np.concatenate([[0.0], np.cumsum(steps)])


def sweep(currents, gain=GAIN, order=GAIN_CODES):
    codes = list(order)
    return currents, currents[codes], F0 + gain * currents[codes]


def test_even_staircase_gives_its_known_step():
    figures = trim_figures({8: sweep(staircase()), 16: sweep(staircase(), gain=2 * GAIN)})
    assert figures["trim_lsb8_pct"] == pytest.approx(100 * GAIN * UNIT / F0, rel=1e-9)
    assert figures["trim_lsb16_pct"] == pytest.approx(100 * 2 * GAIN * UNIT / F0, rel=1e-9)
    assert figures["trim_lsb_pct"] == figures["trim_lsb16_pct"]
    assert (figures["trim_worst_n"], figures["trim_worst_code"]) == (16, 0)
    assert figures["trim_gain8_mhz_per_ua"] == pytest.approx(3.0, rel=1e-9)


def test_mean_step_is_the_average_of_the_steps():
    currents = staircase()
    frequencies = F0 + GAIN * currents
    expected = np.mean(100 * np.diff(frequencies) / frequencies[:-1])
    assert trim_figures({8: sweep(currents)})["trim_mean_lsb_pct"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("wide_code", [0, 31, 62])
def test_wide_step_is_found_wherever_it_lies(wide_code):
    figures = trim_figures({8: sweep(staircase(wide_code, 1.4))})
    frequency = F0 + GAIN * UNIT * wide_code
    assert figures["trim_worst_code"] == wide_code
    assert figures["trim_lsb_pct"] == pytest.approx(100 * 1.4 * GAIN * UNIT / frequency, rel=1e-9)


@pytest.mark.parametrize("wide_n, other_n", [(8, 16), (16, 8)])
def test_worst_ratio_is_taken_in_either_order(wide_n, other_n):
    figures = trim_figures({wide_n: sweep(staircase(47, 1.3)), other_n: sweep(staircase(15, 1.2))})
    assert (figures["trim_worst_n"], figures["trim_worst_code"]) == (wide_n, 47)


def test_gain_points_in_any_order_give_the_same_figure():
    currents = staircase(31, 1.2)
    forward = trim_figures({8: sweep(currents)})
    swapped = trim_figures({8: sweep(currents, order=GAIN_CODES[::-1])})
    assert swapped == pytest.approx(forward, rel=1e-12)


def test_curved_gain_follows_the_polynomial_through_three_points():
    currents = staircase()
    curve = F0 + GAIN * currents - 2e17 * currents ** 2
    codes = list(GAIN_CODES)
    assert code_frequencies(currents, currents[codes], curve[codes]) == pytest.approx(curve, rel=1e-12)


def test_two_gain_points_give_a_straight_line():
    currents = staircase()
    frequencies = code_frequencies(currents, currents[[0, 63]], F0 + GAIN * currents[[0, 63]])
    assert frequencies == pytest.approx(F0 + GAIN * currents, rel=1e-12)


def test_ring_slowing_with_trim_current_fails():
    currents = staircase()
    with pytest.raises(BenchError, match="speed up"):
        trim_figures({8: sweep(currents, gain=-GAIN)})


def test_missing_code_current_fails():
    currents = staircase()[:63]
    with pytest.raises(BenchError, match="63 DAC currents"):
        code_frequencies(currents, currents[[0, 32, 62]], F0 + GAIN * currents[[0, 32, 62]])


def test_garbled_current_fails():
    currents = staircase()
    currents[12] = np.nan
    with pytest.raises(BenchError, match="finite"):
        trim_figures({8: sweep(currents)})


def test_shared_gain_current_fails():
    currents = staircase()
    with pytest.raises(BenchError, match="share"):
        code_frequencies(currents, currents[[0, 0, 63]], np.array([F0, F0 + 1e6, F0 + 2e6]))


def test_gain_without_frequencies_fails():
    currents = staircase()
    with pytest.raises(BenchError, match="matching"):
        code_frequencies(currents, currents[[0, 32, 63]], np.array([F0, F0 + 1e6]))


def test_negative_frequency_fails():
    with pytest.raises(BenchError, match="positive"):
        step_pct([700e6, -1.0, 701e6])


def test_no_ratio_fails():
    with pytest.raises(BenchError):
        trim_figures({})


def write_sweep(path, indices):
    codes = sweep_codes()
    path.write_text("".join(f"{index:.8e} {codes[index] * 64e-9:.8e}\n" for index in indices))
    return path


def test_sweep_changes_one_bit_a_point_and_meets_every_code():
    codes = sweep_codes()
    assert sorted(codes) == list(range(64))
    assert all(bin(int(a) ^ int(b)).count("1") == 1 for a, b in zip(codes[:-1], codes[1:]))


def test_dac_currents_come_back_in_code_order(tmp_path):
    currents = dac_currents(write_sweep(tmp_path / "dac.txt", range(64)))
    assert currents == pytest.approx(np.arange(64) * 64e-9, rel=1e-9, abs=1e-18)


def test_dac_currents_fail_on_a_missing_point(tmp_path):
    with pytest.raises(BenchError, match="points 0 to 63"):
        dac_currents(write_sweep(tmp_path / "dac.txt", [index for index in range(64) if index != 40]))


def test_dac_currents_fail_on_a_garbled_line(tmp_path):
    path = write_sweep(tmp_path / "dac.txt", range(64))
    path.write_text(path.read_text().replace("5.00000000e+00 ", "5.0e+00x "))
    with pytest.raises(ValueError):
        dac_currents(path)


def test_dac_currents_fail_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        dac_currents(tmp_path / "dac.txt")


@pytest.mark.parametrize("index", [0, 5, 31, 32, 43, 63])
def test_code_inputs_decode_the_sweep_code(index):
    deck = "".join(f"v_trim{bit} s_trim{bit} 0 dc 0.0000\n" for bit in range(6))
    decoded = code_inputs(deck, 1.8)
    code = sweep_codes()[index]
    for bit in range(6):
        line = next(line for line in decoded.splitlines() if line.startswith(f"b_trim{bit} "))
        expression = line.split("v = ", 1)[1].replace("v(code)", str(float(index)))
        assert eval(expression, {"floor": math.floor, "abs": abs}) == pytest.approx(1.8 * ((code >> bit) & 1))


def test_code_inputs_fail_without_a_bit_source():
    with pytest.raises(BenchError, match="trim3"):
        code_inputs("".join(f"v_trim{bit} s_trim{bit} 0 dc 0.0000\n" for bit in range(6) if bit != 3), 1.8)


OSCILLATOR = """xbias a b bias
xring c d ring
xq0 p0 n0 qbuf
xqfb p1 n1 qbuf
cdiv_in ring_clk 0 12f
cdummy dummy_clk 0 4f
.ic v(p0)=1.35 v(n0)=0.63
xbuf_trim0 s_trim0 trim0 buf
xload_clk0 clk0 clk0_far clkbuf
cload_clk0 clk0_far 0 50f
"""


def test_current_deck_keeps_the_bias_and_ring_first_and_holds_the_ring():
    lines = current_deck(OSCILLATOR, 1.8).splitlines()
    assert lines[:3] == ["xbias a b bias", "xring c d ring", "xbuf_trim0 s_trim0 trim0 buf"]
    assert not [line for line in lines if line.startswith(("xq", "cdiv", "cdummy", ".ic", "xload", "cload"))]
    assert "vhold_p hold_p 0 dc 1.3500" in lines and "vhold_n hold_n 0 dc 0.6300" in lines
    assert "rhold_p hold_p p0 10" in lines and "rhold_n hold_n n0 10" in lines


def test_current_deck_fails_when_a_load_is_missing():
    with pytest.raises(BenchError, match="xload_"):
        current_deck(OSCILLATOR.replace("xload_clk0", "xother_clk0"), 1.8)


def test_unmatched_steps_gives_the_largest_gap_in_steps():
    currents = staircase()
    started = {0: currents[0] + 0.002 * UNIT, 32: currents[32] - 0.005 * UNIT, 63: currents[63]}
    assert unmatched_steps(currents, started) == pytest.approx(0.005, rel=1e-6)
    assert unmatched_steps(currents, dict(reversed(list(started.items())))) == pytest.approx(0.005, rel=1e-6)


def test_unmatched_steps_fails_without_starts_or_on_a_garbled_one():
    currents = staircase()
    with pytest.raises(BenchError, match="no gain run"):
        unmatched_steps(currents, {})
    with pytest.raises(BenchError, match="finite"):
        unmatched_steps(currents, {32: np.nan})


def test_unmatched_steps_fails_on_a_falling_current():
    with pytest.raises(BenchError, match="rise"):
        unmatched_steps(staircase()[::-1], {0: 0.0})


def ring(frequency, stop, step=1e-12):
    t = np.arange(0, stop, step)
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (t - 0.1e-9))


def test_edge_frequency_gives_the_known_frequency():
    t, v = ring(400e6, 12e-9)
    assert edge_frequency(t, v, 0.9, 1, 3, "here") == pytest.approx(400e6, rel=1e-5)


def test_edge_frequency_counts_from_the_given_edge():
    t = np.arange(0, 13e-9, 1e-12)
    cycles = np.where(t < 4.5e-9, 500e6 * (t - 0.5e-9), 2 + 250e6 * (t - 4.5e-9))
    v = 0.9 + 0.9 * np.sin(2 * np.pi * cycles)
    assert edge_frequency(t, v, 0.9, 0, 2, "here") == pytest.approx(500e6, rel=1e-4)
    assert edge_frequency(t, v, 0.9, 2, 2, "here") == pytest.approx(250e6, rel=1e-4)


def test_edge_frequency_fails_with_too_few_edges():
    t, v = ring(400e6, 7e-9)
    with pytest.raises(BenchError, match="4 needed"):
        edge_frequency(t, v, 0.9, 1, 2, "N = 8, trim 0")


@pytest.mark.parametrize("n, frequency, first_edge", [(8, 0.95 * 365e6, 1.3e-9), (16, 0.95 * 687e6, 0.7e-9)])
def test_gain_runs_hold_their_periods_at_a_slower_ring(n, frequency, first_edge):
    from model.trim import GAIN_RUNS

    step, stop, first, periods = GAIN_RUNS[n]
    t = np.arange(0, stop, step / 4)
    v = np.sin(2 * np.pi * frequency * (t - first_edge))
    assert edge_frequency(t, v, 0.0, first, periods, f"N = {n}") == pytest.approx(frequency, rel=1e-4)
