"""Closed loop from preset codes to lock"""

import concurrent.futures
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:] = [entry for entry in sys.path if pathlib.Path(entry or ".").resolve() != ROOT / "benches"]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
from model import calibration  # noqa: E402
import calibrate  # noqa: E402
import fit  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402

N = calibrate.N
F_REF = calibrate.F_REF
T_REF = 1 / F_REF
TMAX = 5e-12

# lock_typical's limit and the cycles it judges
LIMIT = 60e-12
JUDGED = 10

# The run ends once the error has stayed within the limit for this many
# cycles, the judged ones included, and is read at every 10 cycles
HOLD = 30
STRETCH = 10 * T_REF

# The reference edge on which the sequencer selects the tap. The deck starts
# settled from its operating point with vi held at vpre_lo, and the
# transistor ring needs a few nanoseconds to start.
SELECT = 4 * T_REF

# The loop's deck takes over from the lead-in this long before the release
# edge, while the reference is low
LEAD = 1e-9

# The lead-in holds the detector, so only the preset moves. With the default
# charge tolerance the truncation test never limits the step on this kit and a
# long step across a reference edge diverges; these options let the step grow
# to 50 ps between the edges.
LEAD_STEP = 50e-12
LEAD_OPTIONS = ".options method=trap chgtol=1e-17 trtol=2"

# rstb rises this share of a ring cycle ahead of a ring edge, which is
# well outside the divider's setup window at every corner, so that edge
# takes it
AHEAD = 0.2

LEAD_PROBES = ["v(xpll.ck)", "v(xpll.vi)", "v(xpll.vreg)", "v(xpll.vpre_tap)"]

# Nodes that carry the fitted ring's phase in cycles
PHASE_NODES = ("xpll.xring.phase", "xpll.ckp", "xpll.ck", "xpll.xdiv.held")


def log(text):
    print(f"settle: {text}", flush=True)


def preset_counts(low, high):
    """Gain counts that the sequencer takes at vpre_lo and vpre_hi."""
    window = calibration.GAIN_WINDOW
    return int(window * low / F_REF), int(window * high / F_REF)


def gain_calibration(run, band, n, log=log):
    """Band, pump code and preset frequencies after the sequencer's gain calibration.

    The counts come from the transistor runs at vpre_lo and vpre_hi, and
    the band's step toward a target outside them, the end bands' reach and
    the code are the sequencer's own arithmetic. Returns the band, the code
    and the frequencies at the low and high presets of that band.
    """
    found = {}

    def count_presets(trial):
        with concurrent.futures.ThreadPoolExecutor(calibrate.JOBS) as pool:
            found[trial] = tuple(pool.map(lambda psel: run.frequency(trial, psel), (0, 2)))
        low, high = found[trial]
        log(f"band {trial} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz over the presets")
        return preset_counts(low, high)

    band, code, failure = calibration.gain_calibration(count_presets, band, n)
    if failure in (calibration.FAIL_ABOVE, calibration.FAIL_BELOW):
        where = "above" if failure == calibration.FAIL_ABOVE else "below"
        raise SystemExit(f"settle: gain calibration fails in band {band}, the target lies {where} its reach")
    if failure == calibration.FAIL_CLAMP:
        log(f"the pump code clamps at {code}")
    return band, code, *found[band]


def tap_volts(run, band, tap):
    """vi and vreg that the tap should give, on the lines through the three presets' runs.

    Tap t lies (t - LO_TAP) steps of a span over TAP_STEPS above vpre_lo,
    and the top tap is vpre_hi itself.
    """
    vi = np.array([run.vi[band, psel] for psel in (0, 1, 2)])
    vreg = np.array([run.vreg[band, psel] for psel in (0, 1, 2)])
    level = vi[0] + (tap - calibration.LO_TAP) * (vi[2] - vi[0]) / calibration.TAP_STEPS
    slope, offset = np.polyfit(vi, vreg, 1)
    return float(level), float(slope * level + offset)


def first_error(offset, latency, delay, n=N):
    """Phase error of the first feedback edge (fb - ref) for a start offset and a divider latency.

    rstb starts one flip-flop delay after a reference edge and crosses
    mid-rail about 10 ps later, AHEAD of a ring cycle before the edge that
    takes it, and the first feedback edge follows latency - 1 cycles after
    that edge and the divider's delay later.
    """
    cycle = 1 / (n * F_REF * (1 + offset))
    return loopdeck.FLOP_DELAY + 10e-12 + AHEAD * cycle + (latency - 1) * cycle + delay - T_REF


