import pytest

from ringstore import schedule


def rising(seq, line):
    return [t for t, level in seq.edges(line)[1] if level]


def falling(seq, line):
    return [t for t, level in seq.edges(line)[1] if not level]


def test_write_slot_timing_in_both_ranges():
    seq = schedule.supply()
    starts = rising(seq, "START")
    assert len(starts) == 8
    for start in starts[:4]:
        assert any(abs(t - (start + 22.0)) < 1e-9 for t in rising(seq, "CLR"))
    for start in starts[4:]:
        assert any(abs(t - (start + 37.0)) < 1e-9 for t in rising(seq, "CLR"))


def test_pre_falls_three_ns_before_start_of_its_slot():
    seq = schedule.supply()
    starts = rising(seq, "START")
    for record in seq.writes:
        pre_falls = falling(seq, f"PRE{record['channel']}")
        start = min(t for t in starts if t >= record["slot_ns"])
        assert any(start - fall == pytest.approx(3.0) for fall in pre_falls)


def test_stop_follows_start_by_the_interval():
    seq = schedule.linearity()
    starts = rising(seq, "START")
    stops = rising(seq, "STOP")
    intervals = [stop - start for start, stop in zip(starts, stops)]
    assert intervals == pytest.approx(schedule.LINEARITY_R1_NS + schedule.LINEARITY_R2_NS)


def test_one_wsel_at_a_time_and_only_around_a_window():
    seq = schedule.supply()
    for t in [x * 0.5 for x in range(int(seq.now * 2))]:
        high = [k for k in range(8) if seq.level(f"WSEL{k}", t)]
        assert len(high) <= 1
        if seq.level("START", t):
            assert len(high) == 1


def test_clr_is_high_whenever_writing_is_stopped():
    seq = schedule.supply()
    slots = [(w["slot_ns"], w["slot_ns"] + schedule.SLOT_NS) for w in seq.writes]
    for t in [x * 1.0 for x in range(int(seq.now))]:
        if not any(a <= t < b for a, b in slots):
            assert seq.level("CLR", t) == 1, t


def test_every_write_is_read_exactly_once_before_its_channel_is_precharged():
    seq = schedule.supply()
    reads = [r["write"]["slot_ns"] for r in seq.reads]
    assert sorted(reads) == sorted(w["slot_ns"] for w in seq.writes)
    for read in seq.reads:
        channel = read["channel"]
        write_slot = read["write"]["slot_ns"]
        for t in [write_slot + 6.0 + x for x in range(int(read["sample_ns"] - write_slot - 6.0))]:
            assert seq.level(f"PRE{channel}", t) == 0


def test_rsel_never_high_across_a_ren_edge():
    seq = schedule.supply()
    ren_edges = [t for t, _ in seq.edges("REN")[1]]
    for k in range(8):
        for t in ren_edges:
            assert seq.level(f"RSEL{k}", t) == 0
    first_rsel = min(rising(seq, f"RSEL{k}")[0] for k in range(8))
    assert seq.level("REN", first_rsel - schedule.REN_LEAD_NS) == 1


ROW_BENCHES = ("linearity", "spread", "droop", "xtalk", "settle", "power", "supply", "rangestep")


def read_slots(seq):
    return [(read["reset_ns"] - schedule.RESET_SAMPLE_NS,
             read["reset_ns"] - schedule.RESET_SAMPLE_NS + schedule.READ_SLOT_NS) for read in seq.reads]


@pytest.mark.parametrize("name", ROW_BENCHES)
def test_every_bench_starts_idle_and_holds_the_bus_outside_its_read_slots(name):
    seq = schedule.BENCHES[name]()
    assert seq.level("REN", 0.0) == 0 and seq.level("RRST", 0.0) == 1
    slots = read_slots(seq)
    for t in [x * 0.5 for x in range(int(seq.now * 2))]:
        if not any(a <= t < b for a, b in slots) and name != "droop":
            assert seq.level("RRST", t) == 1, t
    for t, _ in seq.edges("REN")[1]:
        assert seq.level("RRST", t) == 1 and seq.level("RRST", t - 1.0) == 1
    assert seq.level("REN", seq.now) == 0


