"""Cost table of a whole sign-off run"""

import argparse
import collections
import os
import pathlib
import re
import statistics
import sys
from typing import NamedTuple

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_RUN = ROOT / "build" / "signoff" / "puttick"
DEFAULT_REFERENCE = ROOT / "build" / "reference.log"

SPEC_BUDGET = 12000.0
FAULT_BUDGET = 2000.0
CORES = (8, 2)
CORNER_ORDER = ("tt", "ss", "ff")

# The benches' own ngspice runs end their logs with the kernel's CPU seconds
# (scripts/spice.py). signoff runs the deck benches itself, and those decks
# end with `rusage totalcputime`, which ngspice 45 answers with its elapsed
# wall time, waiting for a core included.
CPU = re.compile(r"^ngspice CPU seconds: (.*)$", re.MULTILINE)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (.*)$", re.MULTILINE)
NUMBER = re.compile(r"^[0-9]+(\.[0-9]+)?$")

# A process's CPU seconds move by up to 2x with the host, so every run is
# stated in units of the reference deck (scripts/reference.sp) too, timed
# three times at the start of the same whole run
REFERENCE_LINES = {"timed": re.compile(r"^timed: (.*)$", re.MULTILINE),
                   "runs": re.compile(r"^runs CPU seconds: (.*)$", re.MULTILINE),
                   "seconds": re.compile(r"^reference CPU seconds: (.*)$", re.MULTILINE)}

# A run that failed or stalled keeps its log under these names beside its
# rerun's, and its deck is the rerun's
RETRIED = (".failed", ".stalled")


class CostError(RuntimeError):
    pass


class Reference(NamedTuple):
    seconds: float
    source: str


class Run(NamedTuple):
    log: pathlib.Path
    fault: str | None
    bench: str
    corner: str
    seconds: float
    kind: str


def log(text):
    print(f"cost: {text}", file=sys.stderr, flush=True)


# Logs

def deck_of(path):
    """The deck beside an ngspice log, or None where the log is no ngspice run's."""
    stem = path.name[:-len(".log")]
    for suffix in RETRIED:
        if stem.endswith(suffix):
            stem = stem[:-len(suffix)]
    deck = path.with_name(stem + ".sp")
    return deck if deck.is_file() else None


def run_by_signoff(path):
    """Whether signoff started this ngspice run itself, as it does for deck benches."""
    command = path.with_name(path.name + ".cmd")
    return command.is_file() and re.search(r"\bngspice\b", command.read_text(errors="replace")) is not None


def seconds_in(text, where, kind):
    """The one CPU or elapsed figure of a log; CostError where it is missing, repeated or garbled."""
    pattern = CPU if kind == "CPU" else ELAPSED
    found = pattern.findall(text)
    if len(found) != 1:
        raise CostError(f"{where}: {len(found)} {kind} figures in the log, 1 expected")
    value = found[0].strip()
    if not NUMBER.match(value):
        raise CostError(f"{where}: the {kind} figure '{value}' is not a number of seconds")
    return float(value)


def ngspice_logs(top):
    """Every ngspice log under top, each once: links are not followed."""
    found = []
    for folder, subfolders, files in os.walk(top, followlinks=False):
        subfolders.sort()
        for name in sorted(files):
            path = pathlib.Path(folder) / name
            if not name.endswith(".log") or path.is_symlink():
                continue
            if deck_of(path):
                found.append(path)
            elif CPU.search(path.read_text(errors="replace")):
                raise CostError(f"{path}: a CPU figure in a log with no deck beside it")
    return found


def place(path, top):
    """Fault (None for the spec checks), bench and corner of a run from its folder."""
    parts = path.relative_to(top).parts
    if len(parts) >= 4 and parts[0] == "spec":
        fault, bench, point = None, parts[1], parts[2]
    elif len(parts) >= 7 and parts[0] == "faults" and parts[2:4] == ("run", "spec"):
        fault, bench, point = parts[1], parts[4], parts[5]
    else:
        raise CostError(f"{path}: an ngspice log outside spec/BENCH/CORNER and faults/FAULT/run/spec")
    return fault, bench, point.split("_")[0]


def read_runs(top):
    top = pathlib.Path(top)
    if not top.is_dir():
        raise CostError(f"{top}: no such folder; run the whole sign-off first")
    runs = []
    for path in ngspice_logs(top):
        fault, bench, corner = place(path, top)
        kind = "elapsed" if run_by_signoff(path) else "CPU"
        seconds = seconds_in(path.read_text(errors="replace"), path, kind)
        runs.append(Run(path, fault, bench, corner, seconds, kind))
    if not runs:
        raise CostError(f"{top}: no ngspice log found")
    return runs


# Reference deck

def positive(value, where, what):
    """A figure of seconds above zero; CostError where it is garbled."""
    value = value.strip()
    if not NUMBER.match(value) or float(value) <= 0:
        raise CostError(f"{where}: {what} '{value}' is not a number of seconds above zero")
    return float(value)


