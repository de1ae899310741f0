import pytest

from model import fit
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
