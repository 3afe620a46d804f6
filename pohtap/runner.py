"""Run one ngspice transient in its own folder and read the vectors back.

A deck is a title line, the corner's model header ($SIGNOFF_HEADER), the netlist
($SIGNOFF_NETLIST), then the bench's body with its one .tran.  run() appends the
.control block that runs it and writes the asked vectors to <name>.raw (binary), runs
``ngspice -b <name>.sp -o <name>.log`` in the folder with one thread, and accepts the
result only if ngspice exited 0, the log holds no error line, every vector is in the
raw file, and the last time point reaches tstop (ASAP7 can abort with exit code 0).
Nothing is cached: each call simulates.
"""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .rawfile import RawFileError, read_raw

__all__ = ["RunError", "build_deck", "control_block", "spiceinit", "log_errors", "check_log",
           "check_tstop", "spice_number", "tran_stop", "split_progress", "run"]

TITLE = "pohtap bench"
# Relative slack on tstop: a stop time printed into the deck with 6 significant digits
# rounds by up to 5e-6; an aborted run falls short by more (1e-5 of 200 ns is 2 ps, one step).
TSTOP_RTOL = 1e-5
OSDI = "asap7/models/osdi/bsimcmg.osdi"   # under $PDK_ROOT

# Log lines that void a run (checked case-insensitively).
_ERROR_LINE = [
    re.compile(r"^\s*error\b", re.I),                 # "Error: ...", "ERROR: fatal error ..."
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"doAnalyses:.*\bfailed", re.I),
]

_ANALYSES = (".tran", ".ac", ".dc", ".op", ".noise", ".pz", ".sens", ".tf", ".disto",
             ".pss", ".sp")


class RunError(RuntimeError):
    """A simulation that failed, could not start, or whose result cannot be trusted."""


def _model_file(arg: str | None, var: str, what: str) -> Path:
    if arg is None:
        value = os.environ.get(var)
        if not value:
            raise RunError(f"{var} is not set and no {what} was given: "
                           "run under signoff, or pass it (never run without models)")
        arg = value
    path = Path(arg).expanduser().resolve()
    if not path.is_file():
        raise RunError(f"{what} {path} does not exist" + (f" (from {var})" if var else ""))
    return path


def build_deck(body: str, header: str | None = None, netlist: str | None = None) -> str:
    """Title line, .include of the model header and of the netlist, then body."""
    h = _model_file(header, "SIGNOFF_HEADER", "model header")
    n = _model_file(netlist, "SIGNOFF_NETLIST", "netlist")
    return f"{TITLE}\n.include {h}\n.include {n}\n{body.rstrip()}\n"


def control_block(raw: str, vectors: list[str]) -> str:
    """The .control block: keep only the vectors asked for (on the whole loop deck, keeping every node
    cost 9% more time and 3.4 times the memory, doc/failures.md), run the deck's analysis, write them
    in binary raw format."""
    names = " ".join(vectors)
    return (f"\n.control\nset filetype=binary\nsave {names}\nrun\n"
            f"write {raw} {names}\n.endc\n.end\n")


def spiceinit(pdk_root: str | None = None) -> str:
    """Text of the run folder's .spiceinit: one thread, no model check, BSIM-CMG."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    osdi = root / OSDI
    if not osdi.is_file():
        raise RunError(f"BSIM-CMG model {osdi} does not exist (PDK_ROOT={root})")
    return f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n"


# A row of the operating-point listing ("node   value"), which a net named "error" would start.
_LISTING = re.compile(r"^\s*\S+\s+[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?\s*$", re.I)


def log_errors(text: str) -> list[str]:
    """The log's lines that void a run."""
    return [ln.strip() for ln in text.splitlines()
            if any(p.search(ln) for p in _ERROR_LINE) and not _LISTING.match(ln)]


def check_log(text: str, source: str = "log") -> None:
    """RunError if the ngspice log holds an error line."""
    bad = log_errors(text)
    if bad:
        shown = "\n  ".join(bad[:10])
        raise RunError(f"{source} holds {len(bad)} error line(s):\n  {shown}")


def check_tstop(time: np.ndarray, tstop: float, source: str = "run") -> None:
    """RunError if the last time point falls short of tstop."""
    time = np.asarray(time, dtype=float)
    if time.size == 0:
        raise RunError(f"{source}: no time points")
    if not np.isfinite(time[-1]) or time[-1] < tstop * (1 - TSTOP_RTOL):
        raise RunError(f"{source}: simulation stopped at {time[-1]:.6e} s, short of tstop "
                       f"{tstop:.6e} s (aborted)")


