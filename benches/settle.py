"""Closed loop from preset codes to lock"""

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

# The reference edge that releases rstb; the analog blocks start settled
# from their operating point, and the ring needs a few nanoseconds
RELEASE = 6 * T_REF

# rstb rises this share of a ring cycle ahead of a ring edge, which is
# well outside the divider's setup window at every corner, so that edge
# takes it
AHEAD = 0.2


def log(text):
    print(f"settle: {text}", flush=True)


def preset_counts(low, high):
    """Gain counts that the sequencer takes at vpre_lo and vpre_hi."""
    window = calibration.GAIN_WINDOW
    return int(window * low / F_REF), int(window * high / F_REF)


def worst_start(corner, band, seen, low, high, sign=1):
    """vi of the worst release that the preset tap leaves, and its frequency error.

    The sequencer presets vi to the tap nearest the lock point, which it
    interpolates from its two gain counts. The release then lies up to half
    a tap step from the lock point, or further where the ring's curvature
    moves the lock point off the line through the presets. The start holds
    vi the larger of the two away from the lock point, fast for a positive
    sign. Returns vi, the frequency error as a share of the target with its
    sign, and the tap.
    """
    target = N * F_REF
    volts = [corner.vi[band, psel] for psel in (0, 1, 2)]
    frequencies = (low, seen[band], high)
    if not low < target < high:
        raise SystemExit(f"settle: band {band} runs {low / 1e9:.4f} to {high / 1e9:.4f} GHz over the presets, "
                         f"so its presets do not hold {target / 1e9:.3f} GHz")
    try:
        lock = measure.quadratic_root(volts, frequencies, target, volts[1])
    except measure.MeasureError as error:
        raise SystemExit(f"settle: {error}") from error
    tap = calibration.preset_tap(N, *preset_counts(low, high))
    step = (volts[2] - volts[0]) / calibration.TAP_STEPS
    shift = max(step / 2, abs(volts[0] + (tap - calibration.LO_TAP) * step - lock))
    vi = lock + sign * shift
    frequency = np.polyval(np.polyfit(volts, frequencies, 2), vi)
    return vi, frequency / target - 1, tap


def first_error(offset, latency, delay):
    """Phase error of the first feedback edge (fb - ref) for a start offset and a divider latency.

    rstb starts one flip-flop delay after a reference edge and crosses
    mid-rail about 10 ps later, AHEAD of a ring cycle before the edge that
    takes it, and the first feedback edge follows latency - 1 cycles after
    that edge and the divider's delay later.
    """
    cycle = 1 / (N * F_REF * (1 + offset))
    return loopdeck.FLOP_DELAY + 10e-12 + AHEAD * cycle + (latency - 1) * cycle + delay - T_REF


def start_sign(latency, delay, half):
    """The sign of the worst landing that puts the first feedback edge further from the reference.

    Both signs are landings that band search can leave. Taking the one
    that the divider's latency adds to keeps settle's start off lock by
    more than the settle_start row asks, whatever the latency.
    """
    late, early = first_error(-half, latency, delay), first_error(half, latency, delay)
    return -1 if abs(late) >= abs(early) else 1


def release_phase(corner, band, code, start):
    """Reference delay that puts rstb's release AHEAD of a ring cycle before a ring edge.

    The loop is run held, from the same start as the closed loop, up to the
    release; the ring's phase there does not depend on the reference,
    because the detector is held in reset until then. The divider, held in
    reset too, is left out, so this run needs none of its fitted values.
    """
    models = corner.behavioural
    if not isinstance(models, dict):
        models = {cell: f"{cell}_beh" for cell in models}
    data = corner.simulate("align", loopdeck.sources(N, band, code, release=None, psel=1, preset=False),
                           RELEASE + T_REF, TMAX, ["v(xpll.ck)"], ic=start,
                           behavioural={**models, "divn": "divn_open"})
    ck = fit.clock_edges(models, data["time"], data["v(xpll.ck)"], corner.vdd)
    ck = ck[ck > RELEASE - 4e-9]
    if ck.size < 3:
        raise SystemExit("settle: the ring gave fewer than three edges before release")
    cycle = float(ck[-1] - ck[0]) / (ck.size - 1)

    # rstb's source starts one flip-flop delay after the reference edge and
    # crosses mid-rail about 10 ps later
    earliest = RELEASE + loopdeck.FLOP_DELAY + 10e-12 + AHEAD * cycle
    edge = ck[ck >= earliest][0]
    return edge - AHEAD * cycle - 10e-12 - loopdeck.FLOP_DELAY - RELEASE, cycle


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
    # 800 ns after release at most, within the 0.9 us that the sequencer's
    # plan allots to settling (Architecture, Logic), which bounds the cost
    parser.add_argument("--tstop", type=float, default=800e-9)
    parser.add_argument("--transistors", action="store_true",
                        help="run the ring and dividers as transistors too (hours a corner)")
    args = parser.parse_args()
    began = time.monotonic()

    run = calibrate.open_corner("settle", args.corner, args.behavioural)
    behavioural = run.behavioural
    vdd = run.vdd

    # Calibrate as the sequencer does
    band, seen, code, kv, low, high = calibrate.sequence(run, log=log)

    # Fit the ring and divider, because the whole loop on transistors takes
    # longer than 30 minutes a corner (Simulator speed, Consequences)
    if not args.transistors and not behavioural:
        run.params.update(fit.fit_loop(run, band, run.vreg[band, 1], N, N * F_REF))
        run.behavioural = dict(fit.MODELS)
        log("fitted " + ", ".join(f"{key} {value:.4g}" for key, value in run.params.items()))
        latency = fit.divider_latency(run.params)
        delay = run.params["beh_fit_div_delay"]
    else:
        latency, delay = N, 0.0

    # Start from the worst release at the tap, on the side that the divider's latency adds to
    _, half, tap = worst_start(run, band, seen, low, high)
    sign = start_sign(latency, delay, half)
    vi, offset, _ = worst_start(run, band, seen, low, high, sign)
    log(f"worst release: vi {vi:.4f} V at tap {tap} (vpre_mid {run.vi[band, 1]:.4f} V), "
        f"{offset * 100:+.2f} % of frequency, divider latency {latency} cycles")
    start = {"xpll.vi": vi, "xpll.vx": vi}
    ref_delay, cycle = release_phase(run, band, code, start)
    log(f"rstb rises {AHEAD * cycle * 1e12:.0f} ps ahead of a ring edge, reference delayed {ref_delay * 1e12:.0f} ps")

    # Close the loop: rstb at one reference edge, the detector at the next falling edge
    detector = loopdeck.release_times(RELEASE, ref_delay)[1]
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
    data, end = run.simulate_until("loop", loopdeck.sources(N, band, code, RELEASE, ref_delay=ref_delay,
                                                            psel=1, preset=False),
                                   tstop, TMAX, stops, judge, ic=start)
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

    print(f"band = {band}")
    print(f"code = {code}")
    print(f"kv_ghz_per_v = {kv / 1e9:.4f}")
    print(f"tap = {tap}")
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
