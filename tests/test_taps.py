"""The taps bench's pure parts (pohtap.taps): the netlist reader, flattening, the mismatch drawing, the
statistic. Netlists from tests/cases/taps_lib.spice (and the product's own levels where built)."""
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from pohtap import taps

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def lib():
    return taps.read_library([CASES / "taps_lib.spice"])


def flat_top(scope=("xline",)):
    """The library's top flattened as a deck's top; the scope names its own instances."""
    lb = lib()
    return taps.flatten(lb, lb["top"], set(scope))


# ------------------------------------------------------------------------------------------------
# reader

def test_reads_subcircuits_continuations_and_includes():
    lb = lib()
    assert set(lb) == {"inv", "chain", "top", "load"}
    x2 = lb["chain"].elements[1]
    assert x2.kind == "X" and x2.nodes == ["mid", "out", "vdd", "vss"] and x2.ref == "inv"
    r1 = lb["chain"].elements[2]
    assert r1.kind == "R" and r1.ref == "'10k*rscale'" and r1.params == {"m": "1"}
    assert lb["top"].elements[1].params == {"m": "3"}


@pytest.mark.parametrize("text, match", [
    (".subckt a x\nV1 x 0 1\n.ends\n", "not read"),
    (".subckt a x\nC1 x 0 {cwire\n.ends\n", "unbalanced"),
    (".subckt a x\nN1 x x 0 0 nmos_lvt l=21n nfin\n.ends\n", "not a parameter"),
    ("+ N1 x x 0 0 nmos_lvt nfin=1\n", "continuation"),
    (".subckt a x w=1\n.ends\n", "parameters"),
    (".subckt a x\nN1 x x 0 0 nmos_lvt nfin=2\n", "no .ends"),
    (".subckt a x\nN1 x x 0 0 nmos_lvt nfin=2 $ a note\n.ends\n", "inline"),
    (".subckt a x\nN1 x x 0 0 nmos_lvt nfin={n}\n.ends\n", "plain number"),
    (".subckt a x\nN1 x x 0 nmos_lvt nfin=2\n.ends\n", "four nodes"),
    (".subckt a x\nX1 x b m=2 c\n.ends\n", "parameters last"),
    (".subckt a x\nX1 x b w=2\n.ends\n", "only m="),
    (".option klu\n", "not read here"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "inside"),
])
def test_reader_fails_clearly_on_what_it_cannot_read(tmp_path, text, match):
    p = tmp_path / "bad.spice"
    p.write_text(text)
    with pytest.raises(taps.DeckError, match=match) as exc:
        taps.read_library([p])
    assert "bad.spice" in str(exc.value)        # says where


