"""What the fit and the benches share (pohtap.corner): the levels' reader, the taps' loads, the run's time."""
import ast
import subprocess
import sys
from pathlib import Path

import pytest

from pohtap import corner, taps

ROOT = Path(__file__).resolve().parent.parent


def test_input_sources_are_the_specification_s():
    class C:
        T = 400e-12
        vdd = 0.7
    ckp, ckn = corner.input_sources(C()).splitlines()
    # 0.3 V pp around vdd/2, 30 ps edges, period T, antiphase (levels swapped, same timing)
    assert "pulse(0.2 0.5 1e-10 30p 30p 1.7e-10 4e-10)" in ckp
    assert "pulse(0.5 0.2 1e-10 30p 30p 1.7e-10 4e-10)" in ckn
    assert corner.input_edge(C(), 2) == pytest.approx(100e-12 + 2 * 400e-12 + 15e-12)


def test_corner_needs_signoff_environment(monkeypatch):
    for k in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_FIN", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_CORNER"):
        corner.Corner()


def test_the_fit_imports_no_bench_module():
    """Design review H5: the fit reads no bench; what both need is in pohtap.corner (no bench either)."""
    benches = {"loop", "model", "logic", "delay_line", "taps", "rotator"}
    for name in ("fit.py", "corner.py"):
        imported = set()
        for node in ast.walk(ast.parse((ROOT / "pohtap" / name).read_text())):
            if isinstance(node, ast.ImportFrom) and node.module in (None, "pohtap"):
                imported |= {a.name for a in node.names}           # from . import x, from pohtap import x
            elif isinstance(node, ast.ImportFrom):
                imported.add(node.module.split(".")[-1])          # from .x import y
            elif isinstance(node, ast.Import):
                imported |= {a.name.split(".")[-1] for a in node.names}
        assert not imported & benches, f"{name} imports {sorted(imported & benches)}"


def test_no_bench_shares_a_fit():
    """No bench keeps a fit for another (the pickled fit of a corner under a file lock is gone)."""
    for name in ("model.py", "loop.py", "logic.py", "fit.py"):
        text = (ROOT / "pohtap" / name).read_text()
        assert "pickle" not in text and "fcntl" not in text, name


# ---------------------------------------------------------------- the levels and the taps' loads

LEVELS = """* a small product: a line, a DLL level, a rotator and the top
.subckt vcdl in p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd vss
Xt0 n0 p0 vdd vss tapbuf
Cw_p0 p0 0 {cwire}
Cw_p8 p8 0 {cwire}
.ends vcdl
.subckt dll p0 p1 p2 p3 p4 p5 p6 p7 p8 ck vdd vss
xline ck p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd vss vcdl
xpfd  p0 p8 arm up upb dn dnb vdd vss pfd
xs0 p0 cks tq0 vdd vss tapff
xsp p8 p0 pq vdd
+ vss tapff
xs4 p4 cks tq4 vdd vss tapff
.ends dll
.subckt rotator p0 p1 p2 p3 p4 p5 p6 p7 pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 vdd vss
xrck p4 rck vdd vss tapbuf
xrb0 p0 rb0 vdd vss tapbuf
xr0 pos0 rck d0 vdd vss tapff
xr5 pos5 rck s0 vdd vss tapff
cw_rck rck 0 {cwire}
xsl  p0 p1 p3 p2 p7 p6 p4 p5 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 lin vdd vss sel8
xslp p5 p6 p0 p7 p4 p3 p1 p2 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 lpre vdd vss sel8
cw_p0 p0 0 {cwire}
.ends rotator
.subckt pohtap ckp p0 p8 pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 vdd vddr vss
xdll p0 p1 p2 p3 p4 p5 p6 p7 p8 ckp vdd vss dll
xrot p0 p1 p2 p3 p4 p5 p6 p7 pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 vddr vss rotator
xdum8 p8 p8 vss vss vss vss vss vss vddr vss vss vss vss vss vss vss vss vddr vddr vddr vddr vddr vddr vddr
+ dum8 vddr vss sel8
.ends pohtap
"""


@pytest.fixture
def levels(tmp_path):
    path = tmp_path / "levels.spice"
    path.write_text(LEVELS)
    return corner.read_levels([path])


