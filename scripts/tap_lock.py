"""Lead-in from the preset tap and the loop's release"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import calibration  # noqa: E402
import calibrate  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402

N = calibrate.N
F_REF = calibrate.F_REF
T_REF = 1 / F_REF
# Maximum step of the lead-in where its long step stalls
TMAX = 5e-12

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


def preset_counts(low, high):
    """Gain counts that the sequencer takes at vpre_lo and vpre_hi."""
    window = calibration.GAIN_WINDOW
    return int(window * low / F_REF), int(window * high / F_REF)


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
        raise SystemExit(f"loop: the ring gave {edges.size} edges at the end of the lead-in, not three")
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

    def attempt(options, step, tmax):
        deck = "\n".join(lines + [options, ".control", "set wr_singlescale", "set wr_vecnames",
                                   f"tran {step:.3e} {tstop:.9e} {saved:.9e} {tmax:.3e} uic",
                                   "wrdata state.dat all", "wrdata lead.dat " + " ".join(LEAD_PROBES),
                                   "rusage all", ".endc", ".end"]) + "\n"
        spice.run(deck, folder, "run", timeout=3600, expect=["lead.dat"])

    spice.retry_stall("lead-in", folder, [lambda chosen=chosen: attempt(*chosen) for chosen in attempts])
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