@pytest.mark.parametrize("name", ROW_BENCHES)
def test_ren_leads_every_first_read_by_twenty_periods(name):
    seq = schedule.BENCHES[name]()
    rises = rising(seq, "REN")
    for a, _ in read_slots(seq):
        lead = [t for t in rises if t <= a]
        assert lead and a - lead[-1] >= schedule.REN_LEAD_NS - 1e-9
        assert all(seq.level("REN", t) == 1 for t in (lead[-1], a, a + schedule.READ_SLOT_NS - 0.1))


def test_rrst_lets_the_bus_go_only_inside_a_read_slot_and_returns_after_rsel():
    seq = schedule.settle()
    for read in seq.reads:
        start = read["reset_ns"] - schedule.RESET_SAMPLE_NS
        assert seq.level("RRST", start + schedule.RRST_NS - 0.1) == 1
        assert seq.level("RRST", start + schedule.RRST_NS + 0.1) == 0
        assert seq.level("RRST", start + schedule.RSEL_FALL_NS + 0.1) == 0
        assert seq.level("RRST", start + schedule.READ_SLOT_NS) == 1


def test_a_read_outside_a_readout_is_refused():
    seq = schedule.Sequence()
    seq.write(0, 10.0)
    with pytest.raises(schedule.SequenceError):
        seq.read(0)


def test_range_moves_two_slots_before_the_next_start():
    seq = schedule.linearity()
    range_edges = [t for t, _ in seq.edges("RANGE")[1]]
    starts = rising(seq, "START")
    assert len(range_edges) == 1
    first_after = min(t for t in starts if t > range_edges[0])
    assert first_after - range_edges[0] == pytest.approx(2 * schedule.SLOT_NS + 5.0)
    assert seq.level("RANGE", starts[0]) == 0 and seq.level("RANGE", starts[-1]) == 1


def test_rangestep_writes_channel_zero_first_after_each_change_and_again_settled():
    seq = schedule.rangestep()
    range_edges = [t for t, _ in seq.edges("RANGE")[1]]
    first = [w for w in seq.writes if w["channel"] == 0]
    assert [w["range"] for w in first] == [2, 2, 1, 1]
    assert first[0]["slot_ns"] + schedule.START_NS - range_edges[0] == pytest.approx(2 * schedule.SLOT_NS + 5.0)
    assert first[1]["slot_ns"] - first[0]["slot_ns"] >= 8 * schedule.SLOT_NS
    assert not seq.reads


def test_power_bench_precharges_each_channel_through_the_slot_before_its_write():
    seq = schedule.power()
    for record in seq.writes[1:]:
        channel = record["channel"]
        for t in range(int(record["slot_ns"] - 49), int(record["slot_ns"] + 5)):
            assert seq.level(f"PRE{channel}", t) == 1


def test_pwl_has_rising_and_falling_edges():
    seq = schedule.spread()
    text = seq.pwl("START", "s_start")
    assert text.startswith("Vstart s_start 0 PWL(0 0 ")
    assert text.count("{vdd}") == 2 * 16


def bench_edges(bench, line):
    return sorted(bench.events[line])[1:]


def test_a_readout_of_four_results_keeps_the_sequencer_from_writing_for_eleven_slots():
    # REN lead of 20 periods and four read slots of 22 end 108 periods after the stop, so writing
    # resumes at the edge 110 periods after it
    assert schedule.readout_slots(4) == 11
    assert schedule.readout_slots(7) == 18


def test_whole_gives_bx_one_period_before_each_start_and_a_start_every_slot():
    bench = schedule.whole()
    bx_rises = [t for t, level in bench_edges(bench, "BX") if level]
    starts = [t for t, level in bench_edges(bench, "START") if level]
    assert len(starts) == len(bench.crossings) == 4 + 4 * (4 + 11) + 2
    for rise, start in zip(bx_rises, starts):
        edge = start - schedule.START_AFTER_BX_NS
        assert rise == pytest.approx(edge - schedule.CLOCK_NS + schedule.BX_AFTER_EDGE_NS)
        assert (edge - schedule.CLOCK_FIRST_RISE_NS) % schedule.CLOCK_NS == pytest.approx(0.0)


def test_whole_changes_range_only_with_run_low_for_a_whole_slot_edge():
    bench = schedule.whole()
    run = bench_edges(bench, "RUN")
    range_sel = bench_edges(bench, "RANGE_SEL")
    assert [level for _, level in run] == [1, 0, 1]
    assert len(range_sel) == 1 and range_sel[0][0] == run[1][0]
    assert run[2][0] - run[1][0] >= schedule.readout_slots(4) * schedule.SLOT_NS