def test_read_levels_follows_includes_and_continuations(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n.subckt a x y\nX1 x\n+ y b\n.ends a\n")
    (tmp_path / "b.spice").write_text("* b\n.subckt b u v\nC1 u v 1f\n.ends\n")
    lv = corner.read_levels([tmp_path / "a.spice"])
    assert sorted(lv) == ["a", "b"]
    assert lv["a"].elements[0].nodes == ["x", "y"] and lv["a"].elements[0].ref == "b"
    assert lv["b"].elements[0].kind == "C" and lv["b"].elements[0].ref == "1f"


@pytest.mark.parametrize("text, match", [
    (".subckt a x\nX1 x y b\n", "no .ends"),
    ("X1 x b\n", "not read here"),
    ("+ x\n", "continuation"),
    (".subckt a x\n.tran 1p 1n\n.ends\n", "not read here"),
    (".subckt a x\nX1 b\n.ends\n", "two nodes"),
    (".subckt a x\n.ends\n.subckt a y\n.ends\n", "twice"),
])
def test_read_levels_refuses_garbled_levels(tmp_path, text, match):
    (tmp_path / "bad.spice").write_text(text)
    with pytest.raises(corner.LevelError, match=match):
        corner.read_levels([tmp_path / "bad.spice"])
    with pytest.raises(corner.LevelError, match="no such level"):
        corner.read_levels([tmp_path / "missing.spice"])


def test_tap_loads_of_the_detector_s_taps(levels):
    ld = corner.tap_loads({"p0": "tref", "p8": "tfb"}, levels, skip=("xline", "xpfd"), vddr="vdd")
    text = "\n".join(ld.lines)
    # the line's wire on the taps, the DLL's samplers with their other pins on nets of their own
    assert "Cld_line_cw_p0 tref 0 {cwire}" in text and "Cld_line_cw_p8 tfb 0 {cwire}" in text
    assert "xld_xs0 tref ld_xs0_cks ld_xs0_tq0 vdd 0 tapff" in text
    assert "xld_xsp tfb tref ld_xsp_pq vdd 0 tapff" in text          # one sampler on both taps, once
    assert "xpfd" not in text and "xs4" not in text
    # position 16: phase 0, select code 0, so every selector passes its input 0: xsl passes P0, xslp P5
    assert ld.passed == {"p0": 1, "p8": 1} and ld.idle == {"p0": 1, "p8": 1}
    assert "xld_pass_p0 tref ld_sout_p0 vdd 0 sel8_pass" in text
    assert "Cld_rot_cw_p0 tref 0 {cwire}" in text
    # P0 carries the dummy of the registers' clock buffer, its output on the deck's own net
    assert "xld_rot_xrb0 tref ld_rot_rb0 vdd 0 tapbuf" in text and ld.buffers == {"p0": 1}
    assert not ld.registers                                            # the registers are behind P4's buffer


def test_tap_loads_follow_the_position(levels):
    # position 32 x 3: phase 3, Gray code 2: input 2 of every selector: P3 in xsl, P0 in xslp
    ld = corner.tap_loads({f"p{k}": f"p{k}" for k in range(9)}, levels, dll=False, position=96)
    assert ld.passed == {"p3": 1, "p0": 1, "p8": 1}
    assert ld.registers == {("rot_rck", 0): 1, ("rot_rck", 1): 1}       # pos0 = 0, pos5 = 1
    assert ld.buffers == {"p0": 1, "p4": 1}
    text = "\n".join(ld.lines)
    assert "xld_rot_xrck p4 ld_rot_rck vddr 0 tapbuf" in text
    assert "xld_reg_rot_rck_1 vddr ld_rot_rck ld_rq_rot_rck_1 vddr 0 tapff" in text
    assert "Cld_rot_cw_rck ld_rot_rck 0 {cwire}" in text
    assert not any(ln.startswith("xld_xs") for ln in ld.lines)          # the DLL's own are not added


def test_tap_loads_refuse_what_they_have_no_rule_for(levels):
    with pytest.raises(corner.LevelError, match="not a tap"):
        corner.tap_loads({"ck": "x"}, levels)
    with pytest.raises(corner.LevelError, match="does not hold"):
        corner.tap_loads({"p8": "tfb"}, levels, skip=("xline", "xpfd"))  # xsp also joins P0
    clocked = corner.Element("xrq", ["pos1", "p2", "q", "vdd", "vss"], "tapff", {}, "t")
    levels["rotator"].elements.append(clocked)
    with pytest.raises(corner.LevelError, match="clocked by the tap p2 itself"):
        corner.tap_loads({"p2": "p2"}, levels, dll=False)
    levels["rotator"].elements.remove(clocked)
    levels["rotator"].elements.append(corner.Element("xarb", ["p1", "p2", "q", "vdd", "vss"], "arb", {}, "t"))
    with pytest.raises(corner.LevelError, match="no rule"):
        corner.tap_loads({"p1": "p1"}, levels, dll=False)


def test_tap_loads_of_the_product_agree_with_the_taps_bench():
    """The product's levels: every tap's selector inputs and register clock pins as pohtap.taps.tap_deck
    finds them (the taps bench's deck), and the detector's two taps with the same count of selector
    inputs."""
    # the taps bench's deck reads the leaves too (the detector's ports): `make test` builds their netlists
    leaves = sorted((corner.SPICE.parent / "build" / "netlist").glob("*.spice"))
    assert len(leaves) >= 13, "leaf netlists not built: run make netlists"
    lib = taps.read_library(leaves + [corner.SPICE / f for f in ("pohtap.spice", "sel8_pass.spice",
                                                                 "sel8_idle.spice")])
    _, theirs = taps.tap_deck(lib)
    ours = corner.tap_loads({t: t for t in corner.TAPS}, dll=False)
    assert dict(ours.passed) == theirs["passed"]
    assert dict(ours.idle) == theirs["idle"]
    assert dict(ours.registers) == theirs["registers"]
    assert dict(ours.buffers) == theirs["buffers"]
    det = corner.tap_loads({"p0": "tref", "p8": "tfb"}, skip=("xline", "xpfd"))
    assert det.passed["p0"] + det.idle["p0"] == det.passed["p8"] + det.idle["p8"]


def test_cpu_clock_counts_a_finished_child():
    clock = corner.CpuClock()
    subprocess.run([sys.executable, "-c", "s = 0\nfor i in range(3_000_000): s += i"], check=True)
    r = clock.read()
    assert r["sim"] > 0.02 and r["wall"] >= r["sim"] * 0.5
    assert "CPU-minutes" in clock.text()
