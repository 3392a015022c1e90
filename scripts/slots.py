"""ngspice slots shared by every bench on the machine, one slot a core"""

import contextlib
import fcntl
import itertools
import json
import os
import pathlib
import time

# A whole sign-off starts far more ngspice runs than the machine has cores,
# and the run's end is set by a few long chains (settle's loop at ss above
# all), which then shared their cores with every other run. More runs than
# cores cost little more CPU than eight (Simulator speed, Runs side by side);
# what the slots give is the order. Every ngspice run of the benches waits
# here for a core of its own, so that a chain's run keeps its core from start
# to end. Waiting runs go by their bench's priority, the lower number first, and each
# AGEING seconds of waiting counts as one step up, so that no run waits
# forever. The slots live in one file for the cores that this process may
# run on, as signoff and nproc count them (under taskset, os.cpu_count()
# still counts the whole host's), so that the copies in which signoff plants
# its faults share them too, and a run held to other cores of the same host
# waits for none of its slots.
CORES = sorted(os.sched_getaffinity(0))
SLOTS = max(1, int(os.environ.get("PUTTICK_SLOTS", len(CORES))))
POOL = pathlib.Path(os.environ.get("PUTTICK_POOL", "/tmp/puttick-ngspice-slots-cores-"
                                   + "_".join(map(str, CORES)) + ".json"))
AGEING = 60.0
POLL = 0.25

_priority = 0
_tokens = itertools.count()


class SlotError(RuntimeError):
    pass


def set_priority(value):
    """Priority of this process's later runs; 0 goes first."""
    global _priority
    if not (isinstance(value, int) and value >= 0):
        raise SlotError(f"a priority is a whole number from 0, not {value!r}")
    _priority = value


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def rank(entry, now):
    """Order of a waiting run: its priority less its ageing, then its arrival."""
    return (entry["priority"] - (now - entry["since"]) / AGEING, entry["since"], entry["token"])


@contextlib.contextmanager
def _state(pool):
    """The pool's state under its lock, written back on leaving; runs of ended processes are dropped."""
    pool.parent.mkdir(parents=True, exist_ok=True)
    with open(pool.with_name(pool.name + ".lock"), "a+") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            try:
                state = json.loads(pool.read_text())
                if not (isinstance(state, dict) and isinstance(state.get("running"), dict)
                        and isinstance(state.get("waiting"), dict)):
                    raise ValueError("not a pool")
            except (FileNotFoundError, ValueError):
                state = {"running": {}, "waiting": {}}
            for kind in ("running", "waiting"):
                state[kind] = {token: entry for token, entry in state[kind].items() if _alive(entry["pid"])}
            yield state
            spare = pool.with_name(pool.name + f".{os.getpid()}")
            spare.write_text(json.dumps(state))
            os.replace(spare, pool)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


@contextlib.contextmanager
def slot(what="", slots=None, pool=None, priority=None):
    """Hold one slot for the body: wait until this run is among the first waiting for a free one."""
    slots = SLOTS if slots is None else slots
    pool = POOL if pool is None else pathlib.Path(pool)
    token = f"{os.getpid()}.{next(_tokens)}"
    entry = {"pid": os.getpid(), "priority": _priority if priority is None else priority,
             "since": time.time(), "token": token, "what": str(what)}
    try:
        while True:
            with _state(pool) as state:
                now = time.time()
                state["waiting"].setdefault(token, entry)
                free = slots - len(state["running"])
                first = sorted(state["waiting"].values(), key=lambda other: rank(other, now))[:max(free, 0)]
                if any(other["token"] == token for other in first):
                    del state["waiting"][token]
                    state["running"][token] = entry
                    break
            time.sleep(POLL)
    except BaseException:
        with _state(pool) as state:
            state["waiting"].pop(token, None)
        raise
    try:
        yield
    finally:
        with _state(pool) as state:
            state["running"].pop(token, None)
            state["waiting"].pop(token, None)
