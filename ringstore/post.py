"""Figures of a ringstore testbench run, printed as 'name = value' for signoff.

Usage: python3 -m ringstore.post BENCH [RUN_FOLDER]
The run folder defaults to $SIGNOFF_DIR; the schedule is build/stim/BENCH.json.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

from ringstore import devicev, measure
from ringstore.schedule import CLR_AFTER_START_NS, PRE_FALL_NS, SLOT_NS, START_NS

NS = 1e-9

# design slope at the hold node (mV/ns), and the read gain: about 30 fF of bus on 2 pF and a follower
# gain of 0.993
HOLD_SLOPE_MV_NS = {1: 14.0, 2: 8.0}
READ_GAIN = 0.98

# the hold node is read this long after STOP, well before its PRE rises
STEP_SETTLE_NS = 5.0


def readings(columns, reads):
    """Reset reading minus final reading at OUT for each read, in volts."""
    t, out = columns["time"], columns["v(out)"]
    reset = measure.value_at(t, out, [read["reset_ns"] * NS for read in reads])
    final = measure.value_at(t, out, [read["sample_ns"] * NS for read in reads])
    return reset - final


def by_range(reads, values):
    groups = {}
    for read, value in zip(reads, values):
        write = read["write"]
        groups.setdefault(write["range"], ([], []))
        groups[write["range"]][0].append(write["interval_ns"])
        groups[write["range"]][1].append(value)
    return groups


WSEL = [f"v(s_wsel{k})" for k in range(8)]
RSEL = [f"v(s_rsel{k})" for k in range(8)]
TRIM = [[f"v(trim{k}_{bit})" for bit in range(5)] for k in range(8)]


def trim_code(columns, channel, when, threshold):
    return sum(1 << bit for bit in measure.high_lines(columns, TRIM[channel], when, threshold))


def sequencer_writes(columns, record, threshold):
    """What the sequencer wrote at each START: the channel, range and interval, or nothing while CLR
    holds the IP. A write needs exactly one WSEL high."""
    t = columns["time"]
    writes, errors = [], 0
    for crossing in record["crossings"]:
        when = crossing["start_ns"] * NS
        if measure.value_at(t, columns["v(s_clr)"], when)[0] > threshold:
            continue
        selected = measure.high_lines(columns, WSEL, when, threshold)
        if len(selected) != 1 or crossing["interval_ns"] is None:
            errors += 1
            continue
        range_ = 2 if measure.value_at(t, columns["v(s_range)"], when)[0] > threshold else 1
        writes.append({"channel": selected[0], "range": range_, "interval_ns": crossing["interval_ns"],
                       "start_ns": crossing["start_ns"],
                       "code": trim_code(columns, selected[0], when, threshold)})
    return writes, errors


# the reset level counts as settled when OUT stays within 0.05 mV of it over the 2 ns before the strobe
RESET_DRIFT_WINDOW_S = 2e-9


def sequencer_reads(columns, writes, threshold):
    """Readings at OUT between each SAMPLE_RESET and the next SAMPLE_SIGNAL, paired with the write of
    the channel whose RSEL is high at the signal sample."""
    t, out = columns["time"], columns["v(out)"]
    resets = measure.rising_edges(t, columns["v(s_sample_reset)"], threshold)
    signals = measure.rising_edges(t, columns["v(s_sample_signal)"], threshold)
    reads, errors = [], 0
    for reset in resets:
        later = signals[signals > reset]
        if later.size == 0:
            errors += 1
            continue
        signal = later[0]
        selected = measure.high_lines(columns, RSEL, signal, threshold)
        written = [w for w in writes if len(selected) == 1 and w["channel"] == selected[0]
                   and w["start_ns"] * NS < reset]
        if not written:
            errors += 1
            continue
        value = measure.value_at(t, out, [reset, signal])
        reads.append({"write": written[-1], "value": value[0] - value[1], "reset_s": reset,
                      "reset_drift_mv": measure.drift_mv(t, out, reset, RESET_DRIFT_WINDOW_S)})
    return reads, errors


def whole(columns, record):
    """Each range's readings against the line through them. The sequencer decides which channel each
    START writes and when each is read, so both come from its lines. Every logic error (a write
    without exactly one WSEL, a read without its write, a result read twice, a BX_ERROR) takes one
    channel off the count. residual_ns is the largest distance of a reading from its range's line,
    and reset_drift_mv the largest movement of OUT over the 2 ns before a reset strobe."""
    threshold = 0.5 * np.max(columns["v(s_clr)"])
    writes, write_errors = sequencer_writes(columns, record, threshold)
    reads, read_errors = sequencer_reads(columns, writes, threshold)
    figures = {"channels_ok": 0, "writes": len(writes), "reads": len(reads),
               "logic_errors": write_errors + read_errors,
               "bx_errors": len(measure.rising_edges(columns["time"], columns["v(s_bx_error)"], threshold))}
    if not reads:
        raise measure.MeasurementError("whole: no reading")
    figures["reset_drift_mv"] = max(read["reset_drift_mv"] for read in reads)
    seen = set()
    kept = []
    for read in reads:
        write = read["write"]
        key = (write["channel"], write["start_ns"])
        if key in seen:
            figures["logic_errors"] += 1
            continue
        seen.add(key)
        kept.append(read)
        figures[f"r{write['range']}_ch{write['channel']}_mv"] = read["value"] * 1e3
        figures[f"r{write['range']}_ch{write['channel']}_code"] = write["code"]
    # Each channel's trim code adds its offset to the reading. The back-end takes it off again with
    # the step of one code, fitted here with the two range lines.
    step = 0.0
    if any(read["write"]["code"] for read in kept):
        step = measure.code_step_fit(*zip(*((r["write"]["range"], r["write"]["interval_ns"], r["value"],
                                              r["write"]["code"]) for r in kept)))
    figures["trim_step_mv"] = step * 1e3
    groups = {}
    for read in kept:
        write = read["write"]
        groups.setdefault(write["range"], ([], []))
        groups[write["range"]][0].append(write["interval_ns"])
        groups[write["range"]][1].append(read["value"] - step * write["code"])
    for range_, (intervals, values) in sorted(groups.items()):
        design = HOLD_SLOPE_MV_NS[range_] * 1e-3 * READ_GAIN
        figures["channels_ok"] += measure.channels_ok(intervals, values, design)
        slope, intercept = measure.line_fit(intervals, values)
        figures[f"r{range_}_slope_mv_ns"] = slope * 1e3
        figures[f"r{range_}_intercept_mv"] = intercept * 1e3
        figures[f"r{range_}_residual_ns"] = measure.deviation_ns(intervals, values)
    if sorted(groups) != [1, 2]:
        raise measure.MeasurementError(f"whole: readings in ranges {sorted(groups)}, not both")
    figures["residual_ns"] = max(figures["r1_residual_ns"], figures["r2_residual_ns"])
    figures["channels_ok"] = max(0, figures["channels_ok"] - figures["logic_errors"] - figures["bx_errors"])
    return figures


def linearity(columns, record):
    groups = by_range(record["reads"], readings(columns, record["reads"]))
    figures = {}
    for range_, (intervals, values) in sorted(groups.items()):
        figures[f"r{range_}_dev_ns"] = measure.deviation_ns(intervals, values)
        figures[f"r{range_}_slope_mv_ns"] = measure.line_fit(intervals, values)[0] * 1e3
    return figures


# a precharge of one slot, as continuous writing gives a channel after its result is given up
ONE_SLOT_NS = SLOT_NS + 1.0


def continuous(columns, record):
    """Each range's readings against their best-fit line, as in linearity, and how far each hold
    node still was from VDD when a precharge of one slot ended: after an over-range result given up,
    and after a hit."""
    reads = record["reads"]
    values = readings(columns, reads)
    groups = by_range(reads, values)
    if sorted(groups) != [1, 2] or any(len(intervals) < 3 for intervals, _ in groups.values()):
        raise measure.MeasurementError("continuous needs three or more readings in each range")
    figures = {}
    for range_, (intervals, readings_v) in sorted(groups.items()):
        figures[f"r{range_}_dev_ns"] = measure.deviation_ns(intervals, readings_v)
        figures[f"r{range_}_slope_mv_ns"] = measure.line_fit(intervals, readings_v)[0] * 1e3
    for read, value in zip(reads, values):
        figures[f"r{read['write']['range']}_ch{read['channel']}_mv"] = value * 1e3
    t = columns["time"]
    left = {"over_range": [], "hit": []}
    for write in record["writes"]:
        if write["after"] in left and write["precharge_ns"] <= ONE_SLOT_NS:
            when = write["pre_fall_ns"] * NS
            vdd = measure.value_at(t, columns["v(vdd)"], when)[0]
            node = measure.value_at(t, columns[f"v(xdut.h{write['channel']})"], when)[0]
            left[write["after"]].append((vdd - node) * 1e3)
    if not left["over_range"] or not left["hit"]:
        raise measure.MeasurementError("continuous needs one-slot precharges after an over-range result and after a hit")
    figures["left_over_range_mv"] = max(left["over_range"])
    figures["left_hit_mv"] = max(left["hit"])
    return figures


def spread(columns, record):
    """Spread of the first pass; the second pass reads in the opposite order, and order_mv is the
    largest change of a channel's reading between the two."""
    gains = readings(columns, record["reads"])
    first, second = {}, {}
    for read, gain in zip(record["reads"], gains):
        (second if read["channel"] in first else first)[read["channel"]] = gain
    if sorted(first) != list(range(8)) or sorted(second) != list(range(8)):
        raise measure.MeasurementError("spread needs every channel read once in each pass")
    first_pass = np.array([first[k] for k in range(8)])
    second_pass = np.array([second[k] for k in range(8)])
    return {"gain_spread_pct": measure.spread_pct(first_pass),
            "gain_mean_mv": float(np.mean(first_pass)) * 1e3,
            "order_mv": float(np.max(np.abs(first_pass - second_pass))) * 1e3}


