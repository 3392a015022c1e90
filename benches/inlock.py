"""Ten reference cycles in lock on transistors"""

import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import calibrate  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

N = calibrate.N
T_REF = 1 / calibrate.F_REF
# The step of every loop deck with the ring as transistors; a 1 ps step cost
# three times as much and moved no row's figure by more than 3 dB or 5 %
# (Simulator speed, Consequences). At 5 ps every loop deck at tt stalled
# half a nanosecond after the divider's release. At 4 ps every loop deck at
# ff stalled within 0.6 ns of its start, and from the lock point of 4 ps
# calibration runs two of them stalled again in their retry at 3 ps.
TMAX = calibrate.RING_STEP
CYCLES = 10

# The offset runs have no ring, so a charge tolerance at this kit's charges
# lets the step grow between the detector's edges. At ss each run's slope
# moved by at most 0.01 uV a cycle against the 3 ps step, with 40 % of the
# Newton iterations.
OFFSET_OPTIONS = ".options method=trap chgtol=1e-17 trtol=2"
OFFSET_STEP = 50e-12

# Feedback edge late and early by a fortieth of the reference period, so the
# correction stands clear of the static offset and the loop's own drift
STEP = 100e-12
RSTB_RELEASE = 5e-9


def log(text):
    print(f"inlock: {text}", flush=True)


def lock_voltage(corner, band, frequencies, target):
    """vi at which the oscillator runs at target, from the three presets."""
    volts = [corner.vi[band, psel] for psel in (0, 1, 2)]
    try:
        return measure.quadratic_root(volts, frequencies, target, volts[1])
    except measure.MeasureError as error:
        raise SystemExit(f"inlock: {error}") from error


def static_offset(corner, code, vi_lock):
    """Phase offset (fb - ref) at which the net charge into vi per cycle is zero.

    Detector, pumps, filter, regulator and bias run as transistors with ref
    and fb from sources, vi starting at its lock value, for five reference
    cycles at three offsets. The oscillator and counters are left out.
    """
    offsets = (-20e-12, 0.0, 20e-12)
    first = 1e-9
    tstop = first + 5 * T_REF
    open_loop = {"ring": "ring_stub", "r2c": "r2c_stub", "divn": "divn_open", "presc": "presc_stub",
                 "obuf": "obuf_stub"}

    def slope(offset):
        lines = loopdeck.sources(N, 0, code, release=0.0, ref_delay=first, psel=1, preset=False)
        lines += [f"Vfbsrc fbsrc 0 pulse(0 {{vdd}} {first + offset:.6e} 20p 20p 1.98n 4n)",
                  "Rfb fbsrc fb 500"]
        data = corner.simulate(f"offset_{offset * 1e12:+.0f}ps", lines, tstop, OFFSET_STEP, ["v(xpll.vi)"],
                               ic={"xpll.vi": vi_lock, "xpll.vx": vi_lock}, behavioural=open_loop,
                               options=OFFSET_OPTIONS, tstep=1e-12)
        at = np.interp([first + 1.5 * T_REF, first + 4.5 * T_REF], data["time"], data["v(xpll.vi)"])
        return (at[1] - at[0]) / 3

    # The three runs side by side, because they stand in the bench's longest chain
    with concurrent.futures.ThreadPoolExecutor(len(offsets)) as pool:
        slopes = list(pool.map(slope, offsets))
    for offset, value in zip(offsets, slopes):
        log(f"offset {offset * 1e12:+.0f} ps moves vi by {value * 1e6:+.2f} uV a cycle")
    zero, slope = measure.zero_crossing(offsets, slopes)
    if slope <= 0:
        raise SystemExit("inlock: vi does not rise with a late feedback edge, so the loop's sign is wrong")
    return zero


