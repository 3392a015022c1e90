"""Closed loop from preset codes to lock"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import calibrate  # noqa: E402
import fit  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402

N = calibrate.N
F_REF = calibrate.F_REF
TMAX = 5e-12


def log(text):
    print(f"settle: {text}", flush=True)


def main():
    parser = calibrate.loop_parser(__doc__)
    # 320 ns after release: twice the slowest settling seen (160 ns at ff),
    # and the last 10 reference cycles of it are judged
    parser.add_argument("--tstop", type=float, default=320e-9)
    # Release 700 ps after the reference edge, so the first feedback edge is
    # at least 200 ps late even when the divider's first counted edge comes a
    # ring cycle after release and the band misses its target by 3.5 %
    parser.add_argument("--release-delay", type=float, default=700e-12)
    parser.add_argument("--transistors", action="store_true",
                        help="run the ring and dividers as transistors too (about 40 min a corner)")
    args = parser.parse_args()

    run = calibrate.open_corner("settle", args.corner, args.behavioural)
    behavioural = run.behavioural
    vdd = run.vdd

    # Calibrate as the sequencer does
    band, _, code, kv, _, _ = calibrate.sequence(run, log=log)

    # Fit the ring and divider, because the whole loop on transistors takes
    # longer than 30 minutes a corner (Simulator speed, Consequences)
    if not args.transistors and not behavioural:
        run.params.update(fit.fit_ring(run, band, run.vreg[band, 1]))
        run.params.update(fit.fit_divider(run, N, N * F_REF))
        run.behavioural = {"ring": "ring_fit", "divn": "divn_fit", "presc": "presc_beh"}
        log("fitted " + ", ".join(f"{key} {value:.4g}" for key, value in run.params.items()))

    # Close the loop at one reference edge
    release = 12 * (1 / F_REF)
    tstop = release + args.tstop + 2e-9
    log(f"closing the loop in band {band} with code {code}, {args.tstop * 1e9:.0f} ns")
    data = run.simulate("loop", loopdeck.sources(N, band, code, release, psel=1,
                                                 release_delay=args.release_delay), tstop, TMAX)
    folder = run.work / "loop"

    # Phase error per reference cycle after release
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > release]
    ref = ref[(ref > fb[0] - 2e-9) & (ref < t[-1] - 2e-9)]
    errors = measure.phase_errors(ref, fb)
    final = measure.final_error(ref, fb, 10)
    settled = measure.settled_index(errors, 60e-12)
    (folder / "errors.csv").write_text("".join(f"{a:.6e},{b:.6e}\n" for a, b in zip(ref, errors)))

    print(f"band = {band}")
    print(f"code = {code}")
    print(f"kv_ghz_per_v = {kv / 1e9:.4f}")
    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"final_error_ps = {final * 1e12:.3f}")
    if settled is not None:
        print(f"settle_ns = {(ref[settled] - release) * 1e9:.1f}")
    else:
        log("the error never stayed within 60 ps")
    print(f"vi_final_v = {data['v(xpll.vi)'][-1]:.4f}")


if __name__ == "__main__":
    main()
