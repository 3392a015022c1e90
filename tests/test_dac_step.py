"""Pump DAC steps at the top bit"""

import importlib.util
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench_dac", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

UNIT = 1.5e-6


def table(weights=(1, 2, 4, 8, 16)):
    """Currents of codes 1 to 31 from the bits' weights, in units."""
    return [UNIT * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(1, 32)]


def test_an_even_dac_steps_by_one_unit():
    assert bench.top_step_pct(table(), "pump") == pytest.approx(100.0)


def test_a_top_bit_drawn_at_half_width_steps_down():
    # Code 16 gives 8 units against 15 at code 15
    assert bench.top_step_pct(table((1, 2, 4, 8, 8)), "pump") == pytest.approx(-700.0)


def test_a_top_bit_drawn_at_twice_its_width_steps_by_seventeen():
    assert bench.top_step_pct(table((1, 2, 4, 8, 32)), "pump") == pytest.approx(1700.0)


def test_weak_lower_bits_raise_the_step():
    # The lower bits at 0.9 of their weight give 13.5 units at code 15
    step = bench.top_step_pct(table((0.9, 1.8, 3.6, 7.2, 16)), "pump")
    assert step == pytest.approx(100 * (16 - 13.5) / 0.9)


@pytest.mark.parametrize("code", [15, 16])
def test_an_unmeasured_code_fails(code):
    values = table()
    values[code - 1] = math.nan
    with pytest.raises(loop.LoopError):
        bench.top_step_pct(values, "pump")


@pytest.mark.parametrize("values", [None, [], [UNIT] * 15, table()[:15] + [-UNIT] + table()[16:]])
def test_a_missing_or_garbled_table_fails(values):
    with pytest.raises(loop.LoopError):
        bench.top_step_pct(values, "pump")


def test_dac_figures_name_each_pump():
    params = {"ip_code_a": table(), "ii_code_a": table((1, 2, 4, 8, 8))}
    figures = bench.dac_figures(params)
    assert figures["ip_top_step_pct"] == pytest.approx(100.0)
    assert figures["ii_top_step_pct"] == pytest.approx(-700.0)
