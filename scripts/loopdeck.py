"""Closed-loop decks around cells/pll.sp"""

import os
import pathlib
import re

import spice

ROOT = spice.ROOT
CELLS = ["bias", "pfd", "cp_prop", "cp_int", "lpf", "reg", "ring", "r2c", "divn", "presc", "obuf"]
REF_PERIOD = 4e-9

# Clock to output of the sequencer's flip-flops: the kit's DFFHQNx1 (rvt, tt)
# at light load
FLOP_DELAY = 50e-12

# Blocks that the starting operating point leaves out
STUBS = {cell: f"{cell}_stub" for cell in ("pfd", "ring", "r2c", "divn", "presc", "obuf")}

# Blocks left out of the open-loop runs that calibrate the oscillator
OPEN_LOOP_STUBS = {cell: f"{cell}_stub" for cell in ("pfd", "cp_prop", "cp_int", "divn", "presc",
                                                    "obuf")}

# Nets saved for the measurements
PROBES = ["v(ref)", "v(fb)", "v(xpll.ck)", "v(clk_out)", "v(xpll.vi)", "v(xpll.vp)",
          "v(xpll.vreg)", "v(inphase)", "i(vsupply)"]


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def cell_lines(corner=None, skip=()):
    """Model, parameter and cell lines: signoff's under signoff, else the corner's."""
    if os.environ.get("SIGNOFF_HEADER") and corner is None:
        return [spice.signoff_header(), f".include {os.environ['SIGNOFF_NETLIST']}"]
    return [spice.header(corner)] + [f".include {ROOT / 'cells' / (cell + '.sp')}"
                                     for cell in CELLS if cell not in skip]


def netlist_lines(work, corner=None, behavioural=()):
    """Model, parameter and cell lines for a loop deck.

    behavioural maps blocks to the subcircuits of benches/behavioural.sp that
    replace them (a list of blocks takes each one's development model).
    """
    if not isinstance(behavioural, dict):
        behavioural = {cell: f"{cell}_beh" for cell in behavioural}
    lines = cell_lines(corner, behavioural)
    top = (ROOT / "cells" / "pll.sp").read_text()
    if behavioural:
        lines.append(f".include {ROOT / 'benches' / 'behavioural.sp'}")
        for cell, model in behavioural.items():
            if cell not in CELLS:
                raise ValueError(f"no such block: {cell}")
            top = re.sub(rf"(^x\w+ .*\s){cell}$", rf"\g<1>{model}", top, flags=re.MULTILINE)
    path = pathlib.Path(work) / "pll_top.sp"
    path.write_text(top)
    lines.append(f".include {path}")
    return lines


def release_times(release, ref_delay=0.0):
    """Times at which rstb, then pfdrst and preset, start to change; None while held open."""
    if release is None:
        return None
    edge = release + ref_delay
    return edge + FLOP_DELAY, edge + REF_PERIOD / 2 + FLOP_DELAY


def sources(n, band, code, release, ref_delay=0.0, psel=1, ic=None, rstb_release=None, preset=True, ptap=12,
            select=None):
    """Supply, reference, static controls and the release of the loop.

    release is the reference rising edge (before ref_delay) at which the
    sequencer releases rstb; pfdrst and preset follow together at the next
    falling edge, half a reference period later, so that a runt of the
    divider at rstb's release is over before the detector runs. Each change
    comes one flip-flop delay after its clock edge. A release of None holds
    the loop open. psel selects the preset that vi holds until then (0 lo,
    1 the tap that ptap selects, 12 at vpre_mid, 2 hi). A start away from the
    presets passes preset=False with vi in ic, and may move rstb to
    rstb_release. select=(edge, psel, ptap) moves the preset select to that
    psel and ptap one flip-flop delay after the reference rising edge at
    time edge (before ref_delay), as the sequencer's step from vpre_lo to
    the tap does.
    """
    lines = ["* Supply", "Vsupply vdd 0 {vdd}"]

    # Reference through a source resistance
    lines += ["* Reference", f"Vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p 1.98n 4n)",
              "Rref refsrc ref 500"]

    # Static controls
    controls = {"en": 1, "psel0": psel & 1, "psel1": psel >> 1 & 1}
    controls.update({f"ptap{index}": bit for index, bit in enumerate(bits(ptap, 4))})
    controls.update({f"n{index}": bit for index, bit in enumerate(bits(n, 5))})
    controls.update({f"band{index}": bit for index, bit in enumerate(bits(band, 4))})
    controls.update({f"icp{index}": bit for index, bit in enumerate(bits(code, 5))})
    changed = {}
    if select is not None:
        edge, new_psel, new_ptap = select
        changed = {"psel0": new_psel & 1, "psel1": new_psel >> 1 & 1}
        changed.update({f"ptap{index}": bit for index, bit in enumerate(bits(new_ptap, 4))})
        changed = {name: level for name, level in changed.items() if level != controls[name]}
    lines.append("* Static controls")
    for name, level in controls.items():
        value = "{vdd}" if level else "0"
        if name in changed:
            time = edge + ref_delay + FLOP_DELAY
            after = "{vdd}" if changed[name] else "0"
            value = f"pwl(0 {value} {time:.9e} {value} {time + 20e-12:.9e} {after})"
        lines.append(f"V{name} {name}_src 0 {value}")
        lines.append(f"R{name} {name}_src {name} 1k")

    # Release on one reference rising edge and the falling edge after it
    lines.append("* Release")
    def falling(time):
        return "{vdd}" if time is None else f"pwl(0 {{vdd}} {time:.9e} {{vdd}} {time + 20e-12:.9e} 0)"

    def rising(time):
        return "0" if time is None else f"pwl(0 0 {time:.9e} 0 {time + 20e-12:.9e} {{vdd}})"

    divider, detector = release_times(release, ref_delay) or (None, None)
    if rstb_release is not None:
        divider = rstb_release
    lines.append(f"Vpfdrst pfdrst_src 0 {falling(detector)}")
    lines.append("Rpfdrst pfdrst_src pfdrst 1k")
    lines.append(f"Vpreset preset_src 0 {falling(detector) if preset else 0}")
    lines.append("Rpreset preset_src preset 1k")
    lines.append(f"Vrstb rstb_src 0 {rising(divider)}")
    lines.append("Rrstb rstb_src rstb 1k")

    # Loop and its loads
    lines += ["* Loop",
              "xpll ref clk_out ck8 q0 q1 q2 q3 fb en n0 n1 n2 n3 n4 band0 band1 band2 band3",
              "+ icp0 icp1 icp2 icp3 icp4 preset psel0 psel1 ptap0 ptap1 ptap2 ptap3 rstb pfdrst inphase vdd 0 pll",
              "Cout clk_out 0 20f", "Cck8 ck8 0 1f", "Cfb fb 0 0.5f", "Cinphase inphase 0 0.5f",
              "Cq0 q0 0 0.5f", "Cq1 q1 0 0.5f", "Cq2 q2 0 0.5f", "Cq3 q3 0 0.5f"]
    if ic:
        lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in ic.items()))
    return lines


