"""The machine-wide ngspice slots"""

import json
import os
import pathlib
import subprocess
import sys
import threading
import time

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import slots  # noqa: E402


@pytest.fixture(autouse=True)
def fast(monkeypatch):
    monkeypatch.setattr(slots, "POLL", 0.01)


def hold(pool, held, seen, lock, seconds, count=2, priority=0, name=""):
    with slots.slot(name, slots=count, pool=pool, priority=priority):
        with lock:
            held.append(name)
            seen.append(len(held))
        time.sleep(seconds)
        with lock:
            held.remove(name)


def test_no_more_runs_than_slots(tmp_path):
    pool, held, seen, lock = tmp_path / "pool.json", [], [], threading.Lock()
    threads = [threading.Thread(target=hold, args=(pool, held, seen, lock, 0.1, 2, 0, f"r{index}"))
               for index in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(seen) == 5
    assert max(seen) == 2
    state = json.loads(pool.read_text())
    assert state == {"running": {}, "waiting": {}}


def order_of(tmp_path, first, second):
    """Which of two waiting runs takes the one slot first, the second arriving later."""
    pool, order = tmp_path / "pool.json", []

    def wait(name, priority):
        with slots.slot(name, slots=1, pool=pool, priority=priority):
            order.append(name)

    with slots.slot("blocker", slots=1, pool=pool, priority=0):
        threads = []
        for name, priority in (("early", first), ("late", second)):
            threads.append(threading.Thread(target=wait, args=(name, priority)))
            threads[-1].start()
            time.sleep(0.1)
    for thread in threads:
        thread.join()
    return order


def test_a_higher_priority_goes_first_in_both_orders(tmp_path):
    assert order_of(tmp_path, 3, 0) == ["late", "early"]
    assert order_of(tmp_path, 0, 3) == ["early", "late"]


def test_equal_priorities_go_in_arrival_order(tmp_path):
    assert order_of(tmp_path, 2, 2) == ["early", "late"]


def test_ageing_lifts_a_long_wait():
    now = 1000.0
    old = {"priority": 3, "since": now - 4 * slots.AGEING, "token": "a"}
    new = {"priority": 0, "since": now, "token": "b"}
    assert slots.rank(old, now) < slots.rank(new, now)
    fresh = dict(old, since=now - 2 * slots.AGEING)
    assert slots.rank(new, now) < slots.rank(fresh, now)


def test_slots_of_an_ended_process_are_freed(tmp_path):
    pool = tmp_path / "pool.json"
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True,
                           text=True, check=True)
    pid = int(ended.stdout)
    stale = {"pid": pid, "priority": 0, "since": 0.0, "token": f"{pid}.0", "what": "x"}
    pool.write_text(json.dumps({"running": {stale["token"]: stale}, "waiting": {}}))
    with slots.slot("now", slots=1, pool=pool):
        state = json.loads(pool.read_text())
        assert list(state["running"]) != [stale["token"]]
        assert len(state["running"]) == 1


def test_a_garbled_pool_file_starts_afresh(tmp_path):
    pool = tmp_path / "pool.json"
    pool.write_text("{not json")
    with slots.slot("now", slots=1, pool=pool):
        assert len(json.loads(pool.read_text())["running"]) == 1


def test_the_slot_is_given_back_on_an_error(tmp_path):
    pool = tmp_path / "pool.json"
    with pytest.raises(RuntimeError):
        with slots.slot("fails", slots=1, pool=pool):
            raise RuntimeError("the run failed")
    assert json.loads(pool.read_text())["running"] == {}


@pytest.mark.parametrize("value", [-1, 1.5, "0"])
def test_set_priority_refuses_a_garbled_value(value):
    with pytest.raises(slots.SlotError):
        slots.set_priority(value)


# Slot count

def slots_in_child(cores, environment, name="SLOTS"):
    """SLOTS (or another of the module's names) as a fresh process sees it with its affinity set to cores."""
    code = (f"import os, sys; os.sched_setaffinity(0, {sorted(cores)!r}); "
            f"sys.path.insert(0, {str(pathlib.Path(slots.__file__).parent)!r}); "
            f"import slots; print(slots.{name})")
    done = subprocess.run([sys.executable, "-c", code], env=environment, capture_output=True, text=True,
                          check=True)
    return done.stdout.strip() if name != "SLOTS" else int(done.stdout)


def test_the_pool_file_follows_the_cores(monkeypatch):
    monkeypatch.delenv("PUTTICK_POOL", raising=False)
    allowed = sorted(os.sched_getaffinity(0))
    first = slots_in_child(allowed[:1], dict(os.environ), "POOL")
    assert first == f"/tmp/puttick-ngspice-slots-cores-{allowed[0]}.json"
    if len(allowed) > 1:
        assert slots_in_child(allowed[1:2], dict(os.environ), "POOL") != first
        both = slots_in_child(allowed[:2], dict(os.environ), "POOL")
        assert both == f"/tmp/puttick-ngspice-slots-cores-{allowed[0]}_{allowed[1]}.json"


def test_default_follows_the_affinity(monkeypatch):
    monkeypatch.delenv("PUTTICK_SLOTS", raising=False)
    allowed = sorted(os.sched_getaffinity(0))
    for count in sorted({1, min(2, len(allowed))}):
        print(f"slots: affinity of {count} core(s)")
        assert slots_in_child(allowed[:count], dict(os.environ)) == count


def test_puttick_slots_overrides_the_affinity(monkeypatch):
    monkeypatch.setenv("PUTTICK_SLOTS", "5")
    assert slots_in_child(sorted(os.sched_getaffinity(0))[:1], dict(os.environ)) == 5
