import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ringstore import seqbench, seqcheck

FAULTS = Path(__file__).resolve().parent / "faults"

# the cases of the seq bench that catch each planted sequencer fault
FAULT_CASES = {
    "range_at_reset": ["range_reset"],
    "no_missing_bx": ["bx_drop_one", "bx_drop_two"],
    "resume_late": ["readout_resume", "readout_run_low"],
    "trim_to_held_channel": ["trim_writing", "trim_readout"],
}


def linear(range_, interval_ns, channel):
    """14 and 8 mV/ns up to the CLR time, as a stand-in for the model."""
    slope, clr = {1: (0.014, 22.5), 2: (0.008, 37.5)}[range_]
    return slope * (clr if interval_ns is None or interval_ns > clr else interval_ns)


def three_writes():
    """Writes at BX 4, 5 and 6 on channels 0 to 2 (no STOP, 5 ns, 10 ns in range 1), then a readout.
    The first edge -1 after reset, before BX 2, only takes RANGE, and the next one waits."""
    bench = seqbench.Builder(0, [7.0, 2.0, 3.0, None, 5.0, 10.0])
    bench.reset(4)
    bench.start_bx(3)
    bench.step(60)
    bench.flush()
    return bench.stimulus()


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("seq")
    return folder, seqbench.compile_bench(folder, seqbench.BENCH, "seq_tb")


@pytest.fixture(scope="module")
def clean_log(icarus):
    folder, program = icarus
    seqbench.run_case(folder, program, "three", three_writes(), linear)
    return (folder / "three.log").read_text()


def edit(text, start_ps, stop_ps, changes):
    """The log with some outputs changed from start_ps up to stop_ps."""
    lines = text.splitlines()
    header, body, end = lines[0], [line.split() for line in lines[1:-1]], lines[-1]
    for time in (start_ps, stop_ps):
        if not any(int(parts[0]) == time for parts in body):
            index = max(number for number, parts in enumerate(body) if int(parts[0]) < time)
            body.insert(index + 1, [str(time)] + body[index][1:])
    for parts in body:
        if start_ps <= int(parts[0]) < stop_ps:
            for name, value in changes.items():
                parts[seqcheck.FIELDS.index(name) + 1] = value
    return "\n".join([header] + [" ".join(parts) for parts in body] + [end]) + "\n"


def records(text):
    return seqcheck.parse_log(text).records


def first_time(text, name, value):
    return next(time for time, values in records(text) if values[name] == value)


def test_three_writes_read_back_with_known_readings_and_tags(clean_log):
    result = seqcheck.check(three_writes(), clean_log, linear)
    assert result.failures == []
    assert [read.channel for read in result.reads] == [0, 1, 2]
    assert [read.read_bx for read in result.reads] == [4, 5, 6]
    assert [read.read_range for read in result.reads] == [0, 0, 0]
    assert [read.volts for read in result.reads] == pytest.approx([0.315, 0.070, 0.140], abs=1e-3)


def test_strobes_swapped_are_caught(clean_log):
    swapped = clean_log.splitlines()
    reset_index = seqcheck.FIELDS.index("SAMPLE_RESET") + 1
    signal_index = seqcheck.FIELDS.index("SAMPLE_SIGNAL") + 1
    for number, line in enumerate(swapped):
        parts = line.split()
        if parts[0].isdigit():
            parts[reset_index], parts[signal_index] = parts[signal_index], parts[reset_index]
            swapped[number] = " ".join(parts)
    result = seqcheck.check(three_writes(), "\n".join(swapped) + "\n", linear)
    assert any("SAMPLE_SIGNAL with no single RSEL high" in failure for failure in result.failures)
    assert result.reads == []


def test_reset_sampled_before_rrst_ends_carries_the_previous_reading(clean_log):
    # the second read's reset strobe two periods after RRST rises, while OUT still climbs
    signal = first_time(clean_log, "SAMPLE_SIGNAL", 1)
    second = next(time for time, values in records(clean_log) if time > signal and values["RRST"])
    early = edit(clean_log, second + 10000, second + 15000, {"SAMPLE_RESET": "1"})
    result = seqcheck.check(three_writes(), early, linear)
    assert any("SAMPLE_RESET less than 45 ns after RRST took the bus" in failure for failure in result.failures)


def test_reset_sampled_after_rrst_lets_the_bus_go_is_caught(clean_log):
    # the first read's reset strobe moved one period later, onto the floating bus
    strobe = first_time(clean_log, "SAMPLE_RESET", 1)
    late = edit(clean_log, strobe, strobe + 5000, {"SAMPLE_RESET": "0"})
    late = edit(late, strobe + 5000, strobe + 10000, {"SAMPLE_RESET": "1"})
    result = seqcheck.check(three_writes(), late, linear)
    assert any("SAMPLE_RESET with the bus not held at its reset level" in failure for failure in result.failures)
    assert any("RRST fell other than 1 period(s) after SAMPLE_RESET" in failure for failure in result.failures)


