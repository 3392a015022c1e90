"""Fitted ring, converter and divider in the loop decks"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import fit  # noqa: E402
import loopdeck  # noqa: E402

PS = 1e-12


def test_clock_edges_of_the_fitted_models_are_integer_crossings():
    t = np.arange(0, 1001) * 5 * PS
    phase = 4e9 * t - 0.1
    edges = fit.clock_edges(dict(fit.MODELS), t, phase, 0.7)
    assert edges[:3] == pytest.approx([25 * PS, 275 * PS, 525 * PS])


def test_clock_edges_of_a_transistor_converter_are_mid_rail_crossings():
    t = np.arange(0, 1001) * 1 * PS
    ck = 0.35 * (1 + np.sin(2 * np.pi * 4e9 * t))
    edges = fit.clock_edges({"ring": "ring_fit"}, t, ck, 0.7)
    assert edges[:2] == pytest.approx([250 * PS, 500 * PS], abs=0.1 * PS)
    assert fit.clock_edges((), t, ck, 0.7) == pytest.approx(edges)


def test_every_fitted_model_replaces_its_block(tmp_path):
    lines = loopdeck.netlist_lines(tmp_path, "tt", dict(fit.MODELS))
    top = (tmp_path / "pll_top.sp").read_text()
    for cell, model in fit.MODELS.items():
        assert cell in loopdeck.CELLS
        assert sum(line.split()[-1] == model for line in top.splitlines() if line.startswith("x")) == 1
    assert any("behavioural.sp" in line for line in lines)


def test_divider_latency_is_the_fitted_one():
    assert fit.divider_latency({"beh_fit_latency": 18.0, "beh_fit_n": 16}) == 18
    with pytest.raises(KeyError):
        fit.divider_latency({"beh_fit_n": 16})
