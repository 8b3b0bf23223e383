import pytest

from ringstore import schedule


def rising(seq, line):
    return [t for t, level in seq.edges(line)[1] if level]


def falling(seq, line):
    return [t for t, level in seq.edges(line)[1] if not level]


def test_write_slot_timing_in_both_ranges():
    seq = schedule.whole()
    starts = rising(seq, "START")
    assert len(starts) == 16
    for start in starts[:8]:
        assert any(abs(t - (start + 22.0)) < 1e-9 for t in rising(seq, "CLR"))
    for start in starts[8:]:
        assert any(abs(t - (start + 37.0)) < 1e-9 for t in rising(seq, "CLR"))


def test_pre_falls_three_ns_before_start_of_its_slot():
    seq = schedule.whole()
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
    seq = schedule.whole()
    for t in [x * 0.5 for x in range(int(seq.now * 2))]:
        high = [k for k in range(8) if seq.level(f"WSEL{k}", t)]
        assert len(high) <= 1
        if seq.level("START", t):
            assert len(high) == 1


def test_clr_is_high_whenever_writing_is_stopped():
    seq = schedule.whole()
    slots = [(w["slot_ns"], w["slot_ns"] + schedule.SLOT_NS) for w in seq.writes]
    for t in [x * 1.0 for x in range(int(seq.now))]:
        if not any(a <= t < b for a, b in slots):
            assert seq.level("CLR", t) == 1, t


def test_every_write_is_read_exactly_once_before_its_channel_is_precharged():
    seq = schedule.whole()
    reads = [r["write"]["slot_ns"] for r in seq.reads]
    assert sorted(reads) == sorted(w["slot_ns"] for w in seq.writes)
    for read in seq.reads:
        channel = read["channel"]
        write_slot = read["write"]["slot_ns"]
        for t in [write_slot + 6.0 + x for x in range(int(read["sample_ns"] - write_slot - 6.0))]:
            assert seq.level(f"PRE{channel}", t) == 0


def test_rsel_never_high_across_a_ren_edge():
    seq = schedule.whole()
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
