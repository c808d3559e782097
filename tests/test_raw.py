"""Raw file reader against ngspice output"""

from pathlib import Path

import numpy as np
import pytest

from ocf import pool
from ocf.raw import RawError, read_raw

CASES = Path(__file__).parent / "cases"

RESISTORS = (1e3, 2e3, 3e3)
CAPACITANCE = 10e-15

DECK = (CASES / "rc_plots.sp").read_text()


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(DECK)
    result = pool.run_bounded(folder, "rc.sp")
    assert result.returncode == 0, result.stdout + result.stderr
    probes = [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("probe ")]
    print(f"ran RC deck, {len(probes)} transient plots and one AC plot")
    return folder / "rc.raw", probes


def test_transient_plots(rc_run):
    path, probes = rc_run
    plots = read_raw(path)
    assert [p.plotname for p in plots] == ["Transient Analysis"] * 3 + ["AC Analysis"]
    assert plots[0].title == "* rc plots for the raw reader"
    assert plots[0].commands and plots[0].commands[0].startswith("ngspice")

    # check each transient plot against its own .measure probe
    previous = None
    for plot, probe in zip(plots[:3], probes):
        assert plot.flags == "real"
        assert plot.names == ["time", "v(in)", "v(out)", "i(vin)"]
        time = plot["time"]
        assert all(plot.data[name].dtype == np.float64 for name in plot.names)
        assert all(len(plot.data[name]) == len(time) for name in plot.names)
        assert time[0] == 0 and np.all(np.diff(time) > 0)
        assert time[-1] == pytest.approx(200e-12)
        assert plot["v(in)"].max() == pytest.approx(1.0)
        assert np.interp(47.5e-12, time, plot["v(out)"]) == pytest.approx(probe, rel=1e-5)
        if previous is not None:
            assert probe < previous
        previous = probe


def test_lookup_ignores_case(rc_run):
    plot = read_raw(rc_run[0])[0]
    assert plot["V(OUT)"] is plot["v(out)"]
    assert "I(VIN)" in plot
    with pytest.raises(KeyError, match="v\\(nowhere\\)"):
        plot["v(nowhere)"]


def test_complex_plot(rc_run):
    plot = read_raw(rc_run[0])[3]
    assert plot.flags == "complex" and plot.complex
    assert plot.names == ["frequency", "v(out)", "v(in)"]
    frequency = plot["frequency"]
    assert frequency.dtype == np.complex128 and plot["v(out)"].dtype == np.complex128
    assert np.all(frequency.imag == 0)
    assert frequency.real[0] == pytest.approx(1e6) and frequency.real[-1] == pytest.approx(1e12)

    # compare with the RC low-pass
    expected = 1 / (1 + 2j * np.pi * frequency.real * RESISTORS[-1] * CAPACITANCE)
    np.testing.assert_allclose(plot["v(out)"], expected, rtol=1e-9)
    np.testing.assert_allclose(plot["v(in)"], 1.0)


@pytest.mark.parametrize("where", ["first data", "second header", "last byte"])
def test_truncated(rc_run, tmp_path, where):
    blob = rc_run[0].read_bytes()
    first_data = blob.index(b"Binary:\n") + len(b"Binary:\n")
    cut = {
        "first data": first_data + 1000,
        "second header": blob.index(b"Plotname", first_data) + 4,
        "last byte": len(blob) - 1,
    }[where]
    path = tmp_path / "cut.raw"
    path.write_bytes(blob[:cut])
    with pytest.raises(RawError, match="cut.raw") as caught:
        read_raw(path)
    print(f"cut at {where}: {caught.value}")
    assert "truncated" in str(caught.value) or "without a Binary" in str(caught.value)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"No. Points: 220", b"No. Points: abc", "not an integer"),
        (b"Flags: real", b"Flogs: real", "unknown header line"),
        (b"Flags: real", b"Flags: imaginary", "unknown flag"),
        (b"Binary:\n", b"Binery:\n", "unknown header line"),
        (b"\t1\tv(in)\tvoltage", b"\t7\tv(in)\tvoltage", "bad variable line"),
        (b"Title: * rc", b"\x93\x01\xff\x00 rc", "garbled header line"),
    ],
)
def test_garbled_header(rc_run, tmp_path, old, new, message):
    blob = rc_run[0].read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(blob.replace(old, new, 1))
    with pytest.raises(RawError, match=message) as caught:
        read_raw(path)
    assert "garbled.raw" in str(caught.value)


def test_trailing_junk(rc_run, tmp_path):
    path = tmp_path / "junk.raw"
    path.write_bytes(rc_run[0].read_bytes() + b"\x00\x01junk")
    with pytest.raises(RawError, match="junk.raw"):
        read_raw(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty file"):
        read_raw(path)


def test_ascii_file_refused(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text(
        "Title: t\nDate: d\nPlotname: Operating Point\nFlags: real\n"
        "No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\nValues:\n 0\t1.0\n"
    )
    with pytest.raises(RawError, match="ASCII"):
        read_raw(path)


SHORT_DECK = (CASES / "rc_short_vectors.sp").read_text()


def test_short_vectors(tmp_path):
    (tmp_path / "short.sp").write_text(SHORT_DECK)
    result = pool.run_bounded(tmp_path, "short.sp")
    assert result.returncode == 0, result.stdout + result.stderr

    # read the padded and the unpadded layout alike
    for name in ("padded.raw", "unpadded.raw"):
        (plot,) = read_raw(tmp_path / name)
        print(f"{name}: flags '{plot.flags}', names {plot.names}")
        np.testing.assert_allclose(plot["v(a)"], [0, 0.25, 0.5, 0.75, 1])
        np.testing.assert_allclose(plot["short"], [0, 1, 2])
    assert read_raw(tmp_path / "padded.raw")[0].names == ["v(v-sweep)", "v(a)", "short", "v(a)"]