def test_whole_sends_each_range_its_eight_intervals_once():
    bench = schedule.whole()
    intervals = [c["interval_ns"] for c in bench.crossings]
    for values in (schedule.WHOLE_R1_NS, schedule.WHOLE_R2_NS):
        for value in values:
            assert value in intervals
    stops = [t for t, level in bench_edges(bench, "STOP") if level]
    assert len(stops) == sum(c["interval_ns"] is not None for c in bench.crossings)


def test_whole_clock_rises_every_five_ns_from_two_and_a_half():
    rows = schedule.whole().clock().split("\n")
    assert rows[0] == "0 0s"
    assert rows[1] == "2.5000e-09 1s" and rows[2] == "5.0000e-09 0s" and rows[3] == "7.5000e-09 1s"


def test_whole_loads_every_code_before_the_first_write_and_again_while_range_2_writes():
    bench = schedule.whole()
    first, second = bench.loads
    assert first["codes"] == schedule.WHOLE_CODES[0] and second["codes"] == schedule.WHOLE_CODES[1]
    # the load ends, the next edge marks every channel pending and the one after moves the codes
    first_write = bench.crossings[4]["start_ns"]
    assert first["to_ns"] + 2 * schedule.CLOCK_NS < first_write - schedule.CLOCK_NS
    during = [c["interval_ns"] for c in bench.crossings if second["from_ns"] < c["start_ns"] < second["to_ns"]]
    assert during == schedule.WHOLE_R2_NS[:4]
    edges = bench_edges(bench, "TRIM_LOAD")
    assert [level for _, level in edges] == [1, 0, 1, 0]
    assert edges[1][0] - edges[0][0] == pytest.approx(40 * schedule.CLOCK_NS)


def test_trim_codes_move_only_while_their_channel_precharges():
    seq = schedule.Sequence()
    seq.write(0, 10.0)
    with pytest.raises(schedule.SequenceError):
        seq.set_code(0, 3)
    with pytest.raises(schedule.SequenceError):
        seq.set_code(1, 32)
    seq.set_code(1, 21)
    seq.write(1, 10.0)
    assert seq.writes[-1]["code"] == 21
    assert [seq.level(f"TRIM1_{bit}", seq.now) for bit in range(5)] == [1, 0, 1, 0, 1]


def test_trim_bench_steps_each_bit_and_the_full_code_with_channel_1_held():
    seq = schedule.trim()
    codes = [w["code"] for w in seq.writes if w["channel"] == 0]
    assert codes == [0, 1, 2, 4, 8, 16, 31]
    assert all(w["interval_ns"] == 0.0 for w in seq.writes if w["channel"] == 0)
    held_from = [w["slot_ns"] for w in seq.writes if w["channel"] == 1][0]
    assert not any(level for _, level in seq.edges("PRE1")[1] if _ > held_from)


def test_whole_raises_run_after_the_last_slot_edge_before_its_first_write():
    bench = schedule.whole()
    run_rise = [t for t, level in bench_edges(bench, "RUN") if level][0]
    first_write = bench.crossings[4]["start_ns"]
    edge = first_write - schedule.START_AFTER_BX_NS - schedule.CLOCK_NS
    # the slot edge before it starts no write, the one of the first write does
    assert edge - schedule.SLOT_NS < run_rise < edge


@pytest.fixture(scope="module")
def continuous():
    return schedule.continuous()


