"""Linear model of the charge-pump loop, from the parameters fitted at one corner and N."""

import math
import warnings
from dataclasses import dataclass, fields

import numpy as np
from scipy import optimize, signal

F_LOW = 1e3
F_HIGH = 1e9


@dataclass
class Loop:
    n: int
    icp: float
    kpd: float
    r: float
    c1: float
    c2: float
    kvco: float  # Hz/V

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ValueError(f"{field.name} is not a number: {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{field.name} must be positive and finite, not {value}")

    # loop constants
    @property
    def gain(self):
        """K of G(s) = K (1 + s tau_z) / (s^2 (1 + s tau_p)), in 1/s^2."""
        return self.kpd * self.icp * self.kvco / (self.n * (self.c1 + self.c2))

    @property
    def tau_z(self):
        return self.r * self.c1

    @property
    def tau_p(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    def impedance(self, f):
        """Filter impedance seen by the pump, in ohm."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (1 + s * self.tau_z) / (s * (self.c1 + self.c2) * (1 + s * self.tau_p))

    # transfer functions
    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.kpd * self.icp / (2 * np.pi) * self.impedance(f) * 2 * np.pi * self.kvco / s / self.n

    def output_from_reference(self, f):
        g = self.open_loop(f)
        return self.n * g / (1 + g)

    def output_from_vco(self, f):
        return 1 / (1 + self.open_loop(f))

    def output_from_pump_current(self, f):
        """Output phase in rad per A of noise current into vctrl."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.impedance(f) * 2 * np.pi * self.kvco / s * self.output_from_vco(f)

    def output_from_vctrl(self, f):
        """Output phase in rad per V of noise in series with vctrl."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 2 * np.pi * self.kvco / s * self.output_from_vco(f)

    def jitter_transfer(self, f):
        """G/(1+G): the output's phase per unit of the reference's, both at the detector."""
        g = self.open_loop(f)
        return g / (1 + g)

    # figures
    def crossover(self):
        """Frequency where |G| = 1, in Hz."""
        return _root(lambda f: abs(self.open_loop(f)) - 1, "the open loop has no unity-gain crossing")

    def phase_margin(self):
        return 180 + math.degrees(np.angle(self.open_loop(self.crossover())))

    def bandwidth(self):
        """Highest frequency at which |G/(1+G)| is still at -3 dB or above, in Hz."""
        level = 1 / math.sqrt(2)
        grid = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 2001)
        magnitude = np.abs(self.jitter_transfer(grid))
        above = np.flatnonzero(magnitude >= level)
        if not above.size or above[-1] == grid.size - 1:
            raise ValueError("the jitter transfer has no -3 dB point between 1 kHz and 1 GHz")
        k = above[-1]
        return optimize.brentq(lambda f: abs(self.jitter_transfer(f)) - level, grid[k], grid[k + 1], xtol=1e-6 * grid[k])

    def peaking_db(self):
        grid = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 4001)
        magnitude = np.abs(self.jitter_transfer(grid))
        k = int(np.argmax(magnitude))
        if 0 < k < grid.size - 1:
            found = optimize.minimize_scalar(lambda x: -abs(self.jitter_transfer(10 ** x)),
                                             bounds=(math.log10(grid[k - 1]), math.log10(grid[k + 1])), method="bounded")
            return max(0.0, 20 * math.log10(-found.fun))
        return max(0.0, 20 * math.log10(magnitude[k]))

    # time responses
    def closed_loop_polynomials(self):
        """Numerator and denominator of 1/(1+G) in s, highest power first."""
        k = self.gain
        denominator = [self.tau_p, 1.0, k * self.tau_z, k]
        return [self.tau_p, 1.0, 0.0, 0.0], denominator

    def error_step(self, times):
        """Phase error after a unit step of reference phase, at the given times from the step."""
        numerator, denominator = self.closed_loop_polynomials()
        return _response(numerator, denominator, times, "step", 1 / math.sqrt(self.gain))

    def vco_step_excursion(self, relative_step, tau, f_vco, span=None):
        """Largest phase error, in s, after the free-running frequency steps by relative_step through an RC of tau.

        The oscillator's phase disturbance 2 pi f_vco relative_step / (s^2 (1 + s tau)) passes through 1/(1+G),
        whose s^2 cancels the double integrator, so the error is an impulse response.
        """
        _, denominator = self.closed_loop_polynomials()
        span = span or 20 * max(tau, self.tau_z)
        times = np.linspace(0, span, 20001)
        response = _response([self.tau_p, 1.0], np.polymul(denominator, [tau, 1.0]), times, "impulse", 1 / math.sqrt(self.gain))
        return float(np.max(np.abs(response))) * relative_step


def _response(numerator, denominator, times, kind, scale):
    """Step or impulse response of a rational function of s, computed in time units of scale."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) <= 0) or times[0] < 0:
        raise ValueError("times must rise from 0 or later")
    order = len(denominator) - 1
    num = [c / scale ** (len(numerator) - 1 - k) for k, c in enumerate(numerator)]
    den = [c / scale ** (order - k) for k, c in enumerate(denominator)]
    # the responses want an even grid from zero, so we interpolate onto the asked times
    spacing = min(float(np.min(np.diff(times))), times[-1] / 2000) / scale
    grid = np.arange(0.0, times[-1] / scale + spacing, spacing)
    # a leading coefficient near zero (tau_p) is expected and harmless here
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", signal.BadCoefficients)
        system = signal.lti(num, den)
        if kind == "step":
            _, response = signal.step(system, T=grid)
        else:
            _, response = signal.impulse(system, T=grid)
            response = response / scale
    return np.interp(times / scale, grid, response)


def _root(function, message):
    grid = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 2001)
    values = np.array([function(f) for f in grid])
    change = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if not change.size:
        raise ValueError(message)
    k = change[0]
    return optimize.brentq(function, grid[k], grid[k + 1], xtol=1e-6 * grid[k])
