"""Merge the parallel fingers of a Magic extraction into one device each.

Magic writes every finger of a drawn transistor as a device of its own, so a
channel run simulates each one. Fingers with the same model, gate, bulk, length
and other parameters, and the same drain and source in either order, become one
device with their widths, finger counts and junction areas summed. Every other
line, the parasitic capacitors among them, is written as Magic wrote it.

    python3 layout/merge.py build/extracted/csa_amp.spice build/merged/csa_amp.spice
"""

import argparse
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def written(number, unit):
    return f"{number / SCALE[unit]:.6g}{unit}"


class Transistor:
    def __init__(self, name, nodes, model, params):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.params = params
        self.sums = {key: value(params[key]) for key in ("w", "as", "ad", "ps", "pd")}
        self.sums["ng"] = value(params.get("ng", "1"))

    def key(self):
        ends = tuple(sorted((self.drain, self.source)))
        others = tuple(sorted((key, text) for key, text in self.params.items() if key not in SUMMED + ("l",)))
        return self.model, self.gate, self.bulk, value(self.params["l"]), ends, others

    def add(self, other):
        # a finger drawn the other way round brings its drain areas to our source
        swapped = other.drain != self.drain
        for key in SUMMED:
            mirror = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(key, key) if swapped else key
            self.sums[key] += other.sums[mirror]

    def line(self):
        params = dict(self.params)
        params["w"] = written(self.sums["w"], "u")
        params["ng"] = f"{round(self.sums['ng'])}"
        for key in ("as", "ad"):
            params[key] = written(self.sums[key], "p")
        for key in ("ps", "pd"):
            params[key] = written(self.sums[key], "u")
        order = ["w", "l", "ng", "as", "ad", "ps", "pd"]
        order += [key for key in params if key not in order]
        text = " ".join(f"{key}={params[key]}" for key in order)
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {text}"


def parse_transistor(line, models):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6 or positional[5] not in models:
        return None
    params = dict(word.split("=", 1) for word in words if "=" in word)
    missing = [key for key in ("w", "l", "as", "ad", "ps", "pd") if key not in params]
    if missing:
        raise ValueError(f"transistor without {', '.join(missing)}: {line}")
    return Transistor(positional[0], positional[1:5], positional[5], params)


def merge(lines, models):
    merged = {}
    out = []
    count = 0
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        if text.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not read")
        device = parse_transistor(text, models) if text[:1].upper() == "X" else None
        if device is None:
            out.append(text)
            continue
        count += 1
        key = device.key()
        if key in merged:
            merged[key].add(device)
        else:
            merged[key] = device
            out.append(device)
    return [item.line() if isinstance(item, Transistor) else item for item in out], count, len(merged)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("source", help="netlist from signoff extract")
    parser.add_argument("target", help="merged netlist")
    parser.add_argument("--model", action="append", default=[], help="a transistor model to merge")
    args = parser.parse_args()
    models = set(args.model or ["sg13_lv_nmos", "sg13_lv_pmos"])

    with open(args.source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{args.source}: no subcircuit")
    try:
        out, fingers, devices = merge(lines, models)
    except ValueError as error:
        sys.exit(f"{args.source}: {error}")

    header = f"* Written by layout/merge.py from {args.source}: {fingers} fingers merged into {devices} transistors"
    with open(args.target, "w") as handle:
        handle.write(header + "\n" + "\n".join(out) + "\n")
    print(f"{args.target}: {fingers} fingers into {devices} transistors")


if __name__ == "__main__":
    main()
