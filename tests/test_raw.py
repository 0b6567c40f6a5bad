import math
import time
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from rejoule.spice.raw import RawError, read

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def raw_files(run_ngspice, tmp_path_factory):
    files = {}
    for deck in ("raw_tran", "raw_sweep", "raw_ac"):
        folder = run_ngspice(CASES / f"{deck}.sp", tmp_path_factory.mktemp(deck))
        files[deck] = folder / f"{deck}.raw"
    return files


def bits(array):
    return np.ascontiguousarray(array).view(np.uint64)


def assert_same_as_spicelib(path, plots):
    reference = RawRead(path, traces_to_read="*", verbose=False)
    assert len(reference.plots) == len(plots)
    for theirs, ours in zip(reference.plots, plots):
        assert ours.name == theirs.get_plot_name()
        assert ours.names == theirs.get_trace_names()
        for name in ours.names:
            expected = theirs.get_trace(name).data
            assert ours[name].dtype == expected.dtype, name
            assert np.array_equal(bits(ours[name]), bits(expected)), name


def plot_starts(content):
    """Byte offsets of each plot header and of each data block."""
    headers, blocks = [], []
    position = 0
    while position < len(content):
        headers.append(position)
        lines = content[position:].split(b"\n", 12)
        counts = {line.split(b":")[0]: line.split(b":")[1] for line in lines if line.startswith(b"No. ")}
        width = int(counts[b"No. Variables"]) * (16 if b"Flags: complex" in lines else 8)
        data = content.index(b"Binary:\n", position) + len(b"Binary:\n")
        blocks.append(data)
        position = data + width * int(counts[b"No. Points"])
    return headers, blocks


def write_copy(tmp_path, content, name="edited.raw"):
    path = tmp_path / name
    path.write_bytes(content)
    return path


def expect_error(path, offset):
    with pytest.raises(RawError) as caught:
        read(path)
    message = str(caught.value)
    assert str(path) in message
    assert f"byte {offset}:" in message
    return message


# files written by ngspice

def test_single_plot(raw_files):
    plots = read(raw_files["raw_tran"])
    assert len(plots) == 1
    plot = plots[0]
    assert plot.title == "raw reader rc step"
    assert plot.name == "Transient Analysis"
    assert plot.flags == ["real"]
    assert plot.names == ["time", "v(in)", "v(y)", "i(vin)", "huge", "undefined"]
    assert plot.types == ["time", "voltage", "voltage", "current", "notype", "notype"]
    assert plot.points == len(plot["time"]) > 100
    assert plot.commands[0].startswith("ngspice-45")
    assert np.isposinf(plot["huge"]).all()
    assert np.isnan(plot["undefined"]).all()
    assert_same_as_spicelib(raw_files["raw_tran"], plots)


def test_several_plots(raw_files):
    plots = read(raw_files["raw_sweep"])
    assert len(plots) == 3
    for index, plot in enumerate(plots):
        assert plot.names == ["time", "v(in)", "v(y)", "i(vin)", "point"]
        assert (plot["point"] == index).all()

    # a larger resistor charges the capacitor more slowly
    settled = [plot["v(y)"][np.searchsorted(plot["time"], 3e-9)] for plot in plots]
    assert settled[0] > settled[1] > settled[2]
    assert_same_as_spicelib(raw_files["raw_sweep"], plots)


def test_complex_ac(raw_files):
    plot, = read(raw_files["raw_ac"])
    assert plot.name == "AC Analysis"
    assert plot.flags == ["complex"]
    assert plot.names == ["frequency", "v(in)", "v(y)", "i(vin)"]
    assert all(plot[name].dtype == np.complex128 for name in plot.names)

    # the batch writer leaves junk in the imaginary part of frequency, so only its real part is checked
    frequency = plot["frequency"].real
    assert frequency[0] == pytest.approx(1e3)
    assert frequency[-1] == pytest.approx(1e10)
    assert abs(plot["v(y)"][0]) == pytest.approx(10 / 11, rel=1e-4)
    assert abs(plot["v(y)"][-1]) < 0.1
    assert_same_as_spicelib(raw_files["raw_ac"], [plot])