def ring_phase(edges, at):
    """The ring's phase in cycles at time at, from its last edges, and its cycle.

    The phase counts from the last edge and goes on at the mean cycle of
    the edges given.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise SystemExit(f"settle: the ring gave {edges.size} edges at the end of the lead-in, not three")
    cycle = float(edges[-1] - edges[0]) / (edges.size - 1)
    return (at - edges[-1]) / cycle, cycle


def release_share(phase):
    """The share of a ring cycle to add to the ring's phase at rstb's crossing so that it falls AHEAD before an edge."""
    return (-AHEAD - phase) % 1.0


def lead_in(run, n, band, code, select, tstop, fitted=True):
    """The tap's settling on transistors, from vi held at vpre_lo up to tstop.

    The detector and divider stay held, the preset switch on, and the
    sequencer moves the preset select at the reference edge select[0].
    Returns the last 2 ns of LEAD_PROBES and the state of every node at
    tstop.
    """
    sources = loopdeck.sources(n, band, code, release=None, psel=calibration.PSEL_LO,
                               ptap=calibration.MID_TAP, select=select)
    folder, lines = run.start("lead", sources)
    saved = tstop - 2e-9

    # Try the long step first, then the loop's own settings where it stalls.
    # The long step's options cost more where the ring runs as transistors, so
    # that ring takes the ring's step alone.
    attempts = [(LEAD_OPTIONS, 1e-12, LEAD_STEP), (".options method=trap trtol=1", TMAX, TMAX)]
    if not fitted:
        attempts = [(".options method=trap trtol=1", calibrate.RING_STEP, calibrate.RING_STEP)]
    for attempt, (options, step, tmax) in enumerate(attempts):
        deck = "\n".join(lines + [options, ".control", "set wr_singlescale", "set wr_vecnames",
                                   f"tran {step:.3e} {tstop:.9e} {saved:.9e} {tmax:.3e} uic",
                                   "wrdata state.dat all", "wrdata lead.dat " + " ".join(LEAD_PROBES),
                                   "rusage all", ".endc", ".end"]) + "\n"
        try:
            spice.run(deck, folder, "run", timeout=3600, expect=["lead.dat"])
            break
        except spice.SpiceError as error:
            if attempt == len(attempts) - 1 or "Timestep too small" not in str(error):
                raise
            (folder / "run.log").rename(folder / "run.stalled.log")
            log("the lead-in's step stalled, running it again at the loop's step")
    state = loopdeck._last_row(folder / "state.dat", tstop)
    return waves.read(folder / "lead.dat", tstop, LEAD_PROBES), state


def errors_after(ref, fb, detector, end):
    """Phase error of each reference edge from the first feedback edge after the detector's release."""
    fb = fb[fb > detector]
    if fb.size == 0:
        return None, None
    ref = ref[(ref > fb[0] - 2e-9) & (ref < end - 2e-9)]
    if ref.size == 0:
        return None, None
    return ref, measure.phase_errors(ref, fb)