def test_flatten_refuses_unknown_cells_and_wrong_port_counts(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(".subckt a x\nX1 x nope\n.ends\n.subckt b x\nX1 x y a\n.ends\n")
    lb = taps.read_library([p])
    with pytest.raises(taps.DeckError, match="not defined"):
        taps.flatten(lb, lb["a"], set())
    with pytest.raises(taps.DeckError, match="ports"):
        taps.flatten(lb, lb["b"], set())


def test_missing_file_and_twice_defined(tmp_path):
    with pytest.raises(taps.DeckError, match="no such netlist"):
        taps.read_library([tmp_path / "absent.spice"])
    p = tmp_path / "two.spice"
    p.write_text(".subckt a x\n.ends\n.subckt a x\n.ends\n")
    with pytest.raises(taps.DeckError, match="twice"):
        taps.read_library([p])


# ------------------------------------------------------------------------------------------------
# flattening

def test_flatten_names_nodes_and_multiplies_m():
    flat = flat_top()
    names = [d.name for d in flat.devices]
    assert names == ["Nxline_x1_N1", "Nxline_x1_N2", "Nxline_x2_N1", "Nxline_x2_N2", "Nxload_N1"]
    text = dict((t.split()[0], t) for t, _ in flat.lines)
    assert text["Nxline_x1_N1"] == "Nxline_x1_N1 xline.mid in vss vss nmos_lvt l=21n nfin=2 nf=1 m=1"
    assert text["Nxload_N1"].split()[1:5] == ["xload.nd", "out", "vss", "vss"]
    assert text["Nxload_N1"].endswith("m=3")
    assert text["Cxload_Cw_nd"] == "Cxload_Cw_nd xload.nd 0 {cwire} m=3"
    assert text["Rxline_R1"] == "Rxline_R1 out vss '10k*rscale' m=1"
    fins = {d.name: d.fins for d in flat.devices}
    assert fins["Nxline_x1_N2"] == 6 and fins["Nxload_N1"] == 12


def test_only_the_named_instances_are_under_mismatch():
    flat = flat_top(("xline",))
    assert {d.name for d in flat.devices if d.mismatched} == {
        "Nxline_x1_N1", "Nxline_x1_N2", "Nxline_x2_N1", "Nxline_x2_N2"}
    flat = flat_top(("xload",))
    assert {d.name for d in flat.devices if d.mismatched} == {"Nxload_N1"}
    flat = flat_top(())
    with pytest.raises(taps.DeckError, match="no device"):
        taps.draw_mismatch(flat.devices, 1)


# ------------------------------------------------------------------------------------------------
# mismatch

def test_sigma_per_fin_count():
    assert taps.sigma(1) == pytest.approx(0.025)
    assert taps.sigma(4) == pytest.approx(0.0125)
    assert taps.sigma([16, 100]) == pytest.approx([0.00625, 0.0025])
    with pytest.raises(ValueError):
        taps.sigma(0)


def test_fixed_seeds_give_fixed_values_in_deck_order():
    flat = flat_top()
    a = taps.draw_mismatch(flat.devices, 7)
    b = taps.draw_mismatch(flat.devices, 7)
    c = taps.draw_mismatch(flat.devices, 8)
    assert a == b and a != c
    z = np.random.default_rng(7).standard_normal(4)
    fins = [2, 6, 2, 6]
    got = [a[n] for n in ("Nxline_x1_N1", "Nxline_x1_N2", "Nxline_x2_N1", "Nxline_x2_N2")]
    assert got == pytest.approx(list(z * 0.025 / np.sqrt(fins)))
    # the values written: only the mismatched devices carry delvtrand
    text = taps.deck_lines(flat, a)
    assert text.count("delvtrand=") == 4
    assert "Nxload_N1 xload.nd out vss vss nmos_lvt l=21n nfin=4 nf=1 m=3\n" in text


def test_drawn_spread_follows_the_fin_count():
    devs = [taps.Device(f"N{i}", "nmos_lvt", 4 if i % 2 else 1, True) for i in range(20000)]
    d = taps.draw_mismatch(devs, 1)
    one = np.array([d[f"N{i}"] for i in range(0, 20000, 2)])
    four = np.array([d[f"N{i}"] for i in range(1, 20000, 2)])
    assert one.std() == pytest.approx(0.025, rel=0.03)
    assert four.std() == pytest.approx(0.0125, rel=0.03)


# ------------------------------------------------------------------------------------------------
# the statistic

def test_statistic_known_values():
    e = np.zeros((4, 7))
    e[0, 3] = 1.0
    e[1, 0] = -2.0
    e[2, 6] = 3.0
    e[3, 2] = 0.5
    e[3, 4] = -0.25
    st = taps.tap_statistics(e)
    peaks = np.array([1.0, 2.0, 3.0, 0.5])
    assert st["peaks"] == pytest.approx(peaks)
    assert list(st["peak_tap"]) == [4, 1, 7, 3]
    assert st["three_sigma"] == pytest.approx(peaks.mean() + 3 * peaks.std(ddof=1))
    assert st["max"] == 3.0
    assert st["mean"][0] == pytest.approx(-0.5)
    assert st["sigma"][6] == pytest.approx(np.std([0, 0, 3, 0], ddof=1))


def test_statistic_picks_the_worst_in_both_orders():
    # two samples whose peaks differ (and within a sample two taps of unequal |e|, signs opposed), given in
    # both orders: the worst is the larger wherever it stands
    a = np.zeros(7)
    a[1], a[5] = 1.5e-12, -1.8e-12
    b = np.zeros(7)
    b[0], b[6] = -2.5e-12, 2.4e-12
    for rows, taps_want in (([a, b], [6, 1]), ([b, a], [1, 6])):
        st = taps.tap_statistics(np.array(rows))
        assert st["max"] == pytest.approx(2.5e-12)
        assert list(st["peak_tap"]) == taps_want
        assert sorted(st["peaks"]) == pytest.approx([1.8e-12, 2.5e-12])
    for e, k in ((a, 6), (a[::-1], 2), (b, 1), (b[::-1], 7)):
        assert taps.tap_statistics(np.array([e, np.zeros(7)]))["peak_tap"][0] == k


def test_statistic_refuses_what_it_cannot_use():
    with pytest.raises(ValueError, match="samples"):
        taps.tap_statistics(np.zeros((30, 8)))
    with pytest.raises(ValueError, match="two samples"):
        taps.tap_statistics(np.zeros((1, 7)))
    e = np.zeros((3, 7))
    e[1, 1] = np.nan
    with pytest.raises(ValueError, match="finite"):
        taps.tap_statistics(e)


# ------------------------------------------------------------------------------------------------
# the product's deck (needs the leaves' netlists: `make netlists`)

NETLISTS = sorted((ROOT / "build" / "netlist").glob("*.spice"))


def test_product_deck_mismatch_on_receiver_line_and_bias_only(tmp_path, monkeypatch):
    # `make test` builds the netlists first; without them this test fails rather than skips
    assert len(NETLISTS) >= 13, "leaf netlists not built: run make netlists"
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f'.include "{p}"\n' for p in NETLISTS))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    lb = taps.load_library()
    flat, loads = taps.build(lb)
    mis = [d for d in flat.devices if d.mismatched]
    n = {c: sum(e.kind == "N" for e in lb[c].elements) for c in ("rx", "vcdl_stage", "tapbuf", "bias")}
    assert len(mis) == n["rx"] + 10 * n["vcdl_stage"] + 9 * n["tapbuf"] + n["bias"]
    assert {d.name.split("_")[0] for d in mis} == {"Nxrx", "Nxline", "Nxbias"}
    # every tap P0..P7 carries six selector inputs, P8 the dummy's six, and one tap buffer of the rotator's
    # level (the registers' clock buffer on P4, its dummies on the others, P8's in pohtap.spice)
    for k in range(9):
        tap = f"p{k}"
        assert loads["passed"].get(tap, 0) + loads["idle"].get(tap, 0) == 6
        assert loads["buffers"][tap] == 1
    # the eight registers on that buffer's output, not on a tap
    assert sum(loads["registers"].values()) == 8
    assert {clk for clk, _ in loads["registers"]} == {"rot_rck"}
    assert len(flat.devices) < taps.whole_level_devices(lb)
    text = taps.deck_lines(flat)
    # the line on a supply of its own; nothing else on it
    line_supply = [t for t in text.splitlines() if " vdd_line " in f" {t} "]
    assert line_supply and all(t.startswith(("Nxline_", "Cxline_", "Rxline_")) for t in line_supply)
    assert all(d.mismatched for d in flat.devices if d.name.startswith("Nxline_"))


