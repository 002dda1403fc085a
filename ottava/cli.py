"""Command line for the benches' post scripts: python3 -m ottava.cli weighting|enc|inl|worst ..."""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import enc, inl, raw, weighting
from .figures import FigureError, print_figure, worst

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class CliError(Exception):
    pass


def load_columns(path, names, plot=None):
    """Named columns of a csv file with a header row, or named vectors of a rawfile."""
    if Path(path).suffix.lower() != ".csv":
        return raw.read_vectors(path, names, plot)
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(handle) if row]
    except OSError as error:
        raise CliError(f"{path}: cannot read the file ({error.strerror})") from None
    if len(rows) < 2:
        raise CliError(f"{path}: no data rows")
    header = [cell.strip().lower() for cell in rows[0]]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise CliError(f"{path}: no column '{name}' (it has {', '.join(header)})")
        index = header.index(name.lower())
        try:
            columns[name] = np.array([float(row[index]) for row in rows[1:]])
        except (ValueError, IndexError):
            raise CliError(f"{path}: a row of column '{name}' is missing or not a number") from None
        if not np.all(np.isfinite(columns[name])):
            raise CliError(f"{path}: column '{name}' is not finite everywhere")
    return columns


def run_weighting(arguments):
    columns = load_columns(arguments.data, [arguments.delay_column, arguments.output_column],
                           arguments.plot)
    result = weighting.measure(columns[arguments.delay_column], columns[arguments.output_column],
                               arguments.charge, arguments.baseline, arguments.period)
    triangular = weighting.is_quasi_triangular(result, arguments.rise_min, arguments.fall_min)
    if arguments.write:
        with open(arguments.write, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["time", "weight"])
            writer.writerows(zip((f"{value:.9e}" for value in result.time),
                                 (f"{value:.9e}" for value in result.weight)))
    print_figure("peak_time_ns", result.peak_time * 1e9)
    print_figure("peak_v_per_c", result.peak_value)
    print_figure("rise_periods", result.rise_periods)
    print_figure("fall_periods", result.fall_periods)
    print_figure("rising_slope_per_s", result.rising_slope)
    print_figure("falling_slope_per_s", result.falling_slope)
    print_figure("quasi_triangular", 1 if triangular else 0)
    if arguments.check and not triangular:
        print(f"error: the weighting function is not quasi-triangular (rise at least "
              f"{arguments.rise_min} and fall at least {arguments.fall_min} periods)", file=sys.stderr)
        return 1
    return 0


def run_enc(arguments):
    noise = load_columns(arguments.noise, ["frequency", arguments.noise_vector], arguments.noise_plot)
    transfer = load_columns(arguments.transfer, ["frequency", arguments.transfer_vector],
                            arguments.transfer_plot)
    frequency = noise["frequency"]
    if (len(frequency) != len(transfer["frequency"])
            or not np.allclose(frequency, transfer["frequency"], rtol=1e-9, atol=0)):
        raise CliError("the noise and transfer sweeps are not at the same frequencies")
    shape = load_columns(arguments.weighting, ["time", "weight"])

    extra = {}
    for item in arguments.extra:
        name, equals, value = item.partition("=")
        try:
            extra[name.strip()] = float(value)
        except ValueError:
            raise CliError(f"--extra takes NAME=ELECTRONS, not '{item}'") from None
        if not equals or not name.strip():
            raise CliError(f"--extra takes NAME=ELECTRONS, not '{item}'")

    temperature = arguments.temperature
    if temperature is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise CliError("give --temperature (or run under signoff, which sets SIGNOFF_TEMP)")
        temperature = float(os.environ["SIGNOFF_TEMP"])

    noise_e = enc.noise_enc(frequency, np.abs(noise[arguments.noise_vector]) ** 2,
                            np.abs(transfer[arguments.transfer_vector]),
                            shape["time"], shape["weight"])
    result = enc.estimate(noise_e, temperature, arguments.gain, extra, cf=arguments.cf,
                          c1=arguments.c1, divider=arguments.divider, cs=arguments.cs,
                          cf_int=arguments.cf_int, transfers=arguments.transfers)
    enc.print_estimate(result)
    return 0


def run_inl(arguments):
    columns = load_columns(arguments.data, [arguments.charge_column, arguments.output_column],
                           arguments.plot)
    result = inl.inl(columns[arguments.charge_column], columns[arguments.output_column],
                     arguments.full_scale)
    print_figure("inl_pct", result.inl_pct)
    print_figure("gain_v_per_c", result.gain)
    print_figure("offset_v", result.offset)
    print_figure("worst_charge_c", result.worst_charge)
    return 0