def test_clr_one_period_early_cuts_the_window_and_is_caught(clean_log):
    # the first write has no STOP, so its CLR rise at START + 22.5 ns ends the window
    fall = first_time(clean_log, "CLR", 0)
    rise = next(time for time, values in records(clean_log) if time > fall and values["CLR"])
    assert rise - fall == 25000
    early = edit(clean_log, rise - 5000, rise, {"CLR": "1"})
    result = seqcheck.check(three_writes(), early, linear)
    assert any("CLR rose 17.5 ns after START in range 1" in failure for failure in result.failures)
    # START follows its edge by 0.5 ns, so the window is 17.0 ns at 14 mV/ns
    assert any("channel 0 (BX 4) reads 237.868 mV" in failure for failure in result.failures)


def test_pre_on_a_channel_holding_a_result_is_caught(clean_log):
    # PRE1 back up one slot after channel 1 was written, long before its read
    write = first_time(clean_log, "WSEL", 4)
    early = edit(clean_log, write + 20000, write + 30000, {"PRE": "fa"})
    result = seqcheck.check(three_writes(), early, linear)
    assert any("PRE rose on channel 1, which holds an unread result" in failure for failure in result.failures)


def test_rrst_with_rsel_and_rsel_across_ren_are_caught(clean_log):
    rsel = first_time(clean_log, "RSEL", 1)
    overlap = edit(clean_log, rsel + 5000, rsel + 10000, {"RRST": "1"})
    result = seqcheck.check(three_writes(), overlap, linear)
    assert any("RRST and RSEL high together" in failure for failure in result.failures)

    ren_fall = next(time for time, values in records(clean_log) if time > rsel and not values["REN"])
    across = edit(clean_log, ren_fall - 5000, ren_fall + 5000, {"RSEL": "04"})
    result = seqcheck.check(three_writes(), across, linear)
    assert any("RSEL high across a REN edge" in failure for failure in result.failures)


def test_rrst_low_while_idle_or_at_a_ren_edge_is_caught(clean_log):
    # RRST low for 50 ns during the writes, then across REN's rise
    write = first_time(clean_log, "WSEL", 2)
    idle = edit(clean_log, write, write + 50000, {"RRST": "0"})
    result = seqcheck.check(three_writes(), idle, linear)
    assert any("RRST low outside a readout" in failure for failure in result.failures)

    ren_rise = first_time(clean_log, "REN", 1)
    across = edit(clean_log, ren_rise - 5000, ren_rise + 5000, {"RRST": "0"})
    result = seqcheck.check(three_writes(), across, linear)
    assert any("REN moved with RRST low" in failure for failure in result.failures)


def test_ren_falling_with_rrst_is_caught(clean_log):
    # REN one period early falls together with the last read's RRST
    ren_rise = first_time(clean_log, "REN", 1)
    ren_fall = next(time for time, values in records(clean_log) if time > ren_rise and not values["REN"])
    early = edit(clean_log, ren_fall - 5000, ren_fall, {"REN": "0"})
    result = seqcheck.check(three_writes(), early, linear)
    assert any("REN moved with RRST low" in failure for failure in result.failures)
    assert any("REN fell other than 2 periods after the last RSEL fell" in failure for failure in result.failures)


def test_range_change_at_a_write_is_caught(clean_log):
    # RANGE to range 2 at the edge that starts the write of channel 1, and kept there
    write = first_time(clean_log, "WSEL", 2)
    end = records(clean_log)[-1][0] + 5000
    moved = edit(clean_log, write, end, {"RANGE": "1"})
    result = seqcheck.check(three_writes(), moved, linear)
    assert any("RANGE changed at an edge that starts a write" in failure for failure in result.failures)
    assert any("a write began 0.0 ns after RANGE changed" in failure for failure in result.failures)


def trim_load():
    """One trim load while channels 0 to 4 are written, then a readout."""
    bench = seqbench.Builder(0, [7.0, 2.0, 3.0, None, 5.0, 10.0])
    bench.reset(4)
    bench.start_bx(3)
    bench.step(50)
    bench.load(seqbench.TRIM_SETS[0])
    bench.step(50)
    bench.flush()
    return bench.stimulus()


@pytest.fixture(scope="module")
def trim_log(icarus):
    folder, program = icarus
    seqbench.run_case(folder, program, "trim", trim_load(), linear)
    return (folder / "trim.log").read_text()


