"""The runner without ngspice: deck assembly and log checks on text, and run() against a
stand-in `ngspice` on PATH that records how it was called and writes a given log and raw file."""

import json
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from pohtap import runner
from pohtap.runner import (RunError, build_deck, check_log, check_tstop, finer_step, log_errors, run,
                           spice_number, spiceinit, tran_stop)

# A clean ngspice 45 log of an ASAP7 run (warnings on model parameters are not errors).
CLEAN_LOG = """
Note: No compatibility mode selected!


Circuit: pohtap bench

Warning: Model issue on line 35 :
  .model nmos_lvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...
unrecognized parameter (version) - ignored

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
error                                 0.349999
xp.m                                  0.699999
vdd#branch                        -5.75938e-10


No. of Data Rows : 2068
binary raw file "run.raw"
Note: Simulation executed from .control section
"""

BODY = """vdd vdd 0 0.7
xp ck p8 vdd 0 chain
.option method=trap
.tran 1p 2n
"""


def raw_bytes(names, data):
    """A binary raw file as ngspice writes it."""
    data = np.asarray(data, dtype=float)
    head = ("Title: pohtap bench\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {data.shape[0]}\nVariables:\n"
            + "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n")
    return head.encode() + data.astype("<f8").tobytes()


@pytest.fixture
def models(tmp_path, monkeypatch):
    """A header, a netlist and a PDK root with its BSIM-CMG file, set in the environment."""
    d = tmp_path / "models"
    d.mkdir()
    (d / "header.sp").write_text(".include 7nm_TT.pm\n.temp 25\n")
    (d / "netlist.spice").write_text(".subckt chain a y vdd vss\n.ends\n")
    osdi = tmp_path / "pdk" / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_bytes(b"\x7fELF")
    monkeypatch.setenv("SIGNOFF_HEADER", str(d / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(d / "netlist.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return d


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put a stand-in ngspice on PATH; configure it, return (configure, record path)."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    script = bindir / "ngspice"
    script.write_text(f"""#!{sys.executable}
import json, os, sys
from pathlib import Path
cfg = json.loads(Path(os.environ["FAKE_NGSPICE"]).read_text())
args = sys.argv[1:]
sp = Path(args[1]).read_text()
Path(cfg["record"]).write_text(json.dumps({{
    "argv": args, "cwd": os.getcwd(), "omp": os.environ.get("OMP_NUM_THREADS"),
    "spiceinit": Path(".spiceinit").read_text(), "sp": sp}}))
if cfg.get("need") is not None and cfg["need"] not in sp:
    Path(args[args.index("-o") + 1]).write_text(cfg["fail_log"])
    sys.exit(1)
Path(args[args.index("-o") + 1]).write_text(cfg["log"])
write = [ln.split() for ln in sp.splitlines() if ln.startswith("write ")]
if cfg.get("raw") is not None:
    Path(write[0][1]).write_bytes(bytes.fromhex(cfg["raw"]))
sys.exit(cfg.get("rc", 0))
""")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    cfg_path = tmp_path / "fake.json"
    record = tmp_path / "record.json"
    monkeypatch.setenv("FAKE_NGSPICE", str(cfg_path))

    def configure(log=CLEAN_LOG, raw=None, rc=0, need=None, fail_log=None):
        cfg_path.write_text(json.dumps({"log": log, "rc": rc, "record": str(record),
                                        "raw": None if raw is None else raw.hex(),
                                        "need": need, "fail_log": fail_log}))
    return configure, record


def good_raw(tstop=2e-9, n=201):
    t = np.linspace(0, tstop, n)
    return raw_bytes(["time", "v(xp.p8)", "v(ck)", "i(vdd)"],
                     np.column_stack((t, np.sin(t * 1e10), np.cos(t * 1e10), np.full(n, -1e-3))))


# ---------------------------------------------------------------- build_deck

def test_build_deck_explicit_files(tmp_path):
    h = tmp_path / "h.sp"
    n = tmp_path / "n.spice"
    h.write_text("* header\n")
    n.write_text("* netlist\n")
    lines = build_deck(BODY, str(h), str(n)).splitlines()
    assert lines[0] == "pohtap bench"
    assert lines[1] == f".include {h.resolve()}"
    assert lines[2] == f".include {n.resolve()}"
    assert lines[3:] == BODY.strip().splitlines()


def test_build_deck_from_environment(models):
    deck = build_deck(BODY)
    assert f".include {models / 'header.sp'}" in deck
    assert f".include {models / 'netlist.spice'}" in deck
    assert deck.index("header.sp") < deck.index("netlist.spice") < deck.index("vdd vdd 0")


def test_build_deck_relative_paths_made_absolute(tmp_path, monkeypatch):
    (tmp_path / "h.sp").write_text("*\n")
    (tmp_path / "n.spice").write_text("*\n")
    monkeypatch.chdir(tmp_path)
    deck = build_deck(BODY, "h.sp", "n.spice")
    assert f".include {tmp_path.resolve() / 'h.sp'}" in deck


@pytest.mark.parametrize("var", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_build_deck_missing_variable(models, monkeypatch, var):
    monkeypatch.delenv(var)
    with pytest.raises(RunError, match=f"{var} is not set"):
        build_deck(BODY)


def test_build_deck_missing_file(models, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(RunError, match="netlist .*absent.spice does not exist"):
        build_deck(BODY)
    with pytest.raises(RunError, match="model header .*nothere.sp does not exist"):
        build_deck(BODY, header=str(tmp_path / "nothere.sp"))


# ---------------------------------------------------------------- .spiceinit and control block

def test_spiceinit_lines(models, tmp_path):
    text = spiceinit()
    assert text.splitlines() == [
        "set num_threads=1", "set ng_nomodcheck",
        f"osdi {tmp_path / 'pdk' / 'asap7/models/osdi/bsimcmg.osdi'}"]


def test_spiceinit_default_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    try:
        text = spiceinit()
    except RunError as exc:
        text = str(exc)
    assert "/opt/pdk/asap7/models/osdi/bsimcmg.osdi" in text


def test_spiceinit_missing_model(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    with pytest.raises(RunError, match="BSIM-CMG model .*does not exist"):
        spiceinit()


def test_control_block():
    lines = runner.control_block("x.raw", ["v(xp.p8)", "i(vdd)"]).strip().splitlines()
    assert lines == [".control", "set filetype=binary", "save v(xp.p8) i(vdd)", "run",
                     "write x.raw v(xp.p8) i(vdd)", ".endc", ".end"]


# ---------------------------------------------------------------- log checks on text

def test_clean_log_passes():
    assert log_errors(CLEAN_LOG) == []
    check_log(CLEAN_LOG)


@pytest.mark.parametrize("line", [
    "Error: Could not find include file /nonexistent/file.sp",
    "ERROR: fatal error in ngspice, exit(1)",
    "Error during 'write': no writable vector found.",
    "  Error on line 12 : m1 a a 0 0 nosuchmodel",
    "run simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1.23e-09, timestep = 1.25e-22: trouble with node \"xp.m\"",
    "Timestep too small; time = 4.1e-09",
    "doAnalyses: iteration limit reached, analysis failed",
])
def test_error_line_voids_run(line):
    text = CLEAN_LOG.replace("No. of Data Rows", line + "\nNo. of Data Rows")
    assert log_errors(text) == [line.strip()]
    with pytest.raises(RunError, match="1 error line"):
        check_log(text, "run.log")


def test_tstop_check():
    t = np.linspace(0, 200e-9, 100001)
    check_tstop(t, 200e-9)
    check_tstop(t, float(f"{200e-9 * (1 + 4e-6):.6g}"))     # 6-digit rounding in the deck
    with pytest.raises(RunError, match="stopped at 1.234000e-07 s, short of tstop"):
        check_tstop(np.array([0.0, 1e-9, 123.4e-9]), 200e-9)
    with pytest.raises(RunError, match="no time points"):
        check_tstop(np.array([]), 200e-9)


@pytest.mark.parametrize("token, value", [("200n", 200e-9), ("1.5e-9", 1.5e-9), ("2meg", 2e6),
                                          ("10ps", 10e-12), ("1m", 1e-3), ("3", 3.0),
                                          ("{tstop}", None), ("5*T", None)])
def test_spice_number(token, value):
    got = spice_number(token)
    assert got == (None if value is None else pytest.approx(value, rel=1e-12))


def test_tran_stop():
    assert tran_stop("t\n.tran 1p 2n\n") == pytest.approx(2e-9)
    assert tran_stop("t\n.TRAN 1p {tstop} 0 1p\n") is None


# ---------------------------------------------------------------- run() with a stand-in ngspice

def test_run_success(models, fake_ngspice, tmp_path):
    configure, record = fake_ngspice
    configure(raw=good_raw())
    folder = tmp_path / "runs" / "tt" / "loop"
    out = run(build_deck(BODY), folder, vectors=["V(XP.P8)", "vdd#branch"], tstop=2e-9)
    assert set(out) == {"time", "V(XP.P8)", "vdd#branch"}
    assert out["time"][-1] == 2e-9 and np.all(out["vdd#branch"] == -1e-3)
    rec = json.loads(record.read_text())
    assert rec["argv"] == ["-b", "run.sp", "-o", "run.log"]
    assert Path(rec["cwd"]) == folder.resolve()
    assert rec["omp"] == "1"
    assert "set num_threads=1" in rec["spiceinit"] and "osdi " in rec["spiceinit"]
    sp = rec["sp"].splitlines()
    assert sp[0] == "pohtap bench" and ".tran 1p 2n" in sp
    assert sp[-7:] == [".control", "set filetype=binary", "save V(XP.P8) vdd#branch", "run",
                       "write run.raw V(XP.P8) vdd#branch", ".endc", ".end"]
    assert (folder / "run.sp").is_file() and (folder / ".spiceinit").is_file()


NO_OP_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Warning: source stepping failed
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xb0.net1"
run simulation(s) aborted
"""


def test_run_stuck_then_tighter(models, fake_ngspice, tmp_path, capsys):
    configure, record = fake_ngspice
    configure(raw=good_raw(), need="rshunt=1e8", fail_log=NO_OP_LOG)
    folder = tmp_path / "op"
    out = run(build_deck(BODY), folder, vectors=["V(XP.P8)"], tstop=2e-9)
    assert out["time"][-1] == 2e-9
    sp = json.loads(record.read_text())["sp"].splitlines()
    assert sp[-8] == ".option rshunt=1e8" and sp[-7] == ".control"
    assert not any("reltol" in ln for ln in sp[-9:])
    for k in (1, 2, 3, 4):
        assert "initial timepoint" in (folder / f"run.log.retry{k}").read_text()
    assert "initial timepoint" not in (folder / "run.log").read_text()
    said = capsys.readouterr().out
    assert "timestep too small" in said and ".option noopiter" in said
    assert ".option reltol=1e-5" in said and ".option rshunt=1e8" in said


def test_run_stuck_then_finer_step(models, fake_ngspice, tmp_path, capsys):
    # the last retry cuts the transient's print and largest steps by FINER, the other options dropped
    configure, record = fake_ngspice
    configure(raw=good_raw(), need=".tran 4e-13 2n 0 4e-13", fail_log=NO_OP_LOG)
    folder = tmp_path / "op"
    run(build_deck(BODY.replace(".tran 1p 2n", ".tran 1p 2n 0 1p")), folder, vectors=["V(XP.P8)"], tstop=2e-9)
    sp = json.loads(record.read_text())["sp"].splitlines()
    assert ".tran 4e-13 2n 0 4e-13" in sp and not any(ln.startswith(".option rshunt=1e8") for ln in sp)
    assert all((folder / f"run.log.retry{k}").is_file() for k in (1, 2, 3, 4, 5))
    assert "finer step" in capsys.readouterr().out


def test_finer_step_needs_a_largest_step():
    assert finer_step("t\n.tran 2.5e-12 5e-09 0 2.5e-12\n") == "t\n.tran 1e-12 5e-09 0 1e-12\n"
    assert finer_step("t\n.tran 1p 2n\n") == "t\n.tran 4e-13 2n 0 4e-13\n"
    assert finer_step(".tran 1p 20p 0 1p uic") == ".tran 4e-13 20p 0 4e-13 uic"
    with pytest.raises(RunError, match="plain numbers"):
        finer_step("t\n.tran {step} 2n\n")


def test_run_stuck_at_every_retry_fails(models, fake_ngspice, tmp_path):
    configure, _ = fake_ngspice
    configure(raw=good_raw(), need="a line no deck holds", fail_log=NO_OP_LOG)
    folder = tmp_path / "op"
    with pytest.raises(RunError, match="exited 1"):
        run(build_deck(BODY), folder, vectors=["V(XP.P8)"], tstop=2e-9)
    assert all((folder / f"run.log.retry{k}").is_file() for k in (1, 2, 3, 4, 5))
    assert not (folder / "run.raw").exists()


def test_run_named(models, fake_ngspice, tmp_path):
    configure, record = fake_ngspice
    configure(raw=good_raw())
    run(build_deck(BODY), tmp_path / "r", name="bands", vectors=["v(ck)"], tstop=2e-9)
    assert json.loads(record.read_text())["argv"] == ["-b", "bands.sp", "-o", "bands.log"]
    assert (tmp_path / "r" / "bands.raw").is_file()


def test_run_nonzero_exit(models, fake_ngspice, tmp_path):
    configure, _ = fake_ngspice
    configure(log="Error: Could not find include file x\nERROR: fatal error in ngspice, exit(1)\n",
              rc=1)
    with pytest.raises(RunError, match="ngspice exited 1(.|\n)*Could not find include file"):
        run(build_deck(BODY), tmp_path / "r", vectors=["v(ck)"], tstop=2e-9)


@pytest.mark.parametrize("line", ["Error: unknown subckt: xp ck p8 vdd 0 chain",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "tran simulation(s) aborted"])
def test_run_error_in_log_with_exit_zero(models, fake_ngspice, tmp_path, line):
    configure, _ = fake_ngspice
    configure(log=CLEAN_LOG + line + "\n", raw=good_raw())
    with pytest.raises(RunError, match="error line"):
        run(build_deck(BODY), tmp_path / "r", vectors=["v(ck)"], tstop=2e-9)


def test_run_aborted_short_of_tstop(models, fake_ngspice, tmp_path):
    """ASAP7 can stop early and exit 0 with a clean-looking log: the last time point says so."""
    configure, _ = fake_ngspice
    configure(raw=good_raw(tstop=1.3e-9))
    with pytest.raises(RunError, match="short of tstop"):
        run(build_deck(BODY), tmp_path / "r", vectors=["v(ck)"], tstop=2e-9)


def test_run_no_raw_and_no_stale_reuse(models, fake_ngspice, tmp_path):
    configure, _ = fake_ngspice
    folder = tmp_path / "r"
    folder.mkdir()
    (folder / "run.raw").write_bytes(good_raw())          # left by an earlier run
    configure(raw=None)
    with pytest.raises(RunError, match="wrote no raw file"):
        run(build_deck(BODY), folder, vectors=["v(ck)"], tstop=2e-9)


def test_run_missing_vector(models, fake_ngspice, tmp_path):
    configure, _ = fake_ngspice
    configure(raw=good_raw())
    with pytest.raises(RunError, match="lacks vector 'v\\(p0\\)'"):
        run(build_deck(BODY), tmp_path / "r", vectors=["v(ck)", "v(p0)"], tstop=2e-9)


def test_run_garbled_raw(models, fake_ngspice, tmp_path):
    configure, _ = fake_ngspice
    configure(raw=good_raw()[:-100])
    with pytest.raises(RunError, match="truncated binary data"):
        run(build_deck(BODY), tmp_path / "r", vectors=["v(ck)"], tstop=2e-9)


def test_run_raw_without_time(models, fake_ngspice, tmp_path):
    configure, _ = fake_ngspice
    configure(raw=raw_bytes(["v(ck)"], [[0.35]]))
    with pytest.raises(RunError, match="no time vector"):
        run(build_deck(BODY), tmp_path / "r", vectors=["v(ck)"], tstop=2e-9)


@pytest.mark.parametrize("body, msg", [
    (BODY + ".control\nrun\n.endc\n", "own .control block"),
    (BODY.replace(".tran 1p 2n", ""), "found none"),
    (BODY + ".op\n", "exactly one analysis"),
    (BODY + ".end\nr1 a 0 1\n", ".end before its last line"),
    (BODY.replace("2n", "3n"), "differs from the deck's .tran stop"),
])
def test_run_refuses_bad_deck(models, fake_ngspice, tmp_path, body, msg):
    configure, record = fake_ngspice
    configure(raw=good_raw())
    with pytest.raises(RunError, match=msg):
        run(build_deck(body), tmp_path / "r", vectors=["v(ck)"], tstop=2e-9)
    assert not record.exists()                  # ngspice never started


def test_run_deck_with_end_line(models, fake_ngspice, tmp_path):
    configure, record = fake_ngspice
    configure(raw=good_raw())
    run(build_deck(BODY + ".end\n"), tmp_path / "r", vectors=["v(ck)"], tstop=2e-9)
    sp = json.loads(record.read_text())["sp"]
    assert sp.count(".end\n") == 1 and sp.rstrip().endswith(".endc\n.end")


@pytest.mark.parametrize("kw, msg", [({"vectors": []}, "no vectors"),
                                     ({"name": "../x"}, "plain file name"),
                                     ({"tstop": 0.0}, "tstop")])
def test_run_bad_arguments(models, fake_ngspice, tmp_path, kw, msg):
    args = {"vectors": ["v(ck)"], "tstop": 2e-9} | kw
    with pytest.raises(RunError, match=msg):
        run(build_deck(BODY), tmp_path / "r", **args)


def test_run_without_models_refused(models, fake_ngspice, tmp_path, monkeypatch):
    configure, record = fake_ngspice
    configure(raw=good_raw())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    with pytest.raises(RunError, match="BSIM-CMG model"):
        run(build_deck(BODY), tmp_path / "r", vectors=["v(ck)"], tstop=2e-9)
    assert not record.exists()


# ---------------------------------------------------------------- progress records

def test_split_progress_takes_reference_records_out_of_the_log():
    text = ("Circuit: t\n Reference value :  2.56e-09\r Reference value :  5.1e-09\r"
            "\nNo. of Data Rows : 12\n Reference value : oops\r")
    times, lines = runner.split_progress(text)
    assert times == [2.56e-09, 5.1e-09]
    assert "Circuit: t" in lines and "No. of Data Rows : 12" in lines
    assert " Reference value : oops" in lines        # an unreadable record stays in the log


def test_run_with_named_retries_only(models, fake_ngspice, tmp_path, capsys):
    # a bench that names its retries is never run with the others: here no shunt, so a deck that solves only
    # with the shunt fails after the retries it named
    configure, record = fake_ngspice
    configure(raw=good_raw(), need="rshunt=1e8", fail_log=NO_OP_LOG)
    folder = tmp_path / "op"
    with pytest.raises(RunError, match="exited 1"):
        run(build_deck(BODY), folder, vectors=["V(XP.P8)"], tstop=2e-9,
            retries=(".option reltol=1e-4", ".option noopiter"))
    assert [p.name for p in sorted(folder.glob("run.log.retry*"))] == ["run.log.retry1", "run.log.retry2"]
    said = capsys.readouterr().out
    assert ".option noopiter" in said and "rshunt" not in said


def test_run_refuses_unknown_retry(models, fake_ngspice, tmp_path):
    configure, _ = fake_ngspice
    configure(raw=good_raw())
    with pytest.raises(RunError, match="unknown retry option"):
        run(build_deck(BODY), tmp_path / "r", vectors=["v(ck)"], tstop=2e-9, retries=(".option gmin=1e-9",))


def test_run_every_vector(models, fake_ngspice, tmp_path):
    # every: the run keeps and returns all its vectors (a circuit's state for a later run), the asked ones too
    configure, record = fake_ngspice
    configure(raw=good_raw())
    out = run(build_deck(BODY), tmp_path / "s", vectors=["v(ck)"], tstop=2e-9, every=True)
    sp = json.loads(record.read_text())["sp"].splitlines()
    assert "save all" in sp and "write run.raw all" in sp
    assert {"time", "v(xp.p8)", "v(ck)", "i(vdd)"} <= set(out)
    assert np.all(out["v(ck)"] == out["v(ck)"])
