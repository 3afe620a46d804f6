"""The raw reader on small binary and ascii files written here in ngspice's format."""

import numpy as np
import pytest

from pohtap.rawfile import RawFileError, parse_raw, read_raw

VARS = [("time", "time"), ("v(xp.p8)", "voltage"), ("v(p0)", "voltage"), ("i(vdd)", "current")]


def ngspice_raw(variables, data, binary=True, flags="real", plotname="Transient Analysis",
                points=None, nvars=None):
    """Bytes of a raw file laid out as ngspice 45's `write` lays it out."""
    data = np.asarray(data, dtype=float)
    npts = data.shape[0] if points is None else points
    head = ("Title: pohtap bench\n"
            "Date: Sun Dec 20 07:24:44  2026\n"
            "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\n"
            f"Plotname: {plotname}\n"
            f"Flags: {flags}\n"
            f"No. Variables: {len(variables) if nvars is None else nvars}\n"
            f"No. Points: {npts}\n"
            "Variables:\n")
    head += "".join(f"\t{i}\t{name}\t{kind}\n" for i, (name, kind) in enumerate(variables))
    if binary:
        return (head + "Binary:\n").encode() + data.astype("<f8").tobytes()
    body = []
    for k, row in enumerate(data):
        body.append(f" {k}\t{row[0]:.15e}\n" + "".join(f"\t{x:.15e}\n" for x in row[1:]) + "\n")
    return (head + "Values:\n" + "".join(body)).encode()


def table(n=50):
    t = np.linspace(0, 1e-9, n)
    return np.column_stack((t, 0.35 + 0.35 * np.sin(2 * np.pi * 2.5e9 * t),
                            0.7 * t / 1e-9, -1e-3 - 1e-4 * np.cos(t * 1e10)))


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    d = table()
    path = tmp_path / "run.raw"
    path.write_bytes(ngspice_raw(VARS, d, binary=binary))
    got = read_raw(path)
    assert list(got) == ["time", "v(xp.p8)", "v(p0)", "i(vdd)"]
    for i, (name, _) in enumerate(VARS):
        assert got[name].dtype == np.float64 and got[name].shape == (50,)
        if binary:
            assert np.array_equal(got[name], d[:, i])
        else:
            assert np.allclose(got[name], d[:, i], rtol=1e-14, atol=0)


def test_names_lower_case():
    d = table(3)
    got = parse_raw(ngspice_raw([("TIME", "time"), ("V(XP.P8)", "voltage"), ("I(VDD)", "current")],
                                d[:, :3]))
    assert sorted(got) == ["i(vdd)", "time", "v(xp.p8)"]


def test_real_ngspice_ascii_output():
    """Verbatim from ngspice 45 (`set filetype=ascii; write asc.raw v(out) i(vdd)`), cut to 3 points."""
    text = ("Title: rc test\nDate: Sun Dec 20 07:24:42  2026\n"
            "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\n"
            "Plotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 3\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\n\t2\ti(vdd)\tcurrent\n"
            "Values:\n"
            " 0\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t-7.000000000000001e-05\n\n"
            " 1\t1.000000000000000e-14\n\t6.993006993006994e-07\n\t-7.000000000000001e-05\n\n"
            " 2\t2.000000000000000e-14\n\t2.097203495804895e-06\n\t-7.000000000000001e-05\n\n")
    got = parse_raw(text.encode())
    assert got["time"].tolist() == [0.0, 1e-14, 2e-14]
    assert got["v(out)"][2] == pytest.approx(2.097203495804895e-06, rel=1e-15)
    assert np.all(got["i(vdd)"] == -7.000000000000001e-05)


def test_truncated_binary(tmp_path):
    raw = ngspice_raw(VARS, table())
    path = tmp_path / "cut.raw"
    path.write_bytes(raw[:-5])
    with pytest.raises(RawFileError, match="truncated binary data"):
        read_raw(path)


def test_truncated_ascii():
    raw = ngspice_raw(VARS, table(), binary=False)
    with pytest.raises(RawFileError, match="truncated ascii data"):
        parse_raw(raw[: len(raw) - 40])


def test_truncated_header():
    raw = ngspice_raw(VARS, table())
    with pytest.raises(RawFileError, match="truncated header"):
        parse_raw(raw[:120])


@pytest.mark.parametrize("binary", [True, False])
def test_complex_data_refused(binary):
    raw = ngspice_raw([("frequency", "frequency"), ("v(out)", "voltage")], np.ones((4, 2)),
                      binary=binary, flags="complex", plotname="AC Analysis")
    with pytest.raises(RawFileError, match="complex data"):
        parse_raw(raw)


def test_complex_values_under_real_flag_refused():
    raw = ngspice_raw([("time", "time"), ("v(a)", "voltage")], np.ones((2, 2)), binary=False)
    raw = raw.replace(b"\t1.000000000000000e+00\n\n 1", b"\t1.0,0.5\n\n 1")
    with pytest.raises(RawFileError, match="complex values"):
        parse_raw(raw)


@pytest.mark.parametrize("data, msg", [
    (b"hello world\nthis is not a raw file\n", "not an ngspice raw file"),
    (b"\x00\x01\x02\x03\xff\xfe\n", "not text"),
    (b"Title: x\nFoo: bar\nBinary:\n", "unknown header field 'Foo'"),
    (b"", "empty file"),
])
def test_unknown_format(data, msg):
    with pytest.raises(RawFileError, match=msg):
        parse_raw(data)


def test_unknown_flags():
    with pytest.raises(RawFileError, match="unknown flags"):
        parse_raw(ngspice_raw(VARS, table(), flags="real wobbly"))


def test_variable_count_mismatch():
    with pytest.raises(RawFileError, match="header says 5 variables, lists 4"):
        parse_raw(ngspice_raw(VARS, table(), nvars=5))


def test_no_points():
    with pytest.raises(RawFileError, match="no points"):
        parse_raw(ngspice_raw(VARS, np.zeros((0, 4))))


def test_two_plots_refused():
    one = ngspice_raw(VARS, table(5))
    with pytest.raises(RawFileError, match="more than one plot"):
        parse_raw(one + one)
    one = ngspice_raw(VARS, table(5), binary=False)
    with pytest.raises(RawFileError, match="more than one plot"):
        parse_raw(one + one)


def test_trailing_bytes_refused():
    with pytest.raises(RawFileError, match="after the last point"):
        parse_raw(ngspice_raw(VARS, table(5)) + b"\x01" * 16)
    with pytest.raises(RawFileError, match="after the last point"):
        parse_raw(ngspice_raw(VARS, table(5), binary=False) + b" 5\t1.0\n")


def test_ascii_points_out_of_step():
    raw = ngspice_raw(VARS, table(5), binary=False).replace(b"\n 3\t", b"\n 7\t")
    with pytest.raises(RawFileError, match="point 3 is numbered 7"):
        parse_raw(raw)


def test_ascii_value_not_a_number():
    raw = ngspice_raw(VARS, np.ones((5, 4)), binary=False)
    raw = raw.replace(b" 2\t1.000000000000000e+00", b" 2\tabc")
    with pytest.raises(RawFileError, match="not a number"):
        parse_raw(raw)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read raw file"):
        read_raw(tmp_path / "absent.raw")


def test_duplicate_names():
    with pytest.raises(RawFileError, match="appears twice"):
        parse_raw(ngspice_raw([("time", "time"), ("v(a)", "voltage"), ("V(A)", "voltage")],
                              np.ones((3, 3))))


def test_raw_file_error_is_a_value_error():
    assert issubclass(RawFileError, ValueError)