def droop(columns, record):
    t = columns["time"]
    marks = record["marks"]
    worst = 0.0
    for phase, channels in (("bus_high", (0, 1)), ("bus_low", (2, 3))):
        for channel in channels:
            worst = max(worst, measure.change_mv(t, columns[f"v(xdut.h{channel})"],
                                                 marks[f"{phase}_from"] * NS, marks[f"{phase}_to"] * NS))
    return {"droop_mv": worst}


def xtalk(columns, record):
    marks = record["marks"]
    return {"delta_mv": measure.change_mv(columns["time"], columns["v(xdut.h0)"],
                                          marks["held_from"] * NS, marks["held_to"] * NS)}


def rangestep(columns, record):
    """Hold-node step of the first write after each range change against the settled write of the
    same channel and interval that follows it."""
    t, node = columns["time"], columns["v(xdut.h0)"]
    writes = [w for w in record["writes"] if w["channel"] == 0]
    if len(writes) != 4 or any(w["interval_ns"] is None for w in writes):
        raise measure.MeasurementError("rangestep needs two writes of channel 0 after each range change")
    steps = []
    for write in writes:
        start = write["slot_ns"] + START_NS
        steps.append(measure.change_mv(t, node, (start - 1.0) * NS, (start + write["interval_ns"] + STEP_SETTLE_NS) * NS))
    figures = {}
    for number, (first, settled) in enumerate(zip(steps[0::2], steps[1::2])):
        to = writes[2 * number]["range"]
        figures[f"to_r{to}_first_mv"] = first
        figures[f"to_r{to}_settled_mv"] = settled
    figures["range_step_mv"] = max(abs(a - b) for a, b in zip(steps[0::2], steps[1::2]))
    # the same interval in both ranges: the step ratio is the source's current ratio, 14 units to 8
    figures["range_ratio"] = figures["to_r1_settled_mv"] / figures["to_r2_settled_mv"]
    return figures


