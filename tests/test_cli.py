import csv
from pathlib import Path

import numpy as np
import pytest

from ottava import enc, raw
from ottava.cli import main

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 19.27e-9


def figures(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines()) if value}


def write_csv(path, header, *columns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(zip(*columns))
    return str(path)


def triangle_csv(path, rise):
    corners = np.array([2, 2 + rise, 2 + rise + 8]) * PERIOD
    delay = np.union1d(np.arange(0, 17 * PERIOD, 4e-9), corners)
    output = 0.35 + 4.4e-3 * np.interp(delay, corners, [0, 1, 0], left=0, right=0)
    return write_csv(path, ["delay", "output"], delay, output)


def test_weighting(tmp_path, capsys):
    data = triangle_csv(tmp_path / "impulses.csv", 5)
    shape = tmp_path / "weighting.csv"
    assert main(["weighting", data, "--baseline", "0.35", "--write", str(shape), "--check"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["rise_periods"] == pytest.approx(4.0, rel=1e-5)
    assert printed["fall_periods"] == pytest.approx(6.4, rel=1e-5)
    assert printed["peak_v_per_c"] == pytest.approx(1.1e12, rel=1e-5)
    assert printed["peak_time_ns"] == pytest.approx(7 * PERIOD * 1e9, rel=1e-5)
    assert printed["quasi_triangular"] == 1
    with open(shape) as handle:
        assert next(csv.reader(handle)) == ["time", "weight"]


def test_weighting_check_fails_on_a_fast_release(tmp_path, capsys):
    data = triangle_csv(tmp_path / "impulses.csv", 1.5)
    assert main(["weighting", data, "--baseline", "0.35", "--check"]) == 1
    assert figures(capsys.readouterr().out)["quasi_triangular"] == 0


def test_enc_from_rawfiles(tmp_path, capsys):
    shape = write_csv(tmp_path / "weighting.csv", ["time", "weight"],
                      [0, 5 * PERIOD, 13 * PERIOD], [0, 1, 0])
    arguments = ["enc", "--noise", str(CASES / "rc_noise.rawfile"),
                 "--transfer", str(CASES / "rc_ascii.rawfile"), "--transfer-vector", "v(out)",
                 "--weighting", shape, "--gain", "1.1e12", "--temperature", "85",
                 "--extra", "enc_ota_e=300"]
    assert main(arguments) == 0
    output = capsys.readouterr().out
    printed = figures(output)
    noise = raw.read_vectors(CASES / "rc_noise.rawfile", ["frequency", "onoise_spectrum"])
    transfer = raw.read_plot(CASES / "rc_ascii.rawfile", "AC").vector("v(out)")
    expected = enc.noise_enc(noise["frequency"], noise["onoise_spectrum"] ** 2, np.abs(transfer),
                             [0, 5 * PERIOD, 13 * PERIOD], [0, 1, 0])
    assert printed["enc_noise_e"] == pytest.approx(expected, rel=1e-5)
    assert printed["enc_ota_e"] == 300
    terms = [value for name, value in printed.items() if name != "enc_e"]
    assert printed["enc_e"] == pytest.approx(np.sqrt(np.sum(np.square(terms))), rel=1e-5)
    assert enc.ESTIMATE_NOTE in output


def test_enc_fails_on_a_garbled_rawfile(tmp_path, capsys):
    shape = write_csv(tmp_path / "weighting.csv", ["time", "weight"], [0, 1e-7, 2e-7], [0, 1, 0])
    arguments = ["enc", "--noise", str(CASES / "rc_noise.rawfile"),
                 "--transfer", str(CASES / "rc_ascii_garbled.rawfile"), "--transfer-vector", "v(out)",
                 "--weighting", shape, "--gain", "1.1e12", "--temperature", "85"]
    assert main(arguments) == 2
    captured = capsys.readouterr()
    assert "enc_e" not in captured.out
    assert "rc_ascii_garbled.rawfile" in captured.err and "garbled" in captured.err


def test_enc_needs_a_temperature(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    shape = write_csv(tmp_path / "weighting.csv", ["time", "weight"], [0, 1e-7, 2e-7], [0, 1, 0])
    arguments = ["enc", "--noise", str(CASES / "rc_noise.rawfile"),
                 "--transfer", str(CASES / "rc_ascii.rawfile"), "--transfer-vector", "v(out)",
                 "--weighting", shape, "--gain", "1.1e12"]
    assert main(arguments) == 2
    assert "--temperature" in capsys.readouterr().err


def test_inl(tmp_path, capsys):
    charge = np.linspace(0.004e-12, 0.4e-12, 10)
    data = write_csv(tmp_path / "sweep.csv", ["charge", "output"], charge, 1.1e12 * charge)
    assert main(["inl", data]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["inl_pct"] == pytest.approx(0, abs=1e-6)
    assert printed["gain_v_per_c"] == pytest.approx(1.1e12, rel=1e-5)


def test_inl_fails_on_a_missing_file(tmp_path, capsys):
    assert main(["inl", str(tmp_path / "nothing.csv")]) == 2
    assert "nothing.csv" in capsys.readouterr().err


@pytest.mark.parametrize("lowest, pairs, expected", [
    (True, ["open=62.5", "rst_2k=51.0"], ("rst_2k", 51.0)),
    (True, ["rst_2k=51.0", "open=62.5"], ("rst_2k", 51.0)),
    (False, ["tt=0.21", "ss_cold=0.34"], ("ss_cold", 0.34)),
    (False, ["ss_cold=0.34", "tt=0.21"], ("ss_cold", 0.34)),
])
def test_worst_in_both_orders(lowest, pairs, expected, capsys):
    direction = "--lowest" if lowest else "--highest"
    assert main(["worst", direction, "--name", "figure", *pairs]) == 0
    output = capsys.readouterr().out
    assert figures(output)["figure"] == expected[1]
    assert f"figure comes from {expected[0]}" in output


@pytest.mark.parametrize("order", [1, -1])
def test_worst_from_a_log(tmp_path, capsys, order):
    lines = ["pm_deg_open = 61.2", "pm_deg_rst_2k = 54.9", "pm_deg_rst_6k = 57.3", "gain_db = 40"]
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines[:3][::order] + lines[3:]) + "\n")
    arguments = ["worst", "--lowest", "--name", "pm_deg", "--log", str(log), "--prefix", "pm_deg_",
                 "--expect", "3"]
    assert main(arguments) == 0
    output = capsys.readouterr().out
    assert figures(output)["pm_deg"] == 54.9
    assert "comes from pm_deg_rst_2k" in output


def test_worst_fails_on_bad_figures(tmp_path, capsys):
    assert main(["worst", "--lowest", "--name", "pm_deg", "a=nan", "b=50"]) == 2
    assert main(["worst", "--lowest", "--name", "pm_deg", "a=fifty"]) == 2
    assert main(["worst", "--lowest", "--name", "pm_deg"]) == 2
    log = tmp_path / "run.log"
    log.write_text("pm_deg_open = 61.2\n")
    assert main(["worst", "--lowest", "--name", "pm_deg", "--log", str(log), "--prefix", "pm_deg_",
                 "--expect", "3"]) == 2
    assert "pm_deg =" not in capsys.readouterr().out
