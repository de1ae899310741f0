import numpy as np
import pytest

from model import sim
from model.sim import BenchError, Setting, echoed


def test_echoed_reads_each_tagged_value():
    log = "noise\nlevel vmid 0.9\nlevel vhi 1.0125\nother vmid 3\n"
    assert echoed(log, "level", ["vmid", "vhi"]) == {"vmid": 0.9, "vhi": 1.0125}


def test_echoed_fails_on_a_missing_value():
    with pytest.raises(BenchError, match="vlo"):
        echoed("level vmid 0.9\n", "level", ["vmid", "vlo"])


def test_echoed_fails_on_a_garbled_value():
    with pytest.raises(BenchError, match="not a number"):
        echoed("level vmid 0.9V\n", "level", ["vmid"])


def test_echoed_fails_on_a_repeated_value():
    with pytest.raises(BenchError, match="twice"):
        echoed("trim code1 1e-7\ntrim code1 2e-7\n", "trim", ["code1"])


def test_setting_bits_put_the_most_significant_bit_first():
    bits = Setting(n=14, band=6, trim=33, preset=2).bits()
    assert [bits[f"n_sel{k}"] for k in (2, 1, 0)] == [0, 1, 1]
    assert [bits[f"band{k}"] for k in (3, 2, 1, 0)] == [0, 1, 1, 0]
    assert [bits[f"trim{k}"] for k in (5, 4, 3, 2, 1, 0)] == [1, 0, 0, 0, 0, 1]
    assert (bits["preset1"], bits["preset0"]) == (1, 0)


def test_setting_refuses_a_ratio_the_divider_lacks():
    with pytest.raises(BenchError):
        Setting(n=9).bits()


def test_slots_hold_one_run_each(tmp_path, monkeypatch):
    import threading
    import time

    from model import sim

    monkeypatch.setattr(sim, "SLOT_FOLDER", tmp_path)
    monkeypatch.setenv("NGSPICE_SLOTS", "2")
    held, most = [], [0]
    lock = threading.Lock()

    def hold():
        with sim.ngspice_slot() as name:
            with lock:
                held.append(name)
                most[0] = max(most[0], len(held))
            time.sleep(0.3)
            with lock:
                held.remove(name)

    threads = [threading.Thread(target=hold) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2


def test_slots_need_one(monkeypatch):
    from model import sim

    monkeypatch.setenv("NGSPICE_SLOTS", "0")
    with pytest.raises(BenchError):
        sim.slot_count()


def test_cpu_report_prints_the_children_cpu_in_minutes(monkeypatch, capsys):
    from model import sim

    monkeypatch.setattr(sim, "children_cpu_s", lambda: 90.0)
    with sim.cpu_report():
        print("figure = 1")
    assert capsys.readouterr().out.splitlines() == ["figure = 1", "cpu_min = 1.5"]


def test_cpu_report_prints_after_a_failure(monkeypatch, capsys):
    from model import sim

    monkeypatch.setattr(sim, "children_cpu_s", lambda: 30.0)
    with pytest.raises(BenchError):
        with sim.cpu_report():
            raise BenchError("no run")
    assert capsys.readouterr().out.splitlines() == ["cpu_min = 0.5"]


def test_children_cpu_counts_a_finished_child():
    import subprocess
    import sys

    from model import sim

    before = sim.children_cpu_s()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"],
                   check=True)
    assert 0.3 < sim.children_cpu_s() - before < 2.0


def test_staircase_times():
    starts, windows, stop = sim.stair_times([5e-9, 7e-9, 6e-9])
    settle, first = sim.SETTLE, sim.FIRST_READ
    assert starts == pytest.approx([0, first + 5e-9, first + 5e-9 + settle + 7e-9], rel=1e-12)
    assert windows[0] == pytest.approx((first, first + 5e-9), rel=1e-12)
    # every later segment is read after its settle, for its own time
    assert [end - begin for begin, end in windows] == pytest.approx([5e-9, 7e-9, 6e-9], rel=1e-9)
    assert [begin - start for start, (begin, _) in zip(starts[1:], windows[1:])] == pytest.approx([settle] * 2, rel=1e-9)
    assert stop == pytest.approx(windows[-1][1], rel=1e-12)
    assert sim.stair_times([5e-9])[2] == pytest.approx(first + 5e-9, rel=1e-12)


@pytest.mark.parametrize("reads", [[], [5e-9, -1e-9], [5e-9, np.nan], ["x"]])
def test_staircase_times_refuse_garbled_read_times(reads):
    with pytest.raises(ValueError):
        sim.stair_times(reads)


def test_read_time_holds_the_edge_cycles_of_the_slowest_frequency():
    assert sim.read_time(350e6) == pytest.approx(10e-9, rel=1e-9)
    assert sim.read_time(700e6) == pytest.approx(5e-9, rel=1e-9)
    # rounded up to the next 0.1 ns
    assert sim.read_time(400e6) == pytest.approx(8.8e-9, rel=1e-9)
