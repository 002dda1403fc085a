"""Science baseline after a full-scale charge, against a run with no charge.

Runs baseline_sci.sp twice, with its charges and with none, one after the
other, and reads the held out_sci sample of the empty crossing after the
full-scale one in both. The residual is their difference over the full-scale
step, which is crossing 4's sample less the same crossing of the empty run.
"""

import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

from enc import deck_body, run_folder, simulate  # noqa: E402
from ottava.figures import print_figure  # noqa: E402
from weighting import BenchError  # noqa: E402

DECK = BENCHES / "baseline_sci.sp"
COMMON = BENCHES / "channel_common.sp"
CHARGE_LINE = ".param charge=1"
SAMPLES = ("full_v", "after_v")


def deck(under_signoff, models, charge):
    # The shared channel bench goes in as text, so its models and cells give way to signoff's.
    body = []
    for line in deck_body(DECK, under_signoff):
        if re.match(r"\s*\.include\s+\S*channel_common\.sp\s*$", line, re.IGNORECASE):
            body += deck_body(COMMON, under_signoff)
        else:
            body.append(line)
    if body.count(CHARGE_LINE) != 1:
        raise BenchError(f"{DECK} has no single line '{CHARGE_LINE}'")
    body = [f".param charge={charge:g}" if line == CHARGE_LINE else line for line in body]
    return "\n".join(["Science baseline", *models, *body, ".end", ""])


def samples(log):
    text = log.read_text(errors="replace")
    found = {}
    for name in SAMPLES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not values:
            raise BenchError(f"{log} prints no {name}")
        found[name] = float(values[-1])
    return found


def main():
    folder, models, under_signoff = run_folder("baseline_sci")

    try:
        readings = {}
        for name, charge in (("charged", 1), ("empty", 0)):
            simulate(folder, f"baseline_sci_{name}", deck(under_signoff, models, charge), [])
            readings[name] = samples(folder / f"baseline_sci_{name}.log")
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    charged, empty = readings["charged"], readings["empty"]
    step = charged["full_v"] - empty["full_v"]
    if not step > 0.1:
        print(f"error: the full-scale step is {step:.4f} V", file=sys.stderr)
        return 2
    signed = 100 * (charged["after_v"] - empty["after_v"]) / step

    # The limit is a lone maximum, so the residual is printed as a magnitude and signed beside it.
    print_figure("full_step_v", step)
    print_figure("after_charged_v", charged["after_v"])
    print_figure("after_empty_v", empty["after_v"])
    print_figure("residual_signed_pct", signed)
    print_figure("residual_pct", abs(signed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
