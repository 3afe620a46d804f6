"""The mismatch bench's pure parts (pohtap.mismatch): parameter names, the stage delay, the root-sum-square,
the sensitivity run's control block, the bracketed search and the product's own deck where its netlists are
built."""
import os
from pathlib import Path

import numpy as np
import pytest

from pohtap import mismatch, taps

ROOT = Path(__file__).resolve().parent.parent


def test_param_name():
    assert mismatch.param_name("Nxs_N2") == "s_nxs_n2"
    with pytest.raises(taps.DeckError):
        mismatch.param_name("N.x")


def ramp_pair(t0, t1, t):
    """An input ramp through 0.35 V at t0 and an output ramp through it at t1 (10 ps ramps, 0.7 V)."""
    vin = np.clip((t - t0) / 10e-12 + 0.5, 0, 1) * 0.7
    vout = np.clip((t - t1) / 10e-12 + 0.5, 0, 1) * 0.7
    return vin, vout


def test_stage_delay_rising_and_lost_pulse():
    t = np.linspace(0, 1e-9, 2001)
    vin, vout = ramp_pair(500e-12, 548e-12, t)
    d = mismatch.stage_delay(t, vin, vout, 0.35, 400e-12, 400e-12, True)
    assert d == pytest.approx(48e-12, abs=0.05e-12)
    with pytest.raises(mismatch.MismatchError):
        mismatch.stage_delay(t, vin, vout, 0.35, 600e-12, 400e-12, True)
    vin, vout = ramp_pair(500e-12, 720e-12, t)
    with pytest.raises(mismatch.MismatchError):
        mismatch.stage_delay(t, vin, vout, 0.35, 400e-12, 400e-12, True)


def test_rss():
    assert mismatch.rss([3, 4]) == pytest.approx(5)
    with pytest.raises(ValueError):
        mismatch.rss([])
    with pytest.raises(ValueError):
        mismatch.rss([1, np.nan])


def test_sensitivity_control():
    text = mismatch.sensitivity_control(["s_a", "s_b"], [0.01, 0.02], ["a.raw", "b.raw"], "nom.raw",
                                        ["v(n0)", "v(n1)"])
    lines = text.splitlines()
    assert lines[0] == ".control" and lines[-1] == ".end"
    assert "write nom.raw v(n0) v(n1)" in lines
    assert lines.index("alterparam s_a = 1.000000e-02") < lines.index("write a.raw v(n0) v(n1)")
    assert "alterparam s_b = 0" in lines
    with pytest.raises(ValueError):
        mismatch.sensitivity_control(["s_a"], [0.0], ["a.raw"], "nom.raw", ["v(n0)"])
    with pytest.raises(ValueError):
        mismatch.sensitivity_control(["s_a"], [0.01, 0.02], ["a.raw"], "nom.raw", ["v(n0)"])


def test_shifts():
    assert mismatch.shifts(50.0, {"a": 51.5, "b": 49.0}) == {"a": 1.5, "b": -1.0}
    with pytest.raises(ValueError):
        mismatch.shifts(0.0, {"a": 1.0})


def test_bracket_next_stays_inside():
    pts = [(0.2, 600.0), (0.5, 300.0)]
    v = mismatch.bracket_next(pts, 400.0)
    assert 0.2 + 0.075 <= v <= 0.5 - 0.075
    v = mismatch.bracket_next(pts, 310.0)
    assert v == pytest.approx(0.5 - 0.075)
    with pytest.raises(mismatch.MismatchError):
        mismatch.bracket_next(pts, 700.0)


def test_short_name():
    assert mismatch.short("Nxs_N2", "xs") == "N2"
    assert mismatch.short("Nxbias_N10", "xbias") == "N10"


@pytest.mark.skipif(not (ROOT / "build/netlist/vcdl_stage.spice").is_file(), reason="make netlists first")
def test_deck_puts_every_stage_and_bias_transistor_under_mismatch(monkeypatch):
    nets = [ROOT / f"build/netlist/{c}.spice" for c in ("bias", "vcdl_stage", "tapbuf")]
    lib = taps.read_library(nets)
    deck = mismatch.build(lib)
    names = {d.name.lower() for d in deck.devices}
    stage_n = sum(1 for e in lib["vcdl_stage"].elements if e.kind == "N")
    bias_n = sum(1 for e in lib["bias"].elements if e.kind == "N")
    assert sum(n.startswith("nxs_") for n in names) == stage_n
    assert sum(n.startswith("nxbias_") for n in names) == bias_n
    assert not any(n.startswith(("nxa_", "nxl_")) for n in names)
    text = mismatch.device_lines(deck, True)
    assert all(f".param {p}=0" in text for p in deck.params)