# a change of q and qb is looked for from 0.5 ns before its input edge to 3 ns after it
SWITCH_WINDOW_NS = (-0.5, 3.0)


def overlap(columns, record):
    """Overlap and 10 to 90 % edges of the switch gates (the written channel's g against gd) and of
    q against qb, at every START, STOP and CLR that changes them. An overlap is negative where both
    lines of a pair were low at once, which turns the current source off."""
    t = columns["time"]
    vdd = float(np.max(columns["v(xdut.q)"]))
    figures = {}
    for pair in ("gate", "q"):
        overlaps, edges = [], []
        for write in record["writes"]:
            start = write["slot_ns"] + START_NS
            end = start + (write["interval_ns"] if write["interval_ns"] is not None
                           else CLR_AFTER_START_NS[write["range"]])
            lines = ((columns[f"v(xdut.g{write['channel']})"], columns["v(xdut.gd)"]) if pair == "gate"
                     else (columns["v(xdut.q)"], columns["v(xdut.qb)"]))
            for edge in (start, end):
                window = [(edge + offset) * NS for offset in SWITCH_WINDOW_NS]
                overlaps.append(measure.overlap_s(t, *lines, vdd / 2, *window))
                edges += [measure.edge_s(t, line, 0.1 * vdd, 0.9 * vdd, *window) for line in lines]
        figures[f"{pair}_overlap_min_ps"] = min(overlaps) * 1e12
        figures[f"{pair}_overlap_max_ps"] = max(overlaps) * 1e12
        figures[f"{pair}_edge_max_ps"] = max(edges) * 1e12
    return figures