def test_continuous_writes_every_slot_one_slot_after_each_result_is_given_up(continuous):
    writes = continuous.record()["writes"]
    assert [w["channel"] for w in writes] == list(range(8)) * 4
    for range_, intervals in ((1, schedule.CONTINUOUS_R1_NS), (2, schedule.CONTINUOUS_R2_NS)):
        first, second = [w for w in writes if w["range"] == range_][:8], [w for w in writes if w["range"] == range_][8:]
        assert [w["interval_ns"] for w in first] == [None] * 4 + [5.0] + [None] * 3
        assert [w["interval_ns"] for w in second] == [schedule.CONTINUOUS_GIVEN_UP_NS] + intervals
        assert [w["after"] for w in second] == ["over_range"] * 4 + ["hit"] + ["over_range"] * 3
        for a, b in zip(writes, writes[1:]):
            if a["range"] == b["range"] == range_ and b in second:
                assert b["start_ns"] - a["start_ns"] == pytest.approx(schedule.SLOT_NS)
        for write in second:
            assert write["precharge_ns"] == pytest.approx(schedule.SLOT_NS)
            # PRE falls on edge -1, 0.4 ns after the clock edge, and START comes 0.5 ns after edge 0
            assert write["start_ns"] - write["pre_fall_ns"] == pytest.approx(5.1)
    # after reset and after the readout the first pass comes from a long precharge
    assert all(w["precharge_ns"] > 4 * schedule.SLOT_NS for w in writes[:8] + writes[16:24])


def test_continuous_reads_channels_1_to_7_of_each_second_pass_in_write_order(continuous):
    record = continuous.record()
    reads = record["reads"]
    assert [r["channel"] for r in reads] == list(range(1, 8)) * 2
    second = [w for w in record["writes"][8:16] + record["writes"][24:32] if w["channel"]]
    assert [r["write"] for r in reads] == second
    for read in reads:
        assert read["sample_ns"] - read["reset_ns"] == pytest.approx(11 * schedule.CLOCK_NS)
        assert read["reset_ns"] < read["rsel_ns"] < read["sample_ns"]


def test_continuous_lines_follow_the_sequencer_rules(continuous):
    def level(line, t):
        initial, changes = continuous.edges(line)
        value = initial
        for time, new in changes:
            if time <= t:
                value = new
        return value

    starts = [t for t, _ in continuous.starts()]
    writes = continuous.record()["writes"]
    written = {w["start_ns"] for w in writes}
    for t in starts:
        assert level("CLR", t) == (0 if t in written else 1)
    ren = continuous.edges("REN")[1]
    assert [value for _, value in ren] == [1, 0, 1, 0]
    for t, _ in ren:
        assert level("RRST", t - 0.05) == 1 and level("RRST", t + 0.2) == 1
        assert all(level(f"RSEL{k}", t + 0.2) == 0 for k in range(8))
    first_rsel = min(r["rsel_ns"] for r in continuous.record()["reads"])
    assert first_rsel - ren[0][0] >= schedule.REN_LEAD_NS
    assert level("RANGE", writes[15]["start_ns"]) == 0 and level("RANGE", writes[16]["start_ns"]) == 1
    range_change = continuous.edges("RANGE")[1][0][0]
    assert writes[16]["start_ns"] - range_change > 2 * schedule.SLOT_NS
    # idle after reset and at the end: CLR and RRST high, REN low, every PRE high
    for t in (1.0, starts[2], continuous.stop_ns - 1.0):
        assert level("CLR", t) == 1 and level("RRST", t) == 1 and level("REN", t) == 0
    assert all(level(f"PRE{k}", continuous.stop_ns - 1.0) == 1 for k in range(8))


def test_continuous_pwl_puts_each_edge_of_the_log_a_delay_after_its_clock_edge(continuous):
    text = continuous.spice()
    assert "Vwsel3 s_wsel3 0 PWL(0 0 " in text
    for write in continuous.record()["writes"][:2]:
        rise = write["start_ns"] - schedule.START_AFTER_BX_NS - schedule.CLOCK_NS + schedule.OUTPUT_DELAY_NS
        assert f"{rise:.3f}n 0 {rise + schedule.EDGE_NS:.3f}n {{vdd}}" in text
    assert text.count("xb_trim_low") == 1 and "xb_trim_high" not in text


def test_continuous_refuses_a_bx_without_its_interval_and_a_log_the_checker_fails(tmp_path, monkeypatch):
    bench = schedule.SequencerDrive()
    bench.crossing(None, run=1)
    bench.crossing(5.0)
    bench.step(bx=1)
    with pytest.raises(ValueError):
        bench.run_rtl(tmp_path)

    from ringstore import seqcheck

    bench = schedule.SequencerDrive()
    bench.crossing(None, run=1)
    bench.crossing(5.0)
    monkeypatch.setattr(seqcheck, "check", lambda *args: seqcheck.Result(failures=["0.0 ns: planted"]))
    with pytest.raises(schedule.SequenceError, match="planted"):
        bench.run_rtl(tmp_path)