def run_worst(arguments):
    figures = []
    for item in arguments.figures:
        name, equals, value = item.partition("=")
        try:
            figures.append((name.strip(), float(value)))
        except ValueError:
            raise CliError(f"figures are NAME=NUMBER, not '{item}'") from None
        if not equals or not name.strip():
            raise CliError(f"figures are NAME=NUMBER, not '{item}'")
    if arguments.log:
        if not arguments.prefix:
            raise CliError("--log needs --prefix to say which figures to compare")
        try:
            lines = Path(arguments.log).read_text().splitlines()
        except OSError as error:
            raise CliError(f"{arguments.log}: cannot read the file ({error.strerror})") from None
        for line in lines:
            match = FIGURE_LINE.match(line)
            if match and match.group(1).startswith(arguments.prefix):
                try:
                    figures.append((match.group(1), float(match.group(2))))
                except ValueError:
                    raise CliError(f"{arguments.log}: '{line.strip()}' is not a number") from None
    if arguments.expect is not None and len(figures) != arguments.expect:
        raise CliError(f"expected {arguments.expect} figures to compare, found {len(figures)}")
    name, value = worst(figures, lowest=arguments.lowest)
    print_figure(arguments.name, value)
    print(f"{arguments.name} comes from {name}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="python3 -m ottava.cli")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("weighting", help="weighting function from stepped impulses")
    command.add_argument("data", help="csv with a header row, or rawfile")
    command.add_argument("--plot", help="rawfile plot name")
    command.add_argument("--delay-column", default="delay")
    command.add_argument("--output-column", default="output")
    command.add_argument("--charge", type=float, default=4e-15, help="impulse charge (C)")
    command.add_argument("--baseline", type=float, help="output with no impulse (V)")
    command.add_argument("--period", type=float, default=weighting.PERIOD)
    command.add_argument("--rise-min", type=float, default=2.0)
    command.add_argument("--fall-min", type=float, default=6.0)
    command.add_argument("--write", help="csv of the normalised weighting function")
    command.add_argument("--check", action="store_true", help="fail unless quasi-triangular")
    command.set_defaults(run=run_weighting)

    command = commands.add_parser("enc", help="ENC estimate")
    command.add_argument("--noise", required=True, help="rawfile or csv of the .noise run")
    command.add_argument("--noise-vector", default="onoise_spectrum", help="in V/sqrt(Hz)")
    command.add_argument("--noise-plot")
    command.add_argument("--transfer", required=True, help="rawfile or csv of the AC run")
    command.add_argument("--transfer-vector", required=True, help="in V/A")
    command.add_argument("--transfer-plot")
    command.add_argument("--weighting", required=True, help="csv written by weighting --write")
    command.add_argument("--gain", type=float, required=True, help="chain gain at the peak (V/C)")
    command.add_argument("--temperature", type=float, help="Celsius; default SIGNOFF_TEMP")
    command.add_argument("--cf", type=float, default=1.6e-12)
    command.add_argument("--c1", type=float, default=4e-12)
    command.add_argument("--divider", type=float, default=0.95)
    command.add_argument("--cs", type=float, default=300e-15)
    command.add_argument("--cf-int", type=float, default=1.2e-12)
    command.add_argument("--transfers", type=int, default=8)
    command.add_argument("--extra", action="append", default=[], help="NAME=ELECTRONS")
    command.set_defaults(run=run_enc)

    command = commands.add_parser("inl", help="INL from a charge sweep")
    command.add_argument("data", help="csv with a header row, or rawfile")
    command.add_argument("--plot")
    command.add_argument("--charge-column", default="charge")
    command.add_argument("--output-column", default="output")
    command.add_argument("--full-scale", type=float, help="full-scale output (V)")
    command.set_defaults(run=run_inl)

    command = commands.add_parser("worst", help="worst of several figures")
    direction = command.add_mutually_exclusive_group(required=True)
    direction.add_argument("--lowest", action="store_true")
    direction.add_argument("--highest", action="store_false", dest="lowest")
    command.add_argument("--name", required=True, help="name of the printed figure")
    command.add_argument("--log", help="file of 'name = number' lines")
    command.add_argument("--prefix", help="compare the log's figures whose names start so")
    command.add_argument("--expect", type=int, help="number of figures that must be found")
    command.add_argument("figures", nargs="*", help="NAME=NUMBER")
    command.set_defaults(run=run_worst)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (CliError, raw.RawFileError, FigureError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
