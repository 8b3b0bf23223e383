"""Wiring capacitance per net in an extracted netlist, in fF.

Usage: python3 -m ringstore.netcap NETLIST NET [NET ...]
Only C elements count; device instances (X lines, cap_cmim included) are left out.
"""

import re
import sys

from ringstore.measure import MeasurementError

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise MeasurementError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def statements(path):
    """Logical lines of a SPICE file, with + continuations joined."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    joined = []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            joined.append((number, line))
    return joined


def capacitors(path):
    """(net, net, farads) for every C element inside the .subckt."""
    found, inside, elements = False, False, []
    for number, line in statements(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            found, inside = True, True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(fields) != 4:
                raise MeasurementError(f"{path}:{number}: capacitor with {len(fields)} fields, expected 4")
            try:
                value = farads(fields[3])
            except MeasurementError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from error
            elements.append((fields[1].lower(), fields[2].lower(), value))
    if not found:
        raise MeasurementError(f"{path}: no .subckt")
    return elements


def wiring_ff(path, nets):
    """Total wiring capacitance on each net in fF; a capacitor between two of the nets counts on both."""
    elements = capacitors(path)
    totals = {}
    for net in nets:
        touching = [value for a, b, value in elements if net.lower() in (a, b)]
        if not touching:
            raise MeasurementError(f"{path}: net {net} is on no capacitor")
        totals[net] = sum(touching) * 1e15
    return totals


def main(argv):
    if len(argv) < 3:
        print("usage: netcap.py NETLIST NET [NET ...]", file=sys.stderr)
        return 2
    try:
        totals = wiring_ff(argv[1], argv[2:])
    except MeasurementError as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 1
    for net, value in totals.items():
        print(f"{net}_ff = {value:.4f}")
    print(f"spread_ff = {max(totals.values()) - min(totals.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