def product_library(tmp_path, monkeypatch, spice=None):
    assert len(NETLISTS) >= 13, "leaf netlists not built: run make netlists"
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f'.include "{p}"\n' for p in NETLISTS))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    if spice is not None:
        monkeypatch.setattr(taps, "SPICE", spice)
    return taps.load_library()


def test_every_tap_carries_the_same_load_in_the_product(tmp_path, monkeypatch):
    # design review G1, G2: P0..P8 alike, down to the leaves' pins
    fan = taps.tap_fanout(product_library(tmp_path, monkeypatch))
    assert set(fan) == set(taps.TAPS)
    want = fan["p0"]
    for tap, got in fan.items():
        assert got == want, f"{tap} carries {sorted(got.items())}, p0 {sorted(want.items())}"
    assert want[("tapbuf", "out")] == 1                      # one driver, its own tap buffer
    assert want[("detector", "input")] == 1 and want[("sel8", "input")] == 6
    assert want[("tapff", "clk")] == 1 and want[("tapff", "d")] == 1 and want[("tapbuf", "in")] == 2


def tap_terminals(flat):
    """What each tap carries in a flat deck, terminal by terminal: per tap a Counter of fins by (model,
    "gate") and (model, "diffusion") for the transistors with a gate, drain or source on it, and of
    capacitors and resistors by their value, ("C", value) and ("R", value)."""
    out = {t: Counter() for t in taps.TAPS}
    for text, _ in flat.lines:
        tok = text.split()
        prm = dict(x.split("=", 1) for x in tok if "=" in x)
        if tok[0].startswith("N"):
            d, g, s = tok[1:4]
            fins = float(prm["nfin"]) * float(prm.get("nf", "1")) * float(prm["m"])
            for t in set(tok[1:4]) & set(taps.TAPS):
                if g == t:
                    out[t][(tok[5], "gate")] += fins
                if t in (d, s):
                    out[t][(tok[5], "diffusion")] += fins
        elif tok[0][0] in "CR":
            for t in set(tok[1:3]) & set(taps.TAPS):
                out[t][(tok[0][0], tok[3])] += float(prm.get("m", "1"))
        else:
            raise AssertionError(f"the flat deck holds an element the test does not read: {text}")
    return out


