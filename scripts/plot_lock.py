"""Lock-transient plot from the loop bench's fitted loop"""

import argparse
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import waves  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the fitted loop's folder (its loop/ holds the waveforms)")
    parser.add_argument("png")
    parser.add_argument("--title", default="Closed loop from the preset tap")
    args = parser.parse_args()

    # Read the loop run
    folder = pathlib.Path(args.run) / "loop"
    errors = np.loadtxt(folder / "errors.csv", delimiter=",", ndmin=2)
    if errors.shape[0] < 2:
        raise SystemExit(f"plot_lock: {folder / 'errors.csv'} holds fewer than two cycles")
    names = ["v(xpll.vi)", "v(xpll.vp)", "v(xpll.vreg)"]
    data = waves.read(folder / "waves.dat", errors[-1, 0], names)
    print(f"plot_lock: {errors.shape[0]} reference cycles from {folder}")

    # Thin the waveforms to one point a nanosecond
    t = data["time"]
    grid = np.arange(t[0], errors[-1, 0], 1e-9)
    start = errors[0, 0]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    top.plot((errors[:, 0] - start) * 1e9, errors[:, 1] * 1e12, ".-", markersize=3)
    top.axhspan(-60, 60, color="tab:green", alpha=0.15, label="lock_typical limit, 60 ps")
    top.set_ylabel("fb - ref (ps)")
    top.legend(loc="upper right")
    top.grid(True, alpha=0.3)
    for name, label in zip(names, ("vi", "vp", "vreg")):
        bottom.plot((grid - start) * 1e9, np.interp(grid, t, data[name]), label=label)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time after the first feedback edge (ns)")
    bottom.legend(loc="upper right")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(args.title)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"plot_lock: wrote {args.png}")


if __name__ == "__main__":
    main()
