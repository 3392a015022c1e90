"""Reference cycles in lock on transistors"""

import concurrent.futures
import pathlib
import sys

import numpy as np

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
    print(f"loop: {text}", flush=True)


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
        raise SystemExit("loop: vi does not rise with a late feedback edge, so the loop's sign is wrong")
    return zero
