"""The trim search, run by signoff as a command bench: python3 -m ringstore.trimsearch"""

import json
import sys

import numpy as np

from ringstore import measure, post
from ringstore.modelbench import ROOT, Runner, SimulationError, corner_from_environment
from ringstore.schedule import SLOT_NS, TRIM_FULL_CODE, Sequence, readout

DECKS = ROOT / "benches" / "search"
CHANNELS = 8

# the shortest interval of range 1, where the pedestal shows with the least of the slope in it
SEARCH_NS = 5.0

# The LSB at OUT that the back-end assumes, for each volt of VDD, as a datasheet would give it: the
# code step that this search fitted at tt on the extracted leaves, 0.408 mV at 1.2 V.
LSB_PER_VOLT = 0.340e-3

# targets tried between the highest reading and half a code above it
TARGET_STEPS = 16

# A channel that keeps code 0 must read as it did in the first pass, or the sample's mismatch was
# not drawn again the same way.
REPRODUCED_MV = 0.01


def search_sequence(codes):
    """Every channel written at the shortest interval in turn and read back oldest first, with each
    channel's code set while it precharges."""
    seq = Sequence()
    for channel, code in enumerate(codes):
        seq.set_code(channel, code, from_start=True)
    seq.set_range(1)
    for channel in range(CHANNELS):
        seq.write(channel, SEARCH_NS)
    seq.wait(SLOT_NS)
    readout(seq, range(CHANNELS))
    seq.wait(SLOT_NS)
    return seq


def choose_codes(readings, lsb, full=TRIM_FULL_CODE):
    """Codes that raise every reading to one target in whole steps of lsb. The target lies less than
    half a step above the highest reading, so that channel keeps code 0, and is the one of
    TARGET_STEPS tried that leaves the smallest spread."""
    readings = np.asarray(readings, dtype=float)
    if readings.size != CHANNELS or not np.all(np.isfinite(readings)):
        raise measure.MeasurementError(f"the search needs {CHANNELS} finite readings")
    if not lsb > 0:
        raise measure.MeasurementError(f"an LSB of {lsb} V cannot bring readings together")
    best = None
    for step in range(TARGET_STEPS):
        target = readings.max() + lsb * step / (2 * TARGET_STEPS)
        codes = np.clip(np.rint((target - readings) / lsb), 0, full).astype(int)
        after = readings + codes * lsb
        spread = after.max() - after.min()
        if best is None or spread < best[0]:
            best = (spread, codes)
    return [int(code) for code in best[1]]


def measured_lsb(before, after, codes):
    """The code step at OUT over every channel, fitted through zero."""
    codes = np.asarray(codes, dtype=float)
    if not np.any(codes):
        return None
    change = np.asarray(after) - np.asarray(before)
    return float(np.dot(codes, change) / np.dot(codes, codes))


def channel_readings(runner, name, codes):
    seq = search_sequence(codes)
    folder = runner.run(name, seq, deck_name="pass")
    columns = measure.load_columns(folder / "search.dat")
    record = seq.record()
    values = post.readings(columns, record["reads"])
    readings = [None] * CHANNELS
    for read, value in zip(record["reads"], values):
        readings[read["channel"]] = float(value)
    if any(value is None for value in readings):
        raise measure.MeasurementError("the search pass did not read every channel")
    return readings


def main():
    try:
        corner = corner_from_environment()
        runner = Runner(corner["folder"] / "search", corner["header"], corner["netlist"], corner["vdd"], decks=DECKS)
        before = channel_readings(runner, "pass1", [0] * CHANNELS)
        assumed = LSB_PER_VOLT * corner["vdd"]
        codes = choose_codes(before, assumed)
        after = channel_readings(runner, "pass2", codes)
        for channel, code in enumerate(codes):
            if code == 0 and abs(after[channel] - before[channel]) > REPRODUCED_MV * 1e-3:
                raise SimulationError(f"channel {channel} kept code 0 and moved by "
                                      f"{(after[channel] - before[channel]) * 1e3:.4f} mV between passes")
        lsb = measured_lsb(before, after, codes) or assumed
    except (SimulationError, measure.MeasurementError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1

    figures = {"spread_before_mv": (max(before) - min(before)) * 1e3,
               "spread_after_mv": (max(after) - min(after)) * 1e3,
               "lsb_out_mv": lsb * 1e3, "assumed_lsb_out_mv": assumed * 1e3}
    figures["spread_before_lsb"] = figures["spread_before_mv"] / figures["lsb_out_mv"]
    figures["residual_lsb"] = figures["spread_after_mv"] / figures["lsb_out_mv"]
    for channel in range(CHANNELS):
        figures[f"ch{channel}_code"] = codes[channel]
        figures[f"ch{channel}_before_mv"] = before[channel] * 1e3
        figures[f"ch{channel}_after_mv"] = after[channel] * 1e3
    (corner["folder"] / "search.json").write_text(json.dumps(figures, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
