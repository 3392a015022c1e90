"""Behavioural ring and divider fitted to their transistor runs"""

import concurrent.futures

import numpy as np

import calibrate
import loopdeck
import measure
import spice
import waves

T_STOP = 12e-9
T_MEASURE = 6e-9


def _run(corner, name, lines, tstop, tmax, probes, grid=None):
    """One transient of a fit; grid, if given, resamples the probes on that uniform step."""
    folder = corner.work / name
    folder.mkdir(parents=True, exist_ok=True)
    for attempt, step in enumerate((tmax, 0.6 * tmax)):
        control = loopdeck.control(tstop, step, "waves.dat", probes)
        if grid:
            # Resample, because the behavioural divider's events force steps of
            # 1e-20 s that wrdata prints as repeated times
            at = next(index for index, line in enumerate(control) if line.startswith("tran "))
            control[at] = f"tran {grid:.3e} {tstop:.9e} 0 {step:.3e} uic"
            control.insert(at + 1, "linearize " + " ".join(probes))
        deck = "\n".join([f"puttick fit {name}"] + loopdeck.cell_lines(corner.corner) + lines +
                         control) + "\n"
        try:
            spice.run(deck, folder, "run", expect=["waves.dat"])
            break
        except spice.SpiceError as error:
            # Run once more at a smaller step, as the loop decks do (design
            # failure "Loop decks stall on the time step")
            if attempt or "Timestep too small" not in str(error):
                raise
            (folder / "run.log").rename(folder / "run.stalled.log")
            print(f"{name}: the step stalled, running again with a smaller maximum step", flush=True)
    return waves.read(folder / "waves.dat", tstop, probes)


def ring_point(corner, band, vreg):
    """Frequency and mean supply current of the transistor ring at one vreg."""
    controls = [f"Vband{index} band{index} 0 {{vdd}}" if band >> index & 1 else
                f"Vband{index} band{index} 0 0" for index in range(4)]
    lines = [f"Vreg vreg 0 pwl(0 0 0.5n {vreg:.5f})",
             "Vsupply vdd 0 {vdd}", *controls,
             "xring vreg band0 band1 band2 band3 ckp ckn 0 ring",
             "xr2c ckp ckn ck vdd 0 r2c",
             "Cck ck 0 3f"]
    data = _run(corner, f"fit_ring_{vreg * 1e3:.0f}mv", lines, T_STOP, calibrate.RING_STEP,
                ["v(ck)", "i(vreg)"])
    t = data["time"]
    edges = measure.crossings(t, data["v(ck)"], corner.vdd / 2, "rise")
    edges = edges[edges >= T_STOP - T_MEASURE]
    if edges.size < 3:
        raise spice.SpiceError(f"the ring gave {edges.size} edges at vreg {vreg} V")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    current = measure.average_power(t, data["i(vreg)"], 1.0, edges[0], edges[-1])
    return frequency, current


def fit_ring(corner, band, v0, span=0.03):
    """ring_fit parameters: quadratic frequency and linear current about v0."""
    volts = np.array([v0 - span, v0, v0 + span])
    with concurrent.futures.ThreadPoolExecutor(calibrate.JOBS) as pool:
        points = list(pool.map(lambda value: ring_point(corner, band, value), volts))
    frequency = np.array([point[0] for point in points])
    current = np.array([point[1] for point in points])
    f2, f1, f0 = np.polyfit(volts - v0, frequency, 2)
    i1, i0 = np.polyfit(volts - v0, current, 1)
    return {"beh_fit_v0": v0, "beh_fit_f0": f0, "beh_fit_f1": f1, "beh_fit_f2": f2,
            "beh_fit_i0": i0, "beh_fit_i1": i1}


def divider_run(corner, name, n, frequency, model="divn", params=None):
    """Clock and feedback edges of one divider after its release, with the release time."""
    period = 1 / frequency
    release = 20.25 * period
    tstop = release + 3 * n * period
    controls = [f"Vn{index} n{index} 0 {{vdd}}" if n >> index & 1 else f"Vn{index} n{index} 0 0"
                for index in range(5)]
    lines = ["Vsupply vdd 0 pwl(0 0 100p {vdd})", *controls,
             f"Vck cksrc 0 pulse(0 {{vdd}} 0 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
             "Rck cksrc ck 200",
             # About the divider's own clock load, which the behavioural one lacks
             "Cck ck 0 2f",
             f"Vrstb rstb 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})",
             f"xdiv ck n0 n1 n2 n3 n4 rstb fb vdd 0 {model}",
             "Cfb fb 0 1f"]
    if params:
        lines = [f".include {loopdeck.ROOT / 'benches' / 'behavioural.sp'}"] + \
                [f".param {key}={value:.9g}" for key, value in params.items()] + lines
    data = _run(corner, name, lines, tstop, 2e-12, ["v(ck)", "v(fb)"], grid=0.25e-12)
    t = data["time"]
    ck = measure.crossings(t, data["v(ck)"], corner.vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], corner.vdd / 2, "rise")
    return measure.divider_timing(ck, fb, release, n)


def fit_divider(corner, n, frequency):
    """divn_fit parameters: clock-to-output delay, and latency after rstb.

    The behavioural divider is run with the transistor divider's delay,
    its own overhead (bridges and gate) is taken off, and it is run again;
    it must then give the transistor divider's latency and ratio, and its
    delay within a picosecond.
    """
    timing = divider_run(corner, f"fit_divider_n{n}", n, frequency)
    if not 1 <= timing.latency <= n + 2:
        raise spice.SpiceError(f"the divider's latency of {timing.latency} cycles lies outside 1 to {n + 2}")

    # rstb opens the clock gate on the clock edge of the last of its flops,
    # and d_fdiv raises its output when its count passes n, so a start count
    # of c gives the first edge on the (n + 1 - c)th gated clock edge
    stages = max(1, timing.latency - n + 1)
    params = {"beh_fit_div_delay": timing.delay, "beh_fit_n": n, "beh_fit_stages": stages,
              "beh_fit_count": (n + 1 - (timing.latency - stages + 1)) % n}
    trial = divider_run(corner, f"fit_divider_n{n}_trial", n, frequency, "divn_fit", params)
    params["beh_fit_div_delay"] = 2 * timing.delay - trial.delay
    if params["beh_fit_div_delay"] < 0.1e-12:
        raise spice.SpiceError(f"the behavioural divider's own delay of {(trial.delay - timing.delay) * 1e12:.2f} ps "
                               f"exceeds the transistor divider's {timing.delay * 1e12:.2f} ps")
    check = divider_run(corner, f"fit_divider_n{n}_check", n, frequency, "divn_fit", params)
    if check.latency != timing.latency:
        raise spice.SpiceError(f"the fitted divider starts after {check.latency} cycles, "
                               f"the transistor divider after {timing.latency}")
    if abs(check.delay - timing.delay) > 1e-12:
        raise spice.SpiceError(f"the fitted divider's delay is {check.delay * 1e12:.2f} ps, "
                               f"the transistor divider's {timing.delay * 1e12:.2f} ps")
    return params


def divider_latency(params):
    """Clock edges from rstb's release to the first feedback edge of divn_fit with these parameters."""
    n = int(params["beh_fit_n"])
    count = int(params["beh_fit_count"])
    return int(params["beh_fit_stages"]) - 1 + (n + 1 - count if count else 1)
