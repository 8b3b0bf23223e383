"""Control sequences of the ringstore testbenches, written as PWL sources."""

import json
import sys
import tempfile
from bisect import bisect_right
from pathlib import Path

NS = 1e-9
SLOT_NS = 50.0
READ_SLOT_NS = 110.0
EDGE_NS = 0.1

# write slot
WSEL_RISE_NS = 0.5
PRE_FALL_NS = 5.0
START_NS = 8.0
PULSE_NS = 2.0
WSEL_FALL_NS = 47.5
CLR_AFTER_START_NS = {1: 22.0, 2: 37.0}

# read slot, on the sequencer's 5 ns grid
# The reset level is sampled while RRST still holds the bus, 45 ns in, once OUT is within 0.1 mV of
# it after a full-scale or over-range read (34 ns at fs_hot_low on the schematic); RRST lets the bus
# go one edge later
RESET_SAMPLE_NS = 45.0
RRST_NS = 50.0
RSEL_RISE_NS = 55.0
SIGNAL_SAMPLE_NS = 100.0
RSEL_FALL_NS = 105.0
REN_LEAD_NS = 100.0
# RRST returns at the end of the slot, one edge after RSEL falls, and REN falls one edge later still
REN_FALL_NS = 5.0
# the sequencer moves RANGE at an edge -1, 5 ns before the START of the slot, and writes again only
# two slots later
RANGE_BEFORE_START_NS = 5.0
RANGE_QUIET_SLOTS = 2

TRIM_BITS = 5
TRIM_FULL_CODE = 2 ** TRIM_BITS - 1

LINES = (["RANGE", "START", "STOP", "CLR", "RRST", "REN"]
         + [f"PRE{k}" for k in range(8)]
         + [f"WSEL{k}" for k in range(8)]
         + [f"RSEL{k}" for k in range(8)]
         + [f"TRIM{k}_{bit}" for k in range(8) for bit in range(TRIM_BITS)])

# the sequencer's idle state: every PRE and CLR high, RRST holding the bus, REN low
DEFAULT_HIGH = {"CLR", "RRST"} | {f"PRE{k}" for k in range(8)}


class SequenceError(ValueError):
    pass


def trim_drivers(edges, pwl):
    """Kit buffers for the trim lines. A line that moves gets its own buffer and PWL source. Lines
    that hold one level through the whole bench share one buffer for that level, joined to it by
    zero-volt sources, which saves 32 to 40 buffers' worth of solver work in most benches."""
    lines, shared = [], set()
    for line, (initial, changes) in edges.items():
        pin = line
        if changes:
            lines.append(pwl(line, f"s_{line.lower()}"))
            lines.append(f"xb_{line.lower()} {pin} s_{line.lower()} vdrv 0 sg13g2_buf_1")
        else:
            level = "high" if initial else "low"
            shared.add(level)
            lines.append(f"v{line.lower()} {pin} trim_{level} 0")
    for level in sorted(shared):
        lines.append(f"vtrim_{level}_in s_trim_{level} 0 {'{vdd}' if level == 'high' else 0}")
        lines.append(f"xb_trim_{level} trim_{level} s_trim_{level} vdrv 0 sg13g2_buf_1")
    return lines


