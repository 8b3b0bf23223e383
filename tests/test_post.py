import numpy as np
import pytest

from ringstore import measure, post, schedule

NS = 1e-9


def out_waveform(record, reading_of):
    """OUT at the reset level before each read and reset minus reading_of(write) after it."""
    times, values = [0.0], [2.2]
    for read in record["reads"]:
        times += [read["reset_ns"] * NS, read["rsel_ns"] * NS + 1 * NS, read["sample_ns"] * NS + 0.2 * NS]
        values += [2.2, 2.2 - reading_of(read["write"]), 2.2 - reading_of(read["write"])]
    times.append(record["stop_ns"] * NS)
    values.append(2.2)
    return {"time": np.array(times), "v(out)": np.array(values)}


def ideal(write):
    slope = post.HOLD_SLOPE_MV_NS[write["range"]] * 1e-3 * post.READ_GAIN
    return 0.01 + slope * write["interval_ns"]


def cosim_waveform(record, reading_of, read_twice=False, codes=(0,) * 8, code_step_v=0.0):
    """The sequencer's lines and OUT for the whole bench as the sequencer should drive them: after the
    first four crossings, bursts of four writes, each followed by eleven slots holding four reads, and two
    more slots before range 2, one with RUN low where RANGE moves and one the sequencer waits. Each
    channel holds its trim code throughout, which adds code_step_v a code to its reading."""
    step = 0.5 * NS
    t = np.arange(0.0, record["stop_ns"] * NS, step)
    columns = {"time": t, "v(out)": np.full(t.size, 2.2)}
    trim_lines = [name for lines in post.TRIM for name in lines]
    for name in ["v(s_clr)", "v(s_range)", "v(s_sample_reset)", "v(s_sample_signal)", "v(s_bx_error)"] + post.WSEL + post.RSEL + trim_lines:
        columns[name] = np.zeros(t.size)
    columns["v(s_clr)"][:] = 1.2
    for channel, code in enumerate(codes):
        for bit in range(5):
            columns[post.TRIM[channel][bit]][:] = 1.2 * (code >> bit & 1)

    def high(name, t0_ns, t1_ns, level=1.2):
        columns[name][(t >= t0_ns * NS) & (t < t1_ns * NS)] = level

    crossings = record["crossings"]
    writes = []
    for block, first in enumerate((4, 19, 36, 51)):
        for number in range(4):
            crossing = crossings[first + number]
            start = crossing["start_ns"]
            channel = len(writes) % 8
            high("v(s_clr)", start - 3.0, start + 20.0, 0.0)
            high(post.WSEL[channel], start - 5.0, start + 40.0)
            if block >= 2:
                high("v(s_range)", start - 5.0, start + 45.0)
            writes.append({"channel": channel, "range": 1 if block < 2 else 2,
                           "interval_ns": crossing["interval_ns"]})
        readout = crossings[first + 4]["start_ns"] + 100.0
        block_writes = writes[-4:-1] + [writes[-2]] if read_twice else writes[-4:]
        for number, write in enumerate(block_writes):
            slot = readout + 110.0 * number
            high("v(s_sample_reset)", slot + 50.0, slot + 55.0)
            high(post.RSEL[write["channel"]], slot + 55.0, slot + 105.0)
            high("v(s_sample_signal)", slot + 100.0, slot + 105.0)
            high("v(out)", slot + 56.0, slot + 110.0, 2.2 - reading_of(write) - codes[write["channel"]] * code_step_v)
    return columns


def test_whole_counts_all_sixteen_on_an_ideal_converter():
    record = schedule.whole().record()
    figures = post.whole(cosim_waveform(record, ideal), record)
    assert figures["channels_ok"] == 16
    assert figures["writes"] == 16 and figures["reads"] == 16 and figures["logic_errors"] == 0
    assert figures["r1_slope_mv_ns"] == pytest.approx(14.0 * 0.98)
    assert figures["r2_slope_mv_ns"] == pytest.approx(8.0 * 0.98)


