"""Static phase error of detector, pumps and filter over mismatch seeds"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys
import zlib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import slots  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402

CELLS = ("bias", "pfd", "cp_prop", "cp_int", "lpf")
SEEDS = tuple(range(1001, 1021))
SIGMA_VT = 0.020
CODE = 16
VI = 0.45
T_REF = 4e-9
FIRST_EDGE = 2.5e-9
EDGE = 20e-12
SOURCE_OHMS = 500

# Between the detector's edges only leakage moves, so the step may open to
# 50 ps there. With the default chgtol (1e-14 C) the truncation test never sees
# this kit's charges, a step crosses an edge at full length and Newton diverges
# (a 5 ps maximum stalled at ff). With chgtol=1e-17 and trtol=2 the test
# shortens the step at each edge. At ff three seeds' zeros lay within 0.04 ps
# of a run at a 1 ps maximum, where a 3 ps maximum was up to 0.65 ps off; at
# ss the worst seed's zero lay 0.08 ps from it. A run that stalls all the
# same is run once more at a 2 ps maximum with the default tolerances, and a
# second stall fails it. KLU took 15 % off the worst seed's run at ss, with
# its zero 0.005 ps away.
TSTEP = 1e-12
TMAX = 50e-12
STEP_OPTIONS = "chgtol=1e-17 trtol=2"
TMAX_RETRY = 2e-12

# Feedback offsets (fb after ref), each held for two cycles after one at zero.
# Only the second cycle of each pair is measured, so that the pumps' nodes
# have taken up the new offset. Offsets are whole multiples of the 20 ps edge:
# source corners 5 ps apart stopped ngspice with a time step too small.
WARM_CYCLES = 1
OFFSETS = (-20e-12, 0.0, 20e-12)

# With rst held the detector must give no pump charge, for either input ahead
RST_OFFSETS = (300e-12, -300e-12)


# Saved vectors
PROBES = ["v(ref)", "v(fb)", "i(vhold)", "i(vmeter)"]


class PfdcpError(RuntimeError):
    pass


def log(text):
    print(f"pfdcp: {text}", flush=True)


# Measurement

def charge_per_cycle(t, current, ref_edges, period):
    """Charge of current over one period centred on each reference edge.

    Each window runs from half a period before its edge to half a period
    after it, so it holds the whole pump pulse and one period of leakage.
    Raises PfdcpError when a window reaches outside the trace.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise PfdcpError(f"time and current do not pair up: {t.shape} and {current.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise PfdcpError("the current trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise PfdcpError("time does not increase")
    if not period > 0:
        raise PfdcpError(f"the period must be positive, not {period}")
    charges = []
    for edge in np.atleast_1d(np.asarray(ref_edges, dtype=float)):
        start, stop = edge - period / 2, edge + period / 2
        if not (np.isfinite(edge) and t[0] <= start and stop <= t[-1]):
            raise PfdcpError(f"the window around the edge at {edge:.4e} s leaves the trace")
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.concatenate(([np.interp(start, t, current)], current[inside],
                                 [np.interp(stop, t, current)]))
        charges.append(float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)))
    return np.array(charges)


def zero_charge_offset(offsets, charges):
    """Offset at which the charge per cycle crosses zero, and the slope there.

    Offsets are sorted, and the crossing is interpolated between the pair
    that brackets zero. Past either end the line through the two outermost
    points is extended. The charge must rise with the offset (a late
    feedback edge adds UP charge), and a flat or falling pair is an error.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise PfdcpError(f"offsets and charges do not pair up, or are fewer than 2: "
                         f"{offsets.shape} and {charges.shape}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise PfdcpError("an offset or a charge is not finite")
    order = np.argsort(offsets)
    x, y = offsets[order], charges[order]
    if np.any(np.diff(x) <= 0):
        raise PfdcpError("two charges were taken at the same offset")
    if np.any(np.diff(y) <= 0):
        raise PfdcpError("the charge does not rise with the offset, so the pumps' sign is wrong")
    index = int(np.searchsorted(y, 0.0))
    index = min(max(index, 1), x.size - 1)
    slope = (y[index] - y[index - 1]) / (x[index] - x[index - 1])
    return float(x[index - 1] - y[index - 1] / slope), float(slope)


def worst(values):
    """Value of largest magnitude, with its sign, and its position."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise PfdcpError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise PfdcpError("a value is not finite")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


# Mismatch

