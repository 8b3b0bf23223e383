"""The model bench, run by signoff as a command bench: python3 -m ringstore.modelbench"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ringstore import measure, model
from ringstore.model import RANGES
from ringstore.schedule import SLOT_NS, START_NS, TRIM_FULL_CODE, Sequence, readout

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TOP_LEVEL = ROOT / "spice" / "ringstore.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
NOISE_DECK = ROOT / "benches" / "noise.sp"
NS = 1e-9

# intervals of the comparison run, middle first: the first write after a range change reads a
# little high, and the middle point carries no weight in a three-point slope
COMPARE_NS = {1: [12.0, 6.0, 18.0], 2: [20.0, 8.0, 32.0]}
SHORT_NS = (5.0, 8.0)

ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such vector|unable to open|undefined parameter|"
                    r"transient op finished|too (few|many) parameters", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


# decks and their runs

class Runner:
    """Renders the decks of benches/model into the run folder and runs them one at a time."""

    def __init__(self, folder, header, netlist, vdd, decks=DECKS):
        self.decks = Path(decks)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.names = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                      "STDCELLS": str(stdcells()), "TOP": str(self.folder / "top.spice"),
                      "FIXTURE": str(FIXTURE), "NOISE_DECK": str(NOISE_DECK), "VDD": f"{vdd:g}"}
        top_level(TOP_LEVEL, self.folder / "top.spice")
        check_single_definitions([netlist, self.folder / "top.spice", stdcells()])

    def run(self, name, stimulus=None, deck_name=None):
        names = dict(self.names, STIM=str(self.folder / f"{name}_stim.spice"))
        if stimulus is not None:
            (self.folder / f"{name}_stim.spice").write_text(stimulus.spice())
            (self.folder / f"{name}.json").write_text(json.dumps(stimulus.record(), indent=1) + "\n")
        deck = self.folder / f"{name}.sp"
        deck.write_text(render((self.decks / f"{deck_name or name}.sp").read_text(), names))
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                  stderr=subprocess.STDOUT)
        check_log(log.read_text(errors="replace"), f"{name}.sp", done.returncode)
        return self.folder


def stdcells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def render(text, names):
    """Fill in $NAME; ngspice's own $variables are lower case and stay as they are."""
    def fill(match):
        if match[1] not in names:
            raise SimulationError(f"the deck names ${match[1]}, which the bench does not provide")
        return names[match[1]]
    return re.sub(r"\$([A-Z][A-Z_]*)\b", fill, text)


def top_level(source, target):
    """The hand-written top level without its includes: its cells come from the signoff netlist."""
    lines = [line for line in Path(source).read_text().splitlines() if not line.lower().startswith(".include")]
    Path(target).write_text("\n".join(lines) + "\n")


def check_single_definitions(files):
    seen = {}
    for path in files:
        for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text(errors="replace")):
            if name.lower() in seen:
                raise SimulationError(f"{name} is defined in both {seen[name.lower()]} and {path}")
            seen[name.lower()] = path


def check_log(text, deck, returncode=0):
    found = ERRORS.search(text)
    if returncode or found:
        raise SimulationError(f"{deck} failed: " + (found.group(0).strip() if found else f"ngspice exit {returncode}"))


# stimuli

def read_sequence():
    """Reads of the eight channels in turn, every PRE low so each node keeps its starting level."""
    seq = Sequence()
    for channel in range(model.CHANNELS):
        seq.set(f"PRE{channel}", 0.0, 0)
    seq.begin_readout()
    for channel in range(model.CHANNELS):
        seq.read(channel, precharge_after=False)
    seq.end_readout()
    return seq


# channels whose slots without START step the trim at code 0 and at the full code
TRIM_CHANNELS = {4: 0, 5: TRIM_FULL_CODE}


def write_sequence():
    """In each range the first write after the range change, given up, then the same channel and
    interval again and a longer write on the next channel: channels 0 and 1, then 2 and 3. Then two
    slots without START on channels 4 and 5, which hold code 0 and the full trim code."""
    seq = Sequence()
    for channel, code in TRIM_CHANNELS.items():
        seq.set_code(channel, code, from_start=True)
    for range_ in RANGES:
        channel = 2 * (range_ - 1)
        seq.set_range(range_)
        seq.write(channel, SHORT_NS[0])
        seq.precharge(channel)
        for number, interval in enumerate(SHORT_NS):
            seq.write(channel + number, interval)
    for channel in TRIM_CHANNELS:
        seq.write(channel, None, start=False)
    seq.wait(SLOT_NS)
    return seq


