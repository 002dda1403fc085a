import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ottava.raw import RawFileError, read, read_plot, read_vectors

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23


@pytest.mark.parametrize("name", ["rc_binary.rawfile", "rc_ascii.rawfile"])
def test_two_plots(name):
    plots = read(CASES / name)
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert [plot.complex for plot in plots] == [False, True]
    assert list(plots[0].vectors) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert len(plots[0].scale) == 120 and len(plots[1].scale) == 16


def test_binary_matches_ascii():
    for binary, text in zip(read(CASES / "rc_binary.rawfile"), read(CASES / "rc_ascii.rawfile")):
        for name in binary.vectors:
            assert np.allclose(binary.vector(name), text.vector(name), rtol=1e-12, atol=1e-18)


@pytest.mark.parametrize("name", ["rc_binary.rawfile", "rc_ascii.rawfile"])
def test_ac_is_the_low_pass(name):
    # 1 kOhm and 1 pF: H = 1 / (1 + j f / 159 MHz), phase negative
    plot = read_plot(CASES / name, "AC")
    frequency = plot.scale
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert np.allclose(plot.vector("out"), expected, rtol=1e-9)
    assert np.all(plot.vector("v(out)").imag < 0)


@pytest.mark.parametrize("name", ["rc_binary.rawfile", "rc_ascii.rawfile"])
def test_transient_pulse(name):
    plot = read_plot(CASES / name, "Transient")
    time = plot.scale
    source = plot.vector("v(in)")
    assert np.all(source[time <= 1e-9] == 0)
    assert np.allclose(source[(time >= 1.2e-9) & (time <= 6.2e-9)], 1.0)
    assert np.all(np.diff(time) > 0)


def test_noise_of_the_resistor():
    # 4kTR of 1 kOhm at 27 C, seen at out below the RC corner
    vectors = read_vectors(CASES / "rc_noise.rawfile", ["frequency", "onoise_spectrum"])
    expected = np.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    assert vectors["onoise_spectrum"][0] == pytest.approx(expected, rel=1e-3)


def test_plot_choice():
    with pytest.raises(RawFileError, match="name the one wanted"):
        read_plot(CASES / "rc_binary.rawfile")
    with pytest.raises(RawFileError, match="no plot named 'Noise'"):
        read_plot(CASES / "rc_binary.rawfile", "Noise")
    assert read_plot(CASES / "rc_noise.rawfile").name.startswith("Noise Spectral")


def test_missing_vector():
    plot = read_plot(CASES / "rc_ascii.rawfile", "AC")
    with pytest.raises(RawFileError, match=r"rc_ascii.rawfile.*no vector 'v\(nowhere\)'"):
        plot.vector("v(nowhere)")
    with pytest.raises(RawFileError, match="no plot holds all of"):
        read_vectors(CASES / "rc_ascii.rawfile", ["frequency", "onoise_spectrum"])


@pytest.mark.parametrize("name, message", [
    ("rc_binary_truncated.rawfile", "plot 2: binary data is truncated"),
    ("rc_ascii_truncated.rawfile", "plot 1: ASCII values are truncated"),
    ("rc_binary_garbled.rawfile", "plot 1: garbled header"),
    ("rc_ascii_garbled.rawfile", "plot 2: garbled value '3.16#27766e"),
    ("rc_ascii_nan.rawfile", "plot 1: vector 'v\\(in\\)' is not finite"),
    ("rc_binary_junk.rawfile", "garbled"),
    ("empty.rawfile", "the file is empty"),
    ("missing.rawfile", "cannot read the file"),
])
def test_broken_file_fails(name, message):
    with pytest.raises(RawFileError, match=f"{name}: .*{message}|{name}: {message}"):
        read(CASES / name)


@pytest.mark.parametrize("flags, message", [("real unpadded", "unpadded plots"),
                                            ("real complex", "unknown flags"),
                                            ("sorted", "unknown flags")])
def test_flags_that_cannot_be_read(tmp_path, flags, message):
    text = (CASES / "rc_ascii.rawfile").read_bytes().replace(b"Flags: real", f"Flags: {flags}".encode(), 1)
    (tmp_path / "flags.rawfile").write_bytes(text)
    with pytest.raises(RawFileError, match=f"flags.rawfile: plot 1: {message}"):
        read(tmp_path / "flags.rawfile")


def test_deck_makes_these_files(tmp_path):
    # A check that can't run fails, so a missing ngspice fails here
    assert shutil.which("ngspice"), "ngspice is not on the path"
    shutil.copy(CASES / "rawfile.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "rawfile.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    for name in ("rc_binary.rawfile", "rc_ascii.rawfile", "rc_noise.rawfile"):
        for fresh, kept in zip(read(tmp_path / name), read(CASES / name), strict=True):
            assert fresh.name == kept.name
            for vector in kept.vectors:
                assert np.allclose(fresh.vector(vector), kept.vector(vector), rtol=1e-9, atol=1e-18)
