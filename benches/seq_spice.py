#!/usr/bin/env python3
"""Run the sequencer at transistor level and check its windows and gaps.

Runs benches/seq_spice.sp (two crossings of the synthesised netlist as the
kit's standard-cell SPICE) and checks every half period of every output
against the timing table, the start rule, glitches, and the phi1/phi2
non-overlap gaps.
"""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "seq_spice.sp"
NETLIST = ROOT / "build" / "rtl" / "sequencer.sp"
SIGNALS = ["clk", "rst_n", "mode_in", "mode", "rst", "ls", "release", "hold_off",
           "phi1", "phi2", "irst", "bypass", "bypass_amp", "frame"]
OUTPUTS = SIGNALS[3:]
PERIOD = 19.27e-9
SETUP = 1e-9

# Hand-run corners; signoff supplies its own header
CORNERS = {
    "tt": ("mos_tt", 1.20, None),
    "ss_cold": ("mos_ss", 1.08, 0.0),
    "ss_hot": ("mos_ss", 1.08, 85.0),
    "ff_cold": ("mos_ff", 1.32, 0.0),
    "ff_hot": ("mos_ff", 1.32, 85.0),
    "ss_cold_high_supply": ("mos_ss", 1.32, 0.0),
    "ff_hot_low_supply": ("mos_ff", 1.08, 85.0),
}

# Rises of each output in one crossing
RISES = {"mode": None, "rst": 1, "ls": 1, "release": 5, "hold_off": 1,
         "phi1": 8, "phi2": 8, "irst": 1, "bypass": None, "bypass_amp": None, "frame": 1}


def fail(message):
    print(f"seq_spice: {message}", file=sys.stderr)
    sys.exit(1)


def deck_for(corner, run):
    if corner == "tt":
        return DECK
    model, vdd, temperature = CORNERS[corner]
    text = DECK.read_text()
    text, count = re.subn(r"\.lib cornerMOSlv\.lib mos_tt", f".lib cornerMOSlv.lib {model}", text)
    text, count_vdd = re.subn(r"\.param vdd=1\.2\b", f".param vdd={vdd}", text)
    text, count_include = re.subn(r"\.include \.\./build/rtl/sequencer\.sp",
                                  f".include {NETLIST}", text)
    if count != 1 or count_vdd != 1 or count_include != 1:
        fail("deck lines for the corner not found")
    text = text.replace(".options method=gear", f".temp {temperature}\n.options method=gear")
    path = run / f"seq_spice_{corner}.sp"
    path.write_text(text)
    return path


