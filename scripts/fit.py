"""Behavioural ring, converter and divider fitted to their transistor runs"""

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
    def attempt(step):
        control = loopdeck.control(tstop, step, "waves.dat", probes)
        if grid:
            # Resample, because the behavioural divider's events force steps of
            # 1e-20 s that wrdata prints as repeated times
            at = next(index for index, line in enumerate(control) if line.startswith("tran "))
            control[at] = f"tran {grid:.3e} {tstop:.9e} 0 {step:.3e} uic"
            control.insert(at + 1, "linearize " + " ".join(probes))
        deck = "\n".join([f"puttick fit {name}"] + loopdeck.cell_lines(corner.corner) + lines +
                         control) + "\n"
        spice.run(deck, folder, "run", expect=["waves.dat"])

    # Once more at a smaller step, as the loop decks do
    spice.retry_stall(name, folder, (lambda: attempt(tmax), lambda: attempt(0.6 * tmax)))
    return waves.read(folder / "waves.dat", tstop, probes)


def ring_point(corner, band, vreg):
    """Frequency, mean supply current and converter delay of the transistor ring at one vreg."""
    controls = [f"Vband{index} band{index} 0 {{vdd}}" if band >> index & 1 else
                f"Vband{index} band{index} 0 0" for index in range(4)]
    lines = [f"Vreg vreg 0 pwl(0 0 0.5n {vreg:.5f})",
             "Vsupply vdd 0 {vdd}", *controls,
             "xring vreg band0 band1 band2 band3 ckp ckn 0 ring",
             "xr2c ckp ckn ck vdd 0 r2c",
             "Cck ck 0 3f"]
    data = _run(corner, f"fit_ring_{vreg * 1e3:.0f}mv", lines, T_STOP, calibrate.RING_STEP,
                ["v(ck)", "v(ckp)", "v(ckn)", "i(vreg)"])
    t = data["time"]
    edges = measure.crossings(t, data["v(ck)"], corner.vdd / 2, "rise")
    edges = edges[edges >= T_STOP - T_MEASURE]
    if edges.size < 3:
        raise spice.SpiceError(f"the ring gave {edges.size} edges at vreg {vreg} V")
    frequency = measure.edge_rate(edges)
    current = measure.average_power(t, data["i(vreg)"], 1.0, edges[0], edges[-1])
    ring = measure.crossings(t, data["v(ckp)"] - data["v(ckn)"], 0.0, "rise")
    delay = measure.edge_delay(ring, edges, 0.5 / frequency)
    return frequency, current, delay


def fit_ring(corner, band, v0, span=0.03):
    """ring_fit and r2c_fit parameters: quadratic frequency and linear current about v0, and the converter's delay."""
    volts = np.array([v0 - span, v0, v0 + span])
    with concurrent.futures.ThreadPoolExecutor(len(volts)) as pool:
        points = list(pool.map(lambda value: ring_point(corner, band, value), volts))
    frequency = np.array([point[0] for point in points])
    current = np.array([point[1] for point in points])
    f2, f1, f0 = np.polyfit(volts - v0, frequency, 2)
    i1, i0 = np.polyfit(volts - v0, current, 1)
    return {"beh_fit_v0": v0, "beh_fit_f0": f0, "beh_fit_f1": f1, "beh_fit_f2": f2,
            "beh_fit_i0": i0, "beh_fit_i1": i1, "beh_fit_ck_delay": points[1][2]}


def _divider_release(n, frequency):
    """Supply, ratio and rstb lines of a divider run, its release time and its end."""
    period = 1 / frequency
    release = 20.25 * period
    controls = [f"Vn{index} n{index} 0 {{vdd}}" if n >> index & 1 else f"Vn{index} n{index} 0 0"
                for index in range(5)]
    lines = ["Vsupply vdd 0 pwl(0 0 100p {vdd})", *controls,
             f"Vrstb rstb 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})",
             "Cfb fb 0 1f"]
    return lines, release, release + 3 * n * period