def test_trim_load_reaches_every_channel(trim_log):
    assert seqcheck.check(trim_load(), trim_log, linear).failures == []
    final = records(trim_log)[-1][1]
    assert [final[f"TRIM{k}"] for k in range(8)] == seqbench.TRIM_SETS[0]


def test_trim_code_moved_on_a_held_channel_is_caught(trim_log):
    # channel 1 takes its code while it holds the result of its write
    write = first_time(trim_log, "WSEL", 2)
    moved = edit(trim_log, write + 10000, write + 500000, {"TRIM1": "1c"})
    result = seqcheck.check(trim_load(), moved, linear)
    assert any("TRIM1 changed at an edge where PRE1 was not high before and after" in failure
               for failure in result.failures)


def test_trim_out_not_giving_back_the_chain_is_caught(trim_log):
    # the chain is clear before the load, so TRIM_OUT stays low until its last edge
    start = next(edge for edge, row in enumerate(trim_load().rows) if row[seqcheck.TRIM_LOAD])
    time = (start + 5) * seqcheck.PERIOD_PS
    flipped = edit(trim_log, time, time + seqcheck.PERIOD_PS, {"TRIM_OUT": "1"})
    result = seqcheck.check(trim_load(), flipped, linear)
    assert any("TRIM_OUT is 1 during a load, where the chain holds 0" in failure for failure in result.failures)


def test_trim_stream_order():
    # channel 7 first, each code MSB first
    codes = [1, 2, 4, 8, 16, 31, 0, 21]
    expected = "10101 00000 11111 10000 01000 00100 00010 00001"
    assert "".join(map(str, seqcheck.trim_stream(codes))) == expected.replace(" ", "")
    chain = int(expected.replace(" ", ""), 2)
    assert list(seqcheck.trim_codes(chain)) == codes


@pytest.mark.parametrize("codes", [[0] * 7, [0] * 9, [32] + [0] * 7, [0] * 7 + [-1], [1.0] + [0] * 7,
                                   [True] + [0] * 7])
def test_trim_stream_refuses_a_bad_load(codes):
    with pytest.raises(ValueError):
        seqcheck.trim_stream(codes)


def test_worst_error_is_the_largest_in_either_order():
    small = seqcheck.Read(0, 0, 0, 1, 0, 0.1002, 0.1000)
    large = seqcheck.Read(0, 1, 1, 2, 0, 0.2993, 0.3000)
    assert seqcheck.worst_error([small, large]) is large
    assert seqcheck.worst_error([large, small]) is large
    assert seqcheck.worst_error([]) is None


def test_bx_phase_from_the_inputs():
    rows = [(0, 0, 1, 0, 0, 0, 0, 0)] * 3 + [(1, 0, 1, 0, 0, 1, 0, 0)] * 40
    for edge in (5, 15, 18, 25):
        rows[edge] = (1, 1, 1, 0, 0, 1, 0, 0)
    stimulus = seqcheck.Stimulus(rows, {5: None, 15: None, 18: None, 25: None})
    edges = seqcheck.Edges(stimulus)
    assert [edge for edge, wrong in enumerate(edges.wrong) if wrong] == [18, 25]
    assert [edges.number[edge] for edge in (5, 15, 18, 25)] == [1, 2, 3, 4]
    assert edges.slot[14] and edges.slot[34] and not edges.slot[24] and not edges.slot[27]
    # RST_N rises before edge 3, and the synchroniser holds the logic for two edges
    assert not edges.active[4] and edges.active[5]
    # the first BX locks the counter, so edge 14 is the first edge -1
    assert [edge for edge, first in enumerate(edges.first_slot) if first] == [14]


def test_missing_bx_is_flagged_and_counted():
    rows = [(0, 0, 1, 0, 0, 0, 0, 0)] * 3 + [(1, 0, 1, 0, 0, 1, 0, 0)] * 50
    for edge in (5, 15, 45):
        rows[edge] = (1, 1, 1, 0, 0, 1, 0, 0)
    stimulus = seqcheck.Stimulus(rows, {5: None, 15: None, 45: None})
    edges = seqcheck.Edges(stimulus)
    assert [edge for edge, missing in enumerate(edges.missing) if missing] == [25, 35]
    assert not any(edges.wrong)
    assert [edges.number[edge] for edge in (5, 15, 25, 35, 45)] == [1, 2, 3, 4, 5]
    assert edges.slot[24] and edges.slot[34] and edges.slot[44]


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("# ringstore sequencer log 1\n", ""),
    lambda text: text[:text.index("END")],
    lambda text: text.replace(" ff ", " fg ", 1),
    lambda text: text.replace(" 000 ", " 00 ", 1),
    lambda text: text + "junk\n",
])
def test_garbled_or_cut_logs_fail(clean_log, damage):
    with pytest.raises(seqcheck.LogError):
        seqcheck.check(three_writes(), damage(clean_log), linear)


