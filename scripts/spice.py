"""ngspice runs on the ASAP7 models"""

import os
import pathlib
import re
import subprocess
import time
import tomllib

import slots

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "asap7" / "models"
LIMITS = ROOT / "signoff" / "puttick.limits.toml"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi {osdi}
"""

# Scheduling priority of each bench's process and its ngspice runs under a
# whole sign-off run, which is bound by the machine's cores throughout. The
# loop bench comes late in the limits' order and ends the run with its long
# single chain (the fitted loop and the transistor run in lock), so it keeps
# the default priority, as do the benches whose runs end soonest for their
# work (osc, pfdcp and signoff's own decks), so that the slots turn over. The
# model bench runs 4 below it, and the short logic bench 8 below. No figure
# depends on it.
NICENESS = {"loop": 0, "osc": 0, "pfdcp": 0, "model": 4}
BACKGROUND = 8


# Order in which the benches' ngspice runs take a free slot (scripts/slots.py),
# 0 first: the loop bench, whose fitted loop is the longest single run, then
# the benches with chains of runs, then pfdcp's runs side by side.
SLOT_PRIORITY = {"loop": 0, "osc": 1, "model": 1, "pfdcp": 2}
SLOT_BACKGROUND = 3

# A run without a transient (an operating point, a DC sweep, .ac or .noise)
# ends within seconds, so it goes first whatever its bench. Behind the long
# transients, the model bench's 40 mismatch operating points at ss waited
# 21 minutes for slots and the bench hit its time-out (whole run of d3df782).
TRANSIENT = re.compile(r"^\s*\.?tran\s", re.IGNORECASE | re.MULTILINE)


def slot_priority(deck):
    """Slot priority of one deck: 0 without a transient, else the bench's (None)."""
    return None if TRANSIENT.search(deck) else 0


def lower_priority(bench):
    """Lower this process's priority, and so its ngspice runs', to the bench's own.

    Sets the order of its runs in the ngspice slots too. Returns the
    niceness step.
    """
    step = NICENESS.get(bench, BACKGROUND)
    if step:
        os.nice(step)
    slots.set_priority(SLOT_PRIORITY.get(bench, SLOT_BACKGROUND))
    return step


# Messages after which ngspice may still exit 0
FATAL = re.compile(
    r"(^Error|^ERROR|Timestep too small|simulation\(s\) aborted"
    r"|could not find a valid modelname|Unknown model|unknown subckt|no such vector"
    r"|doAnalyses: TRAN:)",
    re.MULTILINE)

# Singular matrices, and the stepping notes that tell whether one was recovered
SINGULAR = re.compile(r"singular matrix")
STEPPING = re.compile(r"^.*stepping.*$", re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def unrecovered_singular(log):
    """The first singular matrix in a log that no stepping recovered, or None.

    A singular matrix counts as recovered only where ngspice's steppings go
    on from it to one that completes: every line from the warning to a
    stepping's completion is a stepping note (a start, a failure or the
    completion) or another singular-matrix warning.
    """
    for match in SINGULAR.finditer(log):
        line_end = log.find("\n", match.end())
        following = log[line_end + 1:].splitlines() if line_end >= 0 else []
        recovered = False
        for line in following:
            text = line.strip()
            if not text or SINGULAR.search(text):
                continue
            if not STEPPING.search(text):
                break
            if "completed" in text:
                recovered = True
                break
        if not recovered:
            return match
    return None


def corners():
    """Corners of the specification, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner_name, **overrides):
    """Model include, temperature and parameters for one corner."""
    corner = corners()[corner_name]
    params = dict(corner.get("params", {}))
    params["vdd"] = corner["vdd"]
    params.update(overrides)
    model = MODELS / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    lines = [f"* {corner_name}", f".include {model}", f".temp {corner['temp']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def signoff_header():
    """The header that signoff wrote for a command bench, with its corner."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        raise SpiceError("SIGNOFF_HEADER is not set: run this through signoff, or pass a corner")
    return pathlib.Path(path).read_text()


def write_spiceinit(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=MODELS / "osdi" / "bsimcmg.osdi"))