def read_reference(path):
    """The reference deck's median CPU seconds from its runner's file; CostError where it is missing or garbled."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CostError(f"{path}: no reference file; time the reference deck first (make reference), "
                        "or name its seconds with --reference-seconds")
    text = path.read_text(errors="replace")
    found = {}
    for name, pattern in REFERENCE_LINES.items():
        lines = pattern.findall(text)
        if len(lines) != 1:
            raise CostError(f"{path}: {len(lines)} '{name}' lines in the reference file, 1 expected")
        found[name] = lines[0].strip()
    runs = [positive(value, path, "a run's figure") for value in found["runs"].split()]
    if len(runs) % 2 != 1:
        raise CostError(f"{path}: {len(runs)} runs of the reference deck, an odd number expected")
    seconds = positive(found["seconds"], path, "the reference figure")

    # Check the median against the runs, to the file's three decimals
    if abs(statistics.median(runs) - seconds) > 0.0005:
        raise CostError(f"{path}: the reference figure {seconds:.3f} s is not the median of its runs "
                        f"({found['runs']})")
    spread = ", ".join(f"{value:.3f}" for value in runs)
    return Reference(seconds, f"median of {spread} s, timed {found['timed']}, {path}")


def given_reference(seconds):
    """A reference named on the command line."""
    return Reference(positive(seconds, "--reference-seconds", "the figure"), "named on the command line")


# Table

def corner_key(corner):
    return (CORNER_ORDER.index(corner), "") if corner in CORNER_ORDER else (len(CORNER_ORDER), corner)


def cell(seconds, count, reference=None):
    if not count:
        return "-"
    if reference is None:
        return f"{seconds:,.0f} ({count})"
    return f"{seconds / reference:,.1f} ({count})"


def kinds(runs):
    found = sorted({run.kind for run in runs})
    return "+".join(found)


def table(title, runs, label, key, budget, reference=None):
    """Lines of one table: seconds and run counts by key and corner, and the total against budget.

    With the reference deck's seconds, the cells are in units of that deck and
    the total is stated without the budget, which is in seconds.
    """
    corners = sorted({run.corner for run in runs}, key=corner_key)
    rows = collections.defaultdict(lambda: collections.defaultdict(lambda: [0.0, 0]))
    for run in runs:
        for column in (run.corner, "total"):
            rows[key(run)][column][0] += run.seconds
            rows[key(run)][column][1] += 1
    header = [label, "time", *corners, "total"]
    body = []
    for name in sorted(rows):
        chosen = [run for run in runs if key(run) == name]
        body.append([name, kinds(chosen), *(cell(*rows[name][column], reference) for column in corners),
                     cell(*rows[name]["total"], reference)])
    total = sum(run.seconds for run in runs)
    by_corner = [cell(sum(run.seconds for run in runs if run.corner == corner),
                      sum(1 for run in runs if run.corner == corner), reference) for corner in corners]
    body.append(["all", kinds(runs), *by_corner, cell(total, len(runs), reference)])
    widths = [max(len(str(line[index])) for line in [header, *body]) for index in range(len(header))]
    lines = [title, ""]
    for line in [header, *body]:
        lines.append("  ".join(str(text).ljust(width) if index < 2 else str(text).rjust(width)
                               for index, (text, width) in enumerate(zip(line, widths))).rstrip())
    if reference is not None:
        lines += ["", f"{total / reference:,.1f} reference decks in all", ""]
        return lines
    verdict = "within" if total <= budget else "over"
    lines += ["", f"{total:,.0f} s against {budget:,.0f} s: {verdict} ({total / budget * 100:.0f} %)", ""]
    return lines


def estimate(runs, cores):
    """Least wall time of a group of runs on a number of cores: its work spread evenly, or its longest run."""
    if not runs:
        return 0.0
    return max(sum(run.seconds for run in runs) / cores, max(run.seconds for run in runs))


def report(runs, reference):
    spec = [run for run in runs if run.fault is None]
    faults = [run for run in runs if run.fault is not None]
    lines = [f"Reference deck: {reference.seconds:,.3f} CPU s ({reference.source})", ""]
    for scale, unit in ((None, "ngspice seconds"), (reference.seconds, "reference decks")):
        if spec:
            lines += table(f"Spec checks, {unit} (runs) by bench and corner", spec, "bench",
                           lambda run: run.bench, SPEC_BUDGET, scale)
        else:
            lines += [f"Spec checks, {unit}: no ngspice run", ""]
        if faults:
            lines += table(f"Faults, {unit} (runs) by fault and corner", faults, "fault",
                           lambda run: f"{run.fault} ({run.bench})", FAULT_BUDGET, scale)
        else:
            lines += [f"Faults, {unit}: no ngspice run", ""]
    lines += ["CPU: the kernel's CPU seconds of each ngspice process that a bench started.",
              "elapsed: ngspice's own wall time of each deck that signoff ran (rusage), waits for a core included.",
              f"reference decks: seconds over the reference deck's {reference.seconds:,.3f} CPU s on the same host.",
              ""]
    longest = max(runs, key=lambda run: run.seconds)
    for cores in CORES:
        minutes = (estimate(spec, cores) + estimate(faults, cores)) / 60
        lines.append(f"On {cores} cores at least {minutes:,.1f} minutes of ngspice")
    lines += [f"(spec checks, then faults: each group's seconds over the cores, or its longest run where "
              f"that is longer; the longest is {longest.seconds:,.0f} s, {longest.bench} at "
              f"{longest.corner}; chains of runs, the benches' own Python and waits are not in it)"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=DEFAULT_RUN, type=pathlib.Path,
                        help="a whole sign-off's folder (default build/signoff/puttick)")
    parser.add_argument("--reference", default=DEFAULT_REFERENCE, type=pathlib.Path,
                        help="the reference deck's file from the same run (default build/reference.log)")
    parser.add_argument("--reference-seconds", metavar="SECONDS",
                        help="the reference deck's CPU seconds, in place of its file")
    args = parser.parse_args()
    try:
        if args.reference_seconds is not None:
            reference = given_reference(args.reference_seconds)
        else:
            log(f"reading the reference deck's seconds from {args.reference}")
            reference = read_reference(args.reference)
        log(f"reading ngspice logs under {args.folder}")
        runs = read_runs(args.folder)
    except (CostError, OSError) as error:
        log(f"FAILED: {error}")
        return 1
    log(f"{len(runs)} runs, reference deck {reference.seconds:.3f} s")
    print(report(runs, reference))
    return 0


if __name__ == "__main__":
    sys.exit(main())