def test_the_deck_carries_the_products_fanout_on_every_tap(tmp_path, monkeypatch):
    # design review G1, G2: the bench's deck (tap_deck) carries on each tap what the whole pohtap level
    # carries, leaf pin by leaf pin: one sampler data pin, one sampler clock pin, one detector input, two
    # tap-buffer inputs, six selector inputs (as sel8_pass and sel8_idle), the tap's own driver and wire
    lb = product_library(tmp_path, monkeypatch)
    deck, _ = taps.tap_deck(lb)
    in_deck, in_product = taps.tap_fanout(lb, deck), taps.tap_fanout(lb)
    want = Counter({("tapff", "d"): 1, ("tapff", "clk"): 1, ("detector", "input"): 1, ("tapbuf", "in"): 2,
                    ("sel8", "input"): 6, ("tapbuf", "out"): 1})
    for tap in taps.TAPS:
        assert in_deck[tap] == in_product[tap], f"{tap}: deck {sorted(in_deck[tap].items())}, product " \
                                                f"{sorted(in_product[tap].items())}"
        got = Counter({k: v for k, v in in_deck[tap].items() if k != ("wire", "C")})
        assert got == want, f"{tap} carries {sorted(got.items())}"
        assert in_deck[tap][("wire", "C")] == in_deck["p0"][("wire", "C")] >= 1


def test_the_flat_deck_loads_every_tap_with_the_same_transistors(tmp_path, monkeypatch):
    # the loads are the leaves' and spice/'s transistors and their {cwire} wire, not a lumped capacitor:
    # every tap carries the same gate and diffusion fins of each model, and its capacitors are wire only
    flat, _ = taps.build(product_library(tmp_path, monkeypatch))
    term = tap_terminals(flat)
    p0 = term["p0"]
    for tap in taps.TAPS:
        assert term[tap] == p0, f"{tap}: {sorted(term[tap].items())} against p0 {sorted(p0.items())}"
    assert p0[("nmos_lvt", "gate")] > 0 and p0[("pmos_lvt", "gate")] > 0
    assert {k for k in p0 if k[0] in "CR"} == {("C", "{cwire}")}


def test_tap_terminals_sees_a_lumped_capacitor_and_a_missing_gate():
    flat = taps.Flat()
    for t in taps.TAPS:
        flat.lines.append((f"N{t}_a {t}_o {t} 0 0 nmos_lvt l=21n nfin=2 nf=1 m=1", f"N{t}_a"))
        flat.lines.append((f"C{t}_w {t} 0 {{cwire}} m=1", None))
    base = tap_terminals(flat)
    assert all(base[t] == base["p0"] for t in taps.TAPS)
    flat.lines.append(("Clump p5 0 1.2f m=1", None))
    flat.lines = [x for x in flat.lines if not x[0].startswith("Np2_a")]
    term = tap_terminals(flat)
    assert term["p5"][("C", "1.2f")] == 1 and term["p2"][("nmos_lvt", "gate")] == 0
    assert term["p5"] != term["p0"] and term["p2"] != term["p0"]


def test_a_planted_unequal_load_is_seen(tmp_path, monkeypatch):
    import shutil
    import subprocess
    root = tmp_path / "tree"
    shutil.copytree(ROOT / "spice", root / "spice")
    subprocess.run(["patch", "-s", "-p1", "-d", str(root), "-i", str(CASES / "taps_unequal_load.patch")],
                   check=True)
    lb = product_library(tmp_path, monkeypatch, root / "spice")
    fan = taps.tap_fanout(lb)
    assert fan["p3"][("tapbuf", "in")] == 1
    assert all(fan[t] == fan["p0"] for t in taps.TAPS if t != "p3")
    assert fan["p3"] != fan["p0"]
    # the deck built from the patched level carries it too, down to the transistors
    deck, _ = taps.tap_deck(lb)
    assert taps.tap_fanout(lb, deck)["p3"][("tapbuf", "in")] == 1
    term = tap_terminals(taps.flatten(lb, deck, set()))
    assert term["p3"] != term["p0"]
    assert all(term[t] == term["p0"] for t in taps.TAPS if t != "p3")


