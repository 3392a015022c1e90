"""Sampled loop in time"""

import bisect
import math

# Port states of the prescaler in counting order (q0..q3, q0 and q2 inverted)
PRESCALER_STATES = (
    (1, 0, 1, 0),
    (0, 0, 1, 0),
    (0, 1, 1, 0),
    (0, 1, 0, 0),
    (0, 1, 0, 1),
    (1, 1, 0, 1),
    (1, 0, 0, 1),
    (1, 0, 1, 1),
)

# Detector timing
PFD_RESET_S = 55e-12
INPHASE_SAMPLE_S = 150e-12

# Pump compliance on vi
VI_MIN = 0.1
VI_MAX = 0.65

# Pump codes in the measured current tables
CODE_MAX = 31

# Preset taps as the logic selects them, eight a preset span from one span
# below vpre_lo, tap 8 at vpre_lo and tap 12 at vpre_mid
TAP_STEPS = 8
TAP_COUNT = 16
LO_TAP = 8
MID_TAP = 12

# Between vpre_mid, vpre_lo and vpre_hi vi settles on Ci through 9.3 kOhm,
# taken from the lpf bench at ss. There vi comes within 1 mV 136 ns after the
# step from vpre_lo to vpre_hi, and the slowest step (vpre_mid to vpre_lo)
# decays with 38 ns on Ci = 4.08 pF. The step from vpre_lo to a tap follows the
# corner's own measured settling (tap_settling) where the parameters hold it.
PRESET_R_OHM = 9.3e3


def tap_residual(settling, tap, t_s, tau_s=None):
    """Share of the step from vpre_lo to a tap still to go t_s after the select, from the measured settling.

    Between samples the residual is interpolated; past the last sample it
    decays from there with tau_s. A tap without a measured residual raises
    KeyError.
    """
    times = settling["t_s"]
    residual = settling["residual"][str(tap)]
    if len(times) != len(residual) or len(times) < 2:
        raise ValueError(f"the settling of tap {tap} has {len(residual)} samples for {len(times)} times")
    if t_s <= times[0]:
        return residual[0]
    if t_s <= times[-1]:
        index = bisect.bisect_right(times, t_s)
        t0, t1 = times[index - 1], times[index]
        return residual[index - 1] + (residual[index] - residual[index - 1]) * (t_s - t0) / (t1 - t0)
    if tau_s is None:
        raise ValueError(f"{t_s * 1e9:.1f} ns lies past the settling measured for tap {tap}")
    return residual[-1] * math.exp(-(t_s - times[-1]) / tau_s)


def plan_params(corner="plan"):
    """Loop parameters from the plan's numbers, not from a measurement.

    Kv is 5*f per volt of vreg (about 20 GHz/V at 4 GHz), bands step 7 %
    from 2.1 GHz at vpre_mid, every band spans vi from 0.3 to 0.55 V, and
    the filter is the re-centred one (R 1.5 kOhm, Cp 4.4 pF, Ci 3.4 pF).
    """
    vcm = 0.45
    g_p = g_i = 0.5
    ip_unit = 2e-6
    r_ohm = 1.5e3
    span = 20 * ip_unit * r_ohm
    vi_points = [0.15 + 0.05 * k for k in range(10)]
    ring = {}
    for band in range(16):
        f_mid = 2.1e9 * 1.07 ** band
        vreg_mid = (g_p + g_i) * vcm
        vreg = [g_p * vcm + g_i * vi for vi in vi_points]
        freq = [f_mid * (1 + 5 * (v - vreg_mid)) for v in vreg]
        ring[str(band)] = {"vi": vi_points, "vreg": vreg, "freq_hz": freq}
    return {
        "corner": corner,
        "vdd": 0.7,
        "temp": 25,
        "f_ref": 250e6,
        "vcm": vcm,
        "vpre_lo": vcm - span / 2,
        "vpre_mid": vcm,
        "vpre_hi": vcm + span / 2,
        "ring": ring,
        "g_p": g_p,
        "g_i": g_i,
        "reg_pole_hz": 133e6,
        "ip_unit_a": ip_unit,
        "alpha": 1 / 32,
        "r_ohm": r_ohm,
        "cp_f": 4.4e-12,
        "ci_f": 3.4e-12,
        "div_delay_s": 11e-12,
        "seeds": [{"ip_unit_a": ip_unit, "alpha": 1 / 32, "span_v": span}],
        "vcm_z": {"freq_hz": [1e3, 1e10], "re_ohm": [0.0, 0.0], "im_ohm": [0.0, 0.0]},
    }


