"""The loop bench's own logic on synthetic data: following an edge through the taps, the band search,
the input sources. No simulation is run here."""
import numpy as np
import pytest

from pohtap import loop, runner

T = 400e-12


def taps_for(D, n_edges=5, t0=100e-12, stage_jitter=None):
    stage = D / 8
    p0 = t0 + T * np.arange(n_edges)
    return [p0 + k * stage for k in range(9)]


def test_walk_delay_reads_the_line_delay():
    taps = taps_for(410e-12)
    assert loop._walk_delay(taps, T) == pytest.approx(410e-12, abs=1e-18)


def test_walk_delay_long_line_is_not_read_as_d_minus_t():
    # D = 1.4 T: P8 of edge k arrives after P0 of edge k+1; following the taps still gives D
    taps = taps_for(1.4 * T)
    assert loop._walk_delay(taps, T) == pytest.approx(1.4 * T, rel=1e-12)


def test_walk_delay_ignores_a_runt_at_p8_start():
    taps = taps_for(380e-12)
    taps[8] = np.sort(np.append(taps[8], 20e-12))     # a runt before any edge arrived
    assert loop._walk_delay(taps, T) == pytest.approx(380e-12, abs=1e-18)


def test_walk_delay_lost_pulse_is_unreadable():
    taps = taps_for(380e-12)
    for k in range(4, 9):
        taps[k] = np.array([])                          # the edges die after stage 3
    assert loop._walk_delay(taps, T) is None


def test_walk_delay_latest_complete_edge():
    taps = taps_for(380e-12, n_edges=5)
    taps[8] = taps[8][:-1]                              # the last edge has not reached P8 yet
    d = loop._walk_delay(taps, T)
    assert d == pytest.approx(380e-12, abs=1e-18)


class FakeCorner:
    T = T
    fin = 1 / T


def run_search(monkeypatch, table):
    calls = []

    def fake(c, fp, band):
        calls.append(band)
        return table[band]
    monkeypatch.setattr(loop, "band_delays", fake)
    fp = {"vf": 0.44, "vs": 0.26}
    return loop.band_search(FakeCorner(), fp), calls


def test_band_search_keeps_the_band_whose_lock_point_is_nearer_mid(monkeypatch):
    # bands of the transistor line at tt (ps at V_fast, V_slow)
    tab = {0: (280e-12, 357e-12), 1: (321e-12, 410e-12), 2: (373e-12, 474e-12), 3: (415e-12, 529e-12),
           4: (470e-12, 600e-12), 5: (510e-12, 650e-12), 6: (550e-12, 720e-12), 7: (590e-12, None)}
    (band, vlock, seen), calls = run_search(monkeypatch, tab)
    assert band == 2
    assert vlock == pytest.approx(0.44 + (400 - 373) / (474 - 373) * (0.26 - 0.44))
    assert calls[0] == 3 and len(calls) <= 5       # binary, not all eight


def test_band_search_single_candidate(monkeypatch):
    tab = {b: (300e-12 + 60e-12 * b, 330e-12 + 60e-12 * b) for b in range(8)}   # no overlap at all
    tab[1] = (380e-12, 420e-12)
    (band, vlock, seen), _ = run_search(monkeypatch, tab)
    assert band == 1


def test_band_search_unreadable_end_is_no_candidate(monkeypatch):
    tab = {b: (200e-12, 250e-12) for b in range(8)}
    tab[6] = (390e-12, None)
    tab[7] = (395e-12, 420e-12)
    (band, vlock, seen), _ = run_search(monkeypatch, tab)
    assert band == 7


def test_band_search_no_band_covers_fin(monkeypatch):
    tab = {b: (500e-12, 600e-12) for b in range(8)}
    with pytest.raises(runner.RunError, match="no band brackets T"):
        run_search(monkeypatch, tab)


# ---------------------------------------------------------------- preset search

class PresetCorner:
    T = 400e-12


def line(v):
    """A bent tuning curve: D falls as vctrl rises, 470 ps at 0.26 V, 370 ps at 0.44 V."""
    return 370e-12 + 100e-12 * ((0.44 - v) / 0.18) ** 1.4


def test_preset_reaches_its_target_within_the_tolerance():
    seen = []

    def measure_at(v, k):
        seen.append(v)
        return line(v)
    v, d = loop.preset_point(PresetCorner(), 2, {"vf": 0.44, "vs": 0.26}, line(0.44), line(0.26),
                             measure_at=measure_at)
    assert abs(d - (400e-12 + loop.PRESET_PS * 1e-12)) <= loop.PRESET_TOL_PS * 1e-12
    assert d == pytest.approx(line(v))
    assert 1 <= len(seen) <= loop.PRESET_RUNS


def test_preset_stops_by_count_and_keeps_the_nearest():
    calls = []

    def measure_at(v, k):
        calls.append(k)
        return line(v) + (2e-12 if k % 2 else -2e-12)      # a line that never meets the tolerance
    v, d = loop.preset_point(PresetCorner(), 2, {"vf": 0.44, "vs": 0.26}, line(0.44), line(0.26),
                             measure_at=measure_at)
    assert calls == list(range(loop.PRESET_RUNS))
    assert abs(d - (400e-12 + loop.PRESET_PS * 1e-12)) < 3e-12


def test_preset_lost_edges_fail():
    with pytest.raises(runner.RunError, match="lost its edges"):
        loop.preset_point(PresetCorner(), 2, {"vf": 0.44, "vs": 0.26}, line(0.44), line(0.26),
                          measure_at=lambda v, k: None)




def test_lockdet_dwell_is_read_from_the_logic(tmp_path):
    assert loop.lockdet_dwell() >= 1
    f = tmp_path / "lockdet.sv"
    f.write_text("module lockdet #(\n  parameter int unsigned DWELL  = 12, // words\n")
    assert loop.lockdet_dwell(f) == 12
    f.write_text("module lockdet;\n")
    with pytest.raises(runner.RunError, match="DWELL"):
        loop.lockdet_dwell(f)
