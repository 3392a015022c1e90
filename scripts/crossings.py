"""Block benches at the corner crossings"""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/puttick.toml"
# The block benches that no row reads live beside the sign-off configuration,
# in one that includes it and so runs every bench
BENCH_CONFIG = "benches/blocks.toml"
OUT = ROOT / "build" / "crossings"

# Shortest bench of each block, with the blocks it holds
BENCHES = {"osc": "ring", "div": "divn", "presc": "presc", "reg": "reg", "pfd": "pfd", "r2c": "r2c",
           "obuf": "obuf", "bias": "bias", "lpf": "lpf", "cp": "cp_prop, cp_int"}

# The osc bench runs three ngspice processes of its own, so it runs with no other bench
ALONE = ("osc",)

# Guard on one signoff run, beyond the bench's own minutes that signoff holds
GUARD_SECONDS = 3 * 3600


class CrossingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Condition:
    name: str
    corner: str
    settings: tuple

    def arguments(self):
        arguments = ["--corner", self.corner]
        for name, value in self.settings:
            arguments += ["--at", f"{name}={value}"]
        return arguments


# Slow and cold, fast and hot at low supply, and the passives against the devices.
# The passive crossings hold the corner's own temperature, because the osc rows
# otherwise sweep -40, 25 and 125 C.
CONDITIONS = (
    Condition("ss_cold", "ss", (("vdd", "0.665"), ("temp", "-40"))),
    Condition("ff_hot_low_supply", "ff", (("vdd", "0.665"), ("temp", "125"))),
    Condition("ff_passives_high", "ff", (("rscale", "1.2"), ("cscale", "1.2"), ("temp", "-40"))),
    Condition("ss_passives_low", "ss", (("rscale", "0.8"), ("cscale", "0.8"), ("temp", "125"))),
)


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = ()

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g}" if self.low == self.high else f"{self.low:g} to {self.high:g}"
        return f"<= {self.high:g}" if self.high is not None else f">= {self.low:g}"

    def margin(self, value):
        below = value - self.low if self.low is not None else math.inf
        above = self.high - value if self.high is not None else math.inf
        return min(below, above)


@dataclasses.dataclass
class Run:
    bench: str
    condition: Condition
    seconds: float = 0.0
    returncode: int = None
    output: str = ""
    fault: str = ""
    logs: tuple = ()


def log(text):
    print(f"crossings: {text}", flush=True)


def load_rows(config=CONFIG, root=ROOT):
    """Rows of the configuration and of the files it includes, whose paths are the project's."""
    table = tomllib.loads((root / config).read_text())
    entries = list(table.get("spec", []))
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        entries += tomllib.loads((root / include).read_text()).get("spec", [])
    rows = []
    for entry in entries:
        bench, _, figure = entry["figure"].partition(".")
        if not figure:
            raise CrossingError(f"row {entry['name']} names no bench figure: {entry['figure']}")
        if "min" not in entry and "max" not in entry:
            raise CrossingError(f"row {entry['name']} has no limit")
        rows.append(Row(entry["name"], bench, figure.lower(), entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), entry.get("stretch", False), tuple(entry.get("corners", ()))))
    return rows


