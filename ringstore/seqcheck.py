"""Replay of a sequencer log through an event model of the analog core, with the sequencer's rules."""

import math
import re
from bisect import bisect_left, bisect_right
from dataclasses import dataclass, field

PERIOD_PS = 5000
HALF_PS = 2500
SLOT_PERIODS = 10
BX_MODULO = 4096

# START follows the edge that samples BX by less than 1 ns
START_DELAY_PS = 500

# CLR timing from the edge that launches START, by RANGE
CLR_FALL_LEAD_PS = 2500
CLR_RISE_PS = {0: 22500, 1: 37500}

# RST_N passes two synchroniser flip-flops, so the edge after the second one is the first that acts
RELEASE_EDGES = 2
WAKE_PERIODS = 10

# the range leg disturbs the source after it switches, so the first write after reset's first edge
# -1, where RANGE is taken, and after every change of RANGE comes two slots later
RANGE_QUIET_SLOTS = 2

# Read slot in periods from the edge that starts it, as in the localparams of rtl/sequencer.sv. The
# checker and the bench take every read-side expectation from these.
REN_LEAD_PERIODS = 20
SAMPLE_RESET_AT = 9
RRST_FALL = 10
RSEL_RISE = 11
SAMPLE_SIGNAL_AT = 20
RSEL_FALL = 21
READ_LAST = 22
REN_FALL = READ_LAST + 1

RRST_MIN_PS = 45000
PRECHARGE_MIN_PS = SLOT_PERIODS * PERIOD_PS

# pedestal trim: eight 5-bit codes, shifted in as the 40-bit word {TRIM7, ..., TRIM0}, MSB first
TRIM_CHANNELS = 8
TRIM_BITS = 5
TRIM_CHAIN_BITS = TRIM_CHANNELS * TRIM_BITS
TRIM_CHAIN_MASK = (1 << TRIM_CHAIN_BITS) - 1

# Event model of the core. OUT settles as one pole of 6 ns (1 mV from a full-scale step in 35 ns, the
# read-settling budget) and PRE restores a node with a time constant of 7 ns, so a slot of precharge
# leaves 0.24 mV of an over-range window; what the transistors leave is the continuous bench's. A reading
# must agree with the model within 1 mV (0.07 ns in range 1), well above what both leave after a
# correct read slot and well below any misplaced edge or carried-over reading.
TAU_OUT_PS = 6000.0
TAU_PRE_PS = 7000.0
OUT_RESET_V = 2.2
READ_TOLERANCE_V = 1e-3

LOG_HEADER = "# ringstore sequencer log 1"
CONTROL_FIELDS = ("RANGE", "CLR", "PRE", "WSEL", "RSEL", "RRST", "REN", "READ_CH", "READ_BX", "READ_RANGE",
                  "SAMPLE_RESET", "SAMPLE_SIGNAL", "BUSY", "BX_ERROR")
TRIM_FIELDS = tuple(f"TRIM{k}" for k in range(TRIM_CHANNELS))
FIELDS = CONTROL_FIELDS + ("TRIM_OUT",) + TRIM_FIELDS
FORMATS = {"PRE": (16, 2), "WSEL": (16, 2), "RSEL": (16, 2), "READ_CH": (10, 1), "READ_BX": (16, 3),
           **{name: (16, 2) for name in TRIM_FIELDS}}
SWITCHES = ("RANGE", "CLR", "PRE", "WSEL", "RSEL", "RRST", "REN")

# stimulus columns
INPUTS = ("RST_N", "BX", "RUN", "RANGE_SEL", "READ_REQ", "TRIM_RST_N", "TRIM_LOAD", "TRIM_DATA")
TRIM_RST_N, TRIM_LOAD, TRIM_DATA = (INPUTS.index(name) for name in ("TRIM_RST_N", "TRIM_LOAD", "TRIM_DATA"))


class LogError(Exception):
    pass


def trim_stream(codes):
    """TRIM_DATA bits of one load, first bit first: channel 7 first, each code MSB first."""
    codes = list(codes)
    if len(codes) != TRIM_CHANNELS:
        raise ValueError(f"a trim load takes {TRIM_CHANNELS} codes, not {len(codes)}")
    for channel, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << TRIM_BITS:
            raise ValueError(f"trim code {code!r} of channel {channel} is not a {TRIM_BITS}-bit code")
    return [code >> bit & 1 for code in reversed(codes) for bit in reversed(range(TRIM_BITS))]


def trim_codes(chain):
    """The eight codes held in a 40-bit chain word, channel 0 first."""
    return tuple(chain >> (TRIM_BITS * k) & ((1 << TRIM_BITS) - 1) for k in range(TRIM_CHANNELS))


@dataclass
class Stimulus:
    """Inputs for each rising edge (edge i at i * 5 ns, columns as in INPUTS) and the STOP delay of
    each BX."""
    rows: list
    intervals: dict

    def text(self):
        return "".join(" ".join(str(value) for value in row) + "\n" for row in self.rows)

    def validate(self):
        if not self.rows or self.rows[0][0] != 0 or len(self.rows[0]) != len(INPUTS) \
                or self.rows[0][TRIM_RST_N] != 0:
            raise ValueError("a stimulus starts with RST_N and TRIM_RST_N asserted")
        for edge, row in enumerate(self.rows):
            if len(row) != len(INPUTS) or any(value not in (0, 1) for value in row):
                raise ValueError(f"stimulus row {edge} is not {len(INPUTS)} bits: {row}")
            if row[1] and edge not in self.intervals:
                raise ValueError(f"BX at edge {edge} has no interval")