def compare_sequence():
    """Channel 0 written and read for each interval, as the linearity bench does."""
    seq = Sequence()
    for range_ in RANGES:
        seq.set_range(range_)
        for interval in COMPARE_NS[range_]:
            seq.write(0, interval)
            readout(seq, [0])
            seq.wait(SLOT_NS)
    return seq


# block runs to parameters

def source_tables(folder):
    """Hold-node drop grid and the current into channel 0 for each range, from the DC sweep."""
    columns = measure.load_columns(Path(folder) / "source_hold.dat", scale="v-sweep")
    currents = {1: columns["i(v.xwrite1.vsense)"], 2: columns["i(v.xwrite2.vsense)"]}
    for range_, current in currents.items():
        if np.any(current <= 0):
            raise measure.MeasurementError(f"range {range_}: no current into the hold node")
    return columns["v-sweep"], currents


def output_conductance_s(folder, node_a_v):
    """The source's output conductance at node A's level in each range, from the sweep of node A."""
    columns = measure.load_columns(Path(folder) / "source_a.dat", scale="v-sweep")
    volts = columns["v-sweep"]
    if not volts[0] < min(node_a_v.values()) <= max(node_a_v.values()) < volts[-1]:
        raise measure.MeasurementError("node A lies outside the swept range")
    conductance = {}
    for range_ in RANGES:
        slope = np.gradient(columns[f"i(v.xalone{range_}.vsense)"], volts)
        conductance[range_] = float(np.interp(node_a_v[range_], volts, slope))
    return conductance


