import math

import numpy as np
import pytest

from model.sim import BenchError
from model.trim import GAIN_CODES, code_frequencies, code_inputs, dac_currents, step_pct, trim_figures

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


def write_sweep(path, codes):
    path.write_text("".join(f"{code:.8e} {code * 64e-9:.8e}\n" for code in codes))
    return path


def test_dac_currents_read_every_code(tmp_path):
    currents = dac_currents(write_sweep(tmp_path / "dac.txt", range(64)))
    assert currents[63] == pytest.approx(63 * 64e-9)
    assert currents[1] == pytest.approx(64e-9)


def test_dac_currents_fail_on_a_missing_code(tmp_path):
    with pytest.raises(BenchError, match="codes 0 to 63"):
        dac_currents(write_sweep(tmp_path / "dac.txt", [code for code in range(64) if code != 40]))


def test_dac_currents_fail_on_a_garbled_line(tmp_path):
    path = write_sweep(tmp_path / "dac.txt", range(64))
    path.write_text(path.read_text().replace("5.00000000e+00 ", "5.0e+00x "))
    with pytest.raises(ValueError):
        dac_currents(path)


def test_dac_currents_fail_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        dac_currents(tmp_path / "dac.txt")


@pytest.mark.parametrize("code", [0, 5, 32, 43, 63])
def test_code_inputs_decode_each_bit(code):
    deck = "".join(f"v_trim{bit} s_trim{bit} 0 dc 0.0000\n" for bit in range(6))
    decoded = code_inputs(deck, 1.8)
    for bit in range(6):
        line = next(line for line in decoded.splitlines() if line.startswith(f"b_trim{bit} "))
        expression = line.split("v = ", 1)[1].replace("v(code)", str(float(code)))
        assert eval(expression, {"floor": math.floor}) == pytest.approx(1.8 * ((code >> bit) & 1))


def test_code_inputs_fail_without_a_bit_source():
    with pytest.raises(BenchError, match="trim3"):
        code_inputs("".join(f"v_trim{bit} s_trim{bit} 0 dc 0.0000\n" for bit in range(6) if bit != 3), 1.8)
