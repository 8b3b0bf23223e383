"""Self-checking bench of the sequencer on Icarus, and its reset test.

Usage: python3 -m ringstore.seqbench [RUN_FOLDER]
The run folder defaults to $SIGNOFF_DIR. Prints failures and reset_unknowns for signoff, and the
failures of each case; the messages go to RUN_FOLDER/seq/failures.txt.
"""

import json
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

from ringstore import seqcheck

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "sequencer.sv"]
BENCH = ROOT / "benches" / "seq" / "seq_tb.sv"
RESET_BENCH = ROOT / "benches" / "seq" / "reset_tb.sv"
TIMEOUT_S = 120

# long enough for a request to wait out a slot, REN's lead and tail, seven read slots and the resume
READOUT_PERIODS = seqcheck.REN_LEAD_PERIODS + 7 * seqcheck.READ_LAST + 1 + 4 * seqcheck.SLOT_PERIODS


class BenchError(Exception):
    pass


class Builder:
    """Inputs edge by edge, with BX every ten periods once the stream is started. TRIM_RST_N is
    asserted in the first line only, as the power-on reset, and TRIM_DATA carries noise whenever no
    load is under way."""

    def __init__(self, seed, intervals=None):
        self.rng = random.Random(seed)
        self.trim_rng = random.Random(1000 + seed)
        self.rows = [(0,) * len(seqcheck.INPUTS)]
        self.intervals = {}
        self.rst_n, self.run, self.range_sel, self.read_req = 0, 1, 0, 0
        self.trim_rst_n = 1
        self.trim_bits = []
        self.next_bx = None
        self.extra_bx = False
        self.dropped = 0
        self.queue = list(intervals or [])

    @property
    def edge(self):
        return len(self.rows)

    def random_interval(self):
        if self.rng.random() < 0.2:
            return None
        while True:
            interval = round(self.rng.uniform(2.0, 42.0), 1)
            # clear of the CLR times, where START's own delay would decide the reading
            if not (21.5 <= interval <= 23.0 or 36.5 <= interval <= 38.0):
                return interval

    def pick(self):
        if self.queue:
            interval = self.queue.pop(0)
            self.queue.append(interval)
            return interval
        return self.random_interval()

    def step(self, periods=1):
        for _ in range(periods):
            edge = self.edge
            bx = 0
            if self.next_bx is not None and edge == self.next_bx:
                if self.dropped:
                    self.dropped -= 1
                else:
                    bx = 1
                self.next_bx += seqcheck.SLOT_PERIODS
            if self.extra_bx:
                bx, self.extra_bx = 1, False
            if bx:
                self.intervals[edge] = self.pick()
            load, data = 0, self.trim_rng.randrange(2)
            if self.trim_bits:
                bit = self.trim_bits.pop(0)
                if bit is not None:
                    load, data = 1, bit
            self.rows.append((self.rst_n, bx, self.run, self.range_sel, self.read_req, self.trim_rst_n,
                              load, data))

    def start_bx(self, delay=0):
        self.next_bx = self.edge + delay

    def drop_bx(self, count=1):
        """Leave out the next count BX of the stream."""
        self.dropped = count

    def phase(self):
        """Edges since the last BX of the stream, modulo a slot."""
        return (self.edge - self.next_bx) % seqcheck.SLOT_PERIODS

    def step_to_phase(self, phase):
        while self.phase() != phase:
            self.step()

    def reset(self, periods):
        self.rst_n = 0
        self.step(periods)
        self.rst_n = 1

    def load(self, codes):
        """Queue a trim load of eight codes, followed by one edge with TRIM_LOAD low."""
        self.trim_bits += seqcheck.trim_stream(codes) + [None]

    def loading(self):
        return bool(self.trim_bits)

    def trim_reset(self, periods):
        """TRIM_RST_N pulse. A load under way is given up, as the chip's controller would."""
        self.trim_bits = []
        self.trim_rst_n = 0
        self.step(periods)
        self.trim_rst_n = 1

    def request(self, periods=3):
        self.read_req = 1
        self.step(periods)
        self.read_req = 0

    def flush(self):
        """Stop writing and read every result left."""
        self.run = 0
        self.step(12)
        self.request()
        self.step(READOUT_PERIODS)
        self.run = 1

    def stimulus(self):
        return seqcheck.Stimulus(self.rows, self.intervals)