# Every ngspice process that the benches start ends its log with the CPU
# seconds (user and system) that the kernel accounted to it, read when the
# process is reaped, so that a whole run's cost can be summed from its logs
# (scripts/cost.py). A log of a run that did not end has no such line.
CPU_LINE = "ngspice CPU seconds: {:.3f}"
CPU_PATTERN = re.compile(r"^ngspice CPU seconds: ([0-9]+\.[0-9]+)$", re.MULTILINE)
POLL = 0.05


def reap(process, timeout):
    """Wait for an ngspice process: its exit code (None where it ran past
    timeout seconds and was killed) and the CPU seconds of its whole life."""
    deadline = time.monotonic() + timeout
    timed_out = False
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline and not timed_out:
            process.kill()
            timed_out = True
        time.sleep(POLL)
    process.returncode = os.waitstatus_to_exitcode(status)
    return (None if timed_out else process.returncode), usage.ru_utime + usage.ru_stime


def batch(path, stream, timeout):
    """Run ngspice in batch mode on one deck, its output and then its CPU
    seconds to stream; the exit code, None on a time-out."""
    path = pathlib.Path(path)
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                               stderr=subprocess.STDOUT)
    returncode, cpu = reap(process, timeout)
    stream.flush()
    stream.write("\n" + CPU_LINE.format(cpu) + "\n")
    stream.flush()
    return returncode


def cpu_seconds(log):
    """The CPU seconds that a run's log ends with; SpiceError where it has none."""
    found = CPU_PATTERN.findall(log)
    if len(found) != 1:
        raise SpiceError(f"a run's log holds {len(found)} CPU-seconds lines, 1 expected")
    return float(found[0])


def run(deck, folder, name="run", timeout=3600, expect=(), recovered=False):
    """Run one deck in batch mode and return its log.

    Raises SpiceError on a non-zero exit, a time-out, a fatal message in the
    log, or a file named in expect that the run did not write. Any singular
    matrix fails the run, unless recovered is set, when one that gmin or
    source stepping recovered is let through.
    """
    folder = pathlib.Path(folder)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for item in expect:
        target = folder / item
        if target.exists():
            target.unlink()
    log_path = folder / f"{name}.log"
    with slots.slot(path, priority=slot_priority(deck)), open(log_path, "w") as stream:
        returncode = batch(path, stream, timeout)
    if returncode is None:
        raise SpiceError(f"{path}: ngspice timed out after {timeout} s")
    log = log_path.read_text(errors="replace")
    match = FATAL.search(log) or (unrecovered_singular(log) if recovered else SINGULAR.search(log))
    if returncode != 0 and not match:
        raise SpiceError(f"{path}: ngspice exited {returncode}; see {log_path}")
    if match:
        stall = re.search(r"Timestep too small[^\n]*", log)
        detail = stall.group(0) if stall else match.group(0)
        raise SpiceError(f"{path}: ngspice reported '{detail}'; see {log_path}")
    for item in expect:
        if not (folder / item).is_file():
            raise SpiceError(f"{path}: the run wrote no {item}; see {log_path}")
    return log


def stalled(error):
    """True where a SpiceError is ngspice's step control giving up ("Timestep too small")."""
    return isinstance(error, SpiceError) and "Timestep too small" in str(error)


def retry_stall(label, folder, attempts, name="run"):
    """Call each of attempts in turn until one returns without a stall, and return its value.

    attempts are functions of no argument, each a run of the same deck at a
    smaller step than the one before (design failure "Loop decks stall on
    the time step"). Each stalled attempt's log is kept beside the next,
    the first as NAME.stalled.log and any later one as NAME.stalled2.log
    and so on. Any other error, and a stall of the last attempt, is raised.
    """
    attempts = list(attempts)
    if not attempts:
        raise SpiceError(f"{label}: no attempt to run")
    folder = pathlib.Path(folder)
    for index, attempt in enumerate(attempts):
        try:
            return attempt()
        except SpiceError as error:
            if index == len(attempts) - 1 or not stalled(error):
                raise
            log = folder / f"{name}.log"
            if log.exists():
                log.rename(folder / f"{name}.stalled{index + 1 if index else ''}.log")
            print(f"{label}: the step stalled, running again with a smaller maximum step", flush=True)
