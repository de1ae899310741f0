import numpy as np

from model import phase_step
from model.sim import T_REF
from model.transfer import Loop


def test_step_agreement_of_the_transfer_functions_own_response():
    loop = Loop(n=16, icp=57.6e-6, kpd=1.0, r=25e3, c1=45e-12, c2=0.4e-12, kvco=150e6)
    times = 1e-6 + np.arange(100) * T_REF
    errors = 100e-12 * np.concatenate([[1], loop.error_step(times[1:] - times[0] + T_REF / 2)])
    assert phase_step.step_agreement(loop, times, errors) < 0.01
    slower = Loop(n=16, icp=28.8e-6, kpd=1.0, r=25e3, c1=45e-12, c2=0.4e-12, kvco=150e6)
    assert phase_step.step_agreement(slower, times, errors) > 10
