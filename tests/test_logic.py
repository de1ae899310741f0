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


def test_main_prints_its_cpu(monkeypatch, tmp_path, capsys):
    from model import logic, sim

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sim, "children_cpu_s", lambda: 120.0)
    monkeypatch.setattr(logic, "simulate", lambda name, sources, folder: f"{'failures' if name == 'ctrl_tb' else 'reset_unknowns'} = 0\n"
                        f"{'logic bench complete' if name == 'ctrl_tb' else 'reset test complete'}\n")
    assert logic.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "reset_unknowns = 0", "cpu_min = 2.0"]


def test_main_prints_its_cpu_when_a_tool_fails(monkeypatch, tmp_path, capsys):
    from model import logic, sim

    def broken(name, sources, folder):
        raise BenchError("iverilog exited with 1")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sim, "children_cpu_s", lambda: 6.0)
    monkeypatch.setattr(logic, "simulate", broken)
    assert logic.main() == 1
    assert capsys.readouterr().out.splitlines() == ["cpu_min = 0.1"]