def test_fanout_refuses_a_device_on_a_tap_in_a_level(tmp_path):
    p = tmp_path / "lvl.spice"
    p.write_text(".subckt pohtap p0 p8 vdd vss\nN1 p0 p0 vss vss nmos_lvt l=21n nfin=1\n.ends\n")
    with pytest.raises(taps.DeckError, match="device on a tap"):
        taps.tap_fanout(taps.read_library([p]))


def test_deck_body_arms_the_detector_and_splits_the_line_supply():
    class C:
        name, vdd, fin = "tt", 0.7, 2.5e9
        T = 1 / 2.5e9
        step = T / 200
    flat = flat_top()
    body, tstop = taps.deck_body(C(), flat, 3, 0.4, 5, None, "t")
    assert tstop == pytest.approx(5 * C.T)
    assert "Varm arm 0 pwl(0 0 2e-11 0 4e-11 0.7)" in body
    assert "Vdd_line vdd_line 0 {vdd}" in body and "Vdd vdd 0 {vdd}" in body
    assert "Vb0 b0 0 0.7" in body and "Vb1 b1 0 0.7" in body and "Vb2 b2 0 0\n" in body
    assert "Vctrl vctrl 0 0.4" in body and ".tran 2e-12 2e-09" in body


def test_nearest_reference():
    pts = [taps.Point(v, 0.0, np.zeros(9), np.arange(3), np.zeros((3, 9)), 0.4, 8, {})
           for v in (0.40, 0.41)]
    assert taps.nearest(pts, 0.4035).v == 0.40
    assert taps.nearest(pts, 0.4070).v == 0.41
    assert taps.nearest(pts, 0.52).v == 0.41
    assert taps.nearest(pts[::-1], 0.3).v == 0.40
    assert taps.nearest([], 0.4) is None


# ------------------------------------------------------------------------------------------------
# the line model that places each sample's search

def synthetic_line(scale=1.0):
    """r(vctrl) falling with vctrl, and eight bands whose D = a_b + k_b r is known."""
    grid = np.linspace(0, 0.7, 141)
    r = scale * (1.0 / (2e-6 + 20e-6 * grid))        # 1/A
    a = 100e-12 + 10e-12 * np.arange(8)
    k = (1.0 + 0.25 * np.arange(8)) * 3e-15           # s A: band 0 at 0.4 V about 400 ps
    return grid, r, a, k


def test_line_model_reads_back_the_bands_it_was_made_from():
    grid, r, a, k = synthetic_line()
    vfast, vslow = 0.55, 0.2
    rf, rs = np.interp(vfast, grid, r), np.interp(vslow, grid, r)
    m = taps.line_model(a + k * rf, a + k * rs, vfast, vslow, grid, r)
    assert m.a == pytest.approx(a) and m.k == pytest.approx(k)
    assert m.delay(3, 0.4, grid, r) == pytest.approx(a[3] + k[3] * np.interp(0.4, grid, r))


def test_predict_finds_the_band_and_the_lock_point():
    grid, r, a, k = synthetic_line()
    vfast, vslow = 0.55, 0.2
    m = taps.LineModel(a, k)
    T = 400e-12
    band, v, kd = taps.predict(m, grid, r, T, vfast, vslow)
    d = m.delay(band, v, grid, r)
    assert d == pytest.approx(T, abs=0.05e-12)
    assert min(vfast, vslow) < v < max(vfast, vslow) and kd > 0
    # of the bands holding T, the one whose lock point lies nearer mid-range (delay_line.holding_band)
    ends = [(m.delay(b, vfast, grid, r), m.delay(b, vslow, grid, r)) for b in range(8)]
    holders = [b for b, (df, ds) in enumerate(ends) if df < T < ds]
    assert band in holders and len(holders) >= 1