def simulate(corner, run):
    if not NETLIST.exists():
        fail(f"{NETLIST} missing; run the synthesis first")
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / ".spiceinit", run / ".spiceinit")
    data = run / "seq_spice.txt"
    if data.exists():
        data.unlink()
    deck = deck_for(corner, run)
    began = clock.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run,
                            capture_output=True, text=True)
    seconds = clock.monotonic() - began
    (run / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode}; see {run / 'ngspice.log'}")
    match = re.search(r"^supply_current\s*=\s*(\S+)", result.stdout, re.M)
    if not match:
        fail("measure supply_current did not run")
    try:
        table = np.loadtxt(data)
    except (OSError, ValueError) as error:
        fail(f"cannot read {data}: {error}")
    if table.ndim != 2 or table.shape[1] != 2 * len(SIGNALS) or len(table) < 1000:
        fail(f"{data} is garbled ({table.shape})")
    waves = {name: table[:, 2 * i + 1] for i, name in enumerate(SIGNALS)}
    return table[:, 0], waves, -float(match.group(1)), seconds


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def check(time, waves, vdd):
    half = vdd / 2
    low, high = 0.1 * vdd, 0.9 * vdd
    figures = {}
    errors = []

    def level(name, at):
        return float(np.interp(at, time, waves[name]))

    clock_rise = crossings(time, waves["clk"], half, True)
    clock_fall = crossings(time, waves["clk"], half, False)
    reset_rise = crossings(time, waves["rst_n"], half, True)
    if len(reset_rise) != 1 or len(clock_rise) < 30:
        fail("clock or rst_n waveform not as the deck sets it")

    # Start rule
    first = int(np.nonzero(clock_rise >= reset_rise[0] + SETUP)[0][0])
    start = first + 2
    frame_rise = crossings(time, waves["frame"], half, True)
    if len(frame_rise) == 0:
        fail("frame never rose")
    frame_edge = int(np.nonzero(clock_rise <= frame_rise[0])[0][-1])
    figures["start_edge_offset"] = frame_edge - first

    # Reference model of the timing table
    def expected(edge, low_half):
        if edge < start:
            return {"mode": 0, "rst": 1, "ls": 1, "release": 0, "hold_off": 0, "phi1": 0,
                    "phi2": 0, "irst": 0, "bypass": 1, "bypass_amp": 1, "frame": 0}
        k = (edge - start) % 16
        crossing = (edge - start) // 16
        mode_edge = start + 16 * crossing - 2
        return {
            "mode": int(level("mode_in", clock_rise[mode_edge]) > half),
            "rst": int(k <= 1),
            "ls": int(k == 0 or (k == 1 and not low_half)),
            "release": int(low_half and 2 <= k <= 6),
            "hold_off": int(k >= 7),
            "phi1": int(not low_half and k >= 8),
            "phi2": int(low_half and k >= 8),
            "irst": int((k == 0 and low_half) or k == 1),
            "bypass": int(16 * crossing + k < 31),
            "bypass_amp": int(16 * crossing + k < 15),
            "frame": int(k == 0),
        }

    # Every half period: level in the middle, no glitch where nothing changes
    halves = []
    for edge, rise in enumerate(clock_rise[:-1]):
        fall = clock_fall[clock_fall > rise][0]
        halves.append((edge, False, rise, fall))
        halves.append((edge, True, fall, clock_rise[edge + 1]))
    wrong = weak = glitches = 0
    previous = None
    for edge, low_half, begin, end in halves:
        want = expected(edge, low_half)
        middle = 0.5 * (begin + end)
        inside = (time >= begin) & (time <= end - 0.3e-9)
        for name in OUTPUTS:
            value = level(name, middle)
            if low < value < high:
                weak += 1
                errors.append(f"{name} at {value:.2f} V at {middle * 1e9:.2f} ns")
            elif int(value > half) != want[name]:
                wrong += 1
                errors.append(f"{name} is {int(value > half)} at {middle * 1e9:.2f} ns, "
                              f"expected {want[name]}")
            if previous is not None and previous[name] == want[name] and inside.any():
                segment = waves[name][inside]
                if (want[name] and segment.min() < high) or (not want[name] and segment.max() > low):
                    glitches += 1
                    errors.append(f"{name} leaves its level between {begin * 1e9:.2f} "
                                  f"and {end * 1e9:.2f} ns")
        previous = want
    figures["halves_checked"] = len(halves)
    figures["window_errors"] = wrong
    figures["weak_levels"] = weak
    figures["glitches"] = glitches

    # Rises in each whole crossing
    count_errors = 0
    whole = 0
    for crossing in range(2):
        first_edge = start + 16 * crossing
        if first_edge + 16 >= len(clock_rise):
            fail("the run ends before two whole crossings")
        begin = clock_rise[first_edge] + PERIOD / 8
        end = clock_rise[first_edge + 16] + PERIOD / 8
        whole += 1
        for name, count in RISES.items():
            if count is None:
                continue
            rises = crossings(time, waves[name], half, True)
            seen = int(((rises >= begin) & (rises < end)).sum())
            if seen != count:
                count_errors += 1
                errors.append(f"{name} rose {seen} times in crossing {crossing}, expected {count}")
    figures["crossings_checked"] = whole
    figures["count_errors"] = count_errors

    # Non-overlap gaps
    def gaps(first_phase, second_phase, threshold):
        falls = crossings(time, waves[first_phase], threshold, False)
        rises = crossings(time, waves[second_phase], threshold, True)
        found = []
        for fall in falls:
            later = rises[(rises > fall - PERIOD / 4) & (rises < fall + PERIOD / 4)]
            if len(later):
                found.append(later[0] - fall)
        return found

    for first_phase, second_phase in (("phi1", "phi2"), ("phi2", "phi1")):
        middle = gaps(first_phase, second_phase, half)
        bottom = gaps(first_phase, second_phase, low)
        if len(middle) < 14 or len(bottom) < 14:
            fail(f"too few {first_phase} to {second_phase} transfers found")
        figures[f"gap_{first_phase}_{second_phase}_ns"] = round(min(middle) * 1e9, 3)
        figures[f"gap_{first_phase}_{second_phase}_10pct_ns"] = round(min(bottom) * 1e9, 3)
    both = (waves["phi1"] > low) & (waves["phi2"] > low)
    figures["overlap_points"] = int(both.sum())

    widths = []
    for name in ("phi1", "phi2"):
        rises = crossings(time, waves[name], half, True)
        falls = crossings(time, waves[name], half, False)
        for rise in rises:
            after = falls[falls > rise]
            if len(after):
                widths.append(after[0] - rise)
    figures["phi_width_min_ns"] = round(min(widths) * 1e9, 3)

    if figures["start_edge_offset"] != 2:
        errors.append(f"frame rose {figures['start_edge_offset']} edges after the first edge, not 2")
    if figures["overlap_points"]:
        errors.append("phi1 and phi2 both above 10 % of the supply")
    for name in ("gap_phi1_phi2_10pct_ns", "gap_phi2_phi1_10pct_ns"):
        if figures[name] <= 0:
            errors.append(f"{name} is {figures[name]}")
    return figures, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--run", type=pathlib.Path, default=None,
                        help="run folder (default build/seq_spice/<corner>)")
    arguments = parser.parse_args()
    run = arguments.run or ROOT / "build" / "seq_spice" / arguments.corner
    time, waves, current, seconds = simulate(arguments.corner, run)
    figures, errors = check(time, waves, CORNERS[arguments.corner][1])
    for line in errors[:20]:
        print(f"FAIL {line}")
    print(f"corner = {arguments.corner}")
    for name, value in figures.items():
        print(f"{name} = {float(value):g}")
    print(f"supply_current_ua = {current * 1e6:.1f}")
    print(f"simulation_s = {seconds:.0f}")
    print(f"failures = {len(errors)}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
