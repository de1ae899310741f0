from types import SimpleNamespace

import numpy as np
import pytest

from model import sim
from model.sim import BenchError, Setting, echoed, window_reading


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


def test_staircase_times_with_a_settle_for_each_step():
    starts, windows, stop = sim.stair_times([5e-9, 7e-9, 6e-9], [10e-9, 3e-9])
    first = sim.FIRST_READ
    assert starts == pytest.approx([0, first + 5e-9, first + 5e-9 + 10e-9 + 7e-9], rel=1e-12)
    assert [begin - start for start, (begin, _) in zip(starts[1:], windows[1:])] == pytest.approx([10e-9, 3e-9], rel=1e-9)
    assert [end - begin for begin, end in windows] == pytest.approx([5e-9, 7e-9, 6e-9], rel=1e-9)
    assert stop == pytest.approx(first + 5e-9 + 10e-9 + 7e-9 + 3e-9 + 6e-9, rel=1e-12)
    # with the settles swapped the run ends at the same time, the second segment is read earlier and the third alike
    swapped = sim.stair_times([5e-9, 7e-9, 6e-9], [3e-9, 10e-9])
    assert swapped[2] == pytest.approx(stop, rel=1e-12)
    assert swapped[1][1][0] < windows[1][0] and swapped[1][2][0] == pytest.approx(windows[2][0], rel=1e-12)


@pytest.mark.parametrize("settles", [[10e-9], [10e-9, 3e-9, 3e-9], [10e-9, 0.0], [10e-9, np.nan]])
def test_staircase_times_refuse_a_wrong_or_garbled_settle(settles):
    with pytest.raises(ValueError):
        sim.stair_times([5e-9, 7e-9, 6e-9], settles)


def square_waves(frequency, stop, points=20000, vdd=1.8, silent_after=None):
    t = np.linspace(0, stop, points)
    clk = np.where((t * frequency) % 1 < 0.5, vdd, 0.0)
    if silent_after is not None:
        clk[t > silent_after] = vdd
    p = 0.6 + 0.4 * np.sin(2 * np.pi * frequency * t)
    n = 0.6 - 0.4 * np.sin(2 * np.pi * frequency * t)
    return {"v(clk0)": (t, clk), "v(p0)": (t, p), "v(n0)": (t, n)}


def test_window_reading_of_a_known_clock():
    run = SimpleNamespace(vdd=1.8)
    waves = square_waves(400e6, 40e-9)
    f, ring = window_reading(run, waves, 10e-9, 30e-9, "test", True)
    assert f == pytest.approx(400e6, rel=1e-3)
    assert ring[0] == pytest.approx(1.6, rel=1e-3)
    assert ring[1] == pytest.approx(0.6, abs=1e-6)
    f, ring = window_reading(run, waves, 10e-9, 30e-9, "test", False)
    assert f == pytest.approx(400e6, rel=1e-3) and ring is None


def test_window_reading_of_a_silent_clock():
    run = SimpleNamespace(vdd=1.8)
    waves = square_waves(400e6, 40e-9, silent_after=12e-9)
    # with swing a silent clk0 is a reading of 0 Hz, without it the run fails
    assert window_reading(run, waves, 15e-9, 30e-9, "test", True)[0] == 0.0
    with pytest.raises(BenchError):
        window_reading(run, waves, 15e-9, 30e-9, "test", False)
    # the window is the one given: read before the clock stops, it runs
    assert window_reading(run, waves, 0, 12e-9, "test", True)[0] == pytest.approx(400e6, rel=1e-2)


@pytest.mark.parametrize("temp, tag", [(-40, "m40c"), (27, "27c"), (27.0, "27c"), (125.0, "125c"), (-40.0, "m40c")])
def test_temperature_tag(temp, tag):
    assert sim.temperature_tag(temp) == tag


def test_pair_start_is_the_oscillator_decks_kick():
    assert sim.pair_start(1.71) == f".ic v(p0)={0.75 * 1.71} v(n0)={0.35 * 1.71}"


def test_running_start_levels():
    line = sim.running_start(1.8)
    assert line == (".ic v(p0)=0.0000 v(n0)=1.3500 v(p1)=1.3500 v(n1)=0.0000 "
                    "v(p2)=1.3500 v(n2)=0.0000 v(p3)=1.3500 v(n3)=0.0000")


def test_running_start_drives_only_stage_one_against_its_outputs():
    high = {node: bool(level) for node, level in sim.RUNNING_RING.items()}
    # stage 0 takes the crossed pair: p0 = not p3, n0 = not n3; stage k: pk = not n(k-1), nk = not p(k-1)
    wanted = {0: (not high["p3"], not high["n3"])}
    wanted |= {k: (not high[f"n{k - 1}"], not high[f"p{k - 1}"]) for k in (1, 2, 3)}
    against = [k for k, levels in wanted.items() if levels != (high[f"p{k}"], high[f"n{k}"])]
    assert against == [1]
    assert all(high[f"p{k}"] != high[f"n{k}"] for k in range(4))


SOLVED = "Note: Starting true gmin stepping\nNote: True gmin stepping completed\nInitial Transient Solution\n"


def test_dc_starts_pass_a_solved_start():
    sim.dc_starts(SOLVED, 1, "test")
    sim.dc_starts(SOLVED * 3, 3, "test")


def test_dc_starts_fail_a_transient_op():
    log = ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
           "Initial Transient Solution\n")
    with pytest.raises(BenchError, match="transient op"):
        sim.dc_starts(log, 1, "test")


@pytest.mark.parametrize("log, count", [("", 1), (SOLVED, 2), (SOLVED * 2, 1), ("Initial Transient Solutions\n", 1)])
def test_dc_starts_fail_a_missing_or_extra_start(log, count):
    with pytest.raises(BenchError, match="initial transient"):
        sim.dc_starts(log, count, "test")


def test_clock_loads_put_the_wire_after_the_clkbuf_or_on_the_clock_net():
    after = sim.clock_loads(["clk0"])
    on_net = sim.clock_loads(["clk0"], wire_on_net=True)
    assert "cload_clk0 clk0_far 0 50f" in after
    assert "cload_clk0 clk0 0 50f" in on_net
    for text in (after, on_net):
        assert "xload_clk0 clk0 0 0 vdd_bench vdd_bench clk0_far sky130_fd_sc_hd__clkbuf_8" in text