def settled_since(errors, limit_s=60e-12):
    """Time of the first feedback edge after the last one off by more than limit_s.

    errors holds (time, error) pairs in time order. Returns inf while the
    last edge is still off, or when there is no edge at all.
    """
    last_bad = None
    for index, (t, error) in enumerate(errors):
        if abs(error) > limit_s:
            last_bad = index
    if not errors or last_bad == len(errors) - 1:
        return math.inf
    return errors[0 if last_bad is None else last_bad + 1][0]


class Table:
    """Piecewise-linear curve, extended linearly past its ends."""

    def __init__(self, x, y):
        pairs = sorted(zip(x, y))
        if len(pairs) < 2:
            raise ValueError("a tuning curve needs two points or more")
        self.x = [float(p[0]) for p in pairs]
        self.y = [float(p[1]) for p in pairs]
        if any(b <= a for a, b in zip(self.x, self.x[1:])):
            raise ValueError("a tuning curve's abscissa must rise strictly")

    def __call__(self, value):
        index = bisect.bisect_right(self.x, value) - 1
        index = min(max(index, 0), len(self.x) - 2)
        x0, x1 = self.x[index], self.x[index + 1]
        y0, y1 = self.y[index], self.y[index + 1]
        return y0 + (y1 - y0) * (value - x0) / (x1 - x0)


def code_table(params, key):
    """Measured current of every code from 1 to CODE_MAX, or None when the parameters hold none.

    NaN marks a code that the bench did not measure, and reading it fails.
    """
    table = params.get(key)
    if table is None:
        return None
    if not isinstance(table, list) or len(table) != CODE_MAX:
        raise ValueError(f"{key} must list the current of every code from 1 to {CODE_MAX}")
    currents = [float(value) for value in table]
    if not all(math.isnan(value) or (math.isfinite(value) and value > 0) for value in currents):
        raise ValueError(f"{key} holds a current that is not finite and positive")
    return currents


def preset_taps(params):
    """Voltages of preset taps 0 to 15, measured, or in equal steps of an eighth
    of the preset span from one span below vpre_lo, tap 8 at vpre_lo."""
    taps = params.get("vpre_taps")
    if taps is None:
        low, high = float(params["vpre_lo"]), float(params["vpre_hi"])
        return [low + (high - low) * (tap - LO_TAP) / TAP_STEPS for tap in range(TAP_COUNT)]
    if not isinstance(taps, list) or len(taps) != TAP_COUNT:
        raise ValueError(f"vpre_taps must list {TAP_COUNT} voltages")
    return [float(tap) for tap in taps]


