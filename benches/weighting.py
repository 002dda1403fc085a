"""Weighting function of the calibration channel from the impulses of one long run.

The weighting deck puts one small impulse in each crossing, with empty crossings
at the start, the middle and the end of the run. We find each impulse in the
saved detector current and read its crossing twice: the calibration output at
the end, and the sum of the integrator input over the eight PHI1 samples. The
references drift by a fraction of a millivolt over a run, so each reading goes
to ottava's weighting code less the baseline interpolated between the empty
crossings around it. enc.py reads its own run with the same code.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from ottava import raw, weighting  # noqa: E402
from ottava.figures import print_figure  # noqa: E402

PERIOD = 19.27e-9
START = 3.5 * PERIOD
CROSSING = 16 * PERIOD
READ = 16.25 * PERIOD
CHARGE = 4e-15
# Crossing 2 is the first after the sequencer's bypass opens.
FIRST = 2
CS_OVER_CF = 0.25


class BenchError(Exception):
    pass


@dataclass
class Crossings:
    crossing: np.ndarray
    delays: np.ndarray
    output: np.ndarray
    sampled: np.ndarray
    empty: np.ndarray
    empty_output: np.ndarray
    empty_sampled: np.ndarray
    charge: float

    @property
    def output_baseline(self):
        return weighting.drift_baseline(self.empty, self.empty_output, self.crossing)

    @property
    def sampled_baseline(self):
        return weighting.drift_baseline(self.empty, self.empty_sampled, self.crossing)


def crossing_outputs(path, empty, charge=CHARGE):
    """Impulse delays (s from the start of their crossing) and two readings of each crossing.

    The output is the calibration output at the end of the crossing. The sampled
    reading is Cs/Cf times the sum of buf - v_refi at the eight ends of PHI1, the
    output of an ideal integrator, with v_refi taken as its mean over the run. The
    empty crossings, given by number, hold no charge, and every other crossing
    between the first and the last of them holds exactly one impulse of the given
    charge within 5 %.
    """
    empty = np.array(sorted(set(int(number) for number in empty)))
    if len(empty) < 2:
        raise BenchError(f"{len(empty)} empty crossings given; the drift needs one before and "
                         "one after the impulses")
    vectors = raw.read_vectors(path, ["time", "v(out_cal_p)", "v(out_cal_n)", "i(vq)",
                                      "v(xfe.buf)", "v(xfe.v_refi)", "v(xfe.phi1)"])
    time = vectors["time"]
    output = vectors["v(out_cal_p)"] - vectors["v(out_cal_n)"]
    current = np.abs(vectors["i(vq)"])
    buf = vectors["v(xfe.buf)"]
    reference = vectors["v(xfe.v_refi)"]
    phi1 = vectors["v(xfe.phi1)"]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: the time axis does not rise")

    last = int(np.floor((time[-1] - START - READ) / CROSSING + 1e-9))
    if last < empty[-1]:
        raise BenchError(f"{path}: the run ends at {time[-1]:.4g} s, before the last empty "
                         f"crossing {empty[-1]} is read")
    half = 0.5 * np.max(phi1)
    falls = np.nonzero((phi1[:-1] >= half) & (phi1[1:] < half))[0]
    fall_times = time[falls] + (half - phi1[falls]) / (phi1[falls + 1] - phi1[falls]) * (
        time[falls + 1] - time[falls])

    def phi1_ends(crossing):
        begin = START + crossing * CROSSING
        ends = fall_times[(fall_times > begin + 7.5 * PERIOD) & (fall_times < begin + 16 * PERIOD)]
        if len(ends) != 8:
            raise BenchError(f"{path}: crossing {crossing} has {len(ends)} ends of PHI1, not 8")
        return ends

    # v_refi takes no part in the response to the charge, but its error at the end
    # of PHI1 moves by up to 0.7 mV from one crossing to the next and with the
    # trapezoidal rule's tolerance, in runs without any charge (note on ENC). Its
    # mean over the run keeps that scatter out of the weighting function.
    everything = np.concatenate([phi1_ends(crossing) for crossing in range(empty[0], empty[-1] + 1)])
    reference_mean = float(np.mean(np.interp(everything, time, reference)))

    def read(crossing):
        begin = START + crossing * CROSSING
        samples = np.interp(phi1_ends(crossing), time, buf) - reference_mean
        sampled = CS_OVER_CF * float(np.sum(samples))
        return float(np.interp(begin + READ, time, output)), sampled

    def impulse(crossing):
        begin = START + crossing * CROSSING
        window = (time >= begin) & (time <= begin + CROSSING)
        pulse_time, pulse_current = time[window], current[window]
        moved = float(np.trapezoid(pulse_current, pulse_time))
        return begin, pulse_time, pulse_current, moved

    # Empty crossings
    empty_output, empty_sampled = [], []
    for crossing in empty:
        _, _, _, moved = impulse(crossing)
        if moved > 0.01 * charge:
            raise BenchError(f"{path}: the empty crossing {crossing} holds {moved:.3g} C")
        reading = read(crossing)
        empty_output.append(reading[0])
        empty_sampled.append(reading[1])

    # Impulses
    numbers, delays, outputs, sampled, charges = [], [], [], [], []
    for crossing in range(empty[0] + 1, empty[-1]):
        if crossing in empty:
            continue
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
        numbers.append(crossing)
        delays.append(edge - 0.05e-9 - begin)
        reading = read(crossing)
        outputs.append(reading[0])
        sampled.append(reading[1])
        charges.append(moved)
    if not numbers:
        raise BenchError(f"{path}: no impulse crossing between the empty crossings")
    return Crossings(np.array(numbers), np.array(delays), np.array(outputs), np.array(sampled),
                     empty, np.array(empty_output), np.array(empty_sampled),
                     float(np.mean(charges)))


def write_points(path, crossings):
    with open(path, "w") as handle:
        handle.write("crossing,delay,output,sampled,output_baseline,sampled_baseline\n")
        rows = zip(crossings.crossing, crossings.delays, crossings.output, crossings.sampled,
                   crossings.output_baseline, crossings.sampled_baseline)
        for row in rows:
            handle.write("{:d},{:.6e},{:.9e},{:.9e},{:.9e},{:.9e}\n".format(*row))
        for row in zip(crossings.empty, crossings.empty_output, crossings.empty_sampled):
            handle.write("{:d},,{:.9e},{:.9e},,\n".format(*row))


def write_shape(path, shape):
    with open(path, "w") as handle:
        handle.write("time,weight\n")
        for value, weight in zip(shape.time, shape.weight):
            handle.write(f"{value:.9e},{weight:.9e}\n")


def report_drift(prefix, empty, readings):
    """The baseline's drift over the run and how far the middle empty crossings leave its line."""
    line = np.interp(empty, [empty[0], empty[-1]], [readings[0], readings[-1]])
    print_figure(f"{prefix}drift_mv", 1e3 * (readings[-1] - readings[0]))
    print_figure(f"{prefix}drift_bow_mv", 1e3 * float(np.max(np.abs(readings - line))))


