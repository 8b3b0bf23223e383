import pytest

from ringstore import seqbench, seqcheck


def linear(range_, interval_ns, channel):
    """14 and 8 mV/ns up to the CLR time, as a stand-in for the model."""
    slope, clr = {1: (0.014, 22.5), 2: (0.008, 37.5)}[range_]
    return slope * (clr if interval_ns is None or interval_ns > clr else interval_ns)


def three_writes():
    """Writes at BX 2, 3 and 4 on channels 0 to 2 (no STOP, 5 ns, 10 ns in range 1), then a readout."""
    bench = seqbench.Builder(0, [7.0, None, 5.0, 10.0])
    bench.reset(4)
    bench.start_bx(3)
    bench.step(40)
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
    assert [read.read_bx for read in result.reads] == [2, 3, 4]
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
    assert any("SAMPLE_RESET with the bus not at its reset level" in failure for failure in result.failures)


def test_clr_one_period_early_cuts_the_window_and_is_caught(clean_log):
    # the first write has no STOP, so its CLR rise at START + 22.5 ns ends the window
    fall = first_time(clean_log, "CLR", 0)
    rise = next(time for time, values in records(clean_log) if time > fall and values["CLR"])
    assert rise - fall == 25000
    early = edit(clean_log, rise - 5000, rise, {"CLR": "1"})
    result = seqcheck.check(three_writes(), early, linear)
    assert any("CLR rose 17.5 ns after START in range 1" in failure for failure in result.failures)
    # START follows its edge by 0.5 ns, so the window is 17.0 ns at 14 mV/ns
    assert any("channel 0 (BX 2) reads 237.868 mV" in failure for failure in result.failures)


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


def test_worst_error_is_the_largest_in_either_order():
    small = seqcheck.Read(0, 0, 0, 1, 0, 0.1002, 0.1000)
    large = seqcheck.Read(0, 1, 1, 2, 0, 0.2993, 0.3000)
    assert seqcheck.worst_error([small, large]) is large
    assert seqcheck.worst_error([large, small]) is large
    assert seqcheck.worst_error([]) is None


def test_bx_phase_from_the_inputs():
    rows = [(0, 0, 1, 0, 0)] * 3 + [(1, 0, 1, 0, 0)] * 40
    for edge in (5, 15, 18, 25):
        rows[edge] = (1, 1, 1, 0, 0)
    stimulus = seqcheck.Stimulus(rows, {5: None, 15: None, 18: None, 25: None})
    edges = seqcheck.Edges(stimulus)
    assert [edge for edge, wrong in enumerate(edges.wrong) if wrong] == [18, 25]
    assert [edges.number[edge] for edge in (5, 15, 18, 25)] == [1, 2, 3, 4]
    assert edges.slot[14] and edges.slot[34] and not edges.slot[24] and not edges.slot[27]
    # RST_N rises before edge 3, and the synchroniser holds the logic for two edges
    assert not edges.active[4] and edges.active[5]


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
