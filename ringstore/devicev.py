"""Largest terminal voltages of every sg13_lv device under the DUT, from an ngspice binary raw file.

Usage: python3 -m ringstore.devicev RUN_FOLDER [LIMIT_V]
RUN_FOLDER holds signoff's run.sp and cells.spice and the deck's vmax.raw.
"""

import sys
from itertools import combinations
from pathlib import Path

import numpy as np

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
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


def extremes(text, waves):
    rows = []
    for path, model, pins in devices(text):
        worst, pair = 0.0, ""
        for a, b in combinations(TERMINALS, 2):
            difference = np.max(np.abs(np.asarray(node_wave(waves, pins[a])) - node_wave(waves, pins[b])))
            if difference > worst:
                worst, pair = float(difference), f"{a}{b}"
        rows.append((worst, pair, path, model))
    return sorted(rows, reverse=True)


def main(argv):
    folder = Path(argv[1])
    limit = float(argv[2]) if len(argv) > 2 else None
    text = (folder / "cells.spice").read_text() + "\n" + (folder / "run.sp").read_text()
    rows = extremes(text, read_raw(folder / "vmax.raw"))
    print(f"lv_devices = {len(rows)}")
    print(f"lv_max_v = {rows[0][0]:.4f}")
    for worst, pair, path, model in rows[:15]:
        print(f"  {worst:7.4f} V  {pair}  {path}  {model}")
    if limit is not None:
        over = [row for row in rows if row[0] > limit]
        print(f"lv_over_limit = {len(over)}")
        return 1 if over else 0
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