def test_unknown_vector_names_the_plot(raw_files):
    plot, = read(raw_files["raw_tran"])
    with pytest.raises(KeyError, match="v\\(y\\)"):
        plot["v(nowhere)"]


def test_header_extras(raw_files, tmp_path):
    content = raw_files["raw_tran"].read_bytes()
    command_end = content.index(b"\n", content.index(b"Command:")) + 1
    extras = b"Option: reltol = 0.0001\nOption: noacct\nDimensions: %d\n" % read(raw_files["raw_tran"])[0].points
    edited = content[:command_end] + extras + content[command_end:]
    edited = edited.replace(b"\thuge\tnotype\n", b"\thuge\tnotype dims=5\n") + b"\n"

    original, = read(raw_files["raw_tran"])
    plot, = read(write_copy(tmp_path, edited))
    assert plot.options == {"reltol": "0.0001", "noacct": True}
    assert len(plot["huge"]) == 5
    for name in original.names:
        expected = original[name][:len(plot[name])]
        assert np.array_equal(bits(plot[name]), bits(expected)), name


# broken files

def test_missing_file(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawError, match="absent.raw: cannot read raw file"):
        read(path)


def test_empty_file(tmp_path):
    expect_error(write_copy(tmp_path, b""), 0)


@pytest.mark.parametrize("where, number", [("first header", 1), ("second header", 2), ("second data", 2)])
def test_truncated(raw_files, tmp_path, where, number):
    content = raw_files["raw_sweep"].read_bytes()
    headers, blocks = plot_starts(content)
    if where == "first header":
        offset = content.index(b"\t2\tv(y)")
        cut = offset + 4
    elif where == "second header":
        offset = content.index(b"No. Points:", headers[1])
        cut = offset + 5
    else:
        offset = blocks[1]
        cut = offset + 1001
    message = expect_error(write_copy(tmp_path, content[:cut]), offset)
    assert f"plot {number}" in message


@pytest.mark.parametrize("line, replacement, fragment", [
    (b"No. Points:", b"No. Points: x", "bad count"),
    (b"No. Variables:", b"No. Variables: five", "bad count"),
    (b"Flags: real", b"Flags: wobbly", "flags"),
    (b"Flags: real", b"Flags: real unpadded", "unpadded"),
    (b"\t2\tv(y)\tvoltage", b"\t7\tv(y)\tvoltage", "bad variable line"),
    (b"\t3\ti(vin)\tcurrent", b"\t3\tv(y)\tcurrent", "appears twice"),
    (b"Plotname: Transient Analysis", b"Plotname Transient Analysis", "no key"),
    (b"Date:", b"Data:", "unknown header line"),
    (b"Binary:", b"Values:", "ASCII"),
])
def test_garbled_second_plot(raw_files, tmp_path, line, replacement, fragment):
    content = raw_files["raw_sweep"].read_bytes()
    headers, blocks = plot_starts(content)
    offset = content.index(line, headers[1], blocks[1])
    edited = content[:offset] + replacement + content[offset + len(line):]
    message = expect_error(write_copy(tmp_path, edited), offset)
    assert "plot 2" in message
    assert fragment in message


def test_large_file_reads_fast(raw_files, tmp_path):
    content = raw_files["raw_sweep"].read_bytes()
    copies = math.ceil(20e6 / len(content))
    path = write_copy(tmp_path, content * copies, "large.raw")

    start = time.perf_counter()
    plots = read(path)
    elapsed = time.perf_counter() - start

    assert len(plots) == 3 * copies
    assert np.array_equal(bits(plots[-1]["v(y)"]), bits(plots[2]["v(y)"]))
    assert elapsed < 1.0, f"reading {len(content) * copies} bytes took {elapsed:.2f} s"