class Sequence:
    """Levels of every control line against time, and the sample points a bench reads.

    Each operation appends level changes at given times. A line's level at time t is the one set by
    the latest change at or before t, and of two changes at the same time the one issued later wins,
    so back-to-back write slots keep CLR low across their common edge.
    """

    def __init__(self, start_ns=100.0):
        self.now = start_ns
        self.range = 1
        self.order = 0
        self.events = {line: [(0.0, -1, 1 if line in DEFAULT_HIGH else 0)] for line in LINES}
        self.writes = []
        self.reads = []
        self.marks = {}
        self.params = {}
        self.reading = False
        self.codes = [0] * 8

    def set(self, line, t, level):
        self.order += 1
        self.events[line].append((t, self.order, level))

    def pulse(self, line, t0, t1):
        self.set(line, t0, 1)
        self.set(line, t1, 0)

    def level(self, line, t):
        current = [event for event in self.events[line] if event[0] <= t]
        return max(current)[2]

    def begin_readout(self):
        """REN up with the bus held, a whole lead before the first read."""
        self.set("REN", self.now, 1)
        self.reading = True
        self.now += REN_LEAD_NS

    def end_readout(self):
        self.now += REN_FALL_NS
        self.set("REN", self.now, 0)
        self.reading = False

    def set_code(self, channel, code, from_start=False):
        """A trim code moves only while its channel precharges, as the sequencer moves it; from_start
        holds it from t = 0, as a code loaded before the bench."""
        if not 0 <= code <= TRIM_FULL_CODE:
            raise SequenceError(f"trim code {code} out of range")
        when = 0.0 if from_start else self.now
        if not self.level(f"PRE{channel}", when) or from_start and self.writes:
            raise SequenceError(f"trim code of channel {channel} moved at {when} ns while it holds")
        for bit in range(TRIM_BITS):
            self.set(f"TRIM{channel}_{bit}", when, (code >> bit) & 1)
        self.codes[channel] = code

    def set_range(self, value):
        """RANGE moves at the edge -1 of a slot without a write, and the next slot has no write
        either, so the next START comes 105 ns later, as the sequencer makes it."""
        self.range = value
        self.set("RANGE", self.now + START_NS - RANGE_BEFORE_START_NS, 1 if value == 2 else 0)
        self.now += RANGE_QUIET_SLOTS * SLOT_NS

    def write(self, channel, interval_ns, start=True):
        """One write slot; interval_ns None leaves the window to CLR (over range)."""
        t = self.now
        self.set(f"PRE{channel}", t + PRE_FALL_NS, 0)
        self.pulse(f"WSEL{channel}", t + WSEL_RISE_NS, t + WSEL_FALL_NS)
        clr_at = t + START_NS + CLR_AFTER_START_NS[self.range]
        self.set("CLR", t, 0)
        self.pulse("CLR", clr_at, clr_at + PULSE_NS)
        self.set("CLR", t + SLOT_NS, 1)
        if start:
            self.pulse("START", t + START_NS, t + START_NS + PULSE_NS)
            if interval_ns is not None:
                stop = t + START_NS + interval_ns
                self.pulse("STOP", stop, stop + PULSE_NS)
        self.writes.append({"channel": channel, "interval_ns": interval_ns if start else 0.0,
                            "range": self.range, "slot_ns": t, "code": self.codes[channel]})
        self.now += SLOT_NS

    def precharge(self, channel, length_ns=SLOT_NS):
        """PRE high from now on; the next write of the channel drops it."""
        self.set(f"PRE{channel}", self.now, 1)
        self.now += length_ns

    def read(self, channel, precharge_after=True):
        """One read slot: RRST, high from before, lets the bus go after 50 ns and returns at the end."""
        t = self.now
        if not self.reading:
            raise SequenceError(f"read of channel {channel} at {t} ns outside a readout")
        self.set("RRST", t + RRST_NS, 0)
        self.set("RRST", t + READ_SLOT_NS, 1)
        self.pulse(f"RSEL{channel}", t + RSEL_RISE_NS, t + RSEL_FALL_NS)
        written = [w for w in self.writes if w["channel"] == channel]
        self.reads.append({"channel": channel, "write": written[-1] if written else None,
                           "reset_ns": t + RESET_SAMPLE_NS, "rsel_ns": t + RSEL_RISE_NS,
                           "sample_ns": t + SIGNAL_SAMPLE_NS})
        self.now += READ_SLOT_NS
        if precharge_after:
            self.set(f"PRE{channel}", self.now, 1)

    def wait(self, length_ns):
        self.now += length_ns

    def mark(self, name):
        self.marks[name] = self.now

    def edges(self, line):
        """Times where the line changes, as (time_ns, new_level)."""
        points = sorted({event[0] for event in self.events[line]})
        changes = []
        previous = self.level(line, 0.0)
        for t in points:
            if t > self.now:
                break
            value = self.level(line, t)
            if value != previous:
                changes.append((t, value))
                previous = value
        return self.level(line, 0.0), changes

    def pwl(self, line, node):
        initial, changes = self.edges(line)
        level = "{vdd}"
        points = [f"0 {level if initial else 0}"]
        for t, value in changes:
            before, after = (0, level) if value else (level, 0)
            points.append(f"{t:.3f}n {before} {t + EDGE_NS:.3f}n {after}")
        final = level if (changes[-1][1] if changes else initial) else 0
        points.append(f"{self.now + 1.0:.3f}n {final}")
        rows = [" ".join(points[i:i + 4]) for i in range(0, len(points), 4)]
        return f"V{line.lower()} {node} 0 PWL(" + "\n+ ".join(rows) + ")"

    def spice(self):
        lines = [self.pwl(line, f"s_{line.lower()}") for line in LINES if not line.startswith("TRIM")]
        lines += trim_drivers({line: self.edges(line) for line in LINES if line.startswith("TRIM")},
                              self.pwl)
        lines.append(f".param tstop={self.now:.1f}n")
        lines += [f".param {name}={value:.6g}" for name, value in self.params.items()]
        return "\n".join(lines) + "\n"

    def record(self):
        return {"stop_ns": self.now, "writes": self.writes, "reads": self.reads, "marks": self.marks,
                "params": self.params}


