#!/usr/bin/env python3
"""Post script of the INL benches: the best-fit line through the points that the deck wrote.

The deck writes a rawfile of two vectors, charge (C) and output (V, less the
empty reference crossing). Under signoff the file is in $SIGNOFF_DIR; by hand
it is in the folder that the deck ran in.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ottava import inl, raw  # noqa: E402
from ottava.figures import FigureError, print_figure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/inl.py")
    parser.add_argument("points", help="rawfile written by the deck, e.g. inl_cal.raw")
    parser.add_argument("--count", type=int, required=True, help="number of charges the deck swept")
    parser.add_argument("--dir", help="folder of the rawfile; default $SIGNOFF_DIR, else here")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR") or "."
    path = pathlib.Path(folder) / arguments.points
    try:
        columns = raw.read_vectors(path, ["charge", "output"])
        charge, output = columns["charge"], columns["output"]
        if len(charge) != arguments.count:
            raise inl.InlError(f"{path}: {len(charge)} points, not the {arguments.count} swept")
        if np.any(charge <= 0):
            raise inl.InlError(f"{path}: a charge is not above zero")
        result = inl.inl(charge, output)

        # Points
        for point, (value, residual) in enumerate(zip(output, result.residuals)):
            print(f"point {point}: {charge[point]:.4g} C, {value:.6f} V, "
                  f"{100 * residual / result.full_scale:+.3f} % of full scale off the line")

        print_figure("inl_pct", result.inl_pct)
        print_figure("gain_v_per_pc", result.gain * 1e-12)
        print_figure("offset_mv", result.offset * 1e3)
        print_figure("full_scale_v", result.full_scale)
    except (raw.RawFileError, inl.InlError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
