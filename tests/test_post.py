import numpy as np
import pytest

from ringstore import post, schedule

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


def cosim_waveform(record, reading_of, read_twice=False):
    """The sequencer's lines and OUT for the whole bench as the sequencer should drive them: after the
    first crossing, bursts of four writes, each followed by eleven slots holding four reads, and one
    more slot with RUN low before range 2."""
    step = 0.5 * NS
    t = np.arange(0.0, record["stop_ns"] * NS, step)
    columns = {"time": t, "v(out)": np.full(t.size, 2.2)}
    for name in ["v(s_clr)", "v(s_range)", "v(s_sample_reset)", "v(s_sample_signal)", "v(s_bx_error)"] + post.WSEL + post.RSEL:
        columns[name] = np.zeros(t.size)
    columns["v(s_clr)"][:] = 1.2

    def high(name, t0_ns, t1_ns, level=1.2):
        columns[name][(t >= t0_ns * NS) & (t < t1_ns * NS)] = level

    crossings = record["crossings"]
    writes = []
    for block, first in enumerate((1, 16, 32, 47)):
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
            high("v(out)", slot + 56.0, slot + 110.0, 2.2 - reading_of(write))
    return columns


def test_whole_counts_all_sixteen_on_an_ideal_converter():
    record = schedule.whole().record()
    figures = post.whole(cosim_waveform(record, ideal), record)
    assert figures["channels_ok"] == 16
    assert figures["writes"] == 16 and figures["reads"] == 16 and figures["logic_errors"] == 0
    assert figures["r1_slope_mv_ns"] == pytest.approx(14.0 * 0.98)
    assert figures["r2_slope_mv_ns"] == pytest.approx(8.0 * 0.98)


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
    assert figures["r1_ns_per_mv"] == pytest.approx(0.98 / 14.0, rel=1e-6)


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


def droop_columns(record, drops_mv):
    t = np.array([0.0, record["stop_ns"] * NS])
    columns = {"time": t}
    for channel, drop in enumerate(drops_mv):
        columns[f"v(xdut.h{channel})"] = np.array([1.0, 1.0 - drop * 1e-3 * record["stop_ns"] / 10000.0])
    return columns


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