def case_bx_phase():
    """Reset released at each of the ten phases of the BX stream."""
    bench = Builder(11)
    bench.start_bx(3)
    for phase in range(10):
        bench.rst_n = 0
        bench.step(7)
        while (bench.edge - 3) % 10 != phase:
            bench.step()
        bench.rst_n = 1
        bench.step(120)
        bench.flush()
    return bench.stimulus()


def case_late_bx():
    """A BX stream that starts long after reset, then a BX one period late, one early and a stray one."""
    bench = Builder(12)
    bench.reset(5)
    bench.step(37)
    bench.start_bx()
    bench.step(80)
    bench.next_bx += 1
    bench.step(60)
    bench.step_to_phase(4)
    bench.extra_bx = True
    bench.step(50)
    bench.next_bx -= 3
    bench.step(60)
    bench.step_to_phase(9)
    bench.extra_bx = True
    bench.step(40)
    bench.flush()
    return bench.stimulus()


def case_read_order():
    """Full-scale and short readings next to each other, so both read orders meet."""
    bench = Builder(13, [19.9, 5.0, None, 2.0, 21.0, 5.0, None, 3.0])
    bench.reset(4)
    bench.start_bx(2)
    bench.step(95)
    bench.range_sel = 1
    bench.flush()
    bench.queue = [34.9, 5.0, None, 2.0, 36.0, 5.0, None, 3.0]
    bench.step(95)
    bench.flush()
    return bench.stimulus()


def case_resume_request():
    """READ_REQ held through several readouts, so a request comes in the first slot after resuming."""
    bench = Builder(14)
    bench.reset(4)
    bench.start_bx(1)
    bench.step(100)
    bench.read_req = 1
    bench.step(700)
    bench.read_req = 0
    bench.step(47)
    bench.step_to_phase(7)
    bench.request(1)
    bench.step(300)
    bench.flush()
    return bench.stimulus()


def case_short_reset():
    """Reset pulses shorter than a slot, during a window and during a readout."""
    bench = Builder(15, [None, 18.0, None, 30.0])
    bench.reset(4)
    bench.start_bx(6)
    bench.step(60)
    bench.step_to_phase(2)
    bench.reset(3)
    bench.step(120)
    bench.request()
    bench.step(60)
    bench.reset(1)
    bench.step(45)
    bench.range_sel = 1
    bench.step_to_phase(9)
    bench.reset(2)
    bench.step(80)
    bench.flush()
    return bench.stimulus()


def case_run_low():
    """RUN low between slots, on a slot edge alone, and during a readout."""
    bench = Builder(16)
    bench.reset(4)
    bench.start_bx(4)
    bench.step(70)
    bench.step_to_phase(5)
    bench.run = 0
    bench.step(40)
    bench.run = 1
    bench.step(60)
    bench.step_to_phase(9)
    bench.run = 0
    bench.step(1)
    bench.run = 1
    bench.step(50)
    bench.request()
    bench.step(30)
    bench.run = 0
    bench.step(200)
    bench.run = 1
    bench.step(50)
    bench.flush()
    return bench.stimulus()


def case_range():
    """RANGE_SEL changes while writing, while stopped and on a slot edge."""
    bench = Builder(17)
    bench.reset(4)
    bench.start_bx(5)
    bench.step(40)
    bench.range_sel = 1
    bench.step(60)
    bench.request()
    bench.step(200)
    bench.range_sel = 0
    bench.run = 0
    bench.step(30)
    bench.step_to_phase(9)
    bench.range_sel = 1
    bench.step(1)
    bench.range_sel = 0
    bench.run = 1
    bench.step(60)
    bench.flush()
    return bench.stimulus()


def case_range_reset():
    """RANGE_SEL high through reset, so the first writes must be in range 2, then a reset pulse in range 2."""
    bench = Builder(19, [30.0, 12.0, None, 33.0, 24.0])
    bench.range_sel = 1
    bench.reset(4)
    bench.start_bx(4)
    bench.step(70)
    bench.flush()
    bench.step(40)
    bench.step_to_phase(3)
    bench.reset(2)
    bench.step(70)
    bench.flush()
    return bench.stimulus()


