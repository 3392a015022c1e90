"""Simulator speed on the ring alone"""

import argparse
import re
import resource

import spice

ROOT = spice.ROOT


def count_devices(text):
    return sum(1 for line in text.splitlines() if re.match(r"^\s*N\w*\s", line, re.IGNORECASE))


def rusage_value(log, label):
    match = re.search(rf"^{re.escape(label)}\s*=\s*([0-9.eE+-]+)", log, re.MULTILINE)
    if not match:
        raise spice.SpiceError(f"the log has no '{label}'")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=10)
    parser.add_argument("--vreg", type=float, default=0.45)
    parser.add_argument("--tstop", type=float, default=20e-9)
    parser.add_argument("--tmax", type=float, default=5e-12)
    args = parser.parse_args()

    ring = (ROOT / "cells" / "ring.sp").read_text()
    devices = count_devices(ring)
    band = "\n".join(f"Vb{index} band{index} 0 {{{'vdd' if args.band >> index & 1 else 0}}}"
                     for index in range(4))
    deck = "\n".join([
        "ring speed", spice.header(args.corner), ring,
        f"Vreg vreg 0 {args.vreg}", band,
        "xring vreg band0 band1 band2 band3 ckp ckn 0 ring",
        "Cp ckp 0 2f", "Cn ckn 0 2f",
        ".options method=trap",
        ".control",
        f"tran {args.tmax} {args.tstop} 0 {args.tmax}",
        f"meas tran t1 when v(ckp)={args.vreg / 2} rise=5",
        f"meas tran t2 when v(ckp)={args.vreg / 2} rise=25",
        "print t1 t2",
        "rusage all",
        ".endc", ".end", ""])

    # Run and read ngspice's own accounting
    work = ROOT / "build" / "work" / "speed"
    print(f"sim_speed: ring, {devices} devices, band {args.band}, vreg {args.vreg} V, {args.corner}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(deck, work, "ring")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    t1 = rusage_value(log, "t1")
    t2 = rusage_value(log, "t2")
    points = rusage_value(log, "Transient timepoints")
    iterations = rusage_value(log, "Transient iterations")
    load = rusage_value(log, "Transient load time")

    frequency = 20 / (t2 - t1)
    per_eval = load / (iterations * devices)
    print(f"frequency_ghz = {frequency / 1e9:.3f}")
    print(f"devices = {devices}")
    print(f"timepoints = {points:.0f}")
    print(f"iterations = {iterations:.0f}")
    print(f"load_s = {load:.3f}")
    print(f"cpu_s = {cpu:.3f}")
    print(f"eval_us = {per_eval * 1e6:.2f}")
    print(f"ns_per_cpu_s = {args.tstop * 1e9 / cpu:.2f}")


if __name__ == "__main__":
    main()