def report(prefix, delays, readings, reference, charge, rise_min):
    """Measure, print and return one weighting function, or None if ottava refuses it."""
    try:
        shape = weighting.measure(delays, readings, charge, reference, PERIOD)
    except weighting.WeightingError as error:
        print(f"error: {prefix or 'output'} weighting function: {error}", file=sys.stderr)
        return None, False
    triangular = weighting.is_quasi_triangular(shape, rise_min=rise_min)
    print_figure(f"{prefix}peak_time_ns", shape.peak_time * 1e9)
    print_figure(f"{prefix}peak_periods", shape.peak_time / PERIOD)
    print_figure(f"{prefix}peak_v_per_c", shape.peak_value)
    print_figure(f"{prefix}rise_periods", shape.rise_periods)
    print_figure(f"{prefix}fall_periods", shape.fall_periods)
    print_figure(f"{prefix}rising_slope_per_s", shape.rising_slope)
    print_figure(f"{prefix}falling_slope_per_s", shape.falling_slope)
    print_figure(f"{prefix}quasi_triangular", 1 if triangular else 0)
    if not triangular:
        print(f"error: the {prefix or 'output'} weighting function is not quasi-triangular "
              f"(rise {shape.rise_periods:.2f} periods against at least {rise_min})", file=sys.stderr)
    return shape, triangular