def main():
    parser = calibrate.loop_parser(__doc__)
    parser.add_argument("--n", type=int, default=N, help="divide ratio")
    # 800 ns after release at most, within the 0.9 us that the sequencer's
    # plan allots to settling (Architecture, Logic), which bounds the cost
    parser.add_argument("--tstop", type=float, default=800e-9)
    parser.add_argument("--transistors", action="store_true",
                        help="run the ring and dividers as transistors too (hours a corner)")
    args = parser.parse_args()
    n = args.n
    target = n * F_REF
    began = time.monotonic()

    run = calibrate.open_corner(f"settle/n{n}", args.corner, args.behavioural)
    vdd = run.vdd

    # Calibrate as the sequencer does
    log(f"N = {n}, target {target / 1e9:.3f} GHz")
    band, seen = calibrate.band_search(run, target, log=log)
    band, code, low, high = gain_calibration(run, band, n)
    kv = (high - low) / (calibrate.PRESET_SPAN * calibrate.G_I)
    counts = preset_counts(low, high)
    tap = calibration.preset_tap(n, *counts)
    psel, ptap = calibration.preset_select(n, *counts)
    vi_tap, vreg_tap = tap_volts(run, band, tap)
    log(f"band {band}, code {code}, counts {counts[0]} and {counts[1]} against {calibration.GAIN_WINDOW * n}, "
        f"tap {tap} (psel {psel}, ptap {ptap}) at vi {vi_tap:.4f} V and vreg {vreg_tap:.4f} V")

    # Fit the ring and divider about the tap's vreg, because the whole loop
    # on transistors takes longer than 30 minutes a corner (Simulator speed,
    # Consequences)
    if not args.transistors and not run.behavioural:
        run.params.update(fit.fit_loop(run, band, vreg_tap, n, target))
        run.behavioural = dict(fit.MODELS)
        log("fitted " + ", ".join(f"{key} {value:.4g}" for key, value in run.params.items()))
        latency = fit.divider_latency(run.params)
        delay = run.params["beh_fit_div_delay"]
    else:
        latency, delay = n, 0.0
    fitted = isinstance(run.behavioural, dict) and run.behavioural.get("ring") == fit.MODELS["ring"]

    # Step from vpre_lo to the tap, up to just before the release
    release = SELECT + calibration.tap_settle_cycles(tap) * T_REF
    handover = release - LEAD
    lead, state = lead_in(run, n, band, code, (SELECT, psel, ptap), handover, fitted)
    vi_release = float(lead["v(xpll.vi)"][-1])
    edges = fit.clock_edges(run.behavioural, lead["time"], lead["v(xpll.ck)"], vdd)
    crossing = LEAD + loopdeck.FLOP_DELAY + 10e-12
    phase, cycle = ring_phase(edges, handover + crossing)
    offset = 1 / (cycle * target) - 1
    log(f"{LEAD * 1e9:.0f} ns before release vi is {vi_release:.4f} V, {(vi_release - vi_tap) * 1e3:+.1f} mV "
        f"from the tap, and the ring runs at {1 / cycle / 1e9:.4f} GHz, {offset * 100:+.2f} % of the target")

    # Put rstb's crossing AHEAD of a ring cycle before a ring edge: the
    # fitted ring's phase moves, the transistor ring's reference waits
    share = release_share(phase)
    ref_delay = LEAD
    if fitted:
        for node in PHASE_NODES:
            state[node] += share
        log(f"the ring's phase moves {share:.3f} cycles, so rstb rises {AHEAD * cycle * 1e12:.0f} ps ahead of a ring edge")
    else:
        ref_delay += share * cycle
        log(f"the reference waits {share * cycle * 1e12:.0f} ps, so rstb rises {AHEAD * cycle * 1e12:.0f} ps "
            "ahead of a ring edge")
    log(f"first feedback edge expected {first_error(offset, latency, delay, n) * 1e12:+.0f} ps from its "
        f"reference edge, divider latency {latency} cycles")

    # Close the loop: rstb at one reference edge, the detector and preset at the next falling edge
    detector = loopdeck.release_times(0.0, ref_delay)[1]
    tstop = detector + args.tstop
    stops = [detector + k * STRETCH for k in range(1, int(args.tstop / STRETCH) + 1)]
    looped = time.monotonic()

    def judge(data, now):
        t = data["time"]
        ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
        fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
        ref, errors = errors_after(ref, fb, detector, now)
        note = f"{(now - detector) * 1e9:.0f} ns after release ({time.monotonic() - looped:.0f} s)"
        if errors is None or errors.size < JUDGED:
            log(f"{note}: {0 if errors is None else errors.size} cycles")
            return False
        settled = measure.settled_index(errors, LIMIT)
        within = 0 if settled is None else errors.size - settled
        log(f"{note}: last {JUDGED} cycles within {measure.final_error(ref, fb[fb > detector], JUDGED) * 1e12:.1f} ps, "
            f"{within} cycles within {LIMIT * 1e12:.0f} ps")
        return within >= HOLD

    log(f"closing the loop in band {band} with code {code}, for at most {args.tstop * 1e9:.0f} ns")
    sources = loopdeck.sources(n, band, code, 0.0, ref_delay=ref_delay, psel=psel, ptap=ptap)
    data, end = run.simulate_until("loop", sources, tstop, TMAX, stops, judge, state=state)
    folder = run.work / "loop"

    # Phase error per reference cycle after release
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    ref, errors = errors_after(ref, fb, detector, end)
    if errors is None or errors.size < JUDGED:
        raise SystemExit(f"settle: fewer than {JUDGED} feedback cycles after release")
    fb = fb[fb > detector]
    final = measure.final_error(ref, fb, JUDGED)
    settled = measure.settled_index(errors, LIMIT)
    (folder / "errors.csv").write_text("".join(f"{a:.6e},{b:.6e}\n" for a, b in zip(ref, errors)))

    print(f"n = {n}")
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"kv_ghz_per_v = {kv / 1e9:.4f}")
    print(f"tap = {tap}")
    print(f"tap_vi_v = {vi_tap:.4f}")
    print(f"release_vi_v = {vi_release:.4f}")
    print(f"start_offset_pct = {offset * 100:.3f}")
    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"final_error_ps = {final * 1e12:.3f}")
    print(f"run_ns = {(end - detector) * 1e9:.1f}")
    if settled is not None:
        print(f"settle_ns = {(ref[settled] - detector) * 1e9:.1f}")
    else:
        log(f"the error never stayed within {LIMIT * 1e12:.0f} ps")
    print(f"vi_final_v = {data['v(xpll.vi)'][-1]:.4f}")
    log(f"done in {time.monotonic() - began:.0f} s, the loop in {time.monotonic() - looped:.0f} s")


if __name__ == "__main__":
    main()