def settle(columns, record):
    """Slowest read into 2 pF, and the reads that land on the wrong side of the midpoint between the
    lowest and highest reading for what was written to the channel they select: a channel written
    with a START reads high, one left at its precharge level reads low."""
    t, out = columns["time"], columns["v(out)"]
    worst = 0.0
    for read in record["reads"]:
        worst = max(worst, measure.settle_ns(t, out, read["rsel_ns"] * NS, read["sample_ns"] * NS))
    discharged = [read["write"]["interval_ns"] != 0.0 for read in record["reads"]]
    if all(discharged) or not any(discharged):
        raise measure.MeasurementError("settle needs reads of discharged and of undischarged channels")
    values = readings(columns, record["reads"])
    middle = (values.max() + values.min()) / 2
    errors = sum(1 for value, high in zip(values, discharged) if (value > middle) != high)
    return {"settle_ns": worst, "select_errors": errors}


def power(columns, record):
    t = columns["time"]
    marks = record["marks"]
    window = (marks["average_from"] * NS, marks["average_to"] * NS)
    core = measure.mean_power_mw(t, [(columns["v(vdd)"], columns["i(vvdd)"])], *window)
    read = measure.mean_power_mw(t, [(columns["v(vddr)"], columns["i(vvddr)"])], *window)
    return {"total_mw": core + read, "vdd_mw": core, "vddr_mw": read}


def supply(columns, record):
    """Change of the reading per volt of VDD step between write and read in each range, and the same
    in time through the slope at OUT, which the reads before the step give."""
    step_at = record["params"]["vdd_step_at"] / NS
    step = record["params"]["vdd_step"]
    values = readings(columns, record["reads"])
    figures = {}
    for range_ in (1, 2):
        before = [(r["write"]["interval_ns"], v) for r, v in zip(record["reads"], values)
                  if r["write"]["range"] == range_ and r["reset_ns"] < step_at]
        after = [(r["write"]["interval_ns"], v) for r, v in zip(record["reads"], values)
                 if r["write"]["range"] == range_ and r["reset_ns"] > step_at]
        if sorted(i for i, _ in before) != sorted(i for i, _ in after) or len(before) < 2:
            raise measure.MeasurementError(f"supply needs the same intervals read on both sides of the step in range {range_}")
        slope = measure.line_fit(*zip(*before))[0]
        figures[f"r{range_}_mv_per_mv"] = (np.mean([v for _, v in after]) - np.mean([v for _, v in before])) / step
        figures[f"r{range_}_slope_mv_ns"] = slope * 1e3
        figures[f"r{range_}_ns_per_mv"] = figures[f"r{range_}_mv_per_mv"] / (slope * 1e3)
    return figures


# The sequencer drops PRE 5.1 ns before START, and the plates must have settled 2 ns before START.
TRIM_SETTLE_BY_NS = 3.0
TRIM_SETTLED_NS = (18.0, 20.0)
TRIM_BEFORE_NS = 0.2