def divider_run(corner, name, n, frequency):
    """Clock and feedback edges of the transistor divider after its release."""
    period = 1 / frequency
    lines, release, tstop = _divider_release(n, frequency)
    lines += [
        f"Vck cksrc 0 pulse(0 {{vdd}} 0 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
        "Rck cksrc ck 200",
        # About the divider's own clock load, which the behavioural one lacks
        "Cck ck 0 2f",
        f"xdiv ck n0 n1 n2 n3 n4 rstb fb vdd 0 divn"]
    data = _run(corner, name, lines, tstop, 2e-12, ["v(ck)", "v(fb)"], grid=0.25e-12)
    t = data["time"]
    ck = measure.crossings(t, data["v(ck)"], corner.vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], corner.vdd / 2, "rise")
    return measure.divider_timing(ck, fb, release, n)


def model_divider_run(corner, name, n, frequency, params):
    """The same release of divn_fit, its clock a phase ramp that crosses each integer at a clock edge."""
    release_lines, release, tstop = _divider_release(n, frequency)
    values = {**params, "beh_fit_f0": frequency}
    lines = [f".include {loopdeck.ROOT / 'benches' / 'behavioural.sp'}"]
    lines += [f".param {key}={value:.12g}" for key, value in values.items()]
    lines += release_lines + [
        f"Vck ck 0 pwl(0 0 {tstop:.9e} {tstop * frequency:.9e})",
        "xdiv ck n0 n1 n2 n3 n4 rstb fb vdd 0 divn_fit"]
    data = _run(corner, name, lines, tstop, 2e-12, ["v(fb)"], grid=0.25e-12)
    fb = measure.crossings(data["time"], data["v(fb)"], corner.vdd / 2, "rise")
    ck = np.arange(1, int(tstop * frequency) + 1) / frequency
    return measure.divider_timing(ck, fb, release, n)


def fit_divider(corner, n, frequency):
    """divn_fit parameters: clock-to-output delay, and latency after rstb.

    The transistor divider is run at n times the reference, and divn_fit,
    given its delay and latency, must then give the same latency and ratio,
    and its delay within a picosecond.
    """
    timing = divider_run(corner, f"fit_divider_n{n}", n, frequency)
    if not 1 <= timing.latency <= n + 2:
        raise spice.SpiceError(f"the divider's latency of {timing.latency} cycles lies outside 1 to {n + 2}")
    params = {"beh_fit_div_delay": timing.delay, "beh_fit_n": n, "beh_fit_latency": timing.latency}
    check = model_divider_run(corner, f"fit_divider_n{n}_check", n, frequency, params)
    if check.latency != timing.latency:
        raise spice.SpiceError(f"the fitted divider starts after {check.latency} cycles, "
                               f"the transistor divider after {timing.latency}")
    if abs(check.delay - timing.delay) > 1e-12:
        raise spice.SpiceError(f"the fitted divider's delay is {check.delay * 1e12:.2f} ps, "
                               f"the transistor divider's {timing.delay * 1e12:.2f} ps")
    return params


def fit_loop(corner, band, v0, n, frequency):
    """Parameters of the fitted ring, converter and divider, their runs side by side.

    The two fits are independent, and they stand in a loop bench's longest
    chain.
    """
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        ring = pool.submit(fit_ring, corner, band, v0)
        divider = pool.submit(fit_divider, corner, n, frequency)
        return {**ring.result(), **divider.result()}


def divider_latency(params):
    """Clock edges from rstb's release to the first feedback edge of divn_fit with these parameters."""
    return int(params["beh_fit_latency"])


# Blocks that the fitted models replace in a loop deck; the prescaler and
# output buffer only load ck, which carries no clock there
MODELS = {"ring": "ring_fit", "r2c": "r2c_fit", "divn": "divn_fit", "presc": "presc_stub",
          "obuf": "obuf_stub"}


def clock_edges(models, t, ck, vdd):
    """Rising edges of ck: integer crossings of its phase in a deck with the fitted models, else mid-rail crossings."""
    if isinstance(models, dict) and models.get("r2c") == MODELS["r2c"]:
        return measure.ramp_crossings(t, ck)
    return measure.crossings(t, ck, vdd / 2, "rise")
