"""Host speed on the reference deck"""

import argparse
import datetime
import pathlib
import re
import statistics
import sys

import spice

ROOT = spice.ROOT
DECK = ROOT / "scripts" / "reference.sp"
WORK = ROOT / "build" / "work" / "reference"
OUT = ROOT / "build" / "reference.log"
RUNS = 3

# The deck's fixed 1 ps step over 16 ns gives 16,012 points; fewer means the
# run stopped early and its seconds would flatter the host.
LEAST_POINTS = 16000
PERIOD = re.compile(r"^period\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)
POINTS = re.compile(r"^Transient timepoints\s*=\s*([0-9]+)\s*$", re.MULTILINE)


def log(text):
    print(f"reference: {text}", flush=True)


def one_run(index, deck, work):
    """CPU seconds of one run of the deck; SpiceError where it did not run to its end."""
    name = f"run{index}"
    text = spice.run(deck, work, name, timeout=1800)
    where = work / f"{name}.log"
    periods = PERIOD.findall(text)
    points = POINTS.findall(text)
    if len(periods) != 1 or len(points) != 1:
        raise spice.SpiceError(f"{where}: {len(periods)} periods and {len(points)} point counts, 1 of each expected")
    if int(points[0]) < LEAST_POINTS:
        raise spice.SpiceError(f"{where}: {points[0]} time points, at least {LEAST_POINTS} expected")
    seconds = spice.cpu_seconds(text)
    log(f"run {index}: {seconds:.3f} CPU s, ring period {float(periods[0]) * 1e12:.2f} ps, {points[0]} points")
    return seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=OUT, help="file of the result (default build/reference.log)")
    args = parser.parse_args()

    # Write the deck and the kit's tt models beside it
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "kit.sp").write_text(f".include {spice.MODELS / 'ngspice' / '7nm_TT.pm'}\n")
    deck = DECK.read_text()

    # Time the deck, one run after another
    log(f"{RUNS} runs of {DECK.relative_to(ROOT)} in {WORK.relative_to(ROOT)}")
    try:
        seconds = [one_run(index, deck, WORK) for index in range(1, RUNS + 1)]
    except spice.SpiceError as error:
        log(f"FAILED: {error}")
        return 1
    median = statistics.median(seconds)

    # Write the median, which scripts/cost.py reads
    timed = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"timed: {timed}\n"
                        f"runs CPU seconds: {' '.join(f'{value:.3f}' for value in seconds)}\n"
                        f"reference CPU seconds: {median:.3f}\n")
    log(f"median {median:.3f} CPU s, spread {min(seconds):.3f} to {max(seconds):.3f}; written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
