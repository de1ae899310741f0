"""R, C1 and C2 of the lpf cell, fitted to its impedance."""

import numpy as np
from scipy import optimize

from . import measure
from .sim import BenchError

LPF_AC = """
vbias vbias 0 0.9
rbias vbias vctrl 1e12
iac 0 vctrl dc 0 ac 1
xlpf vctrl vc1 0 lpf
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10g
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata lpf.txt zr zi
quit
.endc
.end
"""


def filter_values(run):
    """R, C1 and C2 of the lpf cell from its impedance at the pump's node."""
    run.ngspice("lpf", run.preamble("loop filter impedance") + LPF_AC)
    freqs, impedance = read_impedance(run.folder / "lpf.txt")
    return fit_filter(freqs, impedance)


def read_impedance(path):
    lines = path.read_text().split("\n") if path.is_file() else []
    if not lines or lines[0].split() != ["frequency", "zr", "zi"]:
        raise BenchError(f"{path} has no impedance table")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path} holds a non-numeric line") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 10:
        raise BenchError(f"{path} is not a table of frequency, real and imaginary impedance")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def filter_impedance(freqs, r, c1, c2):
    s = 2j * np.pi * np.asarray(freqs)
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


def fit_filter(freqs, impedance, guess=(25e3, 45e-12, 0.4e-12)):
    """R, C1 and C2 that fit the impedance, and the largest misfit in percent."""
    freqs = measure._series("frequencies", freqs, 10)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != freqs.shape or not np.all(np.isfinite(impedance)):
        raise ValueError("the impedance must be finite and match the frequencies")

    def misfit(logs):
        model = filter_impedance(freqs, *np.exp(logs))
        error = (model - impedance) / np.abs(impedance)
        return np.concatenate([error.real, error.imag])

    found = optimize.least_squares(misfit, np.log(guess), x_scale=1.0, xtol=1e-12, ftol=1e-12)
    r, c1, c2 = np.exp(found.x)
    worst = float(np.max(np.abs(filter_impedance(freqs, r, c1, c2) - impedance) / np.abs(impedance))) * 100
    return float(r), float(c1), float(c2), worst
