"""Runts on fb over the div bench's release sweep"""

import argparse
import collections
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import waves  # noqa: E402

# Ratios whose release the sweep must cover: the shortest count and the longest
REQUIRED = (10, 18)
LEAST_PHASES = 10
NAME = re.compile(r"^release_n(\d+)_p(\d+)\.dat$")


def log(text):
    print(f"div_runts: {text}", flush=True)


def sweep_files(folder):
    """The sweep's waveform files by ratio, each ratio's phases numbered from 0 without a gap."""
    files = collections.defaultdict(dict)
    for path in pathlib.Path(folder).iterdir():
        match = NAME.match(path.name)
        if match:
            files[int(match.group(1))][int(match.group(2))] = path
    missing = [n for n in REQUIRED if n not in files]
    if missing:
        raise SystemExit(f"div_runts: no release sweep for N = {', '.join(map(str, missing))} in {folder}")
    for n, phases in files.items():
        if sorted(phases) != list(range(len(phases))) or len(phases) < LEAST_PHASES:
            raise SystemExit(f"div_runts: N = {n} has phases {sorted(phases)}, "
                             f"{LEAST_PHASES} or more numbered from 0 needed")
    return {n: [phases[k] for k in sorted(phases)] for n, phases in sorted(files.items())}


def count(path, vdd):
    """Runts on fb in one run, judged from two clock periods after the start."""
    data = waves.read(path, 1e-12, ["v(ck)", "v(fb)", "v(rstb)"])
    t = data["time"]
    ck = measure.crossings(t, data["v(ck)"], vdd / 2, "rise")
    if ck.size < 3:
        raise SystemExit(f"div_runts: {path} holds {ck.size} clock edges")
    period = float(np.median(np.diff(ck)))
    release = measure.crossings(t, data["v(rstb)"], vdd / 2, "rise")
    if release.size != 1:
        raise SystemExit(f"div_runts: {path} holds {release.size} releases of rstb, 1 needed")
    rise = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    fall = measure.crossings(t, data["v(fb)"], vdd / 2, "fall")
    if not np.any(fall > rise[rise > release[0]].min(initial=np.inf)):
        raise SystemExit(f"div_runts: {path} ends before a whole fb pulse after the release")

    # Half of the shortest true pulse, fb high for two clock cycles
    late = t >= 2 * period
    found = measure.runts(t[late], data["v(fb)"][late], vdd, period)
    nearest = ck[np.argmin(np.abs(ck - release[0]))]
    return found, release[0] - nearest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the div run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args()
    if not args.folder or not np.isfinite(args.vdd):
        raise SystemExit("div_runts: give the run's folder and vdd, or run under signoff")

    total = 0
    phases = None
    for n, paths in sweep_files(args.folder).items():
        found = []
        for path in paths:
            runts, offset = count(path, args.vdd)
            for runt in runts:
                log(f"N = {n}: {runt.kind} runt at {runt.time * 1e12:.1f} ps, rstb at "
                    f"{offset * 1e12:+.1f} ps from a clock edge ({path.name})")
            found += runts
        log(f"N = {n}: {len(found)} runts over {len(paths)} release phases")
        total += len(found)
        phases = len(paths) if phases is None else min(phases, len(paths))
    print(f"runts = {total}")
    print(f"release_phases = {phases}")


if __name__ == "__main__":
    main()