# intervals written by the benches
WHOLE_R1_NS = [12.0, 5.0, 18.0, 8.0, 20.0, 10.0, 15.0, 6.5]
WHOLE_R2_NS = [22.0, 5.0, 35.0, 12.0, 30.0, 8.0, 26.0, 17.0]
LINEARITY_R1_NS = [5.0 + step for step in range(16)]
LINEARITY_R2_NS = [5.0 + 2.0 * step for step in range(16)]
SPREAD_NS = 18.0
FULL_SCALE_NS = {1: 20.0, 2: 35.0}
HOLD_NS = 5000.0
RANGE_STEP_NS = 5.0
FIRST_NS = 5.0


# The whole bench runs the sequencer itself (rtl/sequencer.sv through d_cosim) and drives only what the
# chip around the IP would: the 200 MHz clock, reset, BX, RUN, RANGE_SEL, READ_REQ, START and STOP.
CLOCK_NS = 5.0
CLOCK_FIRST_RISE_NS = 2.5
RESET_RELEASE_NS = 20.0
BX_FIRST_NS = 52.5
BX_AFTER_EDGE_NS = 0.2
START_AFTER_BX_NS = 0.5
REQUEST_IN_SLOT_NS = 25.0
IGNORED_INTERVAL_NS = 10.0

# sequencer timing in clock periods: REN leads the first RRST by 20, a read slot is 22, a slot 10
REN_LEAD_PERIODS = 20
READ_PERIODS = 22
SLOT_PERIODS = 10

BENCH_LINES = ["RST_N", "BX", "RUN", "RANGE_SEL", "READ_REQ", "START", "STOP",
               "TRIM_RST_N", "TRIM_LOAD", "TRIM_DATA"]

# trim codes loaded before the first write, and a second set loaded while range 2 writes; every bit
# is set in some channel and cleared in another
WHOLE_CODES = ([19, 4, 27, 10, 0, 31, 8, 13], [8, 31, 2, 21, 14, 0, 25, 6])
TRIM_LOAD_EDGE = 4
TRIM_RELEASE_NS = 10.0


def readout_slots(results):
    """Slots without a write while the sequencer reads this many results: it stops at an edge -1,
    and resumes at the first edge -1 after REN falls."""
    return (REN_LEAD_PERIODS + READ_PERIODS * results) // SLOT_PERIODS + 1


class BenchDrive:
    """Levels of the bench's own lines, one bunch crossing a slot from the first BX on."""

    def __init__(self):
        self.events = {line: [(0.0, 0)] for line in BENCH_LINES}
        self.crossings = []
        self.loads = []

    def set(self, line, t, level):
        self.events[line].append((t, level))

    def pulse(self, line, t0, t1):
        self.set(line, t0, 1)
        self.set(line, t1, 0)

    def crossing(self, interval_ns, request=False):
        """BX one period high before the edge that launches START, and STOP interval_ns after START."""
        edge = BX_FIRST_NS + SLOT_NS * len(self.crossings)
        self.pulse("BX", edge - CLOCK_NS + BX_AFTER_EDGE_NS, edge + BX_AFTER_EDGE_NS)
        start = edge + START_AFTER_BX_NS
        self.pulse("START", start, start + PULSE_NS)
        if interval_ns is not None:
            self.pulse("STOP", start + interval_ns, start + interval_ns + PULSE_NS)
        if request:
            self.pulse("READ_REQ", start + REQUEST_IN_SLOT_NS, start + REQUEST_IN_SLOT_NS + 2 * CLOCK_NS)
        self.crossings.append({"start_ns": start, "interval_ns": interval_ns})
        return start

    def load_trim(self, codes, edge):
        """TRIM_LOAD high over 40 clock edges from the given one on, with TRIM_DATA changing just after
        each edge, so each rising edge takes one bit."""
        from ringstore.seqcheck import trim_stream

        t0 = CLOCK_FIRST_RISE_NS + CLOCK_NS * edge + BX_AFTER_EDGE_NS
        bits = trim_stream(codes)
        self.set("TRIM_LOAD", t0, 1)
        for number, bit in enumerate(bits):
            self.set("TRIM_DATA", t0 + CLOCK_NS * number, bit)
        self.set("TRIM_LOAD", t0 + CLOCK_NS * len(bits), 0)
        self.set("TRIM_DATA", t0 + CLOCK_NS * len(bits), 0)
        self.loads.append({"codes": list(codes), "from_ns": t0, "to_ns": t0 + CLOCK_NS * len(bits)})

    @property
    def now(self):
        return BX_FIRST_NS + SLOT_NS * len(self.crossings) - CLOCK_NS

    def pwl(self, line, node):
        points = ["0 0"]
        level = 0
        for t, value in sorted(self.events[line], key=lambda event: event[0])[1:]:
            if value == level:
                continue
            before, after = ("0", "{vdd}") if value else ("{vdd}", "0")
            points.append(f"{t:.3f}n {before} {t + EDGE_NS:.3f}n {after}")
            level = value
        rows = [" ".join(points[i:i + 4]) for i in range(0, len(points), 4)]
        return f"V{line.lower()} {node} 0 PWL(" + "\n+ ".join(rows) + ")"

    def clock(self):
        """The clock as d_source states: a digital source keeps the analog solver off its 1240 edges."""
        rows = ["0 0s"]
        rise = CLOCK_FIRST_RISE_NS
        while rise < self.now + CLOCK_NS:
            rows += [f"{rise * NS:.4e} 1s", f"{(rise + CLOCK_NS / 2) * NS:.4e} 0s"]
            rise += CLOCK_NS
        return "\n".join(rows) + "\n"

    def spice(self):
        lines = ["aclk [d_clk] clock",
                 '.model clock d_source input_file="$ROOT/build/stim/whole_clock.txt"']
        for line in BENCH_LINES:
            node = f"s_{line.lower()}" if line in ("START", "STOP") else line.lower()
            lines.append(self.pwl(line, node))
        # the sequencer's code lines, from the co-simulation's bridges
        lines += [f"xb_trim{k}_{bit} TRIM{k}_{bit} s_trim{k}_{bit} vdrv 0 sg13g2_buf_1"
                  for k in range(8) for bit in range(TRIM_BITS)]
        lines.append(f".param tstop={self.now:.1f}n")
        return "\n".join(lines) + "\n"

    def record(self):
        return {"stop_ns": self.now, "crossings": self.crossings, "loads": self.loads}


