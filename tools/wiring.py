"""Wiring capacitance of nets in an extracted netlist: the sum of the capacitors on each net.

    python3 -m tools.wiring build/extracted/comparator.spice INP INN XP XN OUTP OUTN
"""

import argparse
import pathlib
import re
import sys

CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)(\s|$)", re.I)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


class WiringError(Exception):
    pass


def farads(token):
    match = NUMBER.fullmatch(token.strip())
    if not match:
        raise WiringError(f"not a capacitance: {token!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def capacitors(text):
    """Capacitance between each pair of nets (F), names in lower case."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1].lower() == "c":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise WiringError(f"line {number} is no capacitor: {line.strip()!r}")
        pair = frozenset((match.group(1).lower(), match.group(2).lower()))
        found[pair] = found.get(pair, 0.0) + farads(match.group(3))
    if not found:
        raise WiringError("the netlist holds no capacitors")
    return found


def wiring(found, net):
    """Every capacitor on the net added up (F)."""
    net = net.lower()
    if not any(net in pair for pair in found):
        raise WiringError(f"no capacitor reaches net {net}")
    return sum(value for pair, value in found.items() if net in pair)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args()
    try:
        found = capacitors(args.netlist.read_text())
        values = {net: wiring(found, net) for net in args.nets}
    except (OSError, WiringError) as error:
        sys.exit(f"wiring: {error}")
    for net, value in values.items():
        print(f"{net} = {value * 1e15:.3f}")


if __name__ == "__main__":
    main()