def with_mismatch(netlist, seed, cells=CELLS, sigma=SIGMA_VT):
    """Give every device of the named cells a threshold offset of sigma/sqrt(nfin).

    Each device draws from its own generator, seeded by the seed and its
    cell and name, so that a device added to one cell moves no other
    device's offset.
    """
    joined = re.sub(r"\n\+", " ", netlist)
    lines, cell, seen = [], None, set()
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
            seen.add(cell)
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell in cells and re.match(r"^N\S+\s", line, re.IGNORECASE):
            body = line.partition(";")[0].rstrip()
            if "delvtrand" in body.lower():
                raise PfdcpError(f"{cell}: a device has its own delvtrand: {line}")
            fins = re.search(r"\bnfin\s*=\s*(\d+)", body, re.IGNORECASE)
            if not fins:
                raise PfdcpError(f"{cell}: device without nfin: {line}")
            key = zlib.crc32(f"{cell}.{words[0].lower()}".encode())
            offset = np.random.default_rng([seed, key]).normal(0.0, sigma / math.sqrt(int(fins.group(1))))
            line = f"{body} delvtrand={offset:.7f}"
        lines.append(line)
    missing = [name for name in cells if name not in seen]
    if missing:
        raise PfdcpError(f"the netlist holds no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# Deck

def edge_times(offsets_by_cycle):
    refs = FIRST_EDGE + T_REF * np.arange(len(offsets_by_cycle))
    return refs, refs + np.asarray(offsets_by_cycle, dtype=float)


def clock_pwl(name, rises):
    points = ["0 0"]
    for rise in rises:
        fall = rise + T_REF / 2
        points += [f"{rise - EDGE / 2:.6e} 0", f"{rise + EDGE / 2:.6e} {{vdd}}",
                   f"{fall - EDGE / 2:.6e} {{vdd}}", f"{fall + EDGE / 2:.6e} 0"]
    return f"V{name}src {name}_src 0 pwl({' '.join(points)})\nR{name} {name}_src {name} {SOURCE_OHMS}"


# Detector outputs at rest, for the operating point
PFD_REST = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "hold": 1, "inphase": 1}


def bench_lines(ref_rises, fb_rises, rst_held, code=CODE, vi=VI, rest=False):
    rst = "{vdd}" if rst_held else f"pwl(0 {{vdd}} {FIRST_EDGE / 2:.6e} {{vdd}} {FIRST_EDGE / 2 + EDGE:.6e} 0)"
    controls = {"en": 1, "preset": 0, "psel0": 1, "psel1": 0}
    controls.update({f"icp{bit}": (code >> bit) & 1 for bit in range(5)})
    lines = ["* Supply", "Vsupply vdd 0 {vdd}", "* Reference and feedback",
             clock_pwl("ref", ref_rises), clock_pwl("fb", fb_rises),
             "* Detector reset", f"Vrst rst_src 0 {rst}", "Rrst rst_src rst 1k",
             "* Static controls"]
    for name, level in controls.items():
        lines += [f"V{name} {name}_src 0 {'{vdd}' if level else '0'}", f"R{name} {name}_src {name} 1k"]
    lines += [
        "* Blocks",
        "xbias en ibp ibi ibr vcm vpre_lo vpre_mid vpre_hi 0 0 vdd vdd vdd 0 bias",
        *(["* Detector at rest"] + [f"V{net}_rest {net} 0 {'{vdd}' if level else '0'}"
                                     for net, level in PFD_REST.items()]
          if rest else ["xpfd ref fb rst up upb dn dnb hold inphase vdd 0 pfd"]),
        "xcpp up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibp vp_pump vdd 0 cp_prop",
        "xcpi up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibi vx vdd 0 cp_int",
        "xlpf vp vx vi vcm hold preset psel0 psel1 vpre_lo vpre_mid vpre_hi vdd 0 lpf",
        "* Proportional pump current meter",
        "Vmeter vp_pump vp 0",
        "* vi held at its lock value",
        f"Vhold vi 0 {vi}",
        "* The regulator's input pairs on vp and vi, its mirror on ibr, a logic input on inphase",
        "Nload_vp load_vp vp load_tail 0 nmos_slvt nfin=8 l=42n",
        "Nload_vi load_vp vi load_tail 0 nmos_slvt nfin=8 l=42n",
        "Rload_tail load_tail 0 100k",
        "Rload_vp vdd load_vp 100k",
        "Nload_ibr ibr ibr 0 0 nmos_lvt nfin=10 l=42n",
        "Nload_inphase_n load_inphase inphase 0 0 nmos_lvt nfin=2 l=21n",
        "Nload_inphase_p load_inphase inphase vdd vdd pmos_lvt nfin=2 l=21n",
        "* Wiring",
        *[f"Cw_{net} {net} 0 {{cwire}}" for net in
          ("ref", "fb", "rst", "up", "upb", "dn", "dnb", "hold", "inphase", "ibp", "ibi", "ibr", "vcm",
           "vpre_lo", "vpre_mid", "vpre_hi", "vp", "vp_pump", "vx", "vi", "load_vp", "load_tail",
           "load_inphase")],
    ]
    if rest:
        lines += ["* vx at vi, as the filter's switch leaves it", "Rtie vx vi 1k"]
    return lines