def whole():
    """Eight intervals a range, written in two bursts of four, each burst followed by a read request.
    The sequencer passes RANGE_SEL on only while writing is stopped and no readout runs, so RUN is low
    from the last readout of range 1 until one slot after it, and the sequencer then waits one more slot
    before it writes. START and STOP keep coming while the sequencer reads, and CLR must hold the IP
    off."""
    bench = BenchDrive()
    bench.set("TRIM_RST_N", TRIM_RELEASE_NS, 1)
    bench.set("RST_N", RESET_RELEASE_NS, 1)
    bench.load_trim(WHOLE_CODES[0], TRIM_LOAD_EDGE)
    # The first BX locks the slot counter, the next edge -1 only takes RANGE and the one after waits.
    # RUN stays low one slot more, so every channel takes its code before the first write.
    for number in range(4):
        start = bench.crossing(IGNORED_INTERVAL_NS)
        if number == 3:
            bench.set("RUN", start + REQUEST_IN_SLOT_NS, 1)
    for range_, intervals in ((1, WHOLE_R1_NS), (2, WHOLE_R2_NS)):
        for half in (0, 1):
            if range_ == 2 and half == 0:
                bench.load_trim(WHOLE_CODES[1], int((bench.now - CLOCK_FIRST_RISE_NS) / CLOCK_NS))
            burst = intervals[4 * half:4 * half + 4]
            for number, interval in enumerate(burst):
                bench.crossing(interval, request=number == len(burst) - 1)
            change_range = range_ == 1 and half == 1
            # a change of RANGE costs the sequencer two slots without a write
            for slot in range(readout_slots(len(burst)) + 2 * change_range):
                start = bench.crossing(IGNORED_INTERVAL_NS if slot % 2 else None)
                if change_range and slot == 0:
                    bench.set("RUN", start + REQUEST_IN_SLOT_NS, 0)
                    bench.set("RANGE_SEL", start + REQUEST_IN_SLOT_NS, 1)
                if change_range and slot == readout_slots(len(burst)):
                    bench.set("RUN", start + REQUEST_IN_SLOT_NS, 1)
    return bench


# Continuous writing takes its control lines from the sequencer itself. The bench's inputs run through
# rtl/sequencer.sv in Icarus, and each change of a line in the log becomes a PWL edge 0.4 ns after its
# clock edge, as in the co-simulation, without the co-simulation's cost.
OUTPUT_DELAY_NS = 0.4
INPUT_CHANGE_EDGE = 5
RESET_EDGES = 3
IDLE_CROSSINGS = 4
LOG_LINES = (["RANGE", "CLR", "RRST", "REN"] + [f"{name}{k}" for name in ("PRE", "WSEL", "RSEL")
                                                 for k in range(8)]
             + [f"TRIM{k}_{bit}" for k in range(8) for bit in range(TRIM_BITS)])

