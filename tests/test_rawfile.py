import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import rawfile  # noqa: E402

SWEEP = np.array([0.0, 0.25, 0.5, 0.75, 1.0])
CURRENT = np.array([1e-12, -3.5e-9, 2.25e-6, 1.0 / 3.0, np.pi])
FREQUENCY = np.array([10.0, 100.0, 1000.0])
GAIN = np.array([1.0 - 0.5j, 0.125 + 2.0j, -1e-9 + 3e-15j])


# WRITER

def header(plotname, flags, names, types, points):
    lines = ["Title: rawfile test", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {plotname}",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, types))]
    return "\n".join(lines) + "\n"


def ascii_value(value, is_complex):
    if is_complex:
        return f"{value.real:.17e},{value.imag:.17e}"
    return f"{value:.17e}"


def plot_bytes(plotname, names, types, columns, binary, points=None):
    is_complex = np.iscomplexobj(columns[0])
    table = np.column_stack(columns)
    text = header(plotname, "complex" if is_complex else "real", names, types,
                  len(table) if points is None else points)
    if binary:
        dtype = "<c16" if is_complex else "<f8"
        return (text + "Binary:\n").encode() + table.astype(dtype).tobytes()
    body = ["Values:"]
    for index, row in enumerate(table):
        body.append(f" {index}\t{ascii_value(row[0], is_complex)}")
        body += [f"\t{ascii_value(value, is_complex)}" for value in row[1:]]
        body.append("")
    return (text + "\n".join(body) + "\n").encode()


def dc_plot(binary, points=None):
    return plot_bytes("DC transfer characteristic", ["v(v-sweep)", "i(vd)"], ["voltage", "current"],
                      [SWEEP, CURRENT], binary, points)


def ac_plot(binary):
    return plot_bytes("AC Analysis", ["frequency", "v(out)"], ["frequency", "voltage"],
                      [FREQUENCY.astype(complex), GAIN], binary)


# READ BACK

@pytest.mark.parametrize("binary", [True, False])
def test_real_and_complex_plots_read_back_exactly(tmp_path, binary):
    path = tmp_path / "two.raw"
    path.write_bytes(dc_plot(binary) + ac_plot(binary))

    dc, ac = rawfile.read(path)

    assert dc.name == "DC transfer characteristic"
    assert dc.flags == {"real"}
    assert dc.types == {"v(v-sweep)": "voltage", "i(vd)": "current"}
    assert np.array_equal(dc["v(v-sweep)"], SWEEP)
    assert np.array_equal(dc["i(vd)"], CURRENT)
    assert ac.is_complex
    assert np.array_equal(ac["frequency"], FREQUENCY)
    assert np.array_equal(ac["v(out)"], GAIN)


def test_read_one_picks_plot_by_name(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(dc_plot(True) + ac_plot(True))
    assert np.array_equal(rawfile.read_one(path, "AC Analysis")["v(out)"], GAIN)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_one(path)


def test_ngspice_output_reads(tmp_path):
    for name in ("rc_binary.rawdata", "rc_ascii.rawdata"):
        dc, ac = rawfile.read(Path(__file__).parent / "cases" / name)
        assert np.allclose(dc["v(v-sweep)"], [0.0, 0.5, 1.0])
        assert np.allclose(dc["v(b)"], dc["v(a)"])
        corner = 1.0 / (2 * np.pi * 1e3 * 1e-6)
        expected = 1.0 / (1.0 + 1j * np.real(ac["frequency"]) / corner)
        assert np.allclose(ac["v(b)"], expected, rtol=1e-9)


# DAMAGED FILES

@pytest.mark.parametrize("binary", [True, False])
def test_truncated_data_raises(tmp_path, binary):
    path = tmp_path / "cut.raw"
    data = dc_plot(binary)
    for cut in (3, 9, len(data) // 4):
        path.write_bytes(data[:-cut])
        with pytest.raises(rawfile.RawFileError):
            rawfile.read(path)


@pytest.mark.parametrize("binary", [True, False])
def test_fewer_points_than_promised_raises(tmp_path, binary):
    path = tmp_path / "short.raw"
    path.write_bytes(dc_plot(binary, points=len(SWEEP) + 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_more_points_than_promised_raises(tmp_path):
    path = tmp_path / "long.raw"
    path.write_bytes(dc_plot(False, points=len(SWEEP) - 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("old, new", [
    (b"Flags: real", b"Flags: rael"),
    (b"No. Points: 5", b"No. Points: five"),
    (b"Plotname:", b"Plot name:"),
    (b"\tcurrent", b"\tcurrant"),
    (b"Binary:", b"Bin:"),
])
def test_garbled_header_raises(tmp_path, old, new):
    path = tmp_path / "garbled.raw"
    data = dc_plot(True)
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_ascii_value_raises(tmp_path):
    path = tmp_path / "garbled.raw"
    text = dc_plot(False).decode()
    path.write_text(text.replace("2.50000000000000000e-01", "2.5e-O1", 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