def load_table(path, header, columns):
    """A whitespace table written by ngspice's echo: the header line, then rows of numbers."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    if lines[0].split() != header.split():
        raise measure.MeasurementError(f"{path}: header is not '{header}'")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError as error:
            raise measure.MeasurementError(f"{path}: '{line}' is not numbers") from error
        if len(row) != columns or not np.all(np.isfinite(row)):
            raise measure.MeasurementError(f"{path}: '{line}' does not hold {columns} finite numbers")
        rows.append(row)
    if not rows:
        raise measure.MeasurementError(f"{path}: no rows")
    return np.array(rows)


def capacitances(folder, drop_v, wiring_f):
    """Channel 0's capacitance over the discharge in each range on drop_v's grid, and every
    channel's at mid-scale, each with the top level's wiring on its node added."""
    rows = load_table(Path(folder) / "hold_c.txt", "range drop channel farad", 4)
    tables = {}
    for range_ in RANGES:
        sweep = rows[(rows[:, 0] == range_) & (rows[:, 2] == 0)]
        sweep = sweep[np.argsort(sweep[:, 1], kind="stable")]
        drops, first = np.unique(sweep[:, 1], return_index=True)
        if drops.size < 2 or np.any(sweep[first, 3] <= 0):
            raise measure.MeasurementError(f"range {range_}: no capacitance sweep")
        tables[range_] = model.table_at(drops, sweep[first, 3], drop_v) + wiring_f[0]
    channels = []
    for channel in range(model.CHANNELS):
        found = rows[(rows[:, 0] == 1) & (rows[:, 2] == channel)]
        if found.size == 0 or found[-1, 3] <= 0:
            raise measure.MeasurementError(f"no capacitance for channel {channel}")
        channels.append(float(found[-1, 3] + wiring_f[channel]))
    return tables, channels


def top_level_wiring_f(path=TOP_LEVEL):
    """Capacitors between each hold net and VSS in the hand-written top level."""
    wiring = [0.0] * model.CHANNELS
    for _, node, other, value in re.findall(r"(?im)^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)", Path(path).read_text()):
        match = re.fullmatch(r"h([0-7])", node, re.IGNORECASE)
        if match and other.upper() == "VSS":
            wiring[int(match[1])] += spice_number(value)
    return wiring


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", text.strip().lower())
    if not match:
        raise measure.MeasurementError(f"'{text}' is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match[1]) * scale[match[2]]


def leakage_a(folder):
    """Largest hold-node leakage at 125 C, either sign."""
    rows = load_table(Path(folder) / "hold_leak.txt", "drop channel ampere", 3)
    if sorted(set(rows[:, 1].astype(int))) != list(range(model.CHANNELS)):
        raise measure.MeasurementError("leakage is missing for some channels")
    return float(np.max(np.abs(rows[:, 2])))


def read_fit(folder, record, vdd):
    """Reset reading minus signal reading against VDD minus the hold node just before its read:
    the slope is the read gain and the intercept the reading of a node at VDD."""
    columns = measure.load_columns(Path(folder) / "read.dat")
    t, out = columns["time"], columns["v(out)"]
    drops, readings = [], []
    for read in record["reads"]:
        hold = columns.get(f"v(h{read['channel']})")
        if hold is None:
            raise measure.MeasurementError(f"read.dat has no hold node {read['channel']}")
        before = measure.value_at(t, hold, (read["rsel_ns"] - 1.0) * NS)[0]
        reset, signal = measure.value_at(t, out, [read["reset_ns"] * NS, read["sample_ns"] * NS])
        drops.append(vdd - before)
        readings.append(reset - signal)
    gain, offset = measure.line_fit(drops, readings)
    return gain, offset


def write_offsets(folder, record, vdd):
    """Each range's switching offset, the interval at which the line through its two settled short
    writes reaches zero discharge; the first write's excess over the same write settled; and the
    hold level just before START against VDD. A write is read at the hold node, before its PRE."""
    columns = measure.load_columns(Path(folder) / "write.dat")
    t = columns["time"]
    by_range, pedestals = {}, []
    for write in (w for w in record["writes"] if w["channel"] not in TRIM_CHANNELS):
        hold = columns.get(f"v(xdut.h{write['channel']})")
        if hold is None:
            raise measure.MeasurementError(f"write.dat has no hold node {write['channel']}")
        start = write["slot_ns"] + START_NS
        before, after = measure.value_at(t, hold, [(start - 0.5) * NS, (write["slot_ns"] + SLOT_NS - 1.0) * NS])
        by_range.setdefault(write["range"], []).append((write["interval_ns"], before - after))
        pedestals.append(before - vdd)
    offsets, first = {}, {}
    for range_ in RANGES:
        points = by_range.get(range_, [])
        if len(points) != 3 or points[0][0] != points[1][0]:
            raise measure.MeasurementError(f"range {range_} needs a first write and two settled short writes")
        slope, intercept = measure.line_fit(*zip(*points[1:]))
        if slope <= 0:
            raise measure.MeasurementError(f"range {range_}: the longer write discharged less")
        offsets[range_] = -intercept / slope
        first[range_] = points[0][1] - points[1][1]
    return offsets, first, float(np.mean(pedestals))


def trim_lsb_v(folder, record):
    """One trim code's step at the hold node: the level 0.5 ns before START with the full code
    against the level with code 0, over the full code."""
    columns = measure.load_columns(Path(folder) / "write.dat")
    t = columns["time"]
    levels = {}
    for write in (w for w in record["writes"] if w["channel"] in TRIM_CHANNELS):
        hold = columns.get(f"v(xdut.h{write['channel']})")
        if hold is None:
            raise measure.MeasurementError(f"write.dat has no hold node {write['channel']}")
        levels[write["code"]] = measure.value_at(t, hold, (write["slot_ns"] + START_NS - 0.5) * NS)[0]
    if sorted(levels) != sorted(TRIM_CHANNELS.values()):
        raise measure.MeasurementError("the trim step needs a slot at code 0 and one at the full code")
    return float((levels[0] - levels[TRIM_FULL_CODE]) / TRIM_FULL_CODE)


def noise_spectra(folder):
    """Current noise density into the hold node in each range, and the follower's rms at OUT."""
    spectra = {}
    for range_ in RANGES:
        columns = measure.load_columns(Path(folder) / f"noise_r{range_}.dat", scale="frequency")
        spectra[range_] = columns
    frequency = spectra[1]["frequency"]
    if not np.array_equal(frequency, spectra[2]["frequency"]):
        raise measure.MeasurementError("the two ranges' noise spectra have different frequencies")
    output = measure.load_columns(Path(folder) / "noise_out.dat", scale="frequency")
    follower = measure.rms_v(output["frequency"], output["onoise_spectrum"])
    return frequency, {range_: spectra[range_]["onoise_spectrum"] for range_ in RANGES}, follower


def block_params(runner, corner):
    """The model's parameters from the block runs alone."""
    folder = runner.run("source")
    drop_v, current = source_tables(folder)

    runner.run("hold")
    tables, channels = capacitances(folder, drop_v, top_level_wiring_f())
    leakage = leakage_a(folder)

    seq = read_sequence()
    runner.run("read", seq)
    gain, read_offset = read_fit(folder, seq.record(), corner["vdd"])

    seq = write_sequence()
    runner.run("write", seq)
    offsets, first, pedestal = write_offsets(folder, seq.record(), corner["vdd"])
    trim = trim_lsb_v(folder, seq.record())

    runner.run("noise")
    frequency, noise, follower = noise_spectra(folder)

    return model.Params(
        vdd_v=corner["vdd"], temp_c=corner["temp"], drop_v=drop_v.tolist(),
        current_a={range_: current[range_].tolist() for range_ in RANGES},
        capacitance_f={range_: tables[range_].tolist() for range_ in RANGES},
        channel_f=channels, offset_ns=offsets, first_write_v=first, pedestal_v=pedestal, trim_lsb_v=trim, read_gain=gain,
        read_offset_v=read_offset, clr_ns=model.Params.design().clr_ns, leakage_a=leakage,
        noise_frequency_hz=frequency.tolist(), noise_current_a={r: noise[r].tolist() for r in RANGES},
        follower_noise_v=follower, source=f"block runs at {corner['name']}")