def trim(columns, record):
    """The DAC of channel 0 at the hold node: the step of each code when PRE falls (node before the
    edge against the settled node after it), the figures of the bank from those steps, how far the
    node still was from settled when START may come against code 0 (which holds what the precharge
    switch and the leakage do alone), and the kicks that each change of channel 0's plates gives
    channel 1, which holds a result."""
    t, node, held = columns["time"], columns["v(xdut.h0)"], columns["v(xdut.h1)"]
    steps, unsettled, kicks = {}, {}, {}
    for write in (w for w in record["writes"] if w["channel"] == 0):
        fall = (write["slot_ns"] + PRE_FALL_NS) * NS
        rise = (write["slot_ns"] + SLOT_NS) * NS
        before = measure.value_at(t, node, fall - TRIM_BEFORE_NS * NS)[0]
        settled = measure.mean_between(t, node, *(fall + x * NS for x in TRIM_SETTLED_NS))
        steps[write["code"]] = (before - settled) * 1e3
        unsettled[write["code"]] = (measure.value_at(t, node, fall + TRIM_SETTLE_BY_NS * NS)[0] - settled) * 1e3
        kicks[write["code"]] = max(abs(measure.kick_mv(t, held, edge)) for edge in (fall, rise))
    bank = measure.dac_figures(steps)
    full = max(steps)
    figures = {f"step_code{code}_mv": step for code, step in sorted(steps.items())}
    figures.update({"lsb_mv": bank["lsb"], "range_mv": bank["range"], "dnl_lsb": bank["dnl_lsb"],
                    "monotonic": bank["monotonic"], "full_against_bits_lsb": bank["full_against_bits_lsb"],
                    "unsettled_mv": max(abs(value - unsettled[0]) for value in unsettled.values()),
                    "xtalk_mv": kicks[full], "xtalk_code0_mv": kicks[0]})
    return figures


HOLD_FARAD = 2.0e-12
FULL_SCALE_S = {1: 20e-9, 2: 35e-9}


def noise(folder):
    """Worse range of the timing noise estimate: integrated source and switch noise, kT/C of the
    precharge and the follower's output noise referred to the hold node, over the slope. The
    follower's noise enters twice in power, once in each of the two samples a reading takes."""
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    currents = measure.load_numbers(folder / "noise_op.txt", count=2)
    output = measure.load_columns(folder / "noise_out.dat", scale="frequency")
    follower = measure.rms_v(output["frequency"], output["onoise_spectrum"]) / READ_GAIN
    figures = {}
    for range_ in (1, 2):
        spectrum = measure.load_columns(folder / f"noise_r{range_}.dat", scale="frequency")
        current = abs(currents[range_ - 1])
        if current <= 0:
            raise measure.MeasurementError(f"no current in range {range_}")
        integrated = measure.integrated_noise_v(spectrum["frequency"], spectrum["onoise_spectrum"],
                                                HOLD_FARAD, FULL_SCALE_S[range_])
        total = np.sqrt(integrated ** 2 + measure.ktc_v(HOLD_FARAD, temperature) ** 2 + 2 * follower ** 2)
        figures[f"jitter_r{range_}_ns"] = total / (current / HOLD_FARAD) * 1e9
    figures["jitter_rms_ns"] = max(figures["jitter_r1_ns"], figures["jitter_r2_ns"])
    return figures


FIGURES = {"whole": whole, "linearity": linearity, "spread": spread, "droop": droop,
           "xtalk": xtalk, "settle": settle, "power": power, "supply": supply, "rangestep": rangestep,
           "overlap": overlap, "trim": trim, "continuous": continuous, "noise": None}


def main(argv):
    if len(argv) < 2 or argv[1] not in FIGURES:
        print(f"usage: post.py {{{','.join(FIGURES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    report = []
    if bench == "noise":
        figures = noise(folder)
    else:
        record = json.loads(Path("build/stim", f"{bench}.json").read_text())
        figures = FIGURES[bench](measure.load_columns(folder / f"{bench}.dat"), record)
    if bench == "whole":
        # every node of the co-simulated run is saved, so the lv device voltages come from it too
        values, report = devicev.figures(folder, float(os.environ["SIGNOFF_VDD"]))
        figures.update(values)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if report:
        print("worst lv devices:")
        print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
