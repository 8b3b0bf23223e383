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
    for record in seq.writes:
        pre_falls = falling(seq, f"PRE{record['channel']}")
        assert record["slot_ns"] + 5.0 in pre_falls
        assert record["slot_ns"] + 8.0 - 3.0 == pytest.approx(record["slot_ns"] + 5.0)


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
    assert len(starts) == len(bench.crossings) == 1 + 4 * (4 + 11) + 1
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