def plot(path, shapes, period=PERIOD):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 2.6), dpi=100)
    for label, shape in shapes.items():
        axes.plot(shape.time / period, shape.weight, "o-", markersize=3, linewidth=1, label=label)
    axes.set_xlabel("impulse arrival (clock periods into the crossing)")
    axes.set_ylabel("weight")
    axes.set_xlim(0, 16)
    axes.set_xticks(range(0, 17, 2))
    axes.grid(True, linewidth=0.4)
    if len(shapes) > 1:
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run_minutes(folder):
    mark = Path(folder) / "weighting.start"
    rawfile = Path(folder) / "weighting.raw"
    if not mark.exists():
        return None
    return (rawfile.stat().st_mtime - mark.stat().st_mtime) / 60


def deck_crossings(deck):
    """The crossings of the deck's impulses, and its empty crossings from FIRST to one after the last."""
    impulses = []
    for line in Path(deck).read_text().splitlines():
        if re.match(r"^iw\d+\s", line):
            match = re.search(r"\{tzero\+(\d+)\*tclk", line)
            if not match or int(match.group(1)) % 16:
                raise BenchError(f"{deck}: '{line}' does not start in a crossing's period 0")
            impulses.append(int(match.group(1)) // 16)
    if len(set(impulses)) != len(impulses):
        raise BenchError(f"{deck}: two impulses share a crossing")
    if not impulses or min(impulses) <= FIRST:
        raise BenchError(f"{deck}: the impulses must start after the empty crossing {FIRST}")
    empty = [number for number in range(FIRST, max(impulses) + 2) if number not in impulses]
    return impulses, empty


def read_run(folder):
    """The deck's crossings, with the empty ones for the baseline."""
    impulses, empty = deck_crossings(BENCHES / "weighting.sp")
    crossings = crossing_outputs(folder / "weighting.raw", empty)
    if list(crossings.crossing) != sorted(impulses):
        raise BenchError(f"weighting.raw holds impulses in crossings {list(crossings.crossing)}, "
                         f"but the deck places them in {sorted(impulses)}")
    return crossings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/weighting.py")
    parser.add_argument("--folder", help="run folder of the deck; default $SIGNOFF_DIR")
    parser.add_argument("--plot", help="PNG of the weighting function")
    parser.add_argument("--rise-min", type=float, default=3.0,
                        help="least 10-90 %% rise in periods for a quasi-triangle")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give --folder or run under signoff", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        crossings = read_run(folder)
    except (BenchError, weighting.WeightingError, raw.RawFileError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Counts and time
    write_points(folder / "weighting_points.csv", crossings)
    count = int(crossings.empty[-1]) + 1
    print_figure("impulses", len(crossings.delays))
    print_figure("empty_crossings", len(crossings.empty))
    print_figure("crossings", count)
    minutes = run_minutes(folder)
    if minutes is not None:
        print_figure("run_minutes", minutes)
        print_figure("minutes_per_crossing", minutes / count)
    print_figure("baseline_v", crossings.empty_output[0])
    report_drift("", crossings.empty, crossings.empty_output)
    report_drift("sampled_", crossings.empty, crossings.empty_sampled)

    # The ideal sum at the integrator input first, so that it prints even when
    # the output's baseline wanders.
    shapes = {}
    passed = True
    for prefix, readings, name in (("sampled_", crossings.sampled, "integrator input, ideal sum"),
                                   ("", crossings.output, "calibration output")):
        reference = (crossings.sampled_baseline if prefix else crossings.output_baseline)
        shape, triangular = report(prefix, crossings.delays, readings, reference, crossings.charge,
                                   arguments.rise_min)
        passed = passed and triangular
        if shape is not None:
            shapes[name] = shape
            write_shape(folder / f"weighting{'_' + prefix.rstrip('_') if prefix else ''}.csv", shape)

    if arguments.plot and shapes:
        plot(arguments.plot, shapes)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