def _strip_deck(deck: str) -> str:
    """The deck without its final .end; refuse a .control block or not one .tran."""
    lines = deck.rstrip().splitlines()
    if lines and lines[-1].strip().lower() == ".end":
        lines = lines[:-1]
    cards = [ln.split()[0].lower() for ln in lines[1:] if ln.strip()]
    if ".control" in cards:
        raise RunError("deck has its own .control block; run() writes the one that runs it")
    if ".end" in cards:
        raise RunError("deck has a .end before its last line")
    analyses = [c for c in cards if c in _ANALYSES]
    if analyses != [".tran"]:
        raise RunError(f"deck must hold exactly one analysis, a .tran (found {analyses or 'none'})")
    return "\n".join(lines)


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(token: str) -> float | None:
    """A plain SPICE number with its scale suffix ("200n", "1.5e-9", "2meg"); None for an
    expression ({...}) or anything else."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                     token.strip().lower())
    if not m:
        return None
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def tran_stop(deck: str) -> float | None:
    """The .tran card's stop time if it is a plain number, else None."""
    for ln in deck.splitlines()[1:]:
        words = ln.split()
        if words and words[0].lower() == ".tran" and len(words) >= 3:
            return spice_number(words[2])
    return None


_REFERENCE = re.compile(r"^\s*Reference value\s*:\s*(\S+)\s*$")


def split_progress(text: str) -> tuple[list[float], list[str]]:
    """ngspice's batch output without -o: its progress records ("Reference value : <time>", ended
    by a carriage return) and the other lines, which are the log."""
    times, lines = [], []
    for piece in re.split(r"\r\n|\r|\n", text):
        m = _REFERENCE.match(piece)
        if m:
            try:
                times.append(float(m.group(1)))
            except ValueError:
                lines.append(piece)
        else:
            lines.append(piece)
    return times, lines