def case_bx_drop_one():
    """One BX dropped while writing, then one during a readout, with readouts after each."""
    bench = Builder(20)
    bench.reset(4)
    bench.start_bx(3)
    bench.step(45)
    bench.drop_bx()
    bench.step(55)
    bench.request(1)
    bench.step(40)
    bench.drop_bx()
    bench.step(200)
    bench.flush()
    return bench.stimulus()


def case_bx_drop_two():
    """Two BX in a row dropped while writing, then two with RUN low, with readouts after each."""
    bench = Builder(21)
    bench.reset(4)
    bench.start_bx(8)
    bench.step(55)
    bench.drop_bx(2)
    bench.step(60)
    bench.flush()
    bench.step(40)
    bench.run = 0
    bench.drop_bx(2)
    bench.step(35)
    bench.run = 1
    bench.step(50)
    bench.flush()
    return bench.stimulus()


def case_readout_resume():
    """Readouts of one to seven results, each followed by RUN high, so REN falls at every distance
    from the next edge -1 that a readout can give."""
    bench = Builder(22)
    bench.reset(4)
    bench.start_bx(5)
    slot = seqcheck.SLOT_PERIODS

    # the first edge -1 after reset only takes RANGE
    write = bench.next_bx + 2 * slot - 1
    for results in range(1, 8):
        stop = write + results * slot
        bench.step(stop - slot + results - bench.edge)
        bench.request(1)
        ren_fall = stop + seqcheck.REN_LEAD_PERIODS + (results - 1) * seqcheck.READ_LAST + seqcheck.REN_FALL
        write = ren_fall + slot - (ren_fall - stop) % slot
        bench.step(write - bench.edge)
    bench.step(3 * slot)
    bench.flush()
    return bench.stimulus()


def case_readout_run_low():
    """RUN low from within a readout to after it, and from the slot of the request."""
    bench = Builder(23)
    bench.reset(4)
    bench.start_bx(9)
    for results in (1, 3, 6):
        bench.step(20 + results * seqcheck.SLOT_PERIODS)
        bench.request(2)
        bench.step(30)
        bench.run = 0
        bench.step(seqcheck.REN_LEAD_PERIODS + (results + 1) * seqcheck.READ_LAST + 3 * seqcheck.SLOT_PERIODS)
        bench.run = 1
    bench.step(45)
    bench.run = 0
    bench.request(2)
    bench.step(80)
    bench.run = 1
    bench.step(30)
    bench.flush()
    return bench.stimulus()


def case_random(seed, periods=2500, drop_rate=0.0, trim_rate=0.0):
    """Random intervals, RUN changes, read requests, range changes, stray, shifted and dropped BX,
    short resets, and trim loads of random codes with TRIM_RST_N pulses."""
    bench = Builder(seed)
    rng = bench.rng
    trim_rng = bench.trim_rng
    bench.reset(4)
    bench.start_bx(rng.randrange(10))
    request_left = 0
    while bench.edge < periods:
        if rng.random() < (0.002 if bench.run else 0.03):
            bench.run ^= 1
        if not request_left and rng.random() < 0.006:
            request_left = rng.randrange(1, 300)
        if rng.random() < 0.01:
            bench.range_sel ^= 1
        if rng.random() < 0.002:
            bench.extra_bx = True
        if rng.random() < 0.001:
            bench.next_bx += rng.randrange(1, 10)
        if drop_rate and rng.random() < drop_rate:
            bench.drop_bx(rng.randrange(1, 3))
        if rng.random() < 0.0007:
            bench.reset(rng.randrange(1, 9))

        # drawn from their own generator, so the other random cases keep their stimulus
        if trim_rate and not bench.loading() and trim_rng.random() < trim_rate:
            bench.load([trim_rng.randrange(32) for _ in range(seqcheck.TRIM_CHANNELS)])
        if trim_rate and trim_rng.random() < trim_rate / 20:
            bench.trim_reset(trim_rng.randrange(1, 4))
        bench.read_req = int(request_left > 0)
        request_left = max(request_left - 1, 0)
        bench.step()
    bench.read_req = 0
    bench.flush()
    return bench.stimulus()