def read_state(log_text):
    """Node voltages that `print all` wrote, without branch currents and model-internal nodes."""
    state = {}
    for line in log_text.splitlines():
        match = re.match(r"^([\w.]+)\s*=\s*([-+0-9.eE]+)$", line.strip())
        if match:
            state[match.group(1).lower()] = float(match.group(2))
    for node in ("vx", "vp", "vcm", "xcpi.dum"):
        if node not in state:
            raise PfdcpError(f"the operating point printed no {node}")
    return state


def run(text, folder, name, expect=()):
    """One ngspice run in batch mode, as spice.run, and its log.

    The operating points meet a singular matrix at model-internal nodes (the
    bias filter's MOS capacitor, the detector's output devices) on the way,
    and ngspice then reports that gmin stepping completed. Such a warning
    passes where that report follows. A non-zero exit, a time-out, any other
    fatal message or a missing output file fails the run.
    """
    folder = pathlib.Path(folder)
    spice.write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    for item in expect:
        (folder / item).unlink(missing_ok=True)
    log_path = folder / f"{name}.log"
    with slots.slot(path, priority=spice.slot_priority(text)), open(log_path, "w") as stream:
        returncode = spice.batch(path, stream, 1200)
    if returncode is None:
        raise spice.SpiceError(f"{path}: ngspice timed out")
    log_text = log_path.read_text(errors="replace")
    if returncode != 0:
        raise spice.SpiceError(f"{path}: ngspice exited {returncode}; see {log_path}")
    singular = re.compile(r"^Warning: singular matrix:.*$", re.MULTILINE)
    cured = re.search(r"^Note: (Dynamic gmin|True gmin|Source) stepping completed", log_text,
                      re.MULTILINE | re.IGNORECASE)
    fatal = spice.FATAL.search(singular.sub("", log_text) if cured else log_text)
    if fatal:
        raise spice.SpiceError(f"{path}: ngspice reported '{fatal.group(0)}'; see {log_path}")
    for item in expect:
        if not (folder / item).is_file():
            raise spice.SpiceError(f"{path}: the run wrote no {item}; see {log_path}")
    return log_text


def operating_point(title, header, netlist, folder, vi, guess=None):
    """Rest state of bias, pumps and filter, with the detector's outputs from sources.

    The whole bench has no operating point that the solver finds reliably:
    vx floats behind the filter's open switch, and the detector's latches
    are bistable. Where a mismatch sample's operating point fails (seen at ff
    and -40 C), it is solved again from guess, the nominal state, as .nodeset.
    """
    lines = bench_lines([], [], True, vi=vi, rest=True)

    def solve(hints):
        text = "\n".join([title, header, netlist, *lines, *hints, ".options itl1=1000", ".control",
                          "op", "print all", ".endc", ".end", ""])
        return read_state(run(text, folder, "op"))

    try:
        state = solve([])
    except spice.SpiceError:
        if not guess:
            raise
        (pathlib.Path(folder) / "op.log").rename(pathlib.Path(folder) / "op.failed.log")
        log(f"{folder.name}: no operating point, solved again from the nominal state")
        state = solve([".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in sorted(guess.items())
                                               if node not in PFD_REST)])
    state.update({net: level * float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.MULTILINE)
                                         .group(1)) for net, level in PFD_REST.items()})
    return state


