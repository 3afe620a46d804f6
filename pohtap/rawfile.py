"""Reader for ngspice raw files (binary and ascii, real data).

ngspice writes a text header, then either ``Binary:`` followed by the points as
little-endian float64 (one point = one value of every variable, in header order),
or ``Values:`` followed by one block a point::

    Title: ...
    Date: ...
    Plotname: Transient Analysis
    Flags: real
    No. Variables: 3
    No. Points: 1065
    Variables:
    \t0\ttime\ttime
    \t1\tv(out)\tvoltage
    \t2\ti(vdd)\tcurrent
    Binary:            (or Values:, then " 0\t<v0>\n\t<v1>\n\t<v2>\n\n 1\t...")

The project writes one transient plot a file (``write run.raw v(...) i(...)``), so
this reader takes exactly one plot and refuses anything else loudly: a truncated
file, an unknown or missing header field, complex data, a second plot.
"""

from __future__ import annotations

from pathlib import Path

import numpy as np

__all__ = ["RawFileError", "read_raw", "parse_raw"]


class RawFileError(ValueError):
    """A raw file that cannot be read as one real ngspice plot."""


# Header fields ngspice writes before "Variables:"; any other field is an unknown format.
_KNOWN_FIELDS = {"title", "date", "plotname", "flags", "no. variables", "no. points",
                 "command", "option", "dimensions"}


def read_raw(path: str | Path) -> dict[str, np.ndarray]:
    """Read an ngspice raw file; return {lower-case name: float64 array}."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as exc:
        raise RawFileError(f"cannot read raw file {path}: {exc.strerror}") from exc
    return parse_raw(data, source=str(path))


def parse_raw(data: bytes, source: str = "<raw>") -> dict[str, np.ndarray]:
    """Parse the bytes of an ngspice raw file (see read_raw)."""
    if not data:
        raise RawFileError(f"{source}: empty file")
    fields: dict[str, str] = {}
    names: list[str] = []
    pos = 0
    nvars = npoints = None
    in_vars = False
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawFileError(f"{source}: truncated header (no 'Binary:' or 'Values:' line)")
        try:
            line = data[pos:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError as exc:
            raise RawFileError(f"{source}: header is not text near byte {pos}; "
                               "not an ngspice raw file") from exc
        pos = end + 1
        key, sep, value = line.partition(":")
        key_l = key.strip().lower()
        if sep and key_l in ("binary", "values") and not line.startswith(("\t", " ")):
            kind = key_l
            break
        if in_vars:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawFileError(f"{source}: bad variable line {line!r}")
            if int(parts[0]) != len(names):
                raise RawFileError(f"{source}: variable index {parts[0]} out of order "
                                   f"(expected {len(names)})")
            names.append(parts[1].lower())
            continue
        if not line.strip():
            continue
        if not sep:
            raise RawFileError(f"{source}: unknown header line {line!r}; not an ngspice raw file")
        if key_l == "variables":
            if nvars is None or npoints is None:
                raise RawFileError(f"{source}: 'Variables:' before 'No. Variables' and 'No. Points'")
            in_vars = True
            continue
        if key_l not in _KNOWN_FIELDS:
            raise RawFileError(f"{source}: unknown header field {key.strip()!r}; "
                               "not an ngspice raw file")
        fields[key_l] = value.strip()
        if key_l in ("no. variables", "no. points"):
            try:
                number = int(value.strip())
            except ValueError:
                raise RawFileError(f"{source}: bad {key.strip()!r} value {value.strip()!r}") from None
            if number < 0:
                raise RawFileError(f"{source}: negative {key.strip()!r}")
            if key_l == "no. variables":
                nvars = number
            else:
                npoints = number

    if "flags" not in fields:
        raise RawFileError(f"{source}: no 'Flags' field")
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        raise RawFileError(f"{source}: complex data ({fields.get('plotname', 'unknown plot')}); "
                           "this reader takes real data only")
    if "real" not in flags or any(f not in ("real", "padded", "unpadded") for f in flags):
        raise RawFileError(f"{source}: unknown flags {fields['flags']!r}")
    if not names or nvars != len(names):
        raise RawFileError(f"{source}: header says {nvars} variables, lists {len(names)}")
    if len(set(names)) != len(names):
        raise RawFileError(f"{source}: a variable name appears twice in {names}")
    if npoints == 0:
        raise RawFileError(f"{source}: the plot holds no points")

    if kind == "binary":
        table = _binary(data[pos:], nvars, npoints, source)
    else:
        table = _ascii(data[pos:], nvars, npoints, source)
    return {name: table[:, i].copy() for i, name in enumerate(names)}


def _binary(body: bytes, nvars: int, npoints: int, source: str) -> np.ndarray:
    need = nvars * npoints * 8
    if len(body) < need:
        raise RawFileError(f"{source}: truncated binary data: {len(body)} bytes for "
                           f"{npoints} points of {nvars} variables ({need} bytes)")
    rest = body[need:]
    if rest.strip():
        if rest.lstrip().startswith(b"Title:"):
            raise RawFileError(f"{source}: holds more than one plot; write one analysis a file")
        raise RawFileError(f"{source}: {len(rest)} bytes after the last point")
    return np.frombuffer(body[:need], dtype="<f8").reshape(npoints, nvars)


def _ascii(body: bytes, nvars: int, npoints: int, source: str) -> np.ndarray:
    try:
        text = body.decode("ascii")
    except UnicodeDecodeError as exc:
        raise RawFileError(f"{source}: ascii values are not text") from exc
    if "Title:" in text:
        raise RawFileError(f"{source}: holds more than one plot; write one analysis a file")
    tokens = text.split()
    per_point = nvars + 1  # the point's index, then its values
    if len(tokens) < per_point * npoints:
        raise RawFileError(f"{source}: truncated ascii data: {len(tokens)} numbers for "
                           f"{npoints} points of {nvars} variables")
    if len(tokens) > per_point * npoints:
        raise RawFileError(f"{source}: {len(tokens) - per_point * npoints} numbers after the last point")
    if any("," in tok for tok in tokens):
        raise RawFileError(f"{source}: complex values in ascii data; this reader takes real data only")
    try:
        table = np.array(tokens, dtype=float).reshape(npoints, per_point)
    except ValueError as exc:
        raise RawFileError(f"{source}: a value is not a number ({exc})") from None
    if not np.array_equal(table[:, 0], np.arange(npoints)):
        bad = int(np.nonzero(table[:, 0] != np.arange(npoints))[0][0])
        raise RawFileError(f"{source}: point {bad} is numbered {tokens[bad * per_point]}; "
                           "values out of step with the header")
    return table[:, 1:]