# Every channel's window ends over range a slot before its precharge, except channel 4, which holds a
# short result, and the next pass writes the seven intervals of each range across channels 1 to 7.
# Channel 0 writes again in the next pass too, and its result is given up when channel 7 is written.
CONTINUOUS_FIRST_PASS = {4: 5.0}
CONTINUOUS_R1_NS = [15.0, 5.0, 20.0, 10.0, 17.5, 7.5, 12.5]
CONTINUOUS_R2_NS = [25.0, 5.0, 35.0, 15.0, 30.0, 10.0, 20.0]
CONTINUOUS_GIVEN_UP_NS = 12.0


class SequencerDrive:
    """The sequencer's inputs edge by edge, edge i at 5 i ns as in its own testbench, with a bunch
    crossing every ten edges once the BX stream runs. RUN, RANGE_SEL and READ_REQ change 25 ns after
    a START, as the chip's controller would change them."""

    def __init__(self):
        from ringstore import seqcheck

        self.seqcheck = seqcheck
        self.rows = []
        self.intervals = {}
        self.rst_n, self.run, self.range_sel, self.read_req, self.trim_rst_n = 0, 0, 0, 0, 0
        self.step()
        self.trim_rst_n = 1
        self.step(RESET_EDGES)
        self.rst_n = 1
        self.step(2)
        self.log = None

    def step(self, count=1, bx=0):
        for _ in range(count):
            self.rows.append((self.rst_n, bx, self.run, self.range_sel, self.read_req, self.trim_rst_n, 0, 0))

    def crossing(self, interval_ns, request=False, **levels):
        """One slot: the BX edge, with STOP interval_ns after START (None for none), and any of run
        and range_sel changed at the fifth edge."""
        self.intervals[len(self.rows)] = interval_ns
        self.step(bx=1)
        self.step(INPUT_CHANGE_EDGE - 1)
        for name, value in levels.items():
            setattr(self, name, value)
        self.read_req = int(request)
        self.step(2)
        self.read_req = 0
        self.step(SLOT_PERIODS - INPUT_CHANGE_EDGE - 2)

    def stimulus(self):
        return self.seqcheck.Stimulus(self.rows, self.intervals)

    def run_rtl(self, folder):
        """The sequencer's log for these inputs, refused if its own checker finds a failure."""
        from ringstore import seqbench

        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        program = seqbench.compile_bench(folder, seqbench.BENCH, "seq_tb")
        stimulus = self.stimulus()
        stimulus.validate()
        stim_path, log_path = folder / "continuous.stim", folder / "continuous.log"
        stim_path.write_text(stimulus.text())
        log_path.unlink(missing_ok=True)
        done = seqbench.run_tool(["vvp", "-n", str(program), f"+stim={stim_path}", f"+log={log_path}"],
                                 folder, "the sequencer on the continuous-writing inputs")
        if done.returncode != 0 or not log_path.exists():
            raise SequenceError(f"the sequencer's testbench failed:\n{done.stdout}{done.stderr}")
        text = log_path.read_text()
        result = self.seqcheck.check(stimulus, text, seqbench.model_reading())
        if result.failures:
            raise SequenceError("the sequencer's checker refuses the continuous-writing inputs:\n"
                                + "\n".join(result.failures[:10]))
        self.log = self.seqcheck.parse_log(text)

    # the log, line by line and in the bench's time
    @staticmethod
    def line_level(values, line):
        if line.startswith("TRIM"):
            channel, bit = line[4:].split("_")
            return values[f"TRIM{channel}"] >> int(bit) & 1
        for name in ("PRE", "WSEL", "RSEL"):
            if line.startswith(name):
                return values[name] >> int(line[len(name):]) & 1
        return values[line]

    def edges(self, line):
        """Initial level and (time_ns, new level) of each change, in the bench's time."""
        records = self.log.records
        initial = self.line_level(records[0][1], line)
        changes, level = [], initial
        for time_ps, values in records[1:]:
            value = self.line_level(values, line)
            if value != level:
                changes.append((time_ps / 1000 + OUTPUT_DELAY_NS, value))
                level = value
        return initial, changes

    def state_at(self, time_ns):
        """The sequencer's outputs as they reach the IP at time_ns."""
        times = [time_ps / 1000 + OUTPUT_DELAY_NS for time_ps, _ in self.log.records]
        index = max(bisect_right(times, time_ns) - 1, 0)
        return self.log.records[index][1]

    @property
    def stop_ns(self):
        return len(self.rows) * CLOCK_NS + SLOT_NS

    def starts(self):
        return [(edge * CLOCK_NS + START_AFTER_BX_NS, interval) for edge, interval in sorted(self.intervals.items())]

    def pwl(self, line, node, initial, changes):
        level = "{vdd}"
        points = [f"0 {level if initial else 0}"]
        for t, value in changes:
            before, after = (0, level) if value else (level, 0)
            points.append(f"{t:.3f}n {before} {t + EDGE_NS:.3f}n {after}")
        rows = [" ".join(points[i:i + 4]) for i in range(0, len(points), 4)]
        return f"V{line.lower()} {node} 0 PWL(" + "\n+ ".join(rows) + ")"

    def spice(self):
        lines = []
        for line in LOG_LINES:
            if not line.startswith("TRIM"):
                lines.append(self.pwl(line, f"s_{line.lower()}", *self.edges(line)))
        start, stop = [], []
        for t, interval in self.starts():
            start.append((t, 1))
            start.append((t + PULSE_NS, 0))
            if interval is not None:
                stop.append((t + interval, 1))
                stop.append((t + interval + PULSE_NS, 0))
        lines.append(self.pwl("START", "s_start", 0, start))
        lines.append(self.pwl("STOP", "s_stop", 0, sorted(stop)))
        lines += trim_drivers({line: self.edges(line) for line in LOG_LINES if line.startswith("TRIM")},
                              lambda line, node: self.pwl(line, node, *self.edges(line)))
        lines.append(f".param tstop={self.stop_ns:.1f}n")
        return "\n".join(lines) + "\n"

    def writes(self):
        """Each START that meets CLR low and one WSEL high, with its channel, range and interval, and
        the PRE fall that ended the channel's precharge before it."""
        writes = []
        for t, interval in self.starts():
            state = self.state_at(t)
            wsel = state["WSEL"]
            if state["CLR"]:
                continue
            if wsel == 0 or wsel & (wsel - 1):
                raise SequenceError(f"START at {t:.1f} ns meets CLR low with WSEL {wsel:08b}")
            channel = wsel.bit_length() - 1
            falls = [time for time, level in self.edges(f"PRE{channel}")[1] if not level and time < t]
            if not falls:
                raise SequenceError(f"channel {channel} is written at {t:.1f} ns without a precharge before")
            rises = [time for time, level in self.edges(f"PRE{channel}")[1] if level and time < falls[-1]]
            previous = [w for w in writes if w["channel"] == channel]
            writes.append({"channel": channel, "range": 2 if state["RANGE"] else 1, "interval_ns": interval,
                           "start_ns": t, "pre_fall_ns": falls[-1],
                           "precharge_ns": falls[-1] - rises[-1] if rises else falls[-1],
                           "after": ("none" if not previous else "over_range"
                                     if previous[-1]["interval_ns"] is None else "hit")})
        return writes

    def reads(self, writes):
        """One read a SAMPLE_SIGNAL, after its SAMPLE_RESET, paired with the newest write before it of
        the channel whose RSEL is high."""
        resets = [t for t, level in self.edges("SAMPLE_RESET")[1] if level]
        signals = [t for t, level in self.edges("SAMPLE_SIGNAL")[1] if level]
        reads = []
        for signal in signals:
            reset = max((t for t in resets if t < signal), default=None)
            rsel = self.state_at(signal)["RSEL"]
            if reset is None or rsel == 0 or rsel & (rsel - 1):
                raise SequenceError(f"read at {signal:.1f} ns without its reset strobe or with RSEL {rsel:08b}")
            channel = rsel.bit_length() - 1
            written = [w for w in writes if w["channel"] == channel and w["start_ns"] < reset]
            if not written:
                raise SequenceError(f"channel {channel} is read at {signal:.1f} ns and was never written")
            edge_ns = EDGE_NS / 2
            reads.append({"channel": channel, "write": written[-1], "reset_ns": reset + edge_ns,
                          "sample_ns": signal + edge_ns,
                          "rsel_ns": [t for t, level in self.edges(f"RSEL{channel}")[1] if level and t < signal][-1]})
        return reads

    def record(self):
        writes = self.writes()
        return {"stop_ns": self.stop_ns, "writes": writes, "reads": self.reads(writes),
                "crossings": [{"start_ns": t, "interval_ns": interval} for t, interval in self.starts()]}