def printed(texts, name):
    """Every number that the logs print as `name = number`."""
    # ngspice may put a plot's name before a vector of an earlier plot (tran1.name)
    pattern = re.compile(rf"^\s*(?:[a-z]+\d+\.)?{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    values = []
    for text in texts:
        for match in pattern.finditer(text):
            try:
                value = float(match.group(1))
            except ValueError:
                raise CrossingError(f"{name} is printed as {match.group(1)!r}") from None
            if not math.isfinite(value):
                raise CrossingError(f"{name} is printed as {match.group(1)}")
            values.append(value)
    if not values:
        raise CrossingError(f"no line '{name} = number' was printed")
    return values


def judge(row, values):
    """The value furthest outside the row's limit, and whether every value meets it."""
    if not values:
        raise CrossingError(f"no value of {row.figure} to judge")
    worst = min(values, key=row.margin)
    return worst, row.margin(worst) >= 0


def run_fault(output, bench, returncode):
    """Why signoff could not run the bench, from what it printed, or "" where it ran."""
    if returncode not in (0, 1):
        errors = [line for line in output.splitlines() if "SIGNOFF ERROR" in line]
        return errors[-1].strip() if errors else f"signoff ended with exit code {returncode}"
    summaries = re.findall(rf"^{re.escape(bench)} \w+(?: [\w.]+=\S+)*(?: mismatch)?: (.*)$", output, re.MULTILINE)
    if len(summaries) != 1:
        return f"signoff printed {len(summaries)} result lines for bench {bench}, 1 expected"
    if not re.match(r"\w+=", summaries[0]):
        return summaries[0].strip()
    return ""


def signoff_command(bench, condition, out=None):
    return ["signoff", "sim", BENCH_CONFIG, bench, *condition.arguments()] + (["--out", str(out)] if out else [])


def figure_logs(bench, out):
    """Logs of the run's point, where the deck, its post script or the command printed the figures."""
    points = [path for path in (out / "spec" / bench).glob("*") if path.is_dir()]
    return tuple(path for point in sorted(points) for name in ("run.log", "post.log", "command.log")
                 if (path := point / name).is_file())


def simulate(bench, condition, out):
    folder = out / bench / condition.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = signoff_command(bench, condition, folder / "signoff")
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    log(f"{bench} {condition.name}: started")

    # Start signoff in a session of its own. On a time-out SIGTERM reaches it, and it ends the runs it started.
    run = Run(bench, condition)
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        run.output, _ = process.communicate(timeout=GUARD_SECONDS)
        run.returncode = process.returncode
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        run.output, _ = process.communicate()
        run.fault = f"no result after {GUARD_SECONDS} s"
    run.seconds = time.monotonic() - start

    (folder / "signoff.txt").write_text(run.output)
    run.fault = run.fault or run_fault(run.output, bench, run.returncode)
    run.logs = figure_logs(bench, folder / "signoff")
    log(f"{bench} {condition.name}: {'ran' if not run.fault else 'did not run'} in {run.seconds:.0f} s"
        + (f" ({run.fault})" if run.fault else ""))
    return run


def results(run, rows):
    """Table lines of one run: each row that reads the bench, or the run alone."""
    base = {"bench": run.bench, "block": BENCHES.get(run.bench, ""), "condition": run.condition.name,
            "seconds": f"{run.seconds:.0f}", "ran": "no" if run.fault else "yes"}
    own = [row for row in rows if row.bench == run.bench and (not row.corners or run.condition.corner in row.corners)]
    if run.fault or not own:
        return [base | {"row": "", "figure": "", "value": "", "limit": "", "unit": "",
                        "status": "did not run: " + run.fault if run.fault else "ran; no row reads this bench"}]
    texts = [path.read_text(errors="replace") for path in run.logs]
    lines = []
    for row in own:
        line = base | {"row": row.name, "figure": row.figure, "limit": row.limit, "unit": row.unit}
        try:
            worst, met = judge(row, printed(texts, row.figure))
        except CrossingError as error:
            lines.append(line | {"value": "", "status": f"no figure: {error}"})
            continue
        status = ("met" if met else "missed") + " (stretch)" * row.stretch
        lines.append(line | {"value": f"{worst:.5g}", "status": status})
    return lines


def failed(line):
    return line["ran"] == "no" or line["status"].startswith("no figure")


def table(lines):
    columns = ("bench", "condition", "seconds", "row", "value", "limit", "unit", "status")
    widths = {column: max(len(column), *(len(line[column]) for line in lines)) for column in columns}
    text = ["  ".join(column.ljust(widths[column]) for column in columns)]
    text += ["  ".join(line[column].ljust(widths[column]) for column in columns) for line in lines]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="these benches (default: all)")
    parser.add_argument("--condition", action="append", choices=[condition.name for condition in CONDITIONS],
                        help="these conditions (default: all)")
    parser.add_argument("--parallel", type=int, default=2, help="benches run at once, other than osc")
    args = parser.parse_args()
    benches = args.bench or list(BENCHES)
    conditions = [condition for condition in CONDITIONS if not args.condition or condition.name in args.condition]
    rows = load_rows()
    OUT.mkdir(parents=True, exist_ok=True)
    log(f"{len(benches)} benches at {len(conditions)} conditions, output in {OUT}")

    # Run each bench's conditions in turn
    def conditions_of(bench):
        return [simulate(bench, condition, OUT) for condition in conditions]

    runs = []
    for bench in [bench for bench in benches if bench in ALONE]:
        runs += conditions_of(bench)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.parallel)) as pool:
        for found in pool.map(conditions_of, [bench for bench in benches if bench not in ALONE]):
            runs += found

    # Judge and tabulate
    lines = [line for run in runs for line in results(run, rows)]
    with open(OUT / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(lines[0]))
        writer.writeheader()
        writer.writerows(lines)
    text = table(lines)
    (OUT / "table.txt").write_text(text)
    print(text, end="")

    broken = [line for line in lines if failed(line)]
    missed = [line for line in lines if line["status"].startswith("missed")]
    log(f"{len(runs)} runs, {len({(line['bench'], line['condition']) for line in broken})} could not run or gave "
        f"no figure, {len(missed)} rows missed; table in {OUT / 'table.txt'}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