def test_whole_takes_each_channels_trim_offset_off_with_the_fitted_code_step():
    record = schedule.whole().record()
    codes = (19, 4, 27, 10, 0, 31, 8, 13)
    figures = post.whole(cosim_waveform(record, ideal, codes=codes, code_step_v=0.4e-3), record)
    assert figures["channels_ok"] == 16
    assert figures["trim_step_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["residual_ns"] < 1e-6
    assert figures["r1_ch2_code"] == 27


def test_whole_sees_a_channel_whose_trim_offset_is_not_its_codes():
    record = schedule.whole().record()
    codes = (19, 4, 27, 10, 0, 31, 8, 13)
    columns = cosim_waveform(record, ideal, codes=codes, code_step_v=0.4e-3)
    # channel 5's lines read code 15 where its plates gave 31: 6.4 mV, 0.47 ns in range 1
    columns[post.TRIM[5][4]][:] = 0.0
    figures = post.whole(columns, record)
    assert figures["residual_ns"] > 0.2
    assert figures["trim_step_mv"] != pytest.approx(0.4, abs=0.01)


def test_whole_residual_is_the_worst_reading_off_its_line_in_either_range():
    record = schedule.whole().record()

    def shifted(channel, range_, shift_ns):
        def reading(write):
            extra = shift_ns if (write["range"], write["channel"]) == (range_, channel) else 0.0
            return ideal(dict(write, interval_ns=write["interval_ns"] + extra))
        return reading

    def expected(intervals, index, shift_ns):
        # a reading moved by shift_ns stays off the refitted line by (1 - leverage) of it
        x = np.asarray(intervals)
        leverage = 1 / x.size + (x[index] - x.mean()) ** 2 / np.sum((x - x.mean()) ** 2)
        return shift_ns * (1 - leverage) / (1 + shift_ns * (x[index] - x.mean()) / np.sum((x - x.mean()) ** 2))

    straight = post.whole(cosim_waveform(record, ideal), record)
    assert straight["residual_ns"] == pytest.approx(0.0, abs=1e-6)
    for range_, channel, intervals in ((1, 3, schedule.WHOLE_R1_NS), (2, 6, schedule.WHOLE_R2_NS)):
        figures = post.whole(cosim_waveform(record, shifted(channel, range_, 0.2)), record)
        assert figures["residual_ns"] == pytest.approx(expected(intervals, channel, 0.2), rel=1e-3)
        assert 0.1 < figures["residual_ns"] < 0.2
        assert figures[f"r{3 - range_}_residual_ns"] == pytest.approx(0.0, abs=1e-6)
        assert figures["channels_ok"] == 16


def test_whole_reset_drift_sees_out_still_rising_at_the_reset_strobe():
    record = schedule.whole().record()
    columns = cosim_waveform(record, ideal)
    settled = post.whole(columns, record)["reset_drift_mv"]
    t = columns["time"]
    strobe = measure.rising_edges(t, columns["v(s_sample_reset)"], 0.6)[5]
    ramp = (t > strobe - 10 * NS) & (t <= strobe + 0.5 * NS)
    columns["v(out)"][ramp] += (t[ramp] - strobe) * 2.5e6
    assert settled == pytest.approx(0.0, abs=1e-9)
    assert post.whole(columns, record)["reset_drift_mv"] == pytest.approx(5.0, rel=0.05)


def test_whole_drops_a_channel_read_from_the_wrong_capacitor():
    record = schedule.whole().record()

    def crossed(write):
        if write["range"] == 1 and write["channel"] == 2:
            return ideal(dict(write, interval_ns=schedule.WHOLE_R1_NS[3]))
        return ideal(write)

    # the wrong reading tilts range 1's line past 15 % of design, so none of its channels count
    assert post.whole(cosim_waveform(record, crossed), record)["channels_ok"] == 8


def test_whole_drops_a_single_reading_off_by_more_than_half_a_nanosecond():
    record = schedule.whole().record()

    def late(write):
        shift = 0.8 if (write["range"] == 2 and write["channel"] == 5) else 0.0
        return ideal(dict(write, interval_ns=write["interval_ns"] + shift))

    assert post.whole(cosim_waveform(record, late), record)["channels_ok"] == 15


def test_whole_counts_a_result_read_twice_as_a_logic_error():
    # each readout reads its third result again in place of the fourth
    record = schedule.whole().record()
    figures = post.whole(cosim_waveform(record, ideal, read_twice=True), record)
    assert figures["reads"] == 16 and figures["logic_errors"] == 4
    assert figures["channels_ok"] == 8


def test_whole_refuses_a_record_without_the_sequencer_lines():
    record = schedule.whole().record()
    columns = cosim_waveform(record, ideal)
    del columns["v(s_sample_signal)"]
    with pytest.raises(KeyError):
        post.whole(columns, record)


def test_linearity_reports_zero_for_a_straight_line_and_a_known_bow():
    record = schedule.linearity().record()
    figures = post.linearity(out_waveform(record, ideal), record)
    assert figures["r1_dev_ns"] == pytest.approx(0.0, abs=1e-6)

    def bowed(write):
        if write["range"] == 2 and write["interval_ns"] in (5.0, 35.0):
            return ideal(write) + 0.5 * 8.0e-3 * post.READ_GAIN
        return ideal(write)

    figures = post.linearity(out_waveform(record, bowed), record)
    assert figures["r1_dev_ns"] == pytest.approx(0.0, abs=1e-6)
    assert 0.3 < figures["r2_dev_ns"] < 0.5


def spread_columns(record, gain_of):
    """OUT for the two passes of the spread bench, with gain_of(channel, pass) as each reading."""
    seen = set()

    def reading(read):
        second = read["channel"] in seen
        seen.add(read["channel"])
        return gain_of(read["channel"], 1 if second else 0)

    times, values = [0.0], [2.2]
    for read in record["reads"]:
        value = reading(read)
        times += [read["reset_ns"] * NS, read["rsel_ns"] * NS + 1 * NS, read["sample_ns"] * NS + 0.2 * NS]
        values += [2.2, 2.2 - value, 2.2 - value]
    times.append(record["stop_ns"] * NS)
    values.append(2.2)
    return {"time": np.array(times), "v(out)": np.array(values)}


def test_spread_is_max_minus_min_over_mean_of_the_first_pass():
    record = schedule.spread().record()
    gains = [0.25, 0.25, 0.25, 0.26, 0.25, 0.25, 0.24, 0.25]
    figures = post.spread(spread_columns(record, lambda k, _: gains[k]), record)
    assert figures["gain_spread_pct"] == pytest.approx(100 * 0.02 / np.mean(gains), rel=1e-6)
    assert figures["order_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("channel", [0, 7])
def test_spread_order_takes_the_largest_change_between_passes(channel):
    record = schedule.spread().record()

    def gain(k, second):
        return 0.25 + (0.4e-3 if (k == channel and second) else 0.0) - (0.1e-3 if k == 7 - channel else 0.0)

    figures = post.spread(spread_columns(record, gain), record)
    assert figures["order_mv"] == pytest.approx(0.4, rel=1e-6)


def test_spread_refuses_a_record_missing_a_read():
    record = schedule.spread().record()
    columns = spread_columns(record, lambda k, _: 0.25)
    record["reads"] = record["reads"][:-1]
    with pytest.raises(Exception):
        post.spread(columns, record)


def test_supply_gives_the_reading_change_per_volt_of_step_in_each_range():
    record = schedule.supply().record()
    step_at = record["params"]["vdd_step_at"] / NS
    read_at = {read["channel"]: read["reset_ns"] for read in record["reads"]}

    def reading(write):
        after = read_at[write["channel"]] > step_at
        return ideal(write) + ({1: 9.8e-3, 2: 9.6e-3}[write["range"]] if after else 0.0)

    columns = out_waveform(record, reading)
    figures = post.supply(columns, record)
    assert figures["r1_mv_per_mv"] == pytest.approx(0.98, rel=1e-6)
    assert figures["r2_mv_per_mv"] == pytest.approx(0.96, rel=1e-6)
    # through the slope at OUT, 14 and 8 mV/ns times the read gain, not the hold node's
    assert figures["r1_ns_per_mv"] == pytest.approx(0.98 / (14.0 * 0.98), rel=1e-6)
    assert figures["r2_ns_per_mv"] == pytest.approx(0.96 / (8.0 * 0.98), rel=1e-6)


def test_supply_refuses_a_record_without_reads_after_the_step():
    record = schedule.supply().record()
    columns = out_waveform(record, ideal)
    record["params"]["vdd_step_at"] = record["stop_ns"] * NS
    with pytest.raises(Exception):
        post.supply(columns, record)


def settle_columns(record, taus_ns):
    t = np.linspace(0.0, record["stop_ns"] * NS, 400001)
    v = np.full_like(t, 2.2)
    for read, tau in zip(record["reads"], taus_ns):
        edge = read["rsel_ns"] * NS
        end = read["sample_ns"] * NS + 0.5 * NS
        window = (t >= edge) & (t < end)
        v[window] = 2.0 + 0.2 * np.exp(-(t[window] - edge) / (tau * NS))
    return {"time": t, "v(out)": v}


def test_settle_takes_the_slowest_read_in_either_order():
    record = schedule.settle().record()
    slow = 4.0 * np.log(0.2 / 1e-3)
    taus = [2.0, 4.0, 2.0, 2.0, 2.0]
    assert post.settle(settle_columns(record, taus), record)["settle_ns"] == pytest.approx(slow, abs=0.1)
    assert post.settle(settle_columns(record, taus[::-1]), record)["settle_ns"] == pytest.approx(slow, abs=0.1)


def select_columns(record, readings_mv):
    """OUT at 2.2 V at each reset sample, stepping down by the reading at RSEL and back at the end."""
    times, values = [0.0], [2.2]
    for read, reading in zip(record["reads"], readings_mv):
        edge, end = read["rsel_ns"] * NS, read["sample_ns"] * NS + 1 * NS
        times += [edge, edge + 0.1 * NS, end, end + 0.1 * NS]
        values += [2.2, 2.2 - reading * 1e-3, 2.2 - reading * 1e-3, 2.2]
    times.append(record["stop_ns"] * NS)
    values.append(2.2)
    return {"time": np.array(times), "v(out)": np.array(values)}


def test_settle_counts_reads_that_land_on_the_wrong_side_for_their_channel():
    record = schedule.settle().record()
    written = [read["write"]["interval_ns"] != 0.0 for read in record["reads"]]
    assert written == [False, True, False, True, False]
    right = [-5.0, 250.0, -5.0, 270.0, -5.0]
    assert post.settle(select_columns(record, right), record)["select_errors"] == 0
    # channels 1 and 2 read each other's hold node: the second read of each kind is swapped
    crossed = [270.0, 250.0, -5.0, -5.0, -5.0]
    assert post.settle(select_columns(record, crossed), record)["select_errors"] == 2
    assert post.settle(select_columns(record, crossed[::-1]), record)["select_errors"] == 2
    inverted = [250.0, -5.0, 270.0, -5.0, -5.0]
    assert post.settle(select_columns(record, inverted), record)["select_errors"] == 4


def test_settle_refuses_reads_of_one_kind_only():
    record = schedule.settle().record()
    record = dict(record, reads=[read for read in record["reads"] if read["write"]["interval_ns"] == 0.0])
    with pytest.raises(measure.MeasurementError):
        post.settle(select_columns(record, [-5.0] * len(record["reads"])), record)


def droop_columns(record, drops_mv):
    t = np.array([0.0, record["stop_ns"] * NS])
    columns = {"time": t}
    for channel, drop in enumerate(drops_mv):
        columns[f"v(xdut.h{channel})"] = np.array([1.0, 1.0 - drop * 1e-3 * record["stop_ns"] / 10000.0])
    return columns


def rangestep_columns(record, steps_mv):
    """h0 at VDD, stepping down by each write's step 1 ns after its START and back at its PRE."""
    times, values = [0.0], [1.2]
    for write, step in zip([w for w in record["writes"] if w["channel"] == 0], steps_mv):
        start = (write["slot_ns"] + schedule.START_NS) * NS
        times += [start, start + 1 * NS, start + 40 * NS, start + 41 * NS]
        values += [1.2, 1.2 - step * 1e-3, 1.2 - step * 1e-3, 1.2]
    times.append(record["stop_ns"] * NS)
    values.append(1.2)
    return {"time": np.array(times), "v(xdut.h0)": np.array(values)}


@pytest.mark.parametrize("steps, worst", [([70.2, 70.0, 37.0, 37.0], 0.2), ([70.0, 70.0, 36.7, 37.0], 0.3)])
def test_rangestep_takes_the_worse_change_between_first_and_settled_writes(steps, worst):
    record = schedule.rangestep().record()
    figures = post.rangestep(rangestep_columns(record, steps), record)
    assert figures["range_step_mv"] == pytest.approx(worst, abs=1e-6)
    assert figures["to_r2_first_mv"] == pytest.approx(steps[0])
    assert figures["to_r1_settled_mv"] == pytest.approx(steps[3])
    assert figures["range_ratio"] == pytest.approx(37.0 / 70.0)


def test_rangestep_refuses_a_record_without_its_four_writes():
    record = schedule.rangestep().record()
    record = dict(record, writes=record["writes"][:-1])
    with pytest.raises(measure.MeasurementError):
        post.rangestep(rangestep_columns(record, [70.0, 70.0, 37.0]), record)


def overlap_columns(record, gap_at=None):
    """q and qb, gd and the written gates switching 0.4 ns after each START, STOP and CLR with
    120 ps of overlap and 80 ps edges; gap_at names one change where the rising line drops back
    for 150 ps after it crossed."""
    t = np.arange(0.0, record["stop_ns"] * NS, 5e-12)
    state = {name: np.zeros(t.size) for name in ["v(xdut.q)", "v(xdut.qb)", "v(xdut.gd)"]
             + [f"v(xdut.g{k})" for k in range(8)]}

    def edge(when_ns, rising):
        ramp = np.clip((t - when_ns * NS) / 100e-12, 0.0, 1.0)
        return ramp if rising else 1.0 - ramp

    for name in ("v(xdut.qb)", "v(xdut.gd)"):
        state[name][:] = 1.2
    for number, write in enumerate(record["writes"]):
        start = write["slot_ns"] + schedule.START_NS
        stop = start + (write["interval_ns"] or schedule.CLR_AFTER_START_NS[write["range"]])
        gate = f"v(xdut.g{write['channel']})"
        for up, down in (("v(xdut.q)", "v(xdut.qb)"), (gate, "v(xdut.gd)")):
            on = (t >= (start + 0.4) * NS) & (t < (stop + 0.7) * NS)
            state[up] = np.where(on, 1.2 * np.minimum(edge(start + 0.4, True), edge(stop + 0.52, False)), state[up])
            state[down] = np.where(on, 1.2 * np.maximum(edge(start + 0.52, False), edge(stop + 0.4, True)), state[down])
            if gap_at == number:
                dip = (t >= (start + 0.6) * NS) & (t < (start + 0.75) * NS)
                state[up][dip] = 0.0
    return dict(state, time=t)


def test_overlap_of_gates_and_flip_flop_at_every_change():
    record = schedule.overlap().record()
    figures = post.overlap(overlap_columns(record), record)
    for pair in ("gate", "q"):
        assert figures[f"{pair}_overlap_min_ps"] == pytest.approx(120.0, abs=2.0)
        assert figures[f"{pair}_overlap_max_ps"] == pytest.approx(120.0, abs=2.0)
        assert figures[f"{pair}_edge_max_ps"] == pytest.approx(80.0, abs=1.0)


@pytest.mark.parametrize("number", [0, 5])
def test_overlap_reads_a_dip_that_turns_the_source_off_as_negative(number):
    record = schedule.overlap().record()
    figures = post.overlap(overlap_columns(record, gap_at=number), record)
    assert figures["gate_overlap_min_ps"] == pytest.approx(-150.0, abs=6.0)
    assert figures["gate_overlap_max_ps"] == pytest.approx(120.0, abs=2.0)


def test_droop_takes_the_worst_channel_in_either_order():
    record = schedule.droop().record()
    a = post.droop(droop_columns(record, [4.0, 1.0, 2.0, 1.0]), record)["droop_mv"]
    b = post.droop(droop_columns(record, [1.0, 2.0, 1.0, 4.0]), record)["droop_mv"]
    assert a == pytest.approx(2.0, rel=1e-3)
    assert b == pytest.approx(2.0, rel=1e-3)


def test_post_fails_without_its_data(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build/stim").mkdir(parents=True)
    schedule.main(tmp_path / "build/stim")
    with pytest.raises(Exception):
        post.main(["post", "settle", str(tmp_path)])
    assert post.main(["post", "nonsense"]) == 2


def write_spectrum(path, density):
    frequency = np.linspace(0.0, 50e9, 200001)
    with open(path, "w") as handle:
        handle.write("frequency onoise_spectrum\n")
        for f in frequency:
            handle.write(f"{f:.8e} {density:.8e}\n")


def test_noise_takes_the_worse_range_with_ktc_and_follower(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "noise_op.txt").write_text("2.8e-05 1.6e-05\n")
    write_spectrum(tmp_path / "noise_r1.dat", 1e-12)
    write_spectrum(tmp_path / "noise_r2.dat", 1e-12)
    write_spectrum(tmp_path / "noise_out.dat", 0.0)
    figures = post.noise(tmp_path)
    ktc = np.sqrt(1.380649e-23 * 300.15 / 2e-12)
    r1 = np.sqrt((1e-12 * np.sqrt(10e-9) / 2e-12) ** 2 + ktc ** 2) / (28e-6 / 2e-12) * 1e9
    r2 = np.sqrt((1e-12 * np.sqrt(17.5e-9) / 2e-12) ** 2 + ktc ** 2) / (16e-6 / 2e-12) * 1e9
    assert figures["jitter_r1_ns"] == pytest.approx(r1, rel=0.02)
    assert figures["jitter_r2_ns"] == pytest.approx(r2, rel=0.02)
    assert figures["jitter_rms_ns"] == pytest.approx(max(r1, r2), rel=0.02)


def trim_columns(record, steps_mv, kick_mv=0.0, tau_ns=0.3):
    """h0 dropping by each code's step a little after PRE0 falls and clamped again when it rises;
    h1 leaking at 1 mV/us and kicked by kick_mv at every edge of a full-code slot."""
    t = np.arange(0.0, record["stop_ns"] * NS, 0.05 * NS)
    h0 = np.full(t.size, 1.2)
    h1 = 1.1 - 1e3 * t
    for write in (w for w in record["writes"] if w["channel"] == 0):
        fall = (write["slot_ns"] + schedule.PRE_FALL_NS + 0.5) * NS
        rise = (write["slot_ns"] + schedule.SLOT_NS) * NS
        inside = (t > fall) & (t < rise)
        h0[inside] -= steps_mv[write["code"]] * 1e-3 * (1 - np.exp(-(t[inside] - fall) / (tau_ns * NS)))
        if write["code"] == schedule.TRIM_FULL_CODE:
            h1 += kick_mv * 1e-3 * ((t > fall) & (t < rise))
    return {"time": t, "v(xdut.h0)": h0, "v(xdut.h1)": h1}


TRIM_STEPS_MV = {0: -0.2, 1: 0.2, 2: 0.6, 4: 1.4, 8: 3.0, 16: 6.2, 31: 12.2}


def test_trim_gives_the_lsb_range_and_dnl_of_a_binary_bank():
    record = schedule.trim().record()
    figures = post.trim(trim_columns(record, TRIM_STEPS_MV, kick_mv=0.03), record)
    assert figures["lsb_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["range_mv"] == pytest.approx(12.4, rel=1e-3)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert figures["xtalk_mv"] == pytest.approx(0.03, abs=1e-4)
    assert figures["xtalk_code0_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["unsettled_mv"] == pytest.approx(12.4 * np.exp(-2.5 / 0.3), rel=0.02)


def test_trim_sees_plates_still_moving_when_start_may_come():
    record = schedule.trim().record()
    figures = post.trim(trim_columns(record, TRIM_STEPS_MV, tau_ns=1.5), record)
    # 12.4 mV of the full code times exp(-2.5 / 1.5)
    assert figures["unsettled_mv"] == pytest.approx(12.4 * np.exp(-2.5 / 1.5), rel=0.02)


def test_trim_refuses_a_record_without_every_bit():
    record = schedule.trim().record()
    record["writes"] = [w for w in record["writes"] if w["code"] != 4]
    with pytest.raises(measure.MeasurementError):
        post.trim(trim_columns(schedule.trim().record(), TRIM_STEPS_MV), record)


@pytest.fixture(scope="module")
def continuous_record():
    return schedule.continuous().record()


def continuous_columns(record, reading_of, left_of=lambda write: 0.0, vdd=1.08):
    """OUT as out_waveform gives it, VDD, and every hold node at VDD except left_of(write) below it
    over the nanosecond around the end of each write's precharge."""
    columns = out_waveform(record, reading_of)
    t = columns["time"]
    grid = np.union1d(t, np.arange(0.0, record["stop_ns"] * NS, 0.25 * NS))
    columns = {"time": grid, "v(out)": np.interp(grid, t, columns["v(out)"]), "v(vdd)": np.full(grid.size, vdd)}
    for channel in range(8):
        node = np.full(grid.size, vdd)
        for write in record["writes"]:
            if write["channel"] == channel:
                near = np.abs(grid - write["pre_fall_ns"] * NS) <= 0.5 * NS
                node[near] = vdd - left_of(write) * 1e-3
        columns[f"v(xdut.h{channel})"] = node
    return columns


def test_continuous_reports_zero_for_a_straight_line(continuous_record):
    figures = post.continuous(continuous_columns(continuous_record, ideal), continuous_record)
    assert figures["r1_dev_ns"] == pytest.approx(0.0, abs=1e-6)
    assert figures["r2_dev_ns"] == pytest.approx(0.0, abs=1e-6)
    assert figures["r1_slope_mv_ns"] == pytest.approx(14.0 * post.READ_GAIN, rel=1e-4)


@pytest.mark.parametrize("range_", [1, 2])
def test_continuous_reads_an_offset_middle_channel_as_six_sevenths_of_it(continuous_record, range_):
    # the middle interval of seven sits at the mean, so the line's slope stays and the point keeps
    # six sevenths of its offset
    middle = float(np.mean(schedule.CONTINUOUS_R1_NS if range_ == 1 else schedule.CONTINUOUS_R2_NS))
    slope = post.HOLD_SLOPE_MV_NS[range_] * 1e-3 * post.READ_GAIN

    def offset(write):
        extra = 0.3 * slope * 7 / 6 if write["range"] == range_ and write["interval_ns"] == middle else 0.0
        return ideal(write) + extra

    figures = post.continuous(continuous_columns(continuous_record, offset), continuous_record)
    assert figures[f"r{range_}_dev_ns"] == pytest.approx(0.3, rel=1e-3)
    assert figures[f"r{3 - range_}_dev_ns"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first", [True, False])
def test_continuous_takes_the_worst_node_left_after_one_slot_of_each_kind(continuous_record, first):
    writes = [w for w in continuous_record["writes"] if w["precharge_ns"] < 60.0]
    over = [w for w in writes if w["after"] == "over_range"]
    hits = [w for w in writes if w["after"] == "hit"]
    big, small = (over[0], over[-1]) if first else (over[-1], over[0])

    def left(write):
        if write is big:
            return 5.5
        if write is small:
            return 2.0
        return 0.6 if write in hits else 1.0

    figures = post.continuous(continuous_columns(continuous_record, ideal, left), continuous_record)
    assert figures["left_over_range_mv"] == pytest.approx(5.5, rel=1e-6)
    assert figures["left_hit_mv"] == pytest.approx(0.6, rel=1e-6)


def test_continuous_refuses_a_record_without_both_ranges(continuous_record):
    record = dict(continuous_record, reads=[r for r in continuous_record["reads"] if r["write"]["range"] == 1])
    with pytest.raises(measure.MeasurementError):
        post.continuous(continuous_columns(continuous_record, ideal), record)
    columns = continuous_columns(continuous_record, ideal)
    del columns["v(vdd)"]
    with pytest.raises(KeyError):
        post.continuous(columns, continuous_record)
