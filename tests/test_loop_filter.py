import numpy as np
import pytest

from model import loop_filter
from model.sim import BenchError


def test_filter_fit_recovers_r_c1_c2():
    freqs = np.logspace(3, 10, 71)
    impedance = loop_filter.filter_impedance(freqs, 28e3, 41e-12, 0.45e-12)
    r, c1, c2, misfit = loop_filter.fit_filter(freqs, impedance)
    assert (r, c1, c2) == pytest.approx((28e3, 41e-12, 0.45e-12), rel=1e-4)
    assert misfit < 0.01
    r2, _, _, _ = loop_filter.fit_filter(freqs, loop_filter.filter_impedance(freqs, 56e3, 41e-12, 0.45e-12))
    assert r2 / r == pytest.approx(2, rel=1e-4)


def test_impedance_table_must_be_complete(tmp_path):
    path = tmp_path / "lpf.txt"
    path.write_text("frequency zr zi\n1e3 1 2\n")
    with pytest.raises(BenchError):
        loop_filter.read_impedance(path)
    path.write_text("frequency zr\n" + "".join(f"{10 ** k} 1\n" for k in range(12)))
    with pytest.raises(BenchError):
        loop_filter.read_impedance(path)
    with pytest.raises(BenchError):
        loop_filter.read_impedance(tmp_path / "missing.txt")