def test_predict_moves_to_a_slower_band_for_a_stronger_bias():
    grid, r, a, k = synthetic_line()
    m = taps.LineModel(a, k)
    T = 400e-12
    b0, _, _ = taps.predict(m, grid, r, T, 0.55, 0.2)
    g2, r2, _, _ = synthetic_line(scale=0.6)        # 1/0.6 times the current: the line faster everywhere
    b1, _, _ = taps.predict(m, g2, r2, T, 0.55, 0.2)
    assert b1 > b0
    with pytest.raises(Exception):
        taps.predict(m, g2, r2 * 1e-3, T, 0.55, 0.2)  # no band holds T


def test_band_lock_gives_the_nearest_end_where_a_band_does_not_reach_T():
    grid, r, a, k = synthetic_line()
    m = taps.LineModel(a, k)
    vfast, vslow = 0.55, 0.2
    v, kd = taps.band_lock(m, 0, grid, r, 400e-12, vfast, vslow)
    assert m.delay(0, v, grid, r) == pytest.approx(400e-12, abs=0.05e-12) and kd > 0
    v, _ = taps.band_lock(m, 7, grid, r, 400e-12, vfast, vslow)    # band 7 is too slow everywhere
    assert v == vfast
    v, _ = taps.band_lock(m, 0, grid, r, 800e-12, vfast, vslow)    # band 0 too fast for 800 ps
    assert v == vslow


def test_out_of_band_says_which_end_and_side():
    ob = taps.OutOfBand(0, 0.5357, 400.412e-12, True, [(0.5284, 406.5e-12), (0.5357, 400.412e-12)])
    assert isinstance(ob, taps.SearchFailed)
    assert "band 0 at 0.5357 V, its fast end, gives D = 400.412 ps, still above T" in str(ob)


def test_slope_from_the_points_nearest_T_or_the_default():
    pts = [(0.40, 410e-12), (0.41, 404e-12), (0.42, 399.5e-12)]
    assert taps.slope(pts, 400e-12, 1.0) == pytest.approx(4.5e-12 / 0.01)
    assert taps.slope(pts[:1], 400e-12, 7.0) == 7.0
    assert taps.slope([(0.40, 399e-12), (0.41, 401e-12)], 400e-12, 7.0) == 7.0   # rising: not a KD


def test_band_lock_refuses_a_band_the_model_cannot_read():
    grid, r, a, k = synthetic_line()
    a = a.copy()
    a[7] = np.nan
    with pytest.raises(Exception):
        taps.band_lock(taps.LineModel(a, k), 7, grid, r, 400e-12, 0.55, 0.2)


def test_detector_input_dummy_copies_the_detector(tmp_path, monkeypatch):
    # spice/pfd_in.spice: every device the pfd device of the same name, sizes unchanged; its input where the
    # pfd has ref
    lb = product_library(tmp_path, monkeypatch)
    pfd = {e.name: e for e in lb["pfd"].elements if e.kind == "N"}
    dummy = [e for e in lb["pfd_in"].elements if e.kind == "N"]
    assert len(dummy) == 12
    for e in dummy:
        real = pfd[e.name]
        assert e.ref == real.ref and e.params == real.params, e.name
        # gates as in the pfd: ref -> in; the reset net8 -> net5 (the dummy's self-reset, Nu1 and Nu3)
        want = {"ref": "in", "net8": "net5"}.get(real.nodes[1], real.nodes[1])
        assert e.nodes[1] == want, e.name
    on_input = sorted(e.name for e in dummy if e.nodes[1] == "in")
    assert on_input == sorted(e.name for e in pfd.values() if e.nodes[1] == "ref")
    # the taps deck stands the detector's two inputs for it
    flat, _ = taps.build(lb)
    names = {d.name for d in flat.devices}
    assert "Nxpfd_ref_Nu5" in names and "Nxpfd_fb_Nu5" in names
    assert not any(n.startswith("Nxpfd_N") for n in names)