def detector_rest(title, header, netlist, folder):
    """Node voltages of the detector after 3 ns with rst held and both inputs low.

    At ff and -40 C the detector alone has no operating point that the solver
    finds, so it starts from 0 V (uic) and settles. The main transient then
    starts from this state and the analog blocks' operating point, with every
    node set.
    """
    stop = 3e-9
    text = "\n".join([
        title, header, netlist,
        "Vsupply vdd 0 {vdd}", "Vrst rst 0 {vdd}", "Vref ref 0 0", "Vfb fb 0 0",
        "xpfd ref fb rst up upb dn dnb hold inphase vdd 0 pfd",
        *[f"Cload_{net} {net} 0 2f" for net in ("up", "upb", "dn", "dnb", "hold", "inphase")],
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 2p {stop:.3e} 0 2p uic", "wrdata rest.dat all", ".endc", ".end", ""])
    run(text, folder, "rest", expect=("rest.dat",))

    # Take the last row: wrdata of all vectors repeats time before each one
    rows = [line.split() for line in (pathlib.Path(folder) / "rest.dat").read_text().splitlines()
            if line.strip()]
    if len(rows) < 2 or len(rows[-1]) != len(rows[0]):
        raise PfdcpError(f"{folder}/rest.dat: no complete row under the header")
    try:
        last = [float(field) for field in rows[-1]]
    except ValueError as error:
        raise PfdcpError(f"{folder}/rest.dat: {error}") from error
    if last[0] < stop * (1 - 1e-6):
        raise PfdcpError(f"{folder}/rest.dat: the run ended at {last[0]:.4g} s")
    state = {}
    for name, value in zip(rows[0], last):
        node = re.sub(r"^v\((.*)\)$", r"\1", name).lower()
        if node.startswith("xpfd.") and "#" not in node:
            state[node] = value
    if len(state) < 20:
        raise PfdcpError(f"the detector's rest run gave {len(state)} inner nodes")
    return state


def deck(title, header, netlist, lines, tstop, state, tstep=TSTEP, tmax=TMAX, options=STEP_OPTIONS):
    keep = dict(state)
    return "\n".join([
        title, header, netlist, *lines,
        ".ic " + " ".join(f"v({name})={value:.9g}" for name, value in sorted(keep.items())),
        f".options method=trap klu itl1=1000 {options}".rstrip(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {tstep:.3e} {tstop:.6e} 0 {tmax:.3e}",
        "wrdata waves.dat " + " ".join(PROBES),
        ".endc",
        ".end", ""])


# Runs

def schedule(offsets):
    cycles = [0.0] * WARM_CYCLES
    measured = []
    for offset in offsets:
        cycles += [offset, offset]
        measured.append(len(cycles) - 1)
    return cycles, measured


def run_case(name, header, netlist, run_root, offsets, rst_held=False, vi=VI, guess=None):
    """Charge into vi and into vp for each offset, from one transient."""
    cycles, measured = schedule(offsets)
    refs, fbs = edge_times(cycles)
    tstop = refs[-1] + T_REF / 2 + 0.2e-9
    folder = run_root / name
    folder.mkdir(parents=True, exist_ok=True)
    state = operating_point(f"pfdcp {name} operating point", header, netlist, folder, vi, guess)
    state.update(detector_rest(f"pfdcp {name} detector at rest", header, netlist, folder))
    lines = bench_lines(refs, fbs, rst_held, vi=vi)
    try:
        run(deck(f"pfdcp {name}", header, netlist, lines, tstop, state), folder, "run", expect=("waves.dat",))
    except spice.SpiceError:
        if "Timestep too small" not in (folder / "run.log").read_text(errors="replace"):
            raise
        (folder / "run.log").rename(folder / "run.stalled.log")
        log(f"{name}: stalled on the time step, run again at {TMAX_RETRY * 1e12:.0f} ps")
        run(deck(f"pfdcp {name}", header, netlist, lines, tstop, state, TMAX_RETRY, TMAX_RETRY, ""),
            folder, "run", expect=("waves.dat",))
    data = waves.read(folder / "waves.dat", tstop, ("v(ref)", "v(fb)", "i(vhold)", "i(vmeter)"))
    half = 0.5 * float(np.max(data["v(ref)"]))
    ref_at = measure.crossings(data["time"], data["v(ref)"], half, "rise")
    fb_at = measure.crossings(data["time"], data["v(fb)"], half, "rise")
    if ref_at.size != len(cycles) or fb_at.size != len(cycles):
        raise PfdcpError(f"{name}: {ref_at.size} reference and {fb_at.size} feedback edges, "
                         f"{len(cycles)} sent")
    windows = ref_at[measured]
    into_vi = charge_per_cycle(data["time"], data["i(vhold)"], windows, T_REF)
    into_vp = charge_per_cycle(data["time"], data["i(vmeter)"], windows, T_REF)
    warm = charge_per_cycle(data["time"], data["i(vhold)"], ref_at[:WARM_CYCLES], T_REF)
    return {"offsets": fb_at[measured] - ref_at[measured], "vi": into_vi, "vp": into_vp, "warm": warm}


def static_error(name, header, netlist, run_root, guess=None):
    found = run_case(name, header, netlist, run_root, OFFSETS, guess=guess)
    zero, slope = zero_charge_offset(found["offsets"], found["vi"])
    charges = " ".join(f"{offset * 1e12:+.1f} ps {charge * 1e18:+.2f} aC"
                       for offset, charge in zip(found["offsets"], found["vi"]))
    log(f"{name}: {charges}; zero at {zero * 1e12:+.2f} ps, slope {slope * 1e6:.3f} uA")
    return zero, slope


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff")
    # Four runs at once, so that the 21 runs end sooner and free the bench's
    # slot for the loop benches that wait behind it in a whole sign-off
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (at most 4)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only, while designing")
    args = parser.parse_args()
    spice.lower_priority("pfdcp")
    if not 1 <= args.jobs <= 4:
        parser.error("--jobs must be 1 to 4")
    if not 1 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds must be 1 to {len(SEEDS)}")

    # Header and cells, from signoff or from the tree
    if os.environ.get("SIGNOFF_HEADER") and not args.corner:
        header = spice.signoff_header()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        corner = os.environ.get("SIGNOFF_CORNER", "signoff")
        run_root = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        if not args.corner:
            parser.error("give --corner outside signoff")
        corner = args.corner
        header = spice.header(corner)
        netlist = "".join((spice.ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS)
        run_root = spice.ROOT / "build" / "work" / "pfdcp" / corner
    run_root.mkdir(parents=True, exist_ok=True)
    seeds = SEEDS[:args.seeds]
    log(f"{corner}: code {CODE}, vi {VI} V, {len(seeds)} seeds at {SIGMA_VT * 1e3:.0f} mV/sqrt(nfin), "
        f"runs in {run_root}")

    # Nominal state, the starting guess where a sample finds no operating point
    nominal = with_mismatch(netlist, 0, sigma=0.0)
    try:
        guess = operating_point("pfdcp nominal operating point", header, nominal, run_root / "guess", VI)
    except (spice.SpiceError, PfdcpError, OSError) as error:
        log(f"FAILED nominal operating point: {error}")
        return 1

    # The case with rst held, and every seed. No row reads a run without
    # mismatch, so none is made.
    jobs = {"rst": (run_case, "rst_held", header, netlist, run_root, RST_OFFSETS, True, VI, guess)}
    jobs.update({seed: (static_error, f"seed_{seed}", header, with_mismatch(netlist, seed), run_root, guess)
                 for seed in seeds})
    results, failures = {}, []
    errors = (spice.SpiceError, waves.WaveError, measure.MeasureError, PfdcpError, OSError)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(job[0], *job[1:]): key for key, job in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except errors as error:
                failures.append(f"{key}: {error}")
                log(f"FAILED {key}: {error}")
    if failures:
        return 1

    # Figures
    zeros = np.array([results[seed][0] for seed in seeds])
    slopes = np.array([results[seed][1] for seed in seeds])
    spe, index = worst(zeros)
    rst = results["rst"]
    log(f"worst seed {seeds[index]}: {spe * 1e12:+.2f} ps")
    print(f"code = {CODE}")
    print(f"vi_v = {VI}")
    print(f"seeds = {len(seeds)}")
    print(f"spe_worst_ps = {abs(spe) * 1e12:.2f}")
    print(f"spe_worst_signed_ps = {spe * 1e12:.2f}")
    print(f"spe_mean_ps = {np.mean(zeros) * 1e12:.2f}")
    print(f"spe_sigma_ps = {np.std(zeros, ddof=1) * 1e12:.2f}" if len(seeds) > 1 else "spe_sigma_ps = 0")
    print(f"gain_min_ua = {np.min(slopes) * 1e6:.3f}")
    print(f"gain_max_ua = {np.max(slopes) * 1e6:.3f}")
    print(f"rst_charge_int_ac = {np.max(np.abs(rst['vi'])) * 1e18:.3f}")
    print(f"rst_charge_prop_ac = {np.max(np.abs(rst['vp'])) * 1e18:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