def _parse_state(log):
    state = {}
    for line in log.splitlines():
        match = re.match(r"^([\w.]+)\s*=\s*([-+0-9.eE]+)$", line.strip())
        if match and "#" not in match.group(1):
            state[match.group(1)] = float(match.group(2))
    return state


def _last_row(path, stop):
    """Every vector's last value in a wrdata file of all vectors.

    Such a file repeats time before each vector, so it is read here rather
    than by waves.read, which refuses repeated names.
    """
    lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or len(lines[-1]) != len(lines[0]):
        raise spice.SpiceError(f"{path}: no complete row under the header")
    try:
        row = [float(field) for field in lines[-1]]
    except ValueError as error:
        raise spice.SpiceError(f"{path}: {error}") from error
    if row[0] < stop * (1 - 1e-6):
        raise spice.SpiceError(f"{path}: the run ended early, at {row[0]:.6g} s")
    return {name: value for name, value in zip(lines[0], row) if name != "time" and "#" not in name}


def operating_point(folder, lines):
    """Node voltages of the analog blocks at rest, for a transient's .ic.

    The whole loop has no operating point that the solver finds from rest
    (TSPC nodes float while the clock is low, and the ring and converter sit
    at their trip points). Loop decks therefore start with uic from the DC
    state of bias, pumps, filter and regulator, computed with the other
    blocks stubbed, and every digital node at zero. Where the solver finds
    no DC solution (ff at -40 C), the supply is ramped over 100 ns and the
    state 400 ns later is taken instead, as a power-on would reach it.
    """
    folder = pathlib.Path(folder)
    deck = "\n".join(["puttick operating point", *lines, ".options itl1=1000", ".control", "op",
                      "print all", ".endc", ".end", ""])
    try:
        state = _parse_state(spice.run(deck, folder, "op"))
    except spice.SpiceError:
        # Say it in the bench's own words: the failed DC run is not a failed result
        print(f"{folder}: no DC solution, so the state after a supply ramp is used", flush=True)
        ramped = [line.replace("Vsupply vdd 0 {vdd}", "Vsupply vdd 0 pwl(0 0 100n {vdd})") for line in lines]
        deck = "\n".join(["puttick power-on", *ramped, ".control", "set wr_singlescale", "set wr_vecnames",
                          "tran 1n 400n 380n uic", "wrdata state.dat all", ".endc", ".end", ""])
        spice.run(deck, folder, "ramp", expect=["state.dat"])
        state = _last_row(folder / "state.dat", 400e-9)
    if "xpll.vcm" not in state:
        raise spice.SpiceError(f"{folder}: the operating point holds no vcm")

    # Keep every node but the stubs' own, supplies and controls included: a
    # capacitor to a node left out would start charged to that node's
    # voltage once the node's source sets it.
    stubbed = tuple(f"xpll.x{key}." for key in ("pfd", "ring", "r2c", "div", "presc", "obuf"))
    return {name: value for name, value in state.items() if not name.startswith(stubbed)}


# A tighter truncation tolerance than the default, because with trtol=7 the
# step collapses at some divider and prescaler edges
OPTIONS = ".options method=trap trtol=1"


def control(tstop, tmax, wave_file, probes=PROBES, tstart=0.0, options=OPTIONS, tstep=None):
    tstep = tmax if tstep is None else tstep
    return [options,
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {tstep:.3e} {tstop:.9e} {tstart:.9e} {tmax:.3e} uic",
            f"wrdata {wave_file} " + " ".join(probes),
            "rusage all",
            ".endc",
            ".end"]