def test_line_probe_copies_each_stages_rising_chains(tmp_path, monkeypatch):
    # the leaves as `make netlists` builds them: in each stage between P0 and P8 the first inverter's nmos
    # chain and the second's pmos chain, from the switch to the rail (a device's channel is its first and
    # third node, a resistor's its two nodes)
    lib = product_library(tmp_path, monkeypatch)
    stages = taps.line_stages(lib)
    assert stages == [f"x{k}" for k in range(1, 9)]
    lines = taps.line_probe(lib).splitlines()

    def channel(ln):
        f = ln.split()
        return {f[1], f[3]} if f[0].startswith("N") else {f[1], f[2]}
    for k in range(1, 9):
        n = [ln for ln in lines if ln.startswith((f"Nprb{k}_", f"Rprb{k}_")) and f"prn_" in ln + " "]
        p = [ln for ln in lines if ln.startswith((f"Nprb{k}_", f"Rprb{k}_")) and f"prp_" in ln + " "]
        assert n[0].split()[1] == f"prn_d{k}" and "0" in channel(n[-1])
        assert p[0].split()[1] == f"prp_d{k}" and "vdd" in channel(p[-1])
        assert all(ln.split()[2] == "vbn" for ln in n if ln.startswith("N"))
        assert all(ln.split()[2] == "vbp" for ln in p if ln.startswith("N"))
        assert f"Vprn{k} prn_d{k} 0 {{vdd/2}}" in lines and f"Vprp{k} prp_d{k} 0 {{vdd/2}}" in lines
    # the pmos chain is the second inverter's: its switch is gated by the first inverter's output
    st = lib["vcdl_stage"]
    sw_n = next(e for e in st.elements if e.kind == "N" and e.nodes[1] == "in" and e.nodes[3] == "vss")
    first_p = next(ln for ln in lines if ln.startswith("Nprb1_") and ln.split()[2] == "vbp").split()[0]
    dev = next(e for e in st.elements if e.name == first_p.split("_", 1)[1])
    sw_p = next(e for e in st.elements if e.kind == "N" and e.nodes[2] == dev.nodes[0] and e.nodes[3] == "vdd")
    assert sw_p.nodes[1] == sw_n.nodes[0]


def test_line_probe_carries_each_stages_own_mismatch(tmp_path, monkeypatch):
    # a seed's delvtrand reaches the probe's copy of every starve device by its flat name in the deck
    lib = product_library(tmp_path, monkeypatch)
    flat, _ = taps.build(lib)
    delv = taps.draw_mismatch(flat.devices, 3)
    lines = taps.line_probe(lib, delv).splitlines()
    devs = [ln for ln in lines if ln.startswith("Nprb")]
    assert devs and all("delvtrand=" in ln for ln in devs)
    for ln in devs:
        k, name = ln.split()[0][4:].split("_", 1)
        want = delv[f"Nxline_x{k}_{name}"]
        assert float(ln.split("delvtrand=")[1]) == pytest.approx(want, rel=1e-5)
    # without mismatch the copies carry none
    assert "delvtrand" not in taps.line_probe(lib)


def test_line_probe_refuses_a_stack_it_cannot_follow():
    lib = taps.read_library(NETLISTS)
    st = lib["vcdl_stage"]
    # a branch on the nmos chain: two elements continue from one net
    first = next(e for e in st.elements if e.kind == "N" and e.nodes[1] == "vbn")
    st.elements.append(taps.Element("R", "Rx", [first.nodes[2], "vss"], "1k", {}, "test"))
    with pytest.raises(taps.DeckError, match="one chain"):
        taps.line_probe(lib)


def test_search_starts_long_in_a_band_whose_references_ran_long(monkeypatch):
    # once two references in a band, and at least half of them, had to run again long, the next search's
    # first run there runs long at once; a band where few did starts at SEARCH_CYCLES
    asked = []
    ran_long = {0: [True, True, True], 1: [True, False, False, False]}

    def fake_point(c, flat, band, v, name, delv=None, ncyc=taps.SEARCH_CYCLES, supplies=False,
                   long=taps.LONG_CYCLES):
        asked.append((band, ncyc))
        n = taps.LONG_CYCLES if ran_long[band].pop(0) else ncyc
        return taps.Point(v, 400e-12, np.zeros(9), np.arange(3), np.zeros((3, 9)), 0.5, n, {})
    monkeypatch.setattr(taps, "measure_point", fake_point)
    from types import SimpleNamespace
    c = SimpleNamespace(T=400e-12)
    longs = taps.LongStarts()
    for band in (0, 0, 0, 1, 1, 1, 1):
        p, pts, _ = taps.search(c, None, band, 0.35, 5e-10, 0.2, 0.5, f"b{band}", longs=longs)
        assert p.d == 400e-12 and len(pts) == 1
    S, L = taps.SEARCH_CYCLES, taps.LONG_CYCLES
    assert asked == [(0, S), (0, S), (0, L), (1, S), (1, S), (1, S), (1, S)]
    assert longs.count == {0: [3, 3], 1: [4, 1]}
