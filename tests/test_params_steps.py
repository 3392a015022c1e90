"""Time steps of the model bench's ring transients"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import params  # noqa: E402

# Bands at vpre_mid at tt, from a run of the model bench
MID_TT = {0: 2.0205e9, 3: 2.4666e9, 7: 3.2451e9, 8: 3.4495e9, 13: 4.9172e9, 15: 5.6824e9}


def mid_points(vi=0.446):
    return {band: {"freq_hz": freq, "vi": vi} for band, freq in MID_TT.items()}


def test_step_gives_fifty_points_a_cycle():
    print("A step of one fiftieth of the top cycle, on the grid")
    assert params.ring_step(8e9) == pytest.approx(2.5e-12)
    assert params.ring_step(7.8e9) == pytest.approx(2.5e-12)
    assert params.ring_step(8.1e9) == pytest.approx(2.4e-12)
    assert 1 / (params.ring_step(8.1e9) * 8.1e9) >= params.STEPS_PER_CYCLE


def test_step_stops_at_its_limit():
    print("A slow top still steps at STEP_LIMIT at most")
    assert params.ring_step(1e9) == pytest.approx(params.STEP_LIMIT)
    assert params.ring_step(1e9) < params.ring_step(4e9) * 1.5


@pytest.mark.parametrize("top", [0.0, -4e9, math.nan, math.inf, 1e15])
def test_step_refuses_no_top(top):
    with pytest.raises(params.ParamsError):
        params.ring_step(top)


def test_mid_top_lies_above_the_tt_bands():
    print("The static top at vpre_mid lies above every band at tt, and rises with the band")
    for band, freq in MID_TT.items():
        assert params.mid_top_hz([band]) > freq * 1.2
    assert params.mid_top_hz([0]) == pytest.approx(params.MID_TOP_HZ[0])
    assert params.mid_top_hz([15]) == pytest.approx(params.MID_TOP_HZ[1])
    assert params.mid_top_hz([8, 9, 15]) == params.mid_top_hz([15, 8]) > params.mid_top_hz([7])


def test_rise_top_holds_the_fastest_band_with_its_margin():
    print("Below vpre_mid the top is the fastest band's reading there, with margin")
    mid = mid_points()
    assert params.rise_top_hz(mid, [3, 7], 0.30) == pytest.approx(MID_TT[7] * params.TOP_MARGIN)
    assert params.rise_top_hz(mid, [7, 3], 0.30) == pytest.approx(MID_TT[7] * params.TOP_MARGIN)


def test_rise_top_grows_with_vi_above_vpre_mid():
    print("At 0.55 V the top lies above the tt band there (6.118 GHz for band 13)")
    mid = mid_points()
    top = params.rise_top_hz(mid, [8, 13], 0.55)
    assert top == pytest.approx(MID_TT[13] * (1 + params.RISE_PER_VOLT * 0.104) * params.TOP_MARGIN)
    assert 6.118e9 * 1.05 < top < 6.118e9 * 1.3
    assert params.rise_top_hz(mid, [13], 0.50) < top


def test_rise_top_refuses_a_band_without_a_reading():
    with pytest.raises(params.ParamsError, match="vpre_mid"):
        params.rise_top_hz(mid_points(), [7, 9], 0.3)


class _Pool:
    def __init__(self):
        self.calls = []

    def submit(self, function, *args):
        self.calls.append(args)
        return None


def test_tuning_jobs_give_each_half_its_own_top():
    print("Each half of a vi's bands runs at the top of its own bands")
    pool = _Pool()
    params.tuning_jobs(pool, None, "mid", "vpre_mid", 0.45, range(16), params.mid_top_hz)
    parts = [call[4] for call in pool.calls]
    tops = [call[5] for call in pool.calls]
    assert parts == [list(range(8)), list(range(8, 16))]
    assert tops == pytest.approx([params.mid_top_hz([7]), params.MID_TOP_HZ[1]])
    assert params.ring_step(tops[0]) > params.ring_step(tops[1])


def sine_waves(bands, starts, tstop, freqs, sample=0.25e-12):
    t = np.arange(0, tstop, sample)
    freq = np.select([t < start for start in starts[1:]], freqs[:-1], freqs[-1])
    ck = 0.35 + 0.35 * np.sin(2 * math.pi * np.cumsum(freq) * sample)
    flat = np.full_like(t, 0.45)
    return {"time": t, "v(ck)": ck, "v(vreg)": flat, "v(vreg_out)": flat, "v(vi)": flat}


def test_band_points_check_steps_at_the_run_step():
    print("A band faster than the run's step allows fails, at the run's own step")
    bands = [7, 8]
    starts, tstop = params.schedule(bands, 0.45)
    data = sine_waves(bands, starts, tstop, [3.2e9, 3.4e9])
    points = params.band_points(data, bands, starts, tstop, 0.7, "test", 5.5e-12)
    assert points[8]["freq_hz"] == pytest.approx(3.4e9, rel=1e-3)
    with pytest.raises(params.measure.MeasureError, match="steps a cycle"):
        params.band_points(data, bands, starts, tstop, 0.7, "test", 6e-12)