def continuous(folder=None):
    """Continuous writing in each range, as the sequencer runs it on a wire that rarely sees a hit.
    After reset and a few idle slots with RUN low, every slot writes: a first pass over the eight
    channels ends over range everywhere but on channel 4, so each channel of the second pass is
    written one slot after a result was given up. A read request in the last slot reads channels 1
    to 7, and RUN stays low across the range change that follows. START and STOP keep coming
    whenever the sequencer does not write."""
    bench = SequencerDrive()
    for number in range(IDLE_CROSSINGS):
        bench.crossing(IGNORED_INTERVAL_NS if number % 2 else None, run=int(number == IDLE_CROSSINGS - 1))
    for range_, intervals in ((1, CONTINUOUS_R1_NS), (2, CONTINUOUS_R2_NS)):
        for channel in range(8):
            bench.crossing(CONTINUOUS_FIRST_PASS.get(channel))
        for channel, interval in enumerate([CONTINUOUS_GIVEN_UP_NS] + intervals):
            bench.crossing(interval, request=channel == 7)
        # RUN goes low in the readout, so RANGE moves at the first edge -1 after it; RUN comes back a
        # slot later and the sequencer waits one more before it writes
        last = range_ == 2
        slots = readout_slots(7) + (1 if last else 2)
        for slot in range(slots):
            levels = {}
            if slot == 0:
                levels = {"run": 0, "range_sel": 1}
            elif slot == readout_slots(7) and not last:
                levels = {"run": 1}
            bench.crossing(IGNORED_INTERVAL_NS if slot % 2 else None, **levels)
    with tempfile.TemporaryDirectory() as work:
        bench.run_rtl(folder or work)
    return bench