@dataclass
class Log:
    records: list
    end_ps: int
    lines: int
    unknown: list


def parse_log(text):
    """Output records (time in ps, values) of a testbench log, one per time."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != LOG_HEADER:
        raise LogError("the log has no header line")
    records, unknown, end = [], [], None
    for number, line in enumerate(lines[1:], 2):
        parts = line.split()
        if end is not None:
            raise LogError(f"line {number} follows END")
        if parts and parts[0] == "END":
            if len(parts) != 3 or not parts[1].isdigit() or not parts[2].isdigit():
                raise LogError(f"line {number} is a garbled END: {line!r}")
            end = (int(parts[1]), int(parts[2]))
            continue
        if len(parts) != len(FIELDS) + 1 or not parts[0].isdigit():
            raise LogError(f"line {number} is garbled: {line!r}")
        time = int(parts[0])
        values = {}
        for name, word in zip(FIELDS, parts[1:]):
            base, width = FORMATS.get(name, (2, 1))
            if len(word) != width:
                raise LogError(f"line {number}: {name} is {word!r}")
            if re.fullmatch(r"[0-9a-fA-FxXzZ]+", word) and re.search(r"[xXzZ]", word):
                values[name] = 0
                unknown.append((time, name))
                continue
            try:
                values[name] = int(word, base)
            except ValueError:
                raise LogError(f"line {number}: {name} is {word!r}") from None
        if records and time < records[-1][0]:
            raise LogError(f"line {number} goes back in time")
        if records and records[-1][0] == time:
            records[-1] = (time, values)
        else:
            records.append((time, values))
    if end is None:
        raise LogError("the log has no END line, so the simulation stopped early")
    if not records or records[0][0] != 0:
        raise LogError("the log does not start at t = 0")
    return Log(records, end[0], end[1], unknown)


def one_hot(value):
    if value and value & (value - 1) == 0:
        return value.bit_length() - 1
    return None


@dataclass
class Write:
    number: int
    channel: int
    slot_edge: int
    range_: int
    epoch: int
    bx_edge: int = None
    bx_number: int = None
    start_ps: int = None
    closed: bool = False
    finished: bool = False
    finished_ps: int = None
    gone_ps: int = None
    given_up: str = ""
    lost: str = ""
    reads: int = 0
    corrupt: bool = False


@dataclass
class Read:
    time_ps: int
    channel: int
    read_ch: int
    read_bx: int
    read_range: int
    volts: float
    expected: float
    write: Write = None

    @property
    def error(self):
        return self.volts - self.expected


@dataclass
class Result:
    failures: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    writes: list = field(default_factory=list)

    def fail(self, time_ps, message):
        self.failures.append(f"{time_ps / 1000:.1f} ns: {message}")


def worst_error(reads):
    """The read whose reading is furthest from the model, or None."""
    finite = [read for read in reads if not math.isnan(read.error)]
    return max(finite, key=lambda read: abs(read.error), default=None)


class Edges:
    """What the inputs alone decide at each rising edge: reset, slot phase, BX numbers and errors."""

    def __init__(self, stimulus):
        rows = stimulus.rows
        count = len(rows)
        self.release = [None] * count
        self.active = [False] * count
        self.slot = [False] * count
        self.wrong = [False] * count
        self.missing = [False] * count
        self.first_slot = [False] * count
        self.number = [None] * count
        self.epoch = [0] * count
        release, last_bx, bx_count, epoch, slot_seen = None, None, 0, 0, False
        for edge in range(1, count):
            rst_n, bx = rows[edge][0], rows[edge][1]
            if not rst_n:
                if release is not None or edge == 1:
                    epoch += 1
                release, last_bx, bx_count, slot_seen = None, None, 0, False
                self.epoch[edge] = epoch
                continue
            if release is None:
                release = edge
            self.epoch[edge] = epoch
            self.release[edge] = release
            if edge < release + RELEASE_EDGES:
                continue
            self.active[edge] = True
            since = None if last_bx is None else edge - last_bx
            self.slot[edge] = since is not None and since % SLOT_PERIODS == SLOT_PERIODS - 1 and not bx
            self.first_slot[edge] = self.slot[edge] and not slot_seen
            slot_seen = slot_seen or self.slot[edge]
            if bx:
                self.wrong[edge] = since is not None and since % SLOT_PERIODS != 0
                last_bx = edge
            else:
                self.missing[edge] = since is not None and since % SLOT_PERIODS == 0
            if bx or self.missing[edge]:
                bx_count += 1
                self.number[edge] = bx_count % BX_MODULO

    def error(self, edge):
        return self.wrong[edge] or self.missing[edge]


class Replay:
    def __init__(self, stimulus, log, reading):
        stimulus.validate()
        self.stimulus = stimulus
        self.log = log
        self.reading = reading
        self.edges = Edges(stimulus)
        self.result = Result()
        self.quiet = False
        self.times = [time for time, _ in log.records]

    # state lookup
    def before(self, time):
        index = bisect_left(self.times, time) - 1
        return self.log.records[max(index, 0)][1]

    def after(self, time):
        index = bisect_right(self.times, time) - 1
        return self.log.records[max(index, 0)][1]

    def row_at(self, time):
        """Inputs as driven at time (after any change at that time)."""
        edge = 0 if time < 1000 else (time - 1000) // PERIOD_PS + 1
        return self.stimulus.rows[min(edge, len(self.stimulus.rows) - 1)]

    def rst_n_at(self, time):
        return self.row_at(time)[0]

    def fail(self, time, message):
        if not self.quiet:
            self.result.fail(time, message)

    def run(self):
        log, rows = self.log, self.stimulus.rows
        if log.lines != len(rows):
            raise LogError(f"the testbench read {log.lines} stimulus lines of {len(rows)}")
        if log.end_ps < len(rows) * PERIOD_PS:
            raise LogError("the log ends before the stimulus")
        for time, name in log.unknown:
            self.fail(time, f"{name} is unknown")

        events = []
        for edge, row in enumerate(rows):
            if edge == 0 or row[0] != rows[edge - 1][0]:
                time = 0 if edge == 0 else edge * PERIOD_PS - 4000
                if not row[0]:
                    events.append((time, 2.5, "reset", edge))
            if edge and row[1]:
                start = edge * PERIOD_PS + START_DELAY_PS
                events.append((start, 3, "start", edge))
                interval = self.stimulus.intervals[edge]
                if interval is not None:
                    events.append((start + round(interval * 1000), 4, "stop", edge))
            if edge and self.edges.error(edge):
                events.append((edge * PERIOD_PS, 1, "error", edge))
        for index, (time, values) in enumerate(log.records):
            events.append((time, 2, "record", index))
        events.sort()

        self.setup()
        for time, _, kind, data in events:
            if kind == "record":
                self.on_record(time, data)
            elif kind == "start":
                self.on_start(time, data)
            elif kind == "stop":
                if self.q:
                    self.end_q(time, by_clr=False)
            elif kind == "error":
                self.on_error(time, data)
            elif kind == "reset":
                self.check_reset(time)
        self.sweep_edges()
        self.check_range()
        self.check_strobes()
        self.check_trim()
        self.finish()
        return self.result

    def setup(self):
        self.state = None
        self.q = False
        self.q_start = None
        self.q_channel = None
        self.write = None
        self.writes = []
        self.previous_channel = None
        self.previous_epoch = None
        self.held = [None] * 8
        self.level = [0.0] * 8
        self.pre_since = [0] * 8
        self.pre_last = [math.inf] * 8
        self.out_value = 0.0
        self.out_target = 0.0
        self.out_time = 0
        self.bus = OUT_RESET_V
        self.ren_rise = None
        self.rrst_rise = None
        self.rrst_fall = None
        self.rsel_rise = None
        self.rsel_fall = None
        self.rsel_write = None
        self.signal_strobe = None
        self.reset_strobe = None
        self.switch_times = []
        self.strobe_times = []
        self.range_changes = []

    # OUT
    def out_at(self, time):
        elapsed = time - self.out_time
        if elapsed >= 40 * TAU_OUT_PS:
            return self.out_target
        return self.out_target + (self.out_value - self.out_target) * math.exp(-elapsed / TAU_OUT_PS)

    def retarget(self, time, state):
        self.out_value = self.out_at(time)
        self.out_time = time
        rsel = one_hot(state["RSEL"])
        if state["RRST"] and state["RSEL"]:
            self.bus = math.nan
        elif state["RRST"]:
            self.bus = OUT_RESET_V
        elif state["RSEL"]:
            self.bus = OUT_RESET_V - self.level_at(rsel, time) if rsel is not None else math.nan
        self.out_target = self.bus if state["REN"] else 0.0

    def level_at(self, channel, time):
        """Reading held on a channel. An unknown level counts as restored after a slot of precharge."""
        level = self.level[channel]
        if self.pre_since[channel] is not None:
            decay = (time - self.pre_since[channel]) / TAU_PRE_PS
            if math.isnan(level):
                level = 0.0 if decay >= PRECHARGE_MIN_PS / TAU_PRE_PS else math.nan
            else:
                level = 0.0 if decay > 40 else level * math.exp(-decay)
        return level

    # events
    def on_error(self, time, edge):
        write = self.write
        if write and not write.given_up and write.slot_edge < edge <= write.slot_edge + SLOT_PERIODS:
            what = "at a wrong phase" if self.edges.wrong[edge] else "missing"
            write.given_up = f"BX {what} at {time / 1000:.1f} ns"
            write.gone_ps = time

    def on_start(self, time, edge):
        state = self.state
        if state is None or state["CLR"] or self.q:
            return
        channel = one_hot(state["WSEL"])
        self.q, self.q_start, self.q_channel = True, time, channel
        write = self.write
        if channel is None:
            self.fail(time, f"START with WSEL {state['WSEL']:08b}")
            return
        if write is None or write.channel != channel:
            self.fail(time, f"START on channel {channel} outside a write")
            return
        if write.start_ps is not None:
            write.corrupt = True
        write.start_ps, write.bx_edge = time, edge
        write.bx_number = self.edges.number[edge]
        write.range_ = state["RANGE"]
        if state["PRE"] >> channel & 1 or state["RSEL"] >> channel & 1:
            write.corrupt = True
            if not write.given_up:
                self.fail(time, f"channel {channel} is precharged or read while it is written")

    def end_q(self, time, by_clr):
        self.q = False
        channel, write = self.q_channel, self.write
        if channel is None or write is None or write.channel != channel or write.start_ps is None:
            return
        interval = (time - self.q_start) / 1000
        if by_clr and time == write.bx_edge * PERIOD_PS + CLR_RISE_PS[write.range_]:
            interval = None
        volts = self.reading(write.range_ + 1, interval, channel) + self.level_at(channel, self.q_start)
        self.level[channel] = math.nan if write.corrupt else volts
        write.finished, write.finished_ps = True, time

    def on_record(self, time, index):
        state = self.log.records[index][1]
        old = self.state
        self.state = state
        if old is None:
            self.pre_since = [0 if state["PRE"] >> k & 1 else None for k in range(8)]
            self.rrst_rise = time if state["RRST"] else None
            self.check_levels(time, state)
            return
        changed = {name for name in CONTROL_FIELDS if state[name] != old[name]}
        rst_n = self.rst_n_at(time)

        # An asserted reset may cut any write or read short, so only its own levels are checked.
        self.quiet = not rst_n
        try:
            self.apply(time, old, state, changed, rst_n)
        finally:
            self.quiet = False

    def apply(self, time, old, state, changed, rst_n):

        # grid
        for name in changed:
            if name == "CLR":
                on_grid = time % PERIOD_PS == HALF_PS
            else:
                on_grid = time % PERIOD_PS == 0
            if not on_grid and rst_n:
                self.fail(time, f"{name} changed off its clock edge")
        for name in changed & set(SWITCHES):
            self.switch_times.append(time)

        if not rst_n:
            self.check_reset(time)

        # write select and CLR
        if "WSEL" in changed and (not old["CLR"] or not state["CLR"] or self.q):
            self.fail(time, "WSEL moved while CLR was low")
        if "CLR" in changed and not state["CLR"]:
            self.on_clr_fall(time, state)
        if "CLR" in changed and state["CLR"]:
            self.on_clr_rise(time, rst_n)
        if self.q and self.write and ("WSEL" in changed or "RANGE" in changed):
            self.write.corrupt = True

        # precharge
        if "PRE" in changed:
            self.on_pre(time, old, state, changed, rst_n)

        # range
        if "RANGE" in changed:
            self.range_changes.append((time, rst_n))
        if "RANGE" in changed and rst_n:
            edge = time // PERIOD_PS
            row = self.stimulus.rows[min(edge, len(self.stimulus.rows) - 1)]
            if not old["CLR"] or not self.after(time + HALF_PS)["CLR"]:
                self.fail(time, "RANGE changed while CLR was low or next to a write")
            if state["RANGE"] != row[3]:
                self.fail(time, "RANGE changed away from RANGE_SEL")

        # read side
        if "REN" in changed:
            if old["RSEL"] or state["RSEL"]:
                self.fail(time, "RSEL high across a REN edge")
            if not old["RRST"] or not state["RRST"]:
                self.fail(time, "REN moved with RRST low")
            if state["REN"]:
                self.ren_rise = time
                if not old["BUSY"]:
                    self.fail(time, "REN rose without a read request")
            else:
                self.on_ren_fall(time)
        if "RRST" in changed:
            if state["RRST"]:
                self.rrst_rise = time
                read = self.rsel_fall is not None and self.rrst_fall is not None \
                    and self.rsel_fall > self.rrst_fall
                if not read or time - self.rsel_fall != (READ_LAST - RSEL_FALL) * PERIOD_PS:
                    self.fail(time, f"RRST rose other than {READ_LAST - RSEL_FALL} period(s) after the "
                                    f"read's RSEL fell")
            else:
                self.rrst_fall = time
                if self.reset_strobe is None or time - self.reset_strobe[0] != (RRST_FALL - SAMPLE_RESET_AT) * PERIOD_PS:
                    self.fail(time, f"RRST fell other than {RRST_FALL - SAMPLE_RESET_AT} period(s) after SAMPLE_RESET")
                if not old["REN"] or not state["REN"] or self.ren_rise is None \
                        or time - self.ren_rise < (REN_LEAD_PERIODS + RRST_FALL) * PERIOD_PS:
                    self.fail(time, f"RRST fell outside a read slot starting at least {REN_LEAD_PERIODS} "
                                    f"periods after REN rose")
                if self.rrst_rise is None or time - self.rrst_rise < RRST_MIN_PS:
                    self.fail(time, "RRST shorter than 45 ns")
        if "RSEL" in changed:
            self.on_rsel(time, old, state)
        self.check_levels(time, state)
        if changed & {"REN", "RRST", "RSEL"}:
            self.retarget(time, state)
        if "SAMPLE_RESET" in changed and state["SAMPLE_RESET"]:
            self.on_reset_strobe(time, state)
        if "SAMPLE_SIGNAL" in changed and state["SAMPLE_SIGNAL"]:
            self.on_signal_strobe(time, state)

    def check_reset(self, time):
        expected = {"PRE": 0xFF, "WSEL": 0, "RSEL": 0, "CLR": 1, "REN": 0, "RRST": 1}
        wrong = [name for name, value in expected.items() if self.state[name] != value]
        if wrong:
            self.result.fail(time, f"in reset {', '.join(wrong)} not at the reset level")

    def check_levels(self, time, state):
        if bin(state["WSEL"]).count("1") > 1:
            self.fail(time, f"WSEL {state['WSEL']:08b} has more than one channel")
        if not state["CLR"] and one_hot(state["WSEL"]) is None:
            self.fail(time, "CLR low without exactly one WSEL high")
        if bin(state["RSEL"]).count("1") > 1:
            self.fail(time, f"RSEL {state['RSEL']:08b} has more than one channel")
        if state["RRST"] and state["RSEL"]:
            self.fail(time, "RRST and RSEL high together")
        if not state["RRST"] and not state["REN"]:
            self.fail(time, "RRST low outside a readout")
        if state["RSEL"] & state["PRE"]:
            self.fail(time, "a channel is read while it is precharged")

    def on_clr_fall(self, time, state):
        edge = (time - CLR_FALL_LEAD_PS) // PERIOD_PS
        if time % PERIOD_PS != HALF_PS:
            self.fail(time, "CLR fell off a falling edge")
            return
        edges, rows = self.edges, self.stimulus.rows
        channel = one_hot(state["WSEL"])
        if channel is None:
            return
        epoch = edges.epoch[edge]
        write = Write(len(self.writes), channel, edge, state["RANGE"], epoch)
        self.writes.append(write)
        self.write = write

        if not edges.active[edge] or not edges.slot[edge]:
            self.fail(time, "a write started off the slot phase or before a BX was seen")
        release = edges.release[edge]
        if release is None or edge * PERIOD_PS < (release - 1) * PERIOD_PS + 1000 + WAKE_PERIODS * PERIOD_PS:
            self.fail(time, "a write started sooner than ten periods after reset release")
        if not rows[edge][2]:
            self.fail(time, "a write started with RUN low")
        before = self.before(edge * PERIOD_PS)
        if before["REN"]:
            self.fail(time, "a write started during a readout")
        if before["BUSY"] and (self.after(edge * PERIOD_PS)["BUSY"] or self.unread_now()):
            self.fail(time, "a write started while a read request was pending")
        if self.previous_epoch == epoch:
            expected = (self.previous_channel + 1) % 8
        else:
            expected = 0
        if channel != expected:
            self.fail(time, f"write on channel {channel}, expected channel {expected} in round-robin order")
        self.previous_channel, self.previous_epoch = channel, epoch
        if state["PRE"] >> channel & 1:
            self.fail(time, f"channel {channel} is written while PRE is high")
        elif self.pre_last[channel] < PRECHARGE_MIN_PS:
            self.fail(time, f"channel {channel} was precharged for {self.pre_last[channel] / 1000:.1f} ns "
                            f"before its write")
        if not state["PRE"] >> (channel + 1) % 8 & 1:
            self.fail(time, f"channel {(channel + 1) % 8} is not precharged during the write of channel {channel}")
        if self.held[channel] is not None:
            self.fail(time, f"channel {channel} is written over an unread result")
        self.held[channel] = write

    def on_clr_rise(self, time, rst_n):
        if self.q:
            self.end_q(time, by_clr=True)
        write = self.write
        if write is None or write.closed:
            return
        write.closed = True
        if not rst_n:
            return
        if write.given_up:
            errors = [edge for edge in range(write.slot_edge + 1, write.slot_edge + SLOT_PERIODS + 1)
                      if edge < len(self.edges.wrong) and self.edges.error(edge)]
            if errors and time == errors[0] * PERIOD_PS + HALF_PS:
                return
        expected = (write.slot_edge + 1) * PERIOD_PS + CLR_RISE_PS[write.range_]
        if time != expected:
            start = (write.slot_edge + 1) * PERIOD_PS
            self.fail(time, f"CLR rose {(time - start) / 1000:.1f} ns after START in range {write.range_ + 1}")

    def on_pre(self, time, old, state, changed, rst_n):
        for channel in range(8):
            was, now = old["PRE"] >> channel & 1, state["PRE"] >> channel & 1
            if now and not was:
                self.pre_since[channel] = time
                write = self.held[channel]
                if write is None:
                    continue
                ring = one_hot(state["WSEL"]) == (channel - 1) % 8 and "WSEL" in changed
                if write.given_up or write.reads:
                    pass
                elif not rst_n:
                    write.lost = "reset"
                elif ring and write.finished and write.closed:
                    write.lost = "overwritten by the ring"
                else:
                    write.lost = "precharged unread"
                    self.fail(time, f"PRE rose on channel {channel}, which holds an unread result")
                if write.gone_ps is None:
                    write.gone_ps = time
                self.held[channel] = None
            elif was and not now:
                since = self.pre_since[channel]
                self.level[channel] = self.level_at(channel, time)
                self.pre_last[channel] = time - since if since is not None else 0
                self.pre_since[channel] = None
                if rst_n and not (one_hot(state["WSEL"]) == channel and "WSEL" in changed):
                    self.fail(time, f"PRE fell on channel {channel} without a write starting on it")

    def on_rsel(self, time, old, state):
        for channel in range(8):
            was, now = old["RSEL"] >> channel & 1, state["RSEL"] >> channel & 1
            if now and not was:
                if not state["REN"]:
                    self.fail(time, f"RSEL{channel} rose with REN low")
                if not state["CLR"] and one_hot(state["WSEL"]) == channel:
                    self.fail(time, f"channel {channel} is read while it is written")
                write = self.held[channel]
                if write is None:
                    for earlier in reversed(self.writes):
                        if earlier.channel == channel:
                            write = earlier
                            break
                if write is not None:
                    write.reads += 1
                    if write.gone_ps is None:
                        write.gone_ps = time
                self.rsel_rise, self.rsel_write = time, write
                self.signal_strobe = None
            elif was and not now:
                # a read shares the node with the bus, so what is left is no longer a reading
                self.rsel_fall = time
                self.level[channel] = math.nan
                if self.held[channel] is not None and self.held[channel].reads:
                    self.held[channel] = None
                if self.signal_strobe is None \
                        or time - self.signal_strobe != (RSEL_FALL - SAMPLE_SIGNAL_AT) * PERIOD_PS:
                    self.fail(time, f"RSEL{channel} fell without SAMPLE_SIGNAL "
                                    f"{RSEL_FALL - SAMPLE_SIGNAL_AT} period(s) before")

    def on_reset_strobe(self, time, state):
        """The reset level is sampled while RRST still holds the bus, once OUT has settled on it."""
        self.strobe_times.append(time)
        if state["RSEL"] or not state["RRST"] or not state["REN"]:
            self.fail(time, "SAMPLE_RESET with the bus not held at its reset level")
        if self.rrst_rise is None or time - self.rrst_rise < RRST_MIN_PS:
            self.fail(time, "SAMPLE_RESET less than 45 ns after RRST took the bus")
        self.reset_strobe = (time, self.out_at(time))

    def on_signal_strobe(self, time, state):
        self.strobe_times.append(time)
        self.signal_strobe = time
        channel = one_hot(state["RSEL"])
        reset_strobe, self.reset_strobe = self.reset_strobe, None
        if channel is None:
            self.fail(time, "SAMPLE_SIGNAL with no single RSEL high")
            return
        if reset_strobe is None or self.rsel_rise is None \
                or self.rsel_rise - reset_strobe[0] != (RSEL_RISE - SAMPLE_RESET_AT) * PERIOD_PS:
            self.fail(time, f"SAMPLE_SIGNAL without SAMPLE_RESET {RSEL_RISE - SAMPLE_RESET_AT} period(s) "
                            f"before RSEL rose")
            return
        write = self.rsel_write
        volts = reset_strobe[1] - self.out_at(time)
        read = Read(time, channel, state["READ_CH"], state["READ_BX"], state["READ_RANGE"], volts, math.nan,
                    write)
        self.result.reads.append(read)
        if state["READ_CH"] != channel:
            self.fail(time, f"READ_CH {state['READ_CH']} while channel {channel} is read")
        if write is None or not write.finished:
            self.fail(time, f"read of channel {channel}, which holds no result")
            return
        if write.reads > 1:
            self.fail(time, f"the result on channel {channel} (BX {write.bx_number}) is read again")
        if write.lost or write.given_up:
            self.fail(time, f"read of channel {channel}, whose result was given up")
        older = [other for other in self.held if other is not None and other is not write and other.finished
                 and not other.lost and not other.reads and other.number < write.number]
        if older:
            self.fail(time, f"channel {channel} is read before the older result on channel {older[0].channel}")
        if state["READ_BX"] != write.bx_number:
            self.fail(time, f"READ_BX {state['READ_BX']} for a result written at BX {write.bx_number}")
        if state["READ_RANGE"] != write.range_:
            self.fail(time, f"READ_RANGE {state['READ_RANGE']} for a result written in range {write.range_ + 1}")
        interval = self.stimulus.intervals[write.bx_edge]
        read.expected = self.reading(write.range_ + 1, interval, channel)
        if not abs(read.error) <= READ_TOLERANCE_V:
            self.fail(time, f"channel {channel} (BX {write.bx_number}) reads {volts * 1e3:.3f} mV, "
                            f"the model gives {read.expected * 1e3:.3f} mV")

    def unread_now(self):
        return [write for write in self.held
                if write is not None and write.finished and not write.lost and not write.given_up
                and not write.reads]

    def on_ren_fall(self, time):
        left = [write for write in self.unread_now()
                if self.ren_rise is not None and write.start_ps is not None
                and write.start_ps < self.ren_rise]
        for write in left:
            self.fail(time, f"the readout ended with the result on channel {write.channel} unread")
        if self.rsel_fall is None or time - self.rsel_fall != (REN_FALL - RSEL_FALL) * PERIOD_PS:
            self.fail(time, f"REN fell other than {REN_FALL - RSEL_FALL} periods after the last RSEL fell")

    # edge by edge
    def sweep_edges(self):
        edges, rows = self.edges, self.stimulus.rows
        starts = {write.slot_edge for write in self.writes}
        idle_slots, busy_rise, ren_fall, quiet_left = 0, None, None, 0
        for edge in range(1, len(rows)):
            time = edge * PERIOD_PS
            before, after = self.before(time), self.after(time)
            if not edges.active[edge]:
                if rows[edge][0] and (after["BX_ERROR"] or after["BUSY"]):
                    self.fail(time, "BX_ERROR or BUSY high before reset release has passed")
                busy_rise, ren_fall = None, None
                continue
            if after["BX_ERROR"] != edges.error(edge):
                self.fail(time, "BX_ERROR is not exactly a wrong-phase or missing BX")
            request = rows[edge][4]
            if request and not before["BUSY"] and not after["BUSY"]:
                self.fail(time, "READ_REQ did not raise BUSY")
            if after["BUSY"] and not before["BUSY"]:
                busy_rise = edge
                if not request:
                    self.fail(time, "BUSY rose without READ_REQ")
            if before["BUSY"] and not after["BUSY"]:
                if after["REN"] or self.unread_at(time):
                    self.fail(time, "BUSY fell with results unread")
                if not edges.slot[edge]:
                    self.fail(time, "BUSY fell off a slot edge")

            # resume after a readout, whatever RUN is
            if ren_fall is not None and edges.slot[edge]:
                if not (before["BUSY"] and not after["BUSY"]):
                    self.fail(time, "BUSY did not fall at the first edge -1 after REN fell")
                if rows[edge][2] and edge not in starts:
                    self.fail(time, "writing did not resume at the first edge -1 after REN fell")
                ren_fall = None
            if before["REN"] and not after["REN"]:
                ren_fall = edge
            if not edges.slot[edge]:
                continue

            # slot edge
            if edges.first_slot[edge]:
                if edge in starts:
                    self.fail(time, "a write started at the first edge -1 after reset, where RANGE is taken")
                if after["RANGE"] != rows[edge][3]:
                    self.fail(time, "RANGE did not take RANGE_SEL at the first edge -1 after reset")
            quiet = edges.first_slot[edge] or before["RANGE"] != after["RANGE"] or quiet_left > 0
            if edges.first_slot[edge] or before["RANGE"] != after["RANGE"]:
                quiet_left = RANGE_QUIET_SLOTS - 1
            elif quiet_left > 0:
                quiet_left -= 1
            elif edge not in starts and not before["REN"] and after["RANGE"] != rows[edge][3]:
                self.fail(time, "RANGE did not follow RANGE_SEL at a slot edge without a write or readout")
            if before["BUSY"] and after["BUSY"] and not before["REN"] and not after["REN"] \
                    and not self.unread_at(time):
                idle_slots += 1
                if idle_slots > 2:
                    self.fail(time, "BUSY still high two slots after the readout")
            else:
                idle_slots = 0
            if (before["BUSY"] and not after["REN"] and self.unread_at(time) and busy_rise is not None
                    and edge - busy_rise > 2 * SLOT_PERIODS):
                self.fail(time, "a read request waits more than two slots for its readout")

            # A write is due at every edge -1 with RUN high, no readout and no request still pending
            # after the edge, except the two that follow reset or a change of RANGE. A reset asserted
            # 1 ns after the edge cuts the write before CLR falls, so no write is seen there.
            cut = edge + 1 < len(rows) and not rows[edge + 1][0]
            due = (not quiet and not cut and rows[edge][2] and not before["REN"] and not after["REN"]
                   and not (before["BUSY"] and after["BUSY"]))
            if due and edge not in starts:
                self.fail(time, "no write at an edge -1 with RUN high and no request or readout")

    def check_range(self):
        """Where RANGE may change, and the range of the first write after each reset."""
        edges, rows = self.edges, self.stimulus.rows
        starts = {write.slot_edge for write in self.writes}
        for time, rst_n in self.range_changes:
            edge = time // PERIOD_PS
            if not rst_n or time % PERIOD_PS:
                continue
            if edge >= len(rows) or not edges.active[edge] or not edges.slot[edge]:
                self.fail(time, "RANGE changed off an edge -1")
            elif edge in starts:
                self.fail(time, "RANGE changed at an edge that starts a write")
            if self.before(time)["REN"]:
                self.fail(time, "RANGE changed during a readout")
        changes = [time for time, _ in self.range_changes]
        for write in self.writes:
            time = write.slot_edge * PERIOD_PS
            index = bisect_right(changes, time) - 1
            if index < 0:
                continue
            change = changes[index] // PERIOD_PS
            between = sum(edges.slot[edge] for edge in range(change + 1, write.slot_edge))
            if between < RANGE_QUIET_SLOTS - 1:
                self.fail(time, f"a write began {(time - changes[index]) / 1000:.1f} ns after RANGE changed, "
                                f"at the first edge -1 after it")

        # first write after each release, where RANGE_SEL held still from the release to it
        firsts = {}
        for write in self.writes:
            firsts.setdefault(write.epoch, write)
        for write in firsts.values():
            release = edges.release[write.slot_edge]
            if release is None:
                continue
            selected = {rows[edge][3] for edge in range(release, write.slot_edge + 1)}
            if len(selected) == 1 and write.range_ != rows[release][3]:
                self.fail(write.slot_edge * PERIOD_PS,
                          f"the first write after reset is in range {write.range_ + 1} while RANGE_SEL "
                          f"has selected range {rows[release][3] + 1} since reset release")

    def unread_at(self, time):
        """Results finished before time and neither read nor given up by then."""
        return [write for write in self.writes
                if write.finished and write.finished_ps < time
                and (write.gone_ps is None or write.gone_ps > time)]

    def check_strobes(self):
        switches = sorted(set(self.switch_times))
        for time in self.strobe_times:
            low = bisect_right(switches, time - PERIOD_PS)
            high = bisect_left(switches, time + PERIOD_PS)
            if high > low:
                self.fail(time, "an ADC strobe within one period of a switch edge")

    # pedestal trim
    def trim_model(self):
        """Chain after each edge, and the codes of the newest load completed at or before each edge,
        from the inputs alone. A row with TRIM_RST_N low clears both."""
        rows = self.stimulus.rows
        last_edge = max(self.log.end_ps // PERIOD_PS, len(rows) - 1)
        chain_after = [0] * (last_edge + 1)
        codes_after = [trim_codes(0)] * (last_edge + 1)
        loads = []
        chain, codes, loading = 0, trim_codes(0), False
        for edge in range(1, last_edge + 1):
            row = rows[min(edge, len(rows) - 1)]
            if not row[TRIM_RST_N]:
                chain, codes, loading = 0, trim_codes(0), False
            elif row[TRIM_LOAD]:
                chain = (chain << 1 | row[TRIM_DATA]) & TRIM_CHAIN_MASK
                loading = True
            elif loading:
                codes, loading = trim_codes(chain), False
                loads.append((edge, codes))
            chain_after[edge], codes_after[edge] = chain, codes
        return chain_after, codes_after, loads

    def pre_across(self, channel, edge):
        """PRE of the channel high just before the edge and just after it."""
        time = edge * PERIOD_PS
        return bool(self.before(time)["PRE"] >> channel & 1 and self.after(time)["PRE"] >> channel & 1)

    def check_trim(self):
        fail = self.result.fail
        rows = self.stimulus.rows
        chain_after, codes_after, loads = self.trim_model()
        last_edge = len(chain_after) - 1

        def row(edge):
            return rows[min(edge, len(rows) - 1)]

        # every change of a code
        for (_, old), (time, state) in zip(self.log.records, self.log.records[1:]):
            trim_reset = not self.row_at(time)[TRIM_RST_N]
            reset_moved = self.rst_n_at(time) != self.rst_n_at(time - 1)
            if state["TRIM_OUT"] != old["TRIM_OUT"] and time % PERIOD_PS and not trim_reset:
                fail(time, "TRIM_OUT changed off its clock edge")
            for channel, name in enumerate(TRIM_FIELDS):
                if state[name] == old[name]:
                    continue
                if trim_reset:
                    if state[name]:
                        fail(time, f"{name} went to {state[name]} while TRIM_RST_N was asserted")
                    continue
                if time % PERIOD_PS:
                    if reset_moved or not self.rst_n_at(time):
                        fail(time, f"{name} changed with RST_N, which must leave the codes alone")
                    else:
                        fail(time, f"{name} changed off its clock edge")
                    continue
                edge = time // PERIOD_PS
                if not self.pre_across(channel, edge):
                    fail(time, f"{name} changed at an edge where PRE{channel} was not high before and after")
                if row(edge)[TRIM_LOAD]:
                    fail(time, f"{name} changed at an edge with TRIM_LOAD high")
                expected = codes_after[min(edge, last_edge)][channel]
                if state[name] != expected:
                    fail(time, f"{name} took {state[name]}, not channel {channel}'s code {expected} of the "
                               f"newest completed load")

        # TRIM_RST_N clears every code and the chain
        for edge in range(len(rows)):
            if not rows[edge][TRIM_RST_N] and (edge == 0 or rows[edge - 1][TRIM_RST_N]):
                time = 0 if edge == 0 else edge * PERIOD_PS - 4000
                state = self.after(time)
                held = [name for name in TRIM_FIELDS + ("TRIM_OUT",) if state[name]]
                if held:
                    fail(time, f"TRIM_RST_N left {', '.join(held)} set")

        # the old contents leave on TRIM_OUT, so a load gives back the one before it
        for edge in range(1, last_edge + 1):
            time = edge * PERIOD_PS
            if not self.row_at(time)[TRIM_RST_N]:
                continue
            expected = chain_after[edge] >> (TRIM_CHAIN_BITS - 1)
            if self.after(time)["TRIM_OUT"] != expected:
                during = " during a load" if row(edge)[TRIM_LOAD] or row(edge + 1)[TRIM_LOAD] else ""
                fail(time, f"TRIM_OUT is {self.after(time)['TRIM_OUT']}{during}, where the chain holds {expected}")

        # each channel takes a completed load at its first precharge that spans an edge with
        # TRIM_LOAD low, unless another load or TRIM_RST_N comes first
        for end, codes in loads:
            for channel, name in enumerate(TRIM_FIELDS):
                for edge in range(end + 1, last_edge + 1):
                    if not row(edge)[TRIM_RST_N] or row(edge)[TRIM_LOAD]:
                        break
                    if self.pre_across(channel, edge):
                        taken = self.after(edge * PERIOD_PS)[name]
                        if taken != codes[channel]:
                            fail(edge * PERIOD_PS, f"{name} is {taken} at the first precharge after the load "
                                                   f"that ended at {end * PERIOD_PS / 1000:.1f} ns, not "
                                                   f"{codes[channel]}")
                        break

    def finish(self):
        for write in self.held:
            if write is not None and write.finished and not write.lost and not write.given_up and not write.reads:
                self.fail(self.log.end_ps, f"the result on channel {write.channel} (BX {write.bx_number}) "
                                           f"is never read")
        self.result.writes = self.writes


def check(stimulus, log_text, reading):
    """Failures, reads and writes of one testbench run."""
    return Replay(stimulus, parse_log(log_text), reading).run()
