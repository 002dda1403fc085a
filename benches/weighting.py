"""Weighting function of the calibration channel from the impulses of one long run.

The weighting deck puts one small impulse in each crossing after an empty
reference crossing. We find each impulse in the saved detector current, read the
calibration output at the end of its crossing, and hand the outputs less the
reference to ottava's weighting code. enc.py reads its own run with the same code.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ottava import cli, raw  # noqa: E402
from ottava.figures import print_figure  # noqa: E402

PERIOD = 19.27e-9
START = 3.5 * PERIOD
CROSSING = 16 * PERIOD
READ = 16.25 * PERIOD
CHARGE = 4e-15
REFERENCE = 2
FIRST = 3


class BenchError(Exception):
    pass


def crossing_outputs(path, charge=CHARGE, reference=REFERENCE, first=FIRST):
    """Delays (s from the start of their crossing), outputs (V) and the reference output.

    Every crossing from first to the last one read must hold exactly one impulse of
    the given charge within 5 %, and the reference crossing none.
    """
    vectors = raw.read_vectors(path, ["time", "v(out_cal_p)", "v(out_cal_n)", "i(vq)"])
    time = vectors["time"]
    output = vectors["v(out_cal_p)"] - vectors["v(out_cal_n)"]
    current = np.abs(vectors["i(vq)"])
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: the time axis does not rise")

    last = int(np.floor((time[-1] - START - READ) / CROSSING + 1e-9))
    if last < first:
        raise BenchError(f"{path}: the run ends at {time[-1]:.4g} s, before the first impulse is read")

    def read(crossing):
        return float(np.interp(START + crossing * CROSSING + READ, time, output))

    def impulse(crossing):
        begin = START + crossing * CROSSING
        window = (time >= begin) & (time <= begin + CROSSING)
        pulse_time, pulse_current = time[window], current[window]
        moved = float(np.trapezoid(pulse_current, pulse_time))
        return begin, pulse_time, pulse_current, moved

    # Reference crossing
    _, _, _, moved = impulse(reference)
    if moved > 0.01 * charge:
        raise BenchError(f"{path}: the reference crossing {reference} holds {moved:.3g} C")
    baseline = read(reference)

    # Impulses
    delays, outputs, charges = [], [], []
    for crossing in range(first, last + 1):
        begin, pulse_time, pulse_current, moved = impulse(crossing)
        if abs(moved / charge - 1) > 0.05:
            raise BenchError(f"{path}: crossing {crossing} holds {moved:.3g} C, not {charge:.3g} C")
        above = np.nonzero(pulse_current > 0.5 * pulse_current.max())[0]
        if len(above) == 0 or np.any(np.diff(above) != 1) or above[0] == 0:
            raise BenchError(f"{path}: crossing {crossing} holds no single impulse")

        # Half way up the 0.1 ns edge, so the start is 0.05 ns earlier.
        low, high = above[0] - 1, above[0]
        level = 0.5 * pulse_current.max()
        fraction = (level - pulse_current[low]) / (pulse_current[high] - pulse_current[low])
        edge = pulse_time[low] + fraction * (pulse_time[high] - pulse_time[low])
        delays.append(edge - 0.05e-9 - begin)
        outputs.append(read(crossing))
        charges.append(moved)
    return np.array(delays), np.array(outputs), baseline, float(np.mean(charges))


def write_points(path, delays, outputs):
    with open(path, "w") as handle:
        handle.write("delay,output\n")
        for delay, output in zip(delays, outputs):
            handle.write(f"{delay:.6e},{output:.9e}\n")


def plot(path, weighting_csv, period=PERIOD):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = cli.load_columns(weighting_csv, ["time", "weight"])
    figure, axes = plt.subplots(figsize=(4.5, 2.6), dpi=100)
    axes.plot(columns["time"] / period, columns["weight"], "o-", markersize=3, linewidth=1)
    axes.set_xlabel("impulse arrival (clock periods from the start of the crossing)")
    axes.set_ylabel("weight")
    axes.set_xlim(0, 16)
    axes.set_xticks(range(0, 17, 2))
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run_minutes(folder, rawfile):
    mark = Path(folder) / "weighting.start"
    if not mark.exists():
        return None
    return (Path(rawfile).stat().st_mtime - mark.stat().st_mtime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/weighting.py")
    parser.add_argument("--folder", help="run folder; default $SIGNOFF_DIR")
    parser.add_argument("--plot", help="PNG of the weighting function")
    parser.add_argument("--rise-min", type=float, default=2.0,
                        help="least 10-90 %% rise in periods for a quasi-triangle")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give --folder or run under signoff", file=sys.stderr)
        return 2
    folder = Path(folder)
    rawfile = folder / "weighting.raw"
    try:
        delays, outputs, baseline, charge = crossing_outputs(rawfile)
    except (BenchError, raw.RawFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    points = folder / "weighting_points.csv"
    shape = folder / "weighting.csv"
    write_points(points, delays, outputs)
    print_figure("impulses", len(delays))
    print_figure("crossings", len(delays) + FIRST)
    minutes = run_minutes(folder, rawfile)
    if minutes is not None:
        print_figure("run_minutes", minutes)
        print_figure("minutes_per_crossing", minutes / (len(delays) + FIRST))
    print_figure("baseline_v", baseline)

    status = cli.main(["weighting", str(points), "--charge", f"{charge:.6e}",
                       "--baseline", f"{baseline:.9e}", "--period", f"{PERIOD:.6e}",
                       "--rise-min", str(arguments.rise_min), "--write", str(shape), "--check"])
    if status == 0 and arguments.plot:
        plot(arguments.plot, shape)
    return status


if __name__ == "__main__":
    sys.exit(main())
