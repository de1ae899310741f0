import pytest

from model.logic import BenchError, figure

LOG = """pass  reset: outputs at their reset values
FAIL  N = 8: lock declared (-1 cycles)
search_cycles = 302
checks = 284
failures = 3
logic bench complete
"""


def test_known_count():
    assert figure(LOG, "failures", "logic bench complete") == 3
    assert figure(LOG, "checks", "logic bench complete") == 284


def test_zero_is_a_count():
    assert figure("reset_unknowns = 0\nreset test complete\n", "reset_unknowns", "reset test complete") == 0


def test_missing_figure():
    with pytest.raises(BenchError, match="no figure"):
        figure(LOG.replace("failures = 3\n", ""), "failures", "logic bench complete")


def test_figure_inside_another_line_is_not_read():
    with pytest.raises(BenchError, match="no figure"):
        figure("FAIL  failures = 0 expected\nlogic bench complete\n", "failures", "logic bench complete")


@pytest.mark.parametrize("value", ["", "x", "3x", "-1", "2.5", "nan"])
def test_garbled_figure(value):
    with pytest.raises(BenchError, match="not a count"):
        figure(LOG.replace("failures = 3", f"failures = {value}"), "failures", "logic bench complete")


def test_duplicate_figure():
    with pytest.raises(BenchError, match="2 times"):
        figure(LOG + "failures = 0\n", "failures", "logic bench complete")


def test_missing_end_marker():
    with pytest.raises(BenchError, match="did not reach"):
        figure(LOG.replace("logic bench complete\n", ""), "failures", "logic bench complete")


def test_watchdog_log_fails():
    watchdog = "FAIL  bench did not finish within 400000 cycles\nfailures = 1\n"
    with pytest.raises(BenchError, match="did not reach"):
        figure(watchdog, "failures", "logic bench complete")