# trim code sets, each code different from the same channel's code in the other sets
TRIM_SETS = ([3, 28, 17, 9, 30, 5, 22, 14], [31, 0, 12, 25, 6, 19, 1, 26], [10, 21, 4, 15, 27, 8, 29, 2])


def case_trim_writing():
    """Trim loads while every slot writes. The first ends one edge before an edge -1, where the
    channel about to be written is pending with PRE still high."""
    bench = Builder(24)
    bench.reset(4)
    bench.start_bx(3)
    bench.step(60)
    bench.step_to_phase(8)
    bench.load(TRIM_SETS[0])
    bench.step(200)
    bench.step_to_phase(3)
    bench.load(TRIM_SETS[1])
    bench.step(150)
    bench.flush()
    return bench.stimulus()


def case_trim_readout():
    """Trim loads that end while a readout reads, with RUN high and with RUN low."""
    bench = Builder(25)
    bench.reset(4)
    bench.start_bx(6)
    bench.step(90)
    bench.request()
    bench.step(25)
    bench.load(TRIM_SETS[2])
    bench.step(READOUT_PERIODS)
    bench.step(60)
    bench.run = 0
    bench.request()
    bench.step(40)
    bench.load(TRIM_SETS[0])
    bench.step(READOUT_PERIODS)
    bench.run = 1
    bench.step(50)
    bench.flush()
    return bench.stimulus()


def case_trim_readback():
    """Loads read back through TRIM_OUT, two of them one edge apart."""
    bench = Builder(26)
    bench.reset(4)
    bench.start_bx(2)
    bench.step(50)
    bench.load(TRIM_SETS[0])
    bench.step(50)
    bench.load(TRIM_SETS[1])
    bench.load(TRIM_SETS[2])
    bench.step(150)
    bench.load(TRIM_SETS[0])
    bench.step(100)
    bench.flush()
    return bench.stimulus()


def case_trim_short_reset():
    """RST_N pulses just after a load, with every channel pending, once the codes are in place, and
    during a load."""
    bench = Builder(27)
    bench.reset(4)
    bench.start_bx(4)
    bench.step(60)
    bench.load(TRIM_SETS[1])
    bench.step(len(bench.trim_bits))
    bench.reset(2)
    bench.step(150)
    bench.reset(1)
    bench.step(60)
    bench.load(TRIM_SETS[2])
    bench.step(20)
    bench.reset(3)
    bench.step(100)
    bench.flush()
    return bench.stimulus()


def case_trim_reset():
    """TRIM_RST_N while writing with codes in place, in the middle of a load, and together with
    RST_N, each followed by a load."""
    bench = Builder(28)
    bench.reset(4)
    bench.start_bx(7)
    bench.step(50)
    bench.load(TRIM_SETS[2])
    bench.step(150)
    bench.trim_reset(2)
    bench.step(30)
    bench.load(TRIM_SETS[0])
    bench.step(20)
    bench.trim_reset(1)
    bench.step(30)
    bench.load(TRIM_SETS[1])
    bench.step(150)
    bench.rst_n = 0
    bench.trim_reset(3)
    bench.rst_n = 1
    bench.step(40)
    bench.load(TRIM_SETS[2])
    bench.step(150)
    bench.flush()
    return bench.stimulus()


def case_bx_wrap():
    """Past 4096 BX, so READ_BX wraps, with a readout every hundred slots or so."""
    bench = Builder(18)
    bench.reset(4)
    bench.start_bx(7)
    while bench.edge < 42000:
        bench.step(bench.rng.randrange(800, 1200))
        bench.request()
    bench.flush()
    return bench.stimulus()


CASES = {
    "bx_phase": case_bx_phase,
    "late_bx": case_late_bx,
    "read_order": case_read_order,
    "resume_request": case_resume_request,
    "short_reset": case_short_reset,
    "run_low": case_run_low,
    "range": case_range,
    "bx_wrap": case_bx_wrap,
    "random1": lambda: case_random(1),
    "random2": lambda: case_random(2),
    "random3": lambda: case_random(3),
    "range_reset": case_range_reset,
    "bx_drop_one": case_bx_drop_one,
    "bx_drop_two": case_bx_drop_two,
    "readout_resume": case_readout_resume,
    "readout_run_low": case_readout_run_low,
    "random_drops": lambda: case_random(4, drop_rate=0.004),
    "trim_writing": case_trim_writing,
    "trim_readout": case_trim_readout,
    "trim_readback": case_trim_readback,
    "trim_short_reset": case_trim_short_reset,
    "trim_reset": case_trim_reset,
    "random_trim": lambda: case_random(5, trim_rate=0.01),
}


