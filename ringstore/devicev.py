"""Largest terminal voltages of every sg13_lv device under the DUT, from an ngspice binary raw file.

Usage: python3 -m ringstore.devicev RUN_FOLDER VDD [RAW]
RUN_FOLDER holds signoff's run.sp and cells.spice and the deck's raw file (whole.raw by default).
"""

import sys
from itertools import combinations
from pathlib import Path

import numpy as np

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# a terminal pair counts as above VDD from 1 mV over it, clear of the solver's rounding
ABOVE_V = 1e-3
TERMINALS = ("d", "g", "s", "b")


def read_raw(path):
    """Real transient data of an ngspice binary raw file: {name: array}."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line}
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    start = header.index("Variables:") + 1
    names = [header[start + k].split()[1].lower() for k in range(count)]
    data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=marker + len(b"Binary:\n"))
    data = data.reshape(points, count)
    return {name: data[:, column] for column, name in enumerate(names)}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuits as {name: (ports, instance lines)} and the top-level instance lines."""
    subckts, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subckts[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            (subckts[current][1] if current else top).append(words)
    return subckts, top


def instance_nets(words, subckts):
    """Nets and cell name of an X line (parameters after the cell name are dropped)."""
    plain = [w.lower() for w in words[1:] if "=" not in w]
    cell = plain[-1]
    return plain[:-1], cell


def devices(text, root="xdut"):
    """(hierarchical name, model, {terminal: node}) for every lv device below the root instance."""
    subckts, top = parse(text)
    found = []

    def walk(words, prefix, mapping):
        nets, cell = instance_nets(words, subckts)
        name = words[0].lower()
        path = f"{prefix}.{name}" if prefix else name
        local = [mapping.get(net, f"{prefix}.{net}" if prefix else net) for net in nets]
        if cell in LV_MODELS:
            found.append((path, cell, dict(zip(TERMINALS, local))))
            return
        if cell not in subckts:
            return
        ports, body = subckts[cell]
        inner = dict(zip(ports, local))
        for child in body:
            walk(child, path, inner)

    for words in top:
        if words[0].lower() == root:
            walk(words, "", {})
    if not found:
        raise ValueError(f"no lv device found under {root}")
    return found


def node_wave(waves, node):
    if node in ("0", "gnd"):
        return 0.0
    key = f"v({node})" if f"v({node})" in waves else node
    if key not in waves:
        raise KeyError(f"node {node} is not in the raw file")
    return waves[key]


def extremes(text, waves, vdd):
    """(largest voltage, terminal pair, device, model, time above vdd in s) for every lv device,
    worst first. The time counts the moments where any pair of the device's terminals exceeds vdd
    by more than ABOVE_V."""
    time = np.asarray(waves["time"])
    step = np.diff(time)
    rows = []
    for path, model, pins in devices(text):
        worst, pair = 0.0, ""
        envelope = np.zeros(time.size)
        for a, b in combinations(TERMINALS, 2):
            difference = np.abs(np.asarray(node_wave(waves, pins[a])) - node_wave(waves, pins[b]))
            envelope = np.maximum(envelope, difference)
            if np.max(difference) > worst:
                worst, pair = float(np.max(difference)), f"{a}{b}"
        above = envelope > vdd + ABOVE_V
        rows.append((worst, pair, path, model, float(np.sum(step[above[:-1] | above[1:]]))))
    return sorted(rows, reverse=True)


def figures(folder, vdd, raw="whole.raw", shown=15):
    """Figures of the lv devices in a run folder, and the report lines of the worst of them."""
    folder = Path(folder)
    text = (folder / "cells.spice").read_text() + "\n" + (folder / "run.sp").read_text()
    rows = extremes(text, read_raw(folder / raw), vdd)
    values = {"lv_devices": len(rows), "lv_max_v": rows[0][0], "lv_over_vdd_v": round(rows[0][0] - vdd, 4),
              "lv_above_vdd": sum(row[4] > 0 for row in rows)}
    lines = [f"  {worst:7.4f} V  {pair}  {above * 1e9:8.2f} ns above VDD  {path}  {model}"
             for worst, pair, path, model, above in rows[:shown]]
    return values, lines


def main(argv):
    if len(argv) < 3:
        print("usage: devicev.py RUN_FOLDER VDD [RAW]", file=sys.stderr)
        return 2
    values, lines = figures(argv[1], float(argv[2]), *argv[3:4])
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