def _run_with_progress(sp: Path, log: Path, folder: Path, env: dict, tstop: float,
                       label: str) -> int:
    """ngspice -b without -o: the log is written from its output, and each tenth of tstop reached is
    printed as `label: N% of the transient`. Returns ngspice's exit code."""
    proc = subprocess.Popen(["ngspice", "-b", sp.name], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    shown, rest, kept = 0, "", []
    for chunk in iter(lambda: proc.stdout.read1(65536), b""):
        text = rest + chunk.decode(errors="replace")
        cut = max(text.rfind("\r"), text.rfind("\n"))
        done, rest = (text[:cut + 1], text[cut + 1:]) if cut >= 0 else ("", text)
        times, lines = split_progress(done)
        kept.extend(ln for ln in lines if ln)
        if times:
            pct = int(10 * min(times[-1] / tstop, 1.0)) * 10
            if pct > shown:
                shown = pct
                print(f"{label}: {pct}% of the transient ({times[-1] * 1e9:.1f} of "
                      f"{tstop * 1e9:.1f} ns)", flush=True)
    rc = proc.wait()
    _, lines = split_progress(rest)
    kept.extend(ln for ln in lines if ln)
    log.write_text("\n".join(kept) + "\n")
    return rc


# A run that stops with "timestep too small" is run again: BSIM-CMG at -40 C left the solver without a
# step at a few bias points that the fits met once the forced fast point followed the pump's compliance
# (doc/failures.md: operating points of a line deck at ss_cold and of the detector decks at ff, a line and
# a DTC deck at ff stopped in their runs). Each solved with one of these, tried in turn, one at a time:
# a tighter tolerance; the operating point by gmin stepping from the start (noopiter); a tighter one
# still; a 100 Mohm shunt on every node (7 nA at vdd); last, the transient's largest step cut by
# FINER (the delay-line bench's band 7 at its slow end, ff, 2.0 GHz, stopped at the receiver's node after
# the four options above and ran at a 1 ps step in place of 2.5 ps; doc/failures.md). No one of them
# solved all, and two together can fail where each alone solves. Each retry says so in the bench's log,
# each failed log is kept beside the run's as <name>.log.retry<k>, and a run that fails them all fails as
# any other.
STUCK = re.compile(r"timestep too small", re.I)
FINER = 2.5
RETRY_OPTIONS = (".option reltol=1e-4", ".option noopiter", ".option reltol=1e-5", ".option rshunt=1e8",
                 "finer step")
def finer_step(body: str) -> str:
    """The deck with its .tran's print step and largest step cut by FINER (a deck that gives no largest
    step gets its print step, cut); RunError if the deck has no .tran line with plain numbers there."""
    lines = body.split("\n")
    for i, ln in enumerate(lines):
        words = ln.split()
        if not words or words[0].lower() != ".tran":
            continue
        nums = [spice_number(w) for w in words[1:5]]
        step = nums[0] if nums else None
        if step is None or len(nums) < 2 or nums[1] is None or any(x is None for x in nums[2:]):
            break
        start = words[3] if len(words) > 3 else "0"
        tmax = nums[3] if len(nums) > 3 else step
        lines[i] = " ".join([words[0], f"{step / FINER:.6g}", words[2], start, f"{tmax / FINER:.6g}",
                             *words[5:]])
        return "\n".join(lines)
    raise RunError("no .tran line with plain numbers for its steps to cut")


def _ngspice(sp: Path, log: Path, folder: Path, env: dict, tstop: float, progress: str | None):
    """One ngspice batch run of sp; (exit code, captured output)."""
    try:
        if progress:
            return _run_with_progress(sp, log, folder, env, tstop, progress), ""
        proc = subprocess.run(["ngspice", "-b", sp.name, "-o", log.name], cwd=folder, env=env,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
        return proc.returncode, proc.stdout + proc.stderr
    except FileNotFoundError as exc:
        raise RunError("ngspice is not on PATH") from exc


def run(deck: str, folder: str | Path, name: str = "run", *, vectors: list[str],
        tstop: float, progress: str | None = None,
        retries: tuple[str, ...] = RETRY_OPTIONS, every: bool = False) -> dict[str, np.ndarray]:
    """Simulate deck in folder; return {asked vector name: array} plus "time".
    With progress (a label), each tenth of the transient reached is printed as it runs. retries: the
    entries of RETRY_OPTIONS that a stuck run may be tried again with, in their order (a bench whose
    figure an option would move names the others: the rotator bench leaves out the shunt). every: keep
    and return every vector of the run besides those asked (for a run that saves only its last few time
    points, by its .tran's start time: a circuit's state, which a later run starts from)."""
    if not vectors:
        raise RunError("no vectors asked for")
    retries = tuple(retries)
    unknown = [x for x in retries if x not in RETRY_OPTIONS]
    if unknown:
        raise RunError(f"unknown retry option(s) {unknown}: the runner knows {list(RETRY_OPTIONS)}")
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
        raise RunError(f"run name {name!r} must be a plain file name")
    tstop = float(tstop)
    if not np.isfinite(tstop) or tstop <= 0:
        raise RunError(f"tstop must be finite and positive (got {tstop})")
    stop = tran_stop(deck)
    if stop is not None and abs(stop - tstop) > TSTOP_RTOL * tstop:
        raise RunError(f"tstop {tstop:.6e} s differs from the deck's .tran stop {stop:.6e} s")
    folder = Path(folder)
    sp, raw, log = (folder / f"{name}{ext}" for ext in (".sp", ".raw", ".log"))
    kept = ["all"] if every else vectors
    text = _strip_deck(deck) + control_block(raw.name, kept)
    init = spiceinit()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (raw, log):       # no result of an earlier run may be read
        stale.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(init)
    sp.write_text(text)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    body = _strip_deck(deck)
    for k, extra in enumerate(("",) + retries):
        if extra == "finer step":
            try:
                finer = finer_step(body)
            except RunError:
                break                  # no step to cut: the run fails as it stands
        if extra:
            log.replace(folder / f"{log.name}.retry{k}")
            raw.unlink(missing_ok=True)
            print(f"runner: {sp}: timestep too small (log kept as {log.name}.retry{k}); run again with "
                  f"{extra}", flush=True)
            again = finer if extra == "finer step" else f"{body}\n{extra}"
            sp.write_text(again + control_block(raw.name, kept))
        rc, out = _ngspice(sp, log, folder, env, tstop, progress)
        text = log.read_text(errors="replace") if log.is_file() else ""
        if not STUCK.search(text):
            break
    if rc != 0:
        tail = "\n  ".join((text or out).strip().splitlines()[-10:])
        raise RunError(f"ngspice exited {rc} on {sp}:\n  {tail}")
    if not log.is_file():
        raise RunError(f"ngspice wrote no log {log}")
    check_log(text, str(log))
    if not raw.is_file():
        raise RunError(f"ngspice wrote no raw file {raw}")
    try:
        data = read_raw(raw)
    except RawFileError as exc:
        raise RunError(str(exc)) from exc
    if "time" not in data:
        raise RunError(f"{raw} has no time vector (not a transient)")
    out = dict(data) if every else {"time": data["time"]}
    for vec in vectors:
        key = vec.strip().lower()
        alias = re.sub(r"^(.*)#branch$", r"i(\1)", key)
        found = data.get(key, data.get(alias))
        if found is None:
            raise RunError(f"{raw} lacks vector {vec!r} (holds {sorted(data)})")
        out[vec] = found
    check_tstop(out["time"], tstop, str(raw))
    return out
