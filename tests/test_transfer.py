import math

import numpy as np
import pytest

from model.transfer import Loop

NOMINAL = dict(n=16, icp=57.6e-6, kpd=1.0, r=25e3, c1=45e-12, c2=0.4e-12, kvco=150e6)


def second_order(**changes):
    """The nominal loop with C2 so small that it is second order."""
    return Loop(**(NOMINAL | {"c2": 1e-19} | changes))


def natural(loop):
    k = loop.kpd * loop.icp * loop.kvco / (loop.n * (loop.c1 + loop.c2))
    omega = math.sqrt(k)
    return k, omega, k * loop.r * loop.c1 / (2 * omega)


def test_open_loop_is_the_product_of_its_blocks():
    loop = Loop(**NOMINAL)
    f = 1.3e6
    s = 2j * math.pi * f
    z = 1 / (s * loop.c2 + 1 / (loop.r + 1 / (s * loop.c1)))
    expected = loop.kpd * loop.icp / (2 * math.pi) * z * 2 * math.pi * loop.kvco / s / loop.n
    assert loop.open_loop(f) == pytest.approx(expected, rel=1e-9)


def test_crossover_and_phase_margin_of_a_second_order_loop():
    loop = second_order()
    k, _, _ = natural(loop)
    tau = loop.r * loop.c1
    omega = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    assert loop.crossover() == pytest.approx(omega / (2 * math.pi), rel=1e-5)
    assert loop.phase_margin() == pytest.approx(math.degrees(math.atan(omega * tau)), abs=0.01)


def test_bandwidth_of_a_second_order_loop():
    loop = second_order()
    _, omega, zeta = natural(loop)
    a = 1 + 2 * zeta * zeta
    expected = omega * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    assert loop.bandwidth() == pytest.approx(expected, rel=1e-4)


def test_peaking_of_a_second_order_loop():
    loop = second_order(r=8e3)
    _, omega, zeta = natural(loop)
    grid = np.logspace(4, 8, 200001)
    s = 2j * np.pi * grid
    magnitude = np.abs((2 * zeta * omega * s + omega ** 2) / (s * s + 2 * zeta * omega * s + omega ** 2))
    assert loop.peaking_db() == pytest.approx(20 * np.log10(magnitude.max()), abs=1e-3)
    assert loop.peaking_db() > 1


@pytest.mark.parametrize("name", ["kvco", "icp", "kpd"])
def test_a_factor_of_two_in_loop_gain_shows_in_the_bandwidth(name):
    base = Loop(**NOMINAL)
    doubled = Loop(**(NOMINAL | {name: 2 * NOMINAL[name]}))
    halved = Loop(**(NOMINAL | {name: 0.5 * NOMINAL[name]}))
    assert doubled.bandwidth() / base.bandwidth() > 1.7
    assert halved.bandwidth() / base.bandwidth() < 0.6
    assert doubled.crossover() / base.crossover() == pytest.approx(2, rel=0.1)


def test_a_larger_ratio_lowers_the_bandwidth():
    assert Loop(**(NOMINAL | {"n": 8})).bandwidth() > 1.7 * Loop(**NOMINAL).bandwidth()


def test_nominal_loop_meets_the_plan():
    loop = Loop(**NOMINAL)
    assert 1.25e6 < loop.bandwidth() < 5e6
    assert 0 < loop.peaking_db() < 1


def test_limits_of_the_transfer_functions():
    loop = Loop(**NOMINAL)
    assert abs(loop.output_from_reference(1e3)) == pytest.approx(loop.n, rel=1e-3)
    assert abs(loop.output_from_reference(1e9)) < 0.01 * loop.n
    assert abs(loop.output_from_vco(1e3)) < 1e-3
    assert abs(loop.output_from_vco(1e9)) == pytest.approx(1, rel=1e-3)


def test_vctrl_and_pump_paths_at_high_frequency():
    loop = Loop(**NOMINAL)
    f = 500e6
    assert abs(loop.output_from_vctrl(f)) == pytest.approx(loop.kvco / f, rel=1e-2)
    # above every corner the pump sees C2 alone
    assert abs(loop.output_from_pump_current(f)) == pytest.approx(loop.kvco / f / (2 * math.pi * f * loop.c2), rel=2e-2)


def test_error_step_of_a_second_order_loop():
    loop = second_order(r=10e3)
    _, omega, zeta = natural(loop)
    assert zeta < 1
    damped = omega * math.sqrt(1 - zeta * zeta)
    times = np.linspace(0, 3e-6, 301)
    expected = np.exp(-zeta * omega * times) * (np.cos(damped * times) - zeta * omega / damped * np.sin(damped * times))
    # the second-order form drops the tau_z term of the numerator of 1/(1+G), which is exact here
    assert np.max(np.abs(loop.error_step(times) - expected)) < 2e-3
    assert loop.error_step(times)[0] == pytest.approx(1, abs=1e-6)


def test_vco_step_excursion_approaches_the_ramp_error_for_a_slow_filter():
    loop = Loop(**NOMINAL)
    tau = 200e-6
    step = 1e-3
    ramp = step / tau * loop.n * (loop.c1 + loop.c2) / (loop.kpd * loop.icp * loop.kvco)
    assert loop.vco_step_excursion(step, tau, 800e6) == pytest.approx(ramp, rel=0.05)
    assert Loop(**(NOMINAL | {"icp": 2 * NOMINAL["icp"]})).vco_step_excursion(step, tau, 800e6) == pytest.approx(ramp / 2, rel=0.05)


@pytest.mark.parametrize("bad", [0, -1e-6, float("nan"), float("inf"), "57u", None])
def test_a_missing_or_garbled_parameter_raises(bad):
    with pytest.raises(ValueError):
        Loop(**(NOMINAL | {"icp": bad}))


def test_error_step_refuses_garbled_times():
    loop = Loop(**NOMINAL)
    with pytest.raises(ValueError):
        loop.error_step([0, 2e-6, 1e-6])
    with pytest.raises(ValueError):
        loop.error_step([-1e-6, 0])