def main():
    parser = calibrate.loop_parser(__doc__)
    args = parser.parse_args()
    spice.lower_priority("inlock")

    corner = calibrate.open_corner("inlock", args.corner, args.behavioural)
    behavioural = corner.behavioural
    vdd = corner.vdd

    # Calibrate, and find the lock point. The band search counts only the
    # sequencer's own bands, one at a time, because the bench's longest
    # chain is the loop runs and not the search.
    band, seen, code, kv, low, high = calibrate.sequence(corner, log=log, ahead=False)
    vi_lock = lock_voltage(corner, band, (low, seen[band], high), N / T_REF)
    log(f"vi in lock {vi_lock:.4f} V")

    # Find where the feedback edges fall with the detector held. This run
    # does not depend on the static offset, so the two run side by side. The
    # divider's first edge came 4.3 to 4.5 ns after rstb's release at ss, tt
    # and ff, so the run ends at least 0.5 ns after the second.
    probes = ["v(fb)", "v(xpll.ck)"]
    tstop = RSTB_RELEASE + 2.25 * T_REF
    common = dict(psel=1, preset=False, rstb_release=RSTB_RELEASE)
    start = {"xpll.vi": vi_lock, "xpll.vx": vi_lock}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        aligned = pool.submit(corner.simulate, "align", loopdeck.sources(N, band, code, release=None, **common),
                              tstop, TMAX, probes, ic=start)
        offset = 0.0 if "pfd" in behavioural else static_offset(corner, code, vi_lock)
        log(f"static offset {offset * 1e12:+.2f} ps")
        data = aligned.result()
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > RSTB_RELEASE]
    if fb.size < 2:
        raise SystemExit("inlock: the divider gave fewer than two feedback edges after release")
    first = fb[0]

    # Run ten cycles at the static offset, and with late and early feedback
    ref_delay = (first - offset) % T_REF
    release = (first - offset - ref_delay) - T_REF
    tstop = release + ref_delay + (CYCLES + 1) * T_REF + 0.5 * T_REF
    cases = {"static": offset, "late": offset + STEP, "early": offset - STEP}

    def case(item):
        name, error = item
        delay = (first - error) % T_REF
        release = first - error - delay - T_REF
        return name, corner.simulate(name, loopdeck.sources(N, band, code, release=release,
                                                            ref_delay=delay, **common),
                                     tstop, TMAX, ic=start)

    # The three cases run side by side, because they end the bench's longest chain
    with concurrent.futures.ThreadPoolExecutor(len(cases)) as pool:
        results = dict(pool.map(case, cases.items()))

    # Measure
    static = results["static"]
    t = static["time"]
    t0 = release + ref_delay + T_REF
    t1 = t0 + CYCLES * T_REF
    ref = measure.crossings(t, static["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, static["v(fb)"], vdd / 2, "rise")
    ck = measure.crossings(t, static["v(xpll.ck)"], vdd / 2, "rise")
    window = (fb >= t0 - T_REF / 2) & (fb <= t1 + T_REF / 2)
    count = measure.count_error(ck, fb[window], N)
    errors = measure.phase_errors(ref[(ref >= t0) & (ref <= t1)], fb)
    out = measure.crossings(t, static["v(clk_out)"], vdd / 2, "rise")
    spur = measure.spur_dbc(out[(out >= t0) & (out < t1)], 1 / T_REF)
    power = measure.average_power(t, static["i(vsupply)"], vdd, t0, t1)

    # Integral control moved by each step, against the static run
    def moved(name):
        data = results[name]
        return float(np.interp(t1, data["time"], data["v(xpll.vi)"]) -
                     np.interp(t0 - T_REF, data["time"], data["v(xpll.vi)"]))

    print(f"band = {band}")
    print(f"code = {code}")
    print(f"vi_lock_v = {vi_lock:.4f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"phase_error_max_ps = {np.max(np.abs(errors)) * 1e12:.2f}")
    print(f"count_error = {abs(count.worst)}")
    print(f"vi_drift_static_mv = {moved('static') * 1e3:.4f}")
    print(f"correction_up_mv = {(moved('late') - moved('static')) * 1e3:.4f}")
    print(f"correction_dn_mv = {(moved('static') - moved('early')) * 1e3:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
