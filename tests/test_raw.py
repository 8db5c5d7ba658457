import numpy as np
import pytest

from bbpll.raw import RawFileError, read_raw

TRAN = ("rc_tran_binary.raw", "rc_tran_ascii.raw")
AC = ("rc_ac_binary.raw", "rc_ac_ascii.raw")
RC = 1e3 * 100e-15


def header_length(data):
    return data.index(b"Binary:\n") + len(b"Binary:\n")


def write(tmp_path, data, name="case.raw"):
    path = tmp_path / name
    path.write_bytes(data)
    return path


# good files

@pytest.mark.parametrize("name", TRAN + AC)
def test_written_by_ngspice(cases, name):
    assert b"\nCommand: ngspice-" in (cases / name).read_bytes()[:400]


def test_binary_and_ascii_agree(cases):
    binary = read_raw(cases / TRAN[0])
    ascii = read_raw(cases / TRAN[1])
    assert list(binary) == ["time", "v(ref)", "v(refn)", "v(div)", "v(out)"]
    assert list(ascii) == list(binary)
    assert len(binary["time"]) == 299
    for name in binary:
        assert binary[name].dtype == np.float64
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-13, atol=1e-25)


@pytest.mark.parametrize("name", TRAN)
def test_transient_values(cases, name):
    data = read_raw(cases / name, names=["time", "V(ref)"])
    assert data["V(ref)"] is data["v(ref)"]
    time = data["time"]
    assert data.plotname == "Transient Analysis"
    assert time[0] == 0 and time[-1] == pytest.approx(8e-9)
    assert np.all(np.diff(time) > 0)

    # the pulse is exact at its corners and halfway up its 50 ps edges
    assert np.interp(0.1e-9, time, data["v(ref)"]) == pytest.approx(0.0, abs=1e-12)
    assert np.interp(0.125e-9, time, data["v(ref)"]) == pytest.approx(0.6, abs=1e-9)
    assert np.interp(0.4e-9, time, data["v(ref)"]) == pytest.approx(1.2, abs=1e-9)
    assert np.interp(0.4e-9, time, data["v(refn)"]) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(0.125e-9, time, data["v(div)"]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("name", AC)
def test_ac_is_complex(cases, name):
    data = read_raw(cases / name)
    frequency = data["frequency"]
    assert frequency.dtype == np.float64
    assert data["v(out)"].dtype == np.complex128
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e10)
    expected = 1 / (1 + 2j * np.pi * frequency * RC)
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-9)


def test_plot_selection(cases, tmp_path):
    both = (cases / TRAN[0]).read_bytes() + (cases / AC[1]).read_bytes()
    path = write(tmp_path, both)
    with pytest.raises(RawFileError):
        read_raw(path)
    assert "time" in read_raw(path, plot="transient")
    assert "frequency" in read_raw(path, plot=1)
    with pytest.raises(RawFileError):
        read_raw(path, plot="noise")


def test_missing_variable(cases):
    with pytest.raises(RawFileError):
        read_raw(cases / TRAN[0], names=["v(ref)", "v(nothing)"])
    data = read_raw(cases / TRAN[0])
    with pytest.raises(RawFileError):
        data["v(nothing)"]


# truncated files

def binary_cuts(data):
    start = header_length(data)
    point = 5 * 8
    return {
        "header": 100,
        "before data": start - 3,
        "no data": start,
        "point boundary": start + 200 * point,
        "inside a point": start + 200 * point + 3 * 8,
        "inside a value": start + 200 * point + 3,
        "last byte": len(data) - 1,
    }


def ascii_cuts(data):
    last_point = data.rindex(b"\n 298\t") + 1
    return {
        "header": 100,
        "no data": data.index(b"Values:\n") + len(b"Values:\n"),
        "point boundary": last_point,
        "line boundary": data.rindex(b"\n", 0, len(data) - 2) + 1,
        "inside the last value": len(data) - 6,
        "inside an exponent": len(data) - 3,
    }


@pytest.mark.parametrize("where", ["header", "before data", "no data", "point boundary",
                                   "inside a point", "inside a value", "last byte"])
def test_truncated_binary(cases, tmp_path, where):
    data = (cases / TRAN[0]).read_bytes()
    path = write(tmp_path, data[:binary_cuts(data)[where]])
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("where", ["header", "no data", "point boundary", "line boundary",
                                   "inside the last value", "inside an exponent"])
def test_truncated_ascii(cases, tmp_path, where):
    data = (cases / TRAN[1]).read_bytes()
    cut = ascii_cuts(data)[where]
    assert cut < len(data) - 2
    path = write(tmp_path, data[:cut])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_truncated_complex(cases, tmp_path):
    for name in AC:
        data = (cases / name).read_bytes()
        path = write(tmp_path, data[:len(data) - 20])
        with pytest.raises(RawFileError):
            read_raw(path)


def test_empty_file(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, b""))


# garbled files

GARBLE = {
    "points not a number": (b"No. Points: 299", b"No. Points: 2x9"),
    "more points than data": (b"No. Points: 299", b"No. Points: 300"),
    "more variables than listed": (b"No. Variables: 5", b"No. Variables: 6"),
    "fewer variables than listed": (b"No. Variables: 5", b"No. Variables: 4"),
    "unknown flag": (b"Flags: real", b"Flags: imaginary"),
    "no flags": (b"Flags: real\n", b""),
    "no title": (b"Title:", b"Titel:"),
    "variables out of order": (b"\t1\tv(ref)", b"\t2\tv(ref)"),
    "no variable list": (b"Variables:\n", b""),
    "line without colon": (b"Flags: real\n", b"Flags: real\nsomething odd\n"),
}


@pytest.mark.parametrize("name", TRAN)
@pytest.mark.parametrize("case", list(GARBLE))
def test_garbled_header(cases, tmp_path, name, case):
    old, new = GARBLE[case]
    data = (cases / name).read_bytes()
    assert data.count(old) == 1
    path = write(tmp_path, data.replace(old, new))
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("marker", [b"Binary:", b"Values:"])
def test_unknown_format(cases, tmp_path, marker):
    name = TRAN[0] if marker == b"Binary:" else TRAN[1]
    data = (cases / name).read_bytes()
    path = write(tmp_path, data.replace(marker, b"Packed:"))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_trailing_garbage(cases, tmp_path):
    for name in TRAN:
        path = write(tmp_path, (cases / name).read_bytes() + b"garbage\n")
        with pytest.raises(RawFileError):
            read_raw(path)


def test_nan_binary(cases, tmp_path):
    data = bytearray((cases / TRAN[0]).read_bytes())
    start = header_length(data) + (100 * 5 + 4) * 8
    data[start:start + 8] = np.array([np.nan]).tobytes()
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, bytes(data)))


def test_nan_ascii(cases, tmp_path):
    data = (cases / TRAN[1]).read_bytes()
    start = data.index(b"\n 100\t")
    line = data.index(b"\n", start + 1)
    end = data.index(b"\n", line + 1)
    path = write(tmp_path, data[:line + 1] + b"\tnan" + data[end:])
    with pytest.raises(RawFileError):
        read_raw(path)