# the transistor run it is compared with

def transistor_slopes(runner):
    """Slope of reset minus signal at OUT over COMPARE_NS in each range, from the whole chain."""
    seq = compare_sequence()
    folder = runner.run("compare", seq)
    return reading_slopes(measure.load_columns(folder / "compare.dat"), seq.record())


def reading_slopes(columns, record):
    t, out = columns["time"], columns["v(out)"]
    groups = {}
    for read in record["reads"]:
        reset, signal = measure.value_at(t, out, [read["reset_ns"] * NS, read["sample_ns"] * NS])
        groups.setdefault(read["write"]["range"], []).append((read["write"]["interval_ns"], reset - signal))
    if sorted(groups) != list(RANGES):
        raise measure.MeasurementError("the comparison run needs reads in both ranges")
    return {range_: measure.line_fit(*zip(*points))[0] * 1e3 for range_, points in groups.items()}


# figures

def model_figures(params, folder):
    """Figures of the model alone, with its source's output conductance for reference."""
    figures = {}
    columns = measure.load_columns(Path(folder) / "source_hold.dat", scale="v-sweep")
    node_a = {r: float(np.interp(0.0, columns["v-sweep"], columns[f"v(xwrite{r}.a)"])) for r in RANGES}
    conductance = output_conductance_s(folder, node_a)
    for range_ in RANGES:
        intervals, readings = model.transfer(params, range_)
        figures[f"r{range_}_current_ua"] = float(model.current_a(params, range_, 0.0)) * 1e6
        figures[f"r{range_}_source_gout_ns"] = conductance[range_] * 1e9
        figures[f"r{range_}_hold_slope_mv_ns"] = (float(model.current_a(params, range_, 0.0))
                                                  / float(model.capacitance_f(params, range_, 0, 0.0)) * 1e-6)
        figures[f"r{range_}_offset_ns"] = params.offset_ns[range_]
        figures[f"r{range_}_first_write_mv"] = params.first_write_v[range_] * 1e3
        figures[f"r{range_}_compression_pct"] = model.compression_pct(params, range_)
        figures[f"r{range_}_dev_ns"] = float(np.max(np.abs(model.inl_ns(intervals, readings))))
        figures[f"r{range_}_dnl_lsb"] = float(np.max(np.abs(model.dnl_lsb(readings))))
        figures[f"r{range_}_jitter_ns"] = model.jitter_ns(params, range_)
    figures["hold_pf"] = float(np.mean(params.channel_f)) * 1e12
    figures["gain_spread_pct"] = model.gain_spread_pct(params)
    figures["read_gain"] = params.read_gain
    figures["read_offset_mv"] = params.read_offset_v * 1e3
    figures["pedestal_mv"] = params.pedestal_v * 1e3
    figures["trim_lsb_mv"] = params.trim_lsb_v * 1e3
    figures["droop_mv"] = model.droop_v(params) * 1e3
    return figures


def corner_from_environment():
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "folder": Path(os.environ["SIGNOFF_DIR"]),
                "header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"])}
    except (KeyError, ValueError) as error:
        raise SimulationError(f"the bench runs under signoff, which sets SIGNOFF_*: {error}") from error


def main():
    try:
        corner = corner_from_environment()
        folder, setup = corner["folder"], (corner["header"], corner["netlist"], corner["vdd"])

        # the model is built and its slopes taken before the chain runs at all, in a folder of its own
        blocks = Runner(folder / "blocks", *setup)
        params = block_params(blocks, corner)
        params.save(folder / "params.json")
        predicted = {r: model.slope_mv_ns(params, r, COMPARE_NS[r]) for r in RANGES}
        figures = model_figures(params, blocks.folder)

        measured = transistor_slopes(Runner(folder / "chain", *setup))
        error, _ = model.slope_error_pct(predicted, measured)
    except (SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"slope_err_pct = {error:.6g}")
    for range_ in RANGES:
        print(f"model_r{range_}_slope_mv_ns = {predicted[range_]:.6g}")
        print(f"transistor_r{range_}_slope_mv_ns = {measured[range_]:.6g}")
    for name, value in figures.items():
        print(f"model_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
