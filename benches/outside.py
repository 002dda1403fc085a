"""Benches at process, supply and temperature crossings that the sign-off corners leave out.

Each case copies the bench decks with its own model sections, supply and
temperature into build/outside/CASE, runs the named decks there with ngspice,
and collects the figures that they print. The table goes to standard output or
to --table.
"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent

# name: MOS, resistor and capacitor sections, supply, temperature
CASES = {
    "tt": ("tt", "typ", "typ", 1.2, 27),
    "ss_cold": ("ss", "wcs", "wcs", 1.08, 0),
    "ss_cold_high_supply": ("ss", "wcs", "wcs", 1.32, 0),
    "ff_hot_low_supply": ("ff", "bcs", "bcs", 1.08, 85),
    "ff_mos_wcs_passives": ("ff", "wcs", "wcs", 1.32, 0),
    "ss_mos_bcs_passives": ("ss", "bcs", "bcs", 1.08, 85),
}

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted",
                     re.IGNORECASE)


def corner_text(text, case):
    mos, res, cap, supply, temperature = CASES[case]
    text = re.sub(r"(?im)^(\.lib\s+cornerMOSlv\.lib\s+)mos_\w+", rf"\g<1>mos_{mos}", text)
    text = re.sub(r"(?im)^(\.lib\s+cornerRES\.lib\s+)res_\w+", rf"\g<1>res_{res}", text)
    text = re.sub(r"(?im)^(\.lib\s+cornerCAP\.lib\s+)cap_\w+", rf"\g<1>cap_{cap}", text)
    text = re.sub(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={supply:g}", text)
    return text, temperature


def prepare(case):
    """A copy of benches/ with the case's models, beside links to design/ and the sequencer."""
    folder = ROOT / "build" / "outside" / case
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "benches").mkdir(parents=True)
    (folder / "build").mkdir()
    (folder / "design").symlink_to(ROOT / "design")
    (folder / "build" / "rtl").symlink_to(ROOT / "build" / "rtl")
    for deck in BENCHES.glob("*.sp"):
        text, temperature = corner_text(deck.read_text(), case)
        (folder / "benches" / deck.name).write_text(text)
    shutil.copy(ROOT / ".spiceinit", folder / "benches" / ".spiceinit")
    return folder / "benches", temperature


def command_for(case, deck):
    """The command and its folder; the sequencer's deck has its own corner script."""
    folder, temperature = prepare_once(case)
    if deck == "seq_spice":
        # The sequencer has no passives, so only the MOS corner, supply and temperature count.
        return [sys.executable, str(BENCHES / "seq_spice.py"), "--corner", case,
                "--run", str(folder / "seq_spice")], folder
    source = folder / f"{deck}.sp"
    if not source.exists():
        raise SystemExit(f"error: no deck benches/{deck}.sp")
    lines = source.read_text().splitlines()
    # The title line stays first; the temperature follows it.
    top = folder / f"{deck}_{case}.sp"
    top.write_text("\n".join([lines[0], f".temp {temperature:g}", *lines[1:]]) + "\n")
    return ["ngspice", "-b", top.name], folder


def run(case, deck, minutes):
    command, folder = command_for(case, deck)
    log = folder / f"{deck}_{case}.log"
    start = time.monotonic()
    # one thread a run, whatever the deck sets
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        try:
            status = subprocess.run(command, cwd=folder, stdout=handle, env=environment,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes).returncode
        except subprocess.TimeoutExpired:
            status = "time-out"
    seconds = time.monotonic() - start
    figures, failure = {}, None
    for line in log.read_text(errors="replace").splitlines():
        if FAILURE.search(line) and failure is None:
            failure = line.strip()
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if status != 0 and failure is None:
        failure = f"ngspice exited with {status}"
    return figures, failure, seconds


PREPARED = {}


def revision():
    """The commit that the decks came from, marked when the worktree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "benches", "design", "rtl"],
                               cwd=ROOT, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def prepare_once(case):
    if case not in PREPARED:
        PREPARED[case] = prepare(case)
    return PREPARED[case]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/outside.py")
    parser.add_argument("--case", action="append", choices=sorted(CASES), required=True)
    parser.add_argument("--deck", action="append", required=True,
                        help="deck name under benches/, e.g. pm_csa_cal")
    parser.add_argument("--figure", action="append", default=[],
                        help="figures for the table; default all that a deck prints")
    parser.add_argument("--minutes", type=float, default=60, help="time-out of one run")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, one thread each")
    parser.add_argument("--table", help="markdown table to write")
    parser.add_argument("--note", action="append", default=[],
                        help="a line for the table's head, e.g. which crossing is the reference")
    arguments = parser.parse_args(argv)

    for case in arguments.case:
        prepare_once(case)
    runs = [(deck, case) for deck in arguments.deck for case in arguments.case]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda pair: run(pair[1], pair[0], arguments.minutes), runs))

    rows, failed = [], False
    for (deck, case), (figures, failure, seconds) in zip(runs, results):
        names = arguments.figure or sorted(figures)
        shown = ", ".join(f"{name} = {figures[name]:.4g}" for name in names if name in figures)
        missing = [name for name in arguments.figure if name not in figures]
        if failure or missing:
            failed = True
            shown = f"failed: {failure or 'no ' + ', '.join(missing)}"
            if figures:
                shown += " (printed before: " + ", ".join(
                    f"{name} = {value:.4g}" for name, value in sorted(figures.items())) + ")"
        rows.append((deck, case, shown, seconds / 60))
        print(f"{deck} {case}: {shown} ({seconds / 60:.1f} min)", flush=True)

    if arguments.table:
        lines = [f"<!-- generated by benches/outside.py at {revision()}; do not edit -->", "",
                 "Cases: " + "; ".join(f"{case}: mos_{CASES[case][0]}, res_{CASES[case][1]}, "
                                       f"cap_{CASES[case][2]}, {CASES[case][3]:g} V, "
                                       f"{CASES[case][4]:g} C" for case in arguments.case) + ".", ""]
        lines += [*arguments.note, ""] if arguments.note else []
        lines += ["| bench | case | figures (schematic) | minutes |", "|---|---|---|---|"]
        lines += [f"| {deck} | {case} | {shown} | {minutes:.1f} |"
                  for deck, case, shown, minutes in rows]
        Path(arguments.table).write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
