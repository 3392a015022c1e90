"""Band search and gain calibration"""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import calibrate  # noqa: E402
import spice  # noqa: E402


class Oscillator:
    """Bands 7 % apart, with a gain of kv Hz per volt of vreg."""

    def __init__(self, f0=2.0e9, step=1.07, kv=20e9):
        self.f0, self.step, self.kv = f0, step, kv
        self.asked = []

    def frequency(self, band, psel, code=16):
        self.asked.append((band, psel))
        vreg = calibrate.G_I * calibrate.PRESET_SPAN / 2 * (psel - 1)
        return self.f0 * self.step ** band + self.kv * vreg


def quiet(text):
    pass


def test_band_search_picks_the_nearest_band():
    oscillator = Oscillator()
    band, seen = calibrate.band_search(oscillator, 4.0e9, log=quiet)
    expected = min(range(16), key=lambda code: abs(2.0e9 * 1.07 ** code - 4.0e9))
    assert band == expected == 10
    assert all(psel == 1 for _, psel in oscillator.asked)


def test_band_search_nearest_on_either_side():
    # Target just above band 9 and just below band 10, in both orders
    low = Oscillator(f0=4.0e9 / 1.07 ** 9 * 0.999)
    assert calibrate.band_search(low, 4.0e9, log=quiet)[0] == 9
    high = Oscillator(f0=4.0e9 / 1.07 ** 10 * 1.001)
    assert calibrate.band_search(high, 4.0e9, log=quiet)[0] == 10


def test_band_search_at_the_range_ends():
    assert calibrate.band_search(Oscillator(f0=5e9), 4.0e9, log=quiet)[0] == 0
    assert calibrate.band_search(Oscillator(f0=1e9), 4.0e9, log=quiet)[0] == 15


def test_gain_code_known_answer():
    oscillator = Oscillator(kv=20e9)
    code, kv, low, high = calibrate.gain_code(oscillator, 10, log=quiet)
    assert kv == pytest.approx(20e9, rel=1e-9)
    ideal = 2 * math.pi * calibrate.FC * calibrate.N / (20e9 * calibrate.G_P * calibrate.UNIT_IR)
    assert code == round(ideal) == 16
    assert high > low


def test_gain_code_halves_with_twice_the_gain():
    code_low, _, _, _ = calibrate.gain_code(Oscillator(kv=20e9), 10, log=quiet)
    code_high, _, _, _ = calibrate.gain_code(Oscillator(kv=40e9), 10, log=quiet)
    assert code_low == 2 * code_high


def test_gain_code_clamps_to_the_code_range():
    assert calibrate.gain_code(Oscillator(kv=1e9), 10, log=quiet)[0] == 31
    assert calibrate.gain_code(Oscillator(kv=1e12), 10, log=quiet)[0] == 1


def test_gain_code_refuses_a_falling_gain():
    with pytest.raises(spice.SpiceError, match="not positive"):
        calibrate.gain_code(Oscillator(kv=-20e9), 10, log=quiet)


def sequential_search(oscillator, target):
    """The sequencer's band search, one count at a time."""
    band = 0
    for bit in (3, 2, 1, 0):
        if oscillator.frequency(band | 1 << bit, 1) <= target:
            band |= 1 << bit
    near = [key for key in (band, band + 1) if key <= 15]
    return min(near, key=lambda key: abs(oscillator.frequency(key, 1) - target))


@pytest.mark.parametrize("f0", [0.9e9, 1.6e9, 2.0e9, 2.37e9, 3.1e9, 4.0e9, 4.3e9])
def test_band_search_ends_where_the_sequencer_does(f0):
    oscillator = Oscillator(f0=f0)
    band, seen = calibrate.band_search(oscillator, 4.0e9, log=quiet)
    assert band == sequential_search(Oscillator(f0=f0), 4.0e9)
    # Two rounds of three runs and the neighbours: at most seven runs, each band once
    assert len(oscillator.asked) == len(set(oscillator.asked)) <= 7


# Ratio other than 16

def test_sequence_searches_and_codes_at_the_ratio_given():
    oscillator = Oscillator()
    band, _, code, _, _, _ = calibrate.sequence(oscillator, log=quiet, n=10)
    assert band == calibrate.band_search(Oscillator(), 2.5e9, log=quiet)[0]
    assert code == calibrate.gain_code(Oscillator(), band, log=quiet, n=10)[0]
    assert code < calibrate.gain_code(Oscillator(), band, log=quiet, n=16)[0]


# A deck that continues another run

def test_a_state_start_takes_every_node_and_no_operating_point(tmp_path):
    corner = calibrate.Corner("tt", work=tmp_path)
    folder, lines = corner.start("loop", ["* Sources"], state={"xpll.vi": 0.4462, "xpll.xring.phase": 558.8})
    assert ".ic v(xpll.vi)=0.4462" in lines
    assert ".ic v(xpll.xring.phase)=558.8" in lines
    assert not (folder / "op").exists()


# Band search one step at a time

@pytest.mark.parametrize("f0", [0.9e9, 1.6e9, 2.0e9, 2.37e9, 3.1e9, 4.0e9, 4.3e9])
def test_band_search_one_step_at_a_time_counts_only_the_sequencers_bands(f0):
    ahead = calibrate.band_search(Oscillator(f0=f0), 4.0e9, log=quiet)
    oscillator = Oscillator(f0=f0)
    band, seen = calibrate.band_search(oscillator, 4.0e9, log=quiet, ahead=False)
    assert band == ahead[0] == sequential_search(Oscillator(f0=f0), 4.0e9)

    # Four steps and the neighbours, each band once
    assert len(oscillator.asked) == len(set(oscillator.asked)) <= 6
    assert set(seen) <= set(ahead[1])


def test_a_stalled_run_retries_at_the_fine_step_with_the_default_options(monkeypatch, tmp_path):
    corner = calibrate.Corner("tt", work=tmp_path)
    decks = []

    def run(deck, folder, name="run", timeout=0, expect=()):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SpiceError("run.sp: ngspice reported 'Timestep too small'")

    monkeypatch.setattr(corner, "start", lambda *args: (tmp_path, ["puttick test"]))
    monkeypatch.setattr(calibrate.spice, "run", run)
    monkeypatch.setattr(calibrate.waves, "read", lambda *args: {"time": []})
    corner.simulate("case", [], 20e-9, 50e-12, ["v(fb)"], options=".options method=trap chgtol=1e-17 trtol=2",
                    tstep=1e-12)
    assert len(decks) == 2
    assert ".options method=trap chgtol=1e-17 trtol=2" in decks[0]
    assert "tran 1.000e-12 2.000000000e-08 0.000000000e+00 5.000e-11 uic" in decks[0]
    assert ".options method=trap trtol=1\n" in decks[1]
    assert "tran 3.000e-12 2.000000000e-08 0.000000000e+00 3.000e-12 uic" in decks[1]


def test_a_run_that_fails_otherwise_is_not_retried(monkeypatch, tmp_path):
    corner = calibrate.Corner("tt", work=tmp_path)

    def run(deck, folder, name="run", timeout=0, expect=()):
        raise spice.SpiceError("run.sp: ngspice reported 'singular matrix'")

    monkeypatch.setattr(corner, "start", lambda *args: (tmp_path, ["puttick test"]))
    monkeypatch.setattr(calibrate.spice, "run", run)
    with pytest.raises(spice.SpiceError, match="singular"):
        corner.simulate("case", [], 20e-9, 5e-12, ["v(fb)"])