def readout(seq, channels):
    """A readout as the sequencer runs it: REN lead, one read slot a channel, REN down."""
    seq.begin_readout()
    for channel in channels:
        seq.read(channel)
    seq.end_readout()


def linearity():
    """Channel 0 written and read back for each interval. The first write of each range comes one
    slot after RANGE moves, as the sequencer makes it."""
    seq = Sequence()
    for range_, intervals in ((1, LINEARITY_R1_NS), (2, LINEARITY_R2_NS)):
        seq.set_range(range_)
        for interval in intervals:
            seq.write(0, interval)
            readout(seq, [0])
            # channel 0 precharges for a whole slot after its read, as the sequencer gives every
            # channel before its write
            seq.wait(SLOT_NS)
    return seq


def spread():
    """The eight channels written and read twice, read in opposite orders the second time."""
    seq = Sequence()
    seq.set_range(1)
    for order in (range(8), reversed(range(8))):
        for channel in range(8):
            seq.write(channel, SPREAD_NS)
        seq.wait(SLOT_NS)
        readout(seq, list(order))
        seq.wait(SLOT_NS)
    return seq


def droop():
    """Two holds of 5 us: first idle with the bus held at VDD, then inside a readout with the bus
    pulled low by an over-range channel, the lowest level it can take."""
    seq = Sequence()
    seq.set_range(1)
    seq.write(0, FULL_SCALE_NS[1])
    seq.write(1, 5.0)
    seq.write(2, FULL_SCALE_NS[1])
    seq.write(3, 5.0)
    seq.write(7, None)
    seq.wait(SLOT_NS)

    seq.mark("bus_high_from")
    seq.wait(HOLD_NS)
    seq.mark("bus_high_to")

    seq.begin_readout()
    seq.set("RRST", seq.now + RRST_NS, 0)
    seq.set("RSEL7", seq.now + RSEL_RISE_NS, 1)
    seq.wait(RSEL_RISE_NS + 50.0)
    seq.mark("bus_low_from")
    seq.wait(HOLD_NS)
    seq.mark("bus_low_to")
    seq.set("RSEL7", seq.now, 0)
    seq.set("RRST", seq.now + READ_SLOT_NS - RSEL_FALL_NS, 1)
    seq.wait(SLOT_NS)
    seq.set("PRE7", seq.now, 1)
    seq.end_readout()
    seq.wait(SLOT_NS)
    return seq


def xtalk():
    """Channel 0 held while the other seven are written at full scale, with the read path idle. The
    seven carry the full trim code, so their plates step at every write too."""
    seq = Sequence()
    for channel in range(1, 8):
        seq.set_code(channel, TRIM_FULL_CODE, from_start=True)
    seq.set_range(1)
    seq.write(0, 10.0)
    seq.mark("held_from")
    for channel in range(1, 8):
        seq.write(channel, FULL_SCALE_NS[1])
    seq.mark("held_to")
    seq.wait(SLOT_NS)
    return seq


def settle():
    """Reads of a reset-level, a full-scale and an over-range channel, each after another level."""
    seq = Sequence()
    seq.set_range(1)
    seq.write(0, FULL_SCALE_NS[1])
    seq.write(1, None, start=False)
    seq.write(2, None)
    seq.write(3, None, start=False)
    seq.write(4, None, start=False)
    seq.wait(SLOT_NS)
    readout(seq, (1, 0, 3, 2, 4))
    seq.wait(SLOT_NS)
    return seq


