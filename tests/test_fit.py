import pytest

from model import fit
from model.cold_start import ColdStart
from model.parameters import Corner, Ratio
from model.sim import BenchError


def test_slots_go_to_the_first_ranked_task_and_never_exceed_their_count():
    import threading

    slots = fit.Slots(1)
    order, held, running, most = [], threading.Event(), [0], [0]
    lock = threading.Lock()

    def simulate(name, deck):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        if name == "first":
            held.wait(5)
        order.append(name)
        with lock:
            running[0] -= 1
        return name

    ngspice = slots.limit(simulate)
    first = threading.Thread(target=slots.ranked, args=(9, ngspice, "first", ""))
    first.start()
    while not slots.free == 0:
        pass
    waiting = [threading.Thread(target=slots.ranked, args=(rank, ngspice, f"rank{rank}", "")) for rank in (5, 1, 3)]
    for thread in waiting:
        thread.start()
    while len(slots.waiting) < 3:
        pass
    held.set()
    for thread in [first] + waiting:
        thread.join(5)
    assert order == ["first", "rank1", "rank3", "rank5"]
    assert most[0] == 1


def test_slots_pass_a_failed_run_on_and_free_its_slot():
    slots = fit.Slots(1)

    def simulate(name, deck):
        raise BenchError(f"ngspice failed on {name}")

    ngspice = slots.limit(simulate)
    with pytest.raises(BenchError):
        ngspice("a", "")
    assert slots.free == 1


def fitted_corner():
    corner = Corner(vmid=0.9, vhi=1.0, vlo=0.8, r=25e3, c1=45e-12, c2=0.4e-12)
    for n in fit.RATIOS:
        corner.kept[n] = Ratio(n=n, band=7, iup=n * 3.6e-6, idn=n * 3.6e-6, kpd=1.0, kvco_local=150e6,
                               reach=(0.9 * n * 50e6, 1.1 * n * 50e6))
    return corner


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line and not line.startswith("#"))


def settled(time):
    return ColdStart(time, 2e-12, 7, declared=True, settled=True)


@pytest.mark.parametrize("slow", [8, 16])
def test_figures_of_a_cold_start_that_never_settles(capsys, slow):
    colds = {n: settled(10e-6 + n * 0.1e-6) for n in fit.RATIOS}
    colds[slow] = ColdStart(29.92e-6, float("nan"), 3, declared=False, settled=False, why="no lock")
    fit.print_figures(fitted_corner(), colds, {}, None, None)
    figures = printed(capsys)
    assert figures["cold_start_us"] == "29.920"
    assert figures[f"cold_settled{slow}"] == "0"
    assert f"final_phase{slow}_ps" not in figures
    # the loop's figures come from the measured pump and ring all the same
    for name in ("bw_min_mhz", "bw_max_mhz", "peaking_db", "hold_pct"):
        assert float(figures[name]) > 0
    assert figures["hold_pct"] == "10.000"


def test_figures_without_a_cold_start_at_one_n(capsys):
    colds = {n: settled(12e-6) for n in fit.RATIOS}
    colds[10] = None
    fit.print_figures(fitted_corner(), colds, {}, None, None)
    figures = printed(capsys)
    assert "cold_start_us" not in figures and "cold_start10_us" not in figures
    assert figures["cold_start12_us"] == "12.000"
    assert "bw_min_mhz" in figures


def test_figures_take_the_slowest_cold_start_and_the_extreme_bandwidths(capsys):
    corner = fitted_corner()
    corner.kept[12].iup = corner.kept[12].idn = 2 * 12 * 3.6e-6
    fit.print_figures(corner, {n: settled(12e-6 if n != 14 else 13.5e-6) for n in fit.RATIOS}, {}, None, None)
    figures = printed(capsys)
    assert figures["cold_start_us"] == "13.500"
    bandwidths = [float(figures[f"bw{n}_mhz"]) for n in fit.RATIOS]
    assert float(figures["bw_max_mhz"]) == max(bandwidths) == float(figures["bw12_mhz"])
    assert float(figures["bw_min_mhz"]) == min(bandwidths)
