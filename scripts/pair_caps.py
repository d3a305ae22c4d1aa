import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# COMPARATOR NETS
PREFIX = "xcmp_"
PAIRS = [("x1", "x2"), ("outp", "outn"), ("pa", "pb"), ("inp", "inn"), ("outpb", "outnb"), ("qi", "qbi")]
AGGRESSORS = ["clk", "clkb", "clkd", "clkr", "tail", "vss"]
# The input and clock nets are core ports, so they keep the core's own names
PORT_NAMES = {"inp": "irep", "inn": "iref", "clk": "clk", "vss": "vss", "vdd": "vdd"}

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


def value(text, where):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read capacitance {text!r}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return number * 1e6
    if suffix and suffix[0] not in UNITS:
        raise NetlistError(f"{where}: unknown unit in {text!r}")
    return number * UNITS.get(suffix[:1], 1.0)


def couplings(path, cell):
    """Capacitance in F between each pair of nets inside one subcircuit, keyed by a sorted pair."""
    if not Path(path).is_file():
        raise NetlistError(f"{path}: no such netlist")
    found, inside, seen = defaultdict(float), False, False
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, seen = True, True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{path}:{number}: capacitor line has no value")
            first, second = words[1], words[2]
            if first != second:
                found[tuple(sorted((first, second)))] += value(words[3], f"{path}:{number}")
    if not seen:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if inside:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    return found


def net(name, prefix):
    return PORT_NAMES.get(name, prefix + name)


def table(found, prefix=PREFIX, pairs=PAIRS, aggressors=AGGRESSORS):
    """Rows of (pair, aggressor, first side fF, second side fF, difference fF)."""
    rows = []
    for first, second in pairs:
        for aggressor in aggressors:
            other = net(aggressor, prefix)
            values = [found.get(tuple(sorted((net(side, prefix), other))), 0.0) * 1e15 for side in (first, second)]
            rows.append((f"{first}/{second}", aggressor, values[0], values[1], values[0] - values[1]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance of the comparator's paired nets to its clocks and to ground")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="vmix_core")
    parser.add_argument("--prefix", default=PREFIX)
    arguments = parser.parse_args(argv)
    try:
        found = couplings(arguments.netlist, arguments.cell)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'pair':<12}{'net':<7}{'first fF':>10}{'second fF':>11}{'diff fF':>10}")
    for pair, aggressor, first, second, difference in table(found, arguments.prefix):
        print(f"{pair:<12}{aggressor:<7}{first:>10.3f}{second:>11.3f}{difference:>+10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