def seed_ratio(seed, key, nominal):
    """A seed's value of key over the nominal one, 1 without a seed."""
    if seed is None:
        return 1.0
    value = seed.get(key) if isinstance(seed, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValueError(f"the seed's {key} is {value!r}, not a positive number")
    return float(value) / nominal


class Loop:
    """The loop stepped event by event: ring edges, reference edges,
    feedback edges, detector resets and inphase samples.

    The logic's outputs come in through set_controls(); step() runs to the
    next event and returns it, so that a testbench can drive the logic's
    clock inputs from it. A mismatch seed scales the pump currents and
    places the presets about vpre_mid with its own span.
    """

    def __init__(self, params, n=16, ref_phase_s=0.0, start_s=0.0, seed=None):
        self.params = params
        self.f_ref = float(params["f_ref"])
        self.t_ref = 1 / self.f_ref
        self.vcm = float(params["vcm"])
        self.g_p = float(params["g_p"])
        self.tau_reg = 1 / (2 * math.pi * float(params["reg_pole_hz"]))
        self.ip_unit = float(params["ip_unit_a"])
        self.alpha = float(params["alpha"])
        self.r = float(params["r_ohm"])
        self.cp = float(params["cp_f"])
        self.ci = float(params["ci_f"])
        self.tau_preset = PRESET_R_OHM * self.ci
        self.tap_settling = params.get("tap_settling")
        self.measured = params.get("corner") != "plan"
        self.tap_step = None

        # pumps and presets, with a seed's scaling
        self.ip_code = code_table(params, "ip_code_a")
        self.ii_code = code_table(params, "ii_code_a")
        if (self.ip_code is None) != (self.ii_code is None):
            raise ValueError("the parameters hold one pump's code table without the other's")
        self.ip_scale = seed_ratio(seed, "ip_unit_a", self.ip_unit)
        self.alpha_scale = seed_ratio(seed, "alpha", self.alpha)
        low, mid, high = (float(params[k]) for k in ("vpre_lo", "vpre_mid", "vpre_hi"))
        span = seed_ratio(seed, "span_v", high - low)
        self.presets = [mid + (low - mid) * span, mid, mid + (high - mid) * span]
        self.taps = [mid + (tap - mid) * span for tap in preset_taps(params)]
        self.div_delay = float(params["div_delay_s"])
        self.pfd_reset = float(params.get("pfd_reset_s", PFD_RESET_S))
        self.vreg_of_vi = {}
        self.freq_of_vreg = {}
        for band in range(16):
            curve = params["ring"][str(band)]
            # A band measured at one vi alone, which calibration never
            # visits, gets no curve, and running in it fails
            if len(curve["vi"]) < 2:
                continue
            self.vreg_of_vi[band] = Table(curve["vi"], curve["vreg"])
            self.freq_of_vreg[band] = Table(curve["vreg"], curve["freq_hz"])

        # controls from the logic
        self.n = n
        self.band = 8
        self.code = 16
        self.psel = 1
        self.ptap = MID_TAP
        self.preset = True
        self.pfdrst = True
        self.rstb = False
        self.en = False

        # analog state
        self.t = start_s
        self.vp = self.vcm
        self.vi = self.presets[1]
        self.vreg = self.curve(self.vreg_of_vi)(self.vi)
        self.phase = 0.0
        self.edges = 0
        self.hold_control = False
        self.forced_hz = None
        self.scale = lambda t: 1.0

        # reference
        self.ref_start = start_s + ref_phase_s
        self.ref_stop = math.inf
        self.ref_level = 0
        self.next_ref = self.ref_start

        # prescaler, divider and ck8 delay
        self.presc_index = 0
        self.ck8_delay = 0.0
        self.ck8_pending = []
        self.ck8 = 0
        self.div_count = 0
        self.fb_pending = []

        # detector
        self.up = False
        self.dn = False
        self.reset_at = math.inf
        self.samples = []
        self.ref_ok = True
        self.fb_ok = True
        self.inphase = 1

        # records
        self.ref_edges = []
        self.fb_edges = []
        self.errors = []

    # controls

    def curve(self, tables):
        if self.band not in tables:
            raise ValueError(f"band {self.band} has a tuning point at one vi alone, so the ring cannot run in it")
        return tables[self.band]

    def preset_voltage(self):
        """vpre_lo at psel 0, vpre_hi at 2, and the tap that ptap selects at 1 and 3."""
        if self.psel == 0:
            return self.presets[0]
        if self.psel == 2:
            return self.presets[2]
        return self.taps[self.ptap]

    def select_tap(self, before):
        """Follow a step from vpre_lo to a tap on its measured settling, from here on."""
        self.tap_step = None
        if before[0] != 0 or (self.psel, self.ptap) == before or self.psel == 0:
            return
        tap = TAP_COUNT if self.psel == 2 else self.ptap
        if self.tap_settling is None:
            if self.measured:
                raise ValueError(f"the parameters of corner {self.params.get('corner')} hold no tap "
                                 "settling, so the step from vpre_lo to a tap cannot be modelled")
            return
        if str(tap) not in self.tap_settling["step_v"]:
            raise ValueError(f"the settling from vpre_lo to tap {tap} was not measured")
        if str(tap) in self.tap_settling["residual"]:
            self.tap_step = (tap, self.t, self.vi)

    def set_controls(self, band=None, code=None, psel=None, preset=None, pfdrst=None,
                     rstb=None, n=None, en=None, ptap=None):
        before = (self.psel, self.ptap)
        if band is not None:
            self.band = int(band)
        if code is not None:
            self.code = int(code)
        if psel is not None:
            self.psel = int(psel) & 3
        if ptap is not None:
            self.ptap = int(ptap) & 15
        if (self.psel, self.ptap) != before:
            self.select_tap(before)
        if preset is not None:
            self.preset = bool(preset)
        if pfdrst is not None:
            self.pfdrst = bool(pfdrst)
            if self.pfdrst:
                self.up = self.dn = False
                self.reset_at = math.inf
        if rstb is not None:
            if rstb and not self.rstb:
                self.div_count = 0
            self.rstb = bool(rstb)
        if n is not None:
            self.n = int(n)
        if en is not None:
            self.en = bool(en)

    def stop_reference(self, at_s):
        self.ref_stop = at_s

    def restart_reference(self, at_s):
        self.ref_stop = math.inf
        self.next_ref = at_s
        self.ref_level = 0

    # analog

    def frequency(self):
        if not self.en:
            return 0.0
        if self.forced_hz is not None:
            return self.forced_hz
        return self.curve(self.freq_of_vreg)(self.vreg) * self.scale(self.t)

    def pump_currents(self):
        """Proportional and integral pump currents at the code, with UP or DN alone."""
        if self.code < 1:
            return 0.0, 0.0
        if self.ip_code is None:
            proportional = self.code * self.ip_unit * self.ip_scale
            return proportional, proportional * self.alpha * self.alpha_scale
        code = min(self.code, CODE_MAX)
        if math.isnan(self.ip_code[code - 1]) or math.isnan(self.ii_code[code - 1]):
            raise ValueError(f"the pump currents at code {code} were not measured")
        scale = self.ip_scale * self.alpha_scale
        return self.ip_code[code - 1] * self.ip_scale, self.ii_code[code - 1] * scale

    def advance(self, t_next):
        h = t_next - self.t
        if h <= 0:
            return
        self.phase += self.frequency() * h
        sign = 0 if self.hold_control else int(self.up) - int(self.dn)
        proportional, integral = self.pump_currents() if sign else (0.0, 0.0)
        tau = self.r * self.cp
        target = self.vcm + sign * proportional * self.r
        self.vp = target + (self.vp - target) * math.exp(-h / tau)
        if self.preset and self.tap_step is not None:
            tap, since, start = self.tap_step
            preset = self.preset_voltage()
            share = tap_residual(self.tap_settling, tap, t_next - since, self.tau_preset)
            self.vi = preset - (preset - start) * share
        elif self.preset:
            preset = self.preset_voltage()
            self.vi = preset + (self.vi - preset) * math.exp(-h / self.tau_preset)
        else:
            self.vi += sign * integral * h / self.ci
            self.vi = min(max(self.vi, VI_MIN), VI_MAX)
        vreg_target = self.curve(self.vreg_of_vi)(self.vi) + self.g_p * (self.vp - self.vcm)
        self.vreg = vreg_target + (self.vreg - vreg_target) * math.exp(-h / self.tau_reg)
        self.t = t_next

    # events

    def next_ring_edge(self):
        f = self.frequency()
        if f <= 0:
            return math.inf
        return self.t + max(self.edges + 1 - self.phase, 0.0) / f

    def candidates(self):
        return [
            (self.next_ref if self.next_ref < self.ref_stop else math.inf, "ref"),
            (self.next_ring_edge(), "ring"),
            (self.reset_at, "reset"),
            (self.samples[0][0] if self.samples else math.inf, "sample"),
            (self.fb_pending[0] if self.fb_pending else math.inf, "fb"),
            (self.ck8_pending[0][0] if self.ck8_pending else math.inf, "ck8"),
        ]

    def next_event_time(self):
        return min(c[0] for c in self.candidates())

    def step(self):
        """Run to the next event and return (time, kind).

        kind is "ref" (ref_level changed), "ring" (q changed), "ck8",
        "inphase" (inphase changed) or "internal".
        """
        candidates = self.candidates()
        t_event, kind = min(candidates, key=lambda c: c[0])
        if t_event == math.inf:
            raise RuntimeError("the loop has no further event: no reference and no ring")
        self.advance(t_event)

        if kind == "ref":
            self.ref_level ^= 1
            self.next_ref = t_event + self.t_ref / 2
            if self.ref_level:
                self.ref_edges.append(t_event)
                if not self.pfdrst:
                    self.up = True
                    self.arm_reset()
                self.samples.append((t_event + INPHASE_SAMPLE_S, "ref"))
                self.samples.sort()
            return t_event, "ref"

        if kind == "ring":
            self.edges += 1
            self.phase = float(self.edges)
            self.presc_index = (self.presc_index + 1) % 8
            if self.presc_index in (0, 4):
                self.ck8_pending.append((t_event + self.ck8_delay, int(self.presc_index == 4)))
                self.ck8_pending.sort()
            if self.rstb:
                self.div_count += 1
                if self.div_count >= self.n:
                    self.div_count = 0
                    self.fb_pending.append(t_event + self.div_delay)
            return t_event, "ring"

        if kind == "ck8":
            self.ck8 = self.ck8_pending.pop(0)[1]
            return t_event, "ck8"

        if kind == "fb":
            self.fb_pending.pop(0)
            self.fb_edges.append(t_event)
            if self.ref_edges and self.ref_stop == math.inf:
                nearest = self.ref_start + round((t_event - self.ref_start) / self.t_ref) * self.t_ref
                self.errors.append((t_event, t_event - nearest))
            if not self.pfdrst:
                self.dn = True
                self.arm_reset()
            self.samples.append((t_event + INPHASE_SAMPLE_S, "fb"))
            self.samples.sort()
            return t_event, "internal"

        if kind == "reset":
            self.up = self.dn = False
            self.reset_at = math.inf
            return t_event, "internal"

        _, source = self.samples.pop(0)
        quiet = not (self.up or self.dn)
        if source == "ref":
            self.ref_ok = quiet
        else:
            self.fb_ok = quiet
        level = int(self.ref_ok and self.fb_ok)
        if level != self.inphase:
            self.inphase = level
            return t_event, "inphase"
        return t_event, "internal"

    def arm_reset(self):
        if self.up and self.dn and self.reset_at == math.inf:
            self.reset_at = self.t + self.pfd_reset

    def shift_phase(self, seconds):
        """Delay every later ring edge by seconds (zero or more)."""
        if seconds < 0:
            raise ValueError("the ring's phase can only be delayed")
        self.phase -= seconds * self.frequency()

    def reset_detector(self):
        """Clear both detector latches, as a pulse on its reset would."""
        self.up = self.dn = False
        self.reset_at = math.inf

    def run_to_reference_edge(self):
        """Run to the next rising reference edge."""
        while True:
            t, kind = self.step()
            if kind == "ref" and self.ref_level:
                return t

    def q(self):
        return PRESCALER_STATES[self.presc_index]

    def run_until(self, t_end):
        while self.next_event_time() <= t_end:
            self.step()
        self.advance(t_end)

    def phase_error_s(self):
        """Feedback minus nearest reference edge at the last feedback edge."""
        return self.errors[-1][1] if self.errors else math.nan