def test_log_of_a_different_stimulus_fails(clean_log):
    longer = three_writes()
    longer.rows.append(longer.rows[-1])
    with pytest.raises(seqcheck.LogError):
        seqcheck.check(longer, clean_log, linear)


def test_unknown_output_counts_as_a_failure(clean_log):
    unknown = edit(clean_log, 300000, 400000, {"READ_BX": "xxx"})
    result = seqcheck.check(three_writes(), unknown, linear)
    assert any("READ_BX is unknown" in failure for failure in result.failures)


def test_missing_log_fails(icarus, tmp_path):
    # the reset testbench runs and exits cleanly, but writes no log
    program = seqbench.compile_bench(tmp_path, seqbench.RESET_BENCH, "reset_tb")
    with pytest.raises(seqbench.BenchError, match="wrote no log"):
        seqbench.run_case(tmp_path, program, "three", three_writes(), linear)


def test_bench_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert seqbench.main(["seqbench", str(tmp_path)]) == 1


def test_bench_fails_when_the_rtl_does_not_compile(tmp_path, monkeypatch):
    broken = tmp_path / "sequencer.sv"
    broken.write_text("module sequencer (input logic CLK;\nendmodule\n")
    monkeypatch.setattr(seqbench, "RTL", [broken])
    assert seqbench.main(["seqbench", str(tmp_path)]) == 1


def test_reset_test_output():
    assert seqbench.parse_reset_output("reset_samples = 10\nreset_unknowns = 0\n", 0) == 0
    assert seqbench.parse_reset_output("reset_samples = 10\nreset_unknowns = 3\n", 1) == 3
    for text, code in [("reset_samples = 10\n", 0), ("reset_samples = 10\nreset_unknowns = 0\n", 1),
                       ("reset_samples = 10\nreset_unknowns = 2\n", 0), ("reset_unknowns = 0\n", 0),
                       ("reset_samples = 10\nreset_unknowns = two\n", 1)]:
        with pytest.raises(seqbench.BenchError):
            seqbench.parse_reset_output(text, code)


def test_every_case_ends_stopped_with_time_for_its_last_readout():
    for make in seqbench.CASES.values():
        stimulus = make()
        stimulus.validate()
        tail = stimulus.rows[-seqbench.READOUT_PERIODS:]
        assert all(row[2] == 0 and row[4] == 0 for row in tail)


def test_read_slot_constants_match_the_rtl():
    text = (seqbench.ROOT / "rtl" / "sequencer.sv").read_text()
    found = {name: int(value) for name, value in re.findall(r"localparam int\s+(\w+)\s*=\s*(\d+);", text)}
    names = ["RRST_FALL", "SAMPLE_RESET_AT", "RSEL_RISE", "SAMPLE_SIGNAL_AT", "RSEL_FALL", "READ_LAST"]
    assert {name: found.get(name) for name in names} == {name: getattr(seqcheck, name) for name in names}
    assert found.get("REN_LEAD") == seqcheck.REN_LEAD_PERIODS
    assert re.search(r"localparam int\s+REN_FALL\s*=\s*READ_LAST \+ 1;", text)
    assert seqcheck.REN_FALL == seqcheck.READ_LAST + 1


def bench_failures(folder, monkeypatch, fault, cases):
    """Failures of some seq cases on a copy of the RTL, with a fault patch applied or none."""
    copy = folder / "rtl" / "sequencer.sv"
    copy.parent.mkdir()
    shutil.copy(seqbench.ROOT / "rtl" / "sequencer.sv", copy)
    if fault is not None:
        patch = FAULTS / f"{fault}.patch"
        assert patch.read_text().startswith("deliberate test bug")
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    monkeypatch.setattr(seqbench, "RTL", [copy])
    program = seqbench.compile_bench(folder, seqbench.BENCH, "seq_tb")
    return {case: len(seqbench.run_case(folder, program, case, seqbench.CASES[case](), linear).failures)
            for case in cases}


@pytest.mark.parametrize("fault", sorted(FAULT_CASES))
def test_planted_fault_fails_its_cases(tmp_path, monkeypatch, fault):
    failures = bench_failures(tmp_path, monkeypatch, fault, FAULT_CASES[fault])
    assert all(count > 0 for count in failures.values()), failures


def test_unpatched_rtl_passes_the_fault_cases(tmp_path, monkeypatch):
    cases = sorted({case for cases in FAULT_CASES.values() for case in cases})
    assert bench_failures(tmp_path, monkeypatch, None, cases) == dict.fromkeys(cases, 0)