def run_tool(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran past {TIMEOUT_S} s") from None
    return done


def compile_bench(folder, bench, name):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not installed")
    folder = Path(folder).resolve()
    output = folder / f"{name}.vvp"
    done = run_tool(["iverilog", "-g2012", "-o", str(output), str(bench)] + [str(path) for path in RTL],
                    folder, f"iverilog {name}")
    if done.returncode != 0 or not output.exists():
        raise BenchError(f"iverilog failed on {bench.name}:\n{done.stdout}{done.stderr}")
    return output


def run_case(folder, program, name, stimulus, reading):
    stimulus.validate()
    folder = Path(folder).resolve()
    stim_path = folder / f"{name}.stim"
    log_path = folder / f"{name}.log"
    stim_path.write_text(stimulus.text())
    (folder / f"{name}.intervals.json").write_text(json.dumps(stimulus.intervals))
    log_path.unlink(missing_ok=True)
    done = run_tool(["vvp", "-n", str(program), f"+stim={stim_path}", f"+log={log_path}"], folder,
                    f"case {name}")
    if done.returncode != 0:
        raise BenchError(f"vvp failed on case {name}:\n{done.stdout}{done.stderr}")
    if not log_path.exists():
        raise BenchError(f"case {name} wrote no log")
    return seqcheck.check(stimulus, log_path.read_text(), reading)


def parse_reset_output(text, returncode):
    """Unknown-output count of the reset test; a run that printed no count has not run."""
    figures = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("reset_samples", "reset_unknowns"):
            try:
                figures[parts[0].strip()] = int(parts[1])
            except ValueError:
                raise BenchError(f"garbled reset test line: {line!r}") from None
    if "reset_unknowns" not in figures or figures.get("reset_samples", 0) <= 0:
        raise BenchError(f"the reset test printed no count (exit {returncode}):\n{text}")
    if (figures["reset_unknowns"] > 0) != (returncode != 0):
        raise BenchError(f"the reset test exit code {returncode} disagrees with its count:\n{text}")
    return figures["reset_unknowns"]


def model_reading():
    from ringstore import model

    params = model.Params.design()

    def reading(range_, interval_ns, channel):
        return float(model.out_reading_v(params, range_, interval_ns, channel))

    return reading


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not str(folder) or not folder.is_dir():
        print("usage: python3 -m ringstore.seqbench RUN_FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    work = folder / "seq"
    work.mkdir(exist_ok=True)
    try:
        reading = model_reading()
        program = compile_bench(work, BENCH, "seq_tb")
        reset_program = compile_bench(work, RESET_BENCH, "reset_tb")

        figures, messages = {}, []
        for name, make in CASES.items():
            result = run_case(work, program, name, make(), reading)
            figures[f"{name}_failures"] = len(result.failures)
            figures[f"{name}_writes"] = len(result.writes)
            figures[f"{name}_reads"] = len(result.reads)
            messages += [f"{name}: {message}" for message in result.failures]
            worst = seqcheck.worst_error(result.reads)
            if worst is not None:
                figures[f"{name}_worst_error_mv"] = round(abs(worst.error) * 1e3, 4)

        done = run_tool(["vvp", "-n", str(reset_program)], work, "the reset test")
        (work / "reset.log").write_text(done.stdout + done.stderr)
        unknowns = parse_reset_output(done.stdout, done.returncode)
    except (BenchError, seqcheck.LogError, ValueError, ImportError) as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1

    (work / "failures.txt").write_text("".join(message + "\n" for message in messages))
    for message in messages[:40]:
        print(message, file=sys.stderr)
    if len(messages) > 40:
        print(f"... {len(messages) - 40} more in {work / 'failures.txt'}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"failures = {sum(value for name, value in figures.items() if name.endswith('_failures'))}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