def power():
    """Continuous writing in range 1 at full scale, PRE_k covering slot k-1, with the buffer on and
    the bus held, REN raised a whole lead before the window."""
    seq = Sequence()
    for channel in range(8):
        seq.set_code(channel, TRIM_FULL_CODE, from_start=True)
    seq.set_range(1)
    seq.begin_readout()
    for slot in range(10):
        channel = slot % 8
        if slot == 2:
            seq.mark("average_from")
        seq.write(channel, FULL_SCALE_NS[1])
        seq.set(f"PRE{(channel + 1) % 8}", seq.now - SLOT_NS, 1)
    seq.mark("average_to")
    seq.wait(SLOT_NS)
    seq.end_readout()
    return seq


def overlap():
    """A short, a full-scale and an over-range write in each range, each on its own channel, so
    every kind of change of q and qb reaches the switch gates of six channels."""
    seq = Sequence()
    for range_, channels in ((1, (0, 1, 2)), (2, (3, 4, 5))):
        seq.set_range(range_)
        for channel, interval in zip(channels, (FIRST_NS, FULL_SCALE_NS[range_], None)):
            seq.write(channel, interval)
    seq.wait(SLOT_NS)
    return seq


RANGE_SETTLED_SLOTS = 10


def rangestep():
    """The first write after each range change against a settled write of the same channel and
    interval. Each write's result is given up by raising its PRE a slot later, and the hold-node
    step of each is taken from the run."""
    seq = Sequence()
    seq.set_range(1)
    seq.write(1, RANGE_STEP_NS)
    seq.precharge(1)
    for range_ in (2, 1):
        seq.set_range(range_)
        seq.write(0, RANGE_STEP_NS)
        seq.precharge(0)
        seq.wait(SLOT_NS * (RANGE_SETTLED_SLOTS - 2))
        seq.write(0, RANGE_STEP_NS)
        seq.precharge(0)
    seq.wait(SLOT_NS)
    return seq


# the trim bench: each bit alone and the full code on channel 0, one slot each, and the code set
# halfway through the precharge before it, as the sequencer sets it
TRIM_CODES = (0, 1, 2, 4, 8, 16, TRIM_FULL_CODE)
TRIM_HELD_NS = 10.0
TRIM_PRECHARGE_NS = 100.0


def trim():
    """Channel 0 steps its plates with each code in turn in a slot without START, while channel 1
    holds a result with its own plates down."""
    seq = Sequence()
    seq.set_code(1, TRIM_FULL_CODE, from_start=True)
    seq.set_range(1)
    seq.write(1, TRIM_HELD_NS)
    for code in TRIM_CODES:
        seq.wait(TRIM_PRECHARGE_NS / 2)
        seq.set_code(0, code)
        seq.wait(TRIM_PRECHARGE_NS / 2)
        seq.write(0, None, start=False)
        seq.precharge(0, 0.0)
    seq.wait(TRIM_PRECHARGE_NS)
    return seq


SUPPLY_STEP_V = 0.01
# two intervals a range, each read once before the step and once after: the pairs give the slope at OUT
SUPPLY_NS = {1: (10.0, 20.0), 2: (15.0, 35.0)}


def supply():
    """Two channels of each range read with VDD as written, two more after VDD steps up by 10 mV."""
    seq = Sequence()
    for range_, channels in ((1, (0, 1, 2, 3)), (2, (4, 5, 6, 7))):
        seq.set_range(range_)
        for channel in channels:
            seq.write(channel, SUPPLY_NS[range_][channel % 2])
    seq.wait(SLOT_NS)
    readout(seq, (0, 1, 4, 5))
    seq.params["vdd_step"] = SUPPLY_STEP_V
    seq.params["vdd_step_at"] = seq.now * 1e-9
    seq.wait(READ_SLOT_NS)
    readout(seq, (2, 3, 6, 7))
    seq.wait(SLOT_NS)
    return seq


BENCHES = {"whole": whole, "linearity": linearity, "spread": spread, "droop": droop,
           "xtalk": xtalk, "settle": settle, "power": power, "supply": supply, "rangestep": rangestep,
           "overlap": overlap, "trim": trim, "continuous": continuous}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in BENCHES.items():
        seq = build(folder / "sequencer") if build is continuous else build()
        header = f"* {name} stimulus, generated by ringstore/schedule.py; do not edit\n"
        (folder / f"{name}.spice").write_text(header + seq.spice())
        (folder / f"{name}.json").write_text(json.dumps(seq.record(), indent=1) + "\n")
        if isinstance(seq, BenchDrive):
            (folder / f"{name}_clock.txt").write_text(seq.clock())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/stim")
