import json
import math

import numpy as np
import pytest

from ringstore import measure, model, modelbench
from ringstore.model import ModelError, Params

NS = 1e-9


def flat(current=(28e-6, 16e-6), hold=2e-12, **changes):
    params = Params.design()
    params.drop_v = [0.0, 0.6]
    params.current_a = {1: [current[0]] * 2, 2: [current[1]] * 2}
    params.capacitance_f = {1: [hold] * 2, 2: [hold] * 2}
    params.channel_f = [hold] * model.CHANNELS
    for name, value in changes.items():
        setattr(params, name, value)
    params.check()
    return params


def write_dat(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)


# parameters

def test_parameters_survive_a_round_trip(tmp_path):
    params = flat(offset_ns={1: 0.1, 2: 0.2}, pedestal_v=0.008)
    params.save(tmp_path / "params.json")
    assert Params.load(tmp_path / "params.json") == params


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        Params.load(tmp_path / "params.json")


@pytest.mark.parametrize("garble", [
    lambda values: "{ not json",
    lambda values: json.dumps({k: v for k, v in values.items() if k != "read_gain"}),
    lambda values: json.dumps(dict(values, spare=1)),
    lambda values: json.dumps(dict(values, current_a={"1": [28e-6], "2": [16e-6, 16e-6]})),
    lambda values: json.dumps(dict(values, current_a={"1": [28e-6, -1e-6], "2": [16e-6, 16e-6]})),
    lambda values: json.dumps(dict(values, capacitance_f={"1": [2e-12, 2e-12]})),
    lambda values: json.dumps(dict(values, channel_f=[2e-12] * 7)),
    lambda values: json.dumps(dict(values, drop_v=[0.6, 0.0])),
    lambda values: json.dumps(dict(values, read_gain="0.98")),
    lambda values: json.dumps(dict(values, offset_ns={"1": float("nan"), "2": 0.0})),
    lambda values: json.dumps(dict(values, first_write_v={"1": 0.0})),
    lambda values: json.dumps(dict(values, noise_frequency_hz=[1e3, 1e4], noise_current_a={"1": [1e-12], "2": []})),
])
def test_garbled_parameters_fail(tmp_path, garble):
    (tmp_path / "params.json").write_text(garble(flat().to_dict()))
    with pytest.raises(ModelError):
        Params.load(tmp_path / "params.json")


# discharge and reading

def test_discharge_is_current_over_capacitance_for_the_window():
    params = flat(offset_ns={1: 0.5, 2: 0.25})
    # 28 uA on 2 pF for 9.5 ns, and 16 uA for 9.75 ns
    assert model.hold_discharge_v(params, 1, 10.0) == pytest.approx(0.133, rel=1e-4)
    assert model.hold_discharge_v(params, 2, 10.0) == pytest.approx(0.078, rel=1e-4)


def test_window_ends_at_clr_without_stop():
    # CLR 22.5 or 37.5 ns after the edge that launches START, and START 0.5 ns after that edge
    params = flat(offset_ns={1: 0.5, 2: 0.5})
    over = 14e-3 * (22.0 - 0.5)
    assert model.hold_discharge_v(params, 1, None) == pytest.approx(over, rel=1e-4)
    assert model.hold_discharge_v(params, 1, 30.0) == pytest.approx(over, rel=1e-4)
    assert model.hold_discharge_v(params, 2, None) == pytest.approx(8e-3 * 36.5, rel=1e-4)
    assert model.hold_discharge_v(params, 1, 0.2) == 0.0


def test_arrays_and_none_together():
    params = flat()
    values = model.hold_discharge_v(params, 1, [5.0, None, np.float64(10.0)])
    assert values == pytest.approx([0.07, 0.308, 0.14], rel=1e-4)
    grid = model.out_reading_v(params, 2, np.array([[5.0, 10.0], [20.0, 30.0]]), channel=3)
    assert grid.shape == (2, 2)
    with pytest.raises(ModelError):
        model.hold_discharge_v(params, 1, [5.0, "ten"])
    with pytest.raises(ModelError):
        model.hold_discharge_v(params, 3, 5.0)
    with pytest.raises(ModelError):
        model.hold_discharge_v(params, 1, 5.0, channel=8)


def test_compression_follows_the_falling_current():
    # I = I0 (1 - k x) on a constant C gives x(t) = (1 - exp(-k I0 t / C)) / k
    drop = np.linspace(0.0, 0.6, 61)
    params = flat()
    params.drop_v = drop.tolist()
    params.current_a = {range_: (28e-6 * (1 - 0.5 * drop)).tolist() for range_ in (1, 2)}
    params.capacitance_f = {range_: [2e-12] * drop.size for range_ in (1, 2)}
    expected = (1 - math.exp(-0.5 * 28e-6 * 20e-9 / 2e-12)) / 0.5
    assert model.hold_discharge_v(params, 1, 20.0) == pytest.approx(expected, rel=1e-4)
    assert model.compression_pct(params, 1) == pytest.approx(0.5 * model.hold_discharge_v(params, 1, None) * 100,
                                                             rel=1e-3)


def test_pedestal_and_read_path_reach_out():
    params = flat(pedestal_v=0.008, read_gain=0.98, read_offset_v=0.019)
    # the discharge starts at VDD + 8 mV and the reading of a node at VDD is 19 mV
    assert model.out_reading_v(params, 1, 10.0) == pytest.approx(0.019 + 0.98 * (0.14 - 0.008), rel=1e-5)


@pytest.mark.parametrize("range_", [1, 2])
def test_first_write_after_a_range_change_takes_its_own_excess(range_):
    params = flat(first_write_v={1: 0.06e-3, 2: -0.03e-3}, read_gain=0.98)
    settled = model.out_reading_v(params, range_, 10.0)
    first = model.out_reading_v(params, range_, 10.0, first=True)
    assert first - settled == pytest.approx(0.98 * params.first_write_v[range_], rel=1e-6)


def test_channel_capacitance_scales_its_slope():
    params = flat()
    params.channel_f = [2e-12] * 7 + [2.02e-12]
    assert model.hold_discharge_v(params, 1, 10.0, channel=7) == pytest.approx(0.14 * 2 / 2.02, rel=1e-4)
    assert model.gain_spread_pct(params) == pytest.approx(1.0 / 1.01 * 1.0, rel=1e-2)


def test_slope_at_out():
    params = Params.design()
    assert model.slope_mv_ns(params, 1, [6.0, 12.0, 18.0]) == pytest.approx(28e-6 / 2.12e-12 * 0.98 * 1e-6)
    assert model.slope_mv_ns(params, 2, [8.0, 20.0, 32.0]) == pytest.approx(16e-6 / 2.12e-12 * 0.98 * 1e-6)


def test_transfer_steps_and_dnl():
    intervals, readings = model.transfer(flat(), 1)
    assert intervals.size == 151 and intervals[0] == 5.0 and intervals[-1] == pytest.approx(20.0)
    assert np.max(np.abs(model.dnl_lsb(readings))) < 1e-6
    # one step of two: the mean step is 1.2
    assert model.dnl_lsb(np.cumsum([0, 1, 1, 2, 1, 1])) == pytest.approx([-1 / 6, -1 / 6, 2 / 3, -1 / 6, -1 / 6])
    with pytest.raises(ModelError):
        model.dnl_lsb([0.0, 1.0])
    with pytest.raises(ModelError):
        model.dnl_lsb([0.0, 1.0, float("nan")])


def test_inl_in_ns():
    intervals = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    readings = 2.0 * intervals + np.array([0.0, 0.0, 0.3, 0.0, 0.0])
    deviation = model.inl_ns(intervals, readings)
    # the line moves up by 0.06, so the bump sits 0.24 above it, 0.12 ns at 2 per ns
    assert deviation[2] == pytest.approx(0.12)
    assert deviation[0] == pytest.approx(-0.03)


def test_droop_and_jitter():
    params = flat(leakage_a=2e-9, follower_noise_v=0.0)
    assert model.droop_v(params) == pytest.approx(2e-9 * 5e-6 / 2e-12)
    # kT/C alone at 27 C on 2 pF is 45.5 uV, over 14 mV/ns
    assert model.jitter_ns(params, 1) == pytest.approx(45.5e-6 / 14e-3, rel=1e-2)
    assert model.jitter_ns(params, 2) == pytest.approx(45.5e-6 / 8e-3, rel=1e-2)


def test_follower_noise_counts_in_both_samples_of_a_reading():
    # 60 uV at OUT through a gain of 0.98, taken twice: 86.6 uV at the hold node, with kT/C 45.5 uV
    params = flat(follower_noise_v=60e-6, read_gain=0.98)
    expected = math.sqrt(45.5e-6 ** 2 + 2 * (60e-6 / 0.98) ** 2) / 14e-3
    assert model.jitter_ns(params, 1) == pytest.approx(expected, rel=1e-2)


def test_slope_error_takes_the_worse_range_in_either_order():
    assert model.slope_error_pct({1: 10.1, 2: 5.0}, {1: 10.0, 2: 5.0}) == (pytest.approx(1.0), 1)
    assert model.slope_error_pct({1: 10.0, 2: 5.1}, {1: 10.0, 2: 5.0}) == (pytest.approx(2.0), 2)
    assert model.slope_error_pct({1: 9.8, 2: 5.05}, {1: 10.0, 2: 5.0}) == (pytest.approx(2.0), 1)
    assert model.slope_error_pct({1: 10.05, 2: 4.9}, {1: 10.0, 2: 5.0}) == (pytest.approx(2.0), 2)
    with pytest.raises(ModelError):
        model.slope_error_pct({1: 10.0}, {1: 10.0, 2: 5.0})
    with pytest.raises(ModelError):
        model.slope_error_pct({1: 10.0, 2: 5.0}, {1: 10.0, 2: 0.0})
    with pytest.raises(ModelError):
        model.slope_error_pct({1: float("nan"), 2: 5.0}, {1: 10.0, 2: 5.0})


# block runs

def test_source_tables(tmp_path):
    drop = np.linspace(-0.02, 0.6, 10)
    write_dat(tmp_path / "source_hold.dat", {"v-sweep": drop, "i(v.xwrite1.vsense)": 28e-6 - 1e-8 * drop,
                                             "i(v.xwrite2.vsense)": np.full(10, 16e-6),
                                             "v(xwrite1.a)": np.full(10, 0.66), "v(xwrite2.a)": np.full(10, 0.68)})
    grid, current = modelbench.source_tables(tmp_path)
    assert grid == pytest.approx(drop)
    assert current[1][0] == pytest.approx(28e-6 + 2e-10) and current[2][-1] == 16e-6

    write_dat(tmp_path / "source_hold.dat", {"v-sweep": drop, "i(v.xwrite1.vsense)": np.full(10, 28e-6),
                                             "i(v.xwrite2.vsense)": np.full(10, -16e-6)})
    with pytest.raises(measure.MeasurementError):
        modelbench.source_tables(tmp_path)


def test_output_conductance(tmp_path):
    volts = np.linspace(0.1, 0.9, 81)
    write_dat(tmp_path / "source_a.dat", {"v-sweep": volts, "i(v.xalone1.vsense)": 28e-6 + 6e-7 * volts,
                                          "i(v.xalone2.vsense)": 16e-6 + 3e-7 * volts ** 2})
    conductance = modelbench.output_conductance_s(tmp_path, {1: 0.66, 2: 0.5})
    assert conductance[1] == pytest.approx(6e-7) and conductance[2] == pytest.approx(3e-7, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        modelbench.output_conductance_s(tmp_path, {1: 0.66, 2: 0.95})


def hold_table(path, rows, header="range drop channel farad"):
    path.write_text(header + "\n" + "".join(" ".join(str(word) for word in row) + "\n" for row in rows))


def test_capacitances_add_the_top_level_wiring(tmp_path):
    rows = [(range_, drop, 0, (2.13e-12 + 0.01e-12 * drop) * (1 if range_ == 1 else 0.999))
            for range_ in (1, 2) for drop in (-0.02, 0.1, 0.3, 0.6)]
    rows += [(1, 0.15, k, 2.13e-12 + 1e-16 * k) for k in range(8)]
    hold_table(tmp_path / "hold_c.txt", rows)
    tables, channels = modelbench.capacitances(tmp_path, np.array([0.0, 0.3]), [1e-14] * 8)
    assert tables[1] == pytest.approx([2.13e-12 + 1e-14, 2.133e-12 + 1e-14])
    assert tables[2][1] == pytest.approx(2.133e-12 * 0.999 + 1e-14)
    assert channels[7] - channels[0] == pytest.approx(7e-16)


@pytest.mark.parametrize("rows,header", [
    ([(1, 0.1, 0, 2e-12)] * 2, "range drop farad"),
    ([(1, 0.1, 0, "2e-12x")], "range drop channel farad"),
    ([(1, 0.1, 0)], "range drop channel farad"),
    ([(1, -0.02, 0, 2e-12), (1, 0.3, 0, 2e-12), (2, -0.02, 0, 2e-12), (2, 0.3, 0, 2e-12),
      (1, 0.15, 1, 2e-12)], "range drop channel farad"),
])
def test_garbled_or_short_capacitance_table_fails(tmp_path, rows, header):
    hold_table(tmp_path / "hold_c.txt", rows, header)
    with pytest.raises(measure.MeasurementError):
        modelbench.capacitances(tmp_path, np.array([0.0, 0.3]), [0.0] * 8)


def test_missing_capacitance_table_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        modelbench.capacitances(tmp_path, np.array([0.0, 0.3]), [0.0] * 8)


def test_leakage_takes_the_largest_of_either_sign(tmp_path):
    for worst in (-3e-9, 3e-9):
        rows = [(0.02, k, 1e-10) for k in range(8)] + [(0.31, k, worst if k == 5 else -2e-9) for k in range(8)]
        hold_table(tmp_path / "hold_leak.txt", rows, "drop channel ampere")
        assert modelbench.leakage_a(tmp_path) == pytest.approx(3e-9)
    hold_table(tmp_path / "hold_leak.txt", rows[:-1], "drop channel ampere")
    rows = [(0.02, k, 1e-10) for k in range(7)]
    hold_table(tmp_path / "hold_leak.txt", rows, "drop channel ampere")
    with pytest.raises(measure.MeasurementError):
        modelbench.leakage_a(tmp_path)


def test_top_level_wiring_on_hold_nodes(tmp_path):
    assert modelbench.top_level_wiring_f() == pytest.approx([10e-15] * 8)
    (tmp_path / "top.spice").write_text("cw_h0 h0 VSS 10f\ncw_h3 H3 vss 0.02p\ncw_a a VSS 10f\ncx h1 h2 5f\n")
    assert modelbench.top_level_wiring_f(tmp_path / "top.spice") == pytest.approx([10e-15, 0, 0, 20e-15, 0, 0, 0, 0])
    assert modelbench.spice_number("1.5meg") == 1.5e6 and modelbench.spice_number("2e-12") == 2e-12
    with pytest.raises(measure.MeasurementError):
        modelbench.spice_number("ten")


def staircase(t, levels):
    """A waveform holding each (time_s, level) from its time on."""
    times = np.array([when for when, _ in levels])
    values = np.array([level for _, level in levels])
    return values[np.searchsorted(times, t, side="right") - 1]


def test_read_fit_known_gain_and_offset(tmp_path):
    record = modelbench.read_sequence().record()
    t = np.arange(0.0, record["stop_ns"] + 1.0, 0.5) * NS
    vdd = 1.2
    holds = {k: vdd - 0.05 * k for k in range(8)}
    levels = [(0.0, 2.2)]
    for read in record["reads"]:
        levels += [(read["reset_ns"] * NS - 2 * NS, 2.2),
                   (read["rsel_ns"] * NS, 2.2 - 0.019 - 0.98 * (vdd - holds[read["channel"]]))]
    columns = {"time": t, "v(out)": staircase(t, levels)}
    columns.update({f"v(h{k})": np.full(t.size, level) for k, level in holds.items()})
    write_dat(tmp_path / "read.dat", columns)
    gain, offset = modelbench.read_fit(tmp_path, record, vdd)
    assert gain == pytest.approx(0.98) and offset == pytest.approx(0.019)

    del columns["v(h3)"]
    write_dat(tmp_path / "read.dat", columns)
    with pytest.raises(measure.MeasurementError):
        modelbench.read_fit(tmp_path, record, vdd)


def test_write_offsets_from_two_short_writes_and_the_first_write(tmp_path):
    record = modelbench.write_sequence().record()
    t = np.arange(0.0, record["stop_ns"] + 1.0, 0.1) * NS
    vdd, pedestal = 1.2, 0.008
    offsets = {1: 0.04, 2: 0.12}
    slopes = {1: 13.3e-3, 2: 7.6e-3}
    excess = {1: 0.3e-3, 2: -0.2e-3}
    columns = {"time": t}
    seen = set()
    for write in record["writes"]:
        # each write from its own PRE fall to the end of its slot, precharged outside it
        start = write["slot_ns"] + modelbench.START_NS + offsets[write["range"]]
        inside = np.clip(t / NS - start, 0.0, write["interval_ns"] - offsets[write["range"]])
        extra = excess[write["range"]] if write["range"] not in seen else 0.0
        seen.add(write["range"])
        slot = (t >= (write["slot_ns"] + 1.0) * NS) & (t < (write["slot_ns"] + modelbench.SLOT_NS) * NS)
        name = f"v(xdut.h{write['channel']})"
        columns.setdefault(name, np.full(t.size, vdd + pedestal))
        columns[name] = np.where(slot, vdd + pedestal - slopes[write["range"]] * inside
                                 - extra * (inside > 0), columns[name])
    write_dat(tmp_path / "write.dat", columns)
    found, first, level = modelbench.write_offsets(tmp_path, record, vdd)
    assert found[1] == pytest.approx(0.04, abs=1e-6) and found[2] == pytest.approx(0.12, abs=1e-6)
    assert first[1] == pytest.approx(0.3e-3, abs=1e-9) and first[2] == pytest.approx(-0.2e-3, abs=1e-9)
    assert level == pytest.approx(0.008)

    record["writes"] = record["writes"][:5]
    with pytest.raises(measure.MeasurementError):
        modelbench.write_offsets(tmp_path, record, vdd)


def test_transistor_slopes_from_out(tmp_path):
    record = modelbench.compare_sequence().record()
    t = np.arange(0.0, record["stop_ns"] + 1.0, 0.5) * NS
    slope = {1: 13.0e-3, 2: 7.4e-3}
    levels = [(0.0, 2.2)]
    for read in record["reads"]:
        write = read["write"]
        levels += [(read["reset_ns"] * NS - 2 * NS, 2.2),
                   (read["rsel_ns"] * NS, 2.2 - 0.02 - slope[write["range"]] * write["interval_ns"])]
    columns = {"time": t, "v(out)": staircase(t, levels)}
    slopes = modelbench.reading_slopes(columns, record)
    assert slopes[1] == pytest.approx(13.0) and slopes[2] == pytest.approx(7.4)

    record["reads"] = [read for read in record["reads"] if read["write"]["range"] == 1]
    with pytest.raises(measure.MeasurementError):
        modelbench.reading_slopes(columns, record)


def test_noise_spectra_must_share_frequencies(tmp_path):
    frequency = np.logspace(4, 10, 7)
    for name in ("noise_r1.dat", "noise_r2.dat", "noise_out.dat"):
        write_dat(tmp_path / name, {"frequency": frequency, "onoise_spectrum": np.full(7, 1e-12)})
    found, spectra, follower = modelbench.noise_spectra(tmp_path)
    assert found == pytest.approx(frequency) and spectra[2][0] == 1e-12
    assert follower == pytest.approx(1e-12 * math.sqrt(frequency[-1] - frequency[0]))
    write_dat(tmp_path / "noise_r2.dat", {"frequency": frequency * 2, "onoise_spectrum": np.full(7, 1e-12)})
    with pytest.raises(measure.MeasurementError):
        modelbench.noise_spectra(tmp_path)


# decks

def test_simulation_log_errors_fail():
    modelbench.check_log("Note: Simulation executed from .control section\n", "x.sp")
    for text in ("Error: no such vector v(out)\n", "doAnalyses: TRAN:  Timestep too small\n",
                 "noise simulation(s) aborted\n", "Note: Transient op finished successfully\n"):
        with pytest.raises(modelbench.SimulationError):
            modelbench.check_log(text, "x.sp")
    with pytest.raises(modelbench.SimulationError):
        modelbench.check_log("", "x.sp", returncode=1)


def test_render_fills_only_known_names():
    text = ".include $SIGNOFF_HEADER\necho \"$drop $&farad\"\nalter vwsel0 dc = $VDD\n"
    rendered = modelbench.render(text, {"SIGNOFF_HEADER": "/run/header.spice", "VDD": "1.08"})
    assert rendered == ".include /run/header.spice\necho \"$drop $&farad\"\nalter vwsel0 dc = 1.08\n"
    with pytest.raises(modelbench.SimulationError):
        modelbench.render(".include $STIM\n", {})


def test_top_level_loses_its_includes_and_nothing_is_defined_twice(tmp_path):
    modelbench.top_level(modelbench.TOP_LEVEL, tmp_path / "top.spice")
    text = (tmp_path / "top.spice").read_text()
    assert ".include" not in text.lower() and ".subckt ringstore" in text
    (tmp_path / "cells.spice").write_text(".subckt isrc VDD\n.ends\n.subckt steer A\n.ends\n")
    modelbench.check_single_definitions([tmp_path / "cells.spice", tmp_path / "top.spice"])
    (tmp_path / "copy.spice").write_text(".SUBCKT ISRC VDD\n.ends\n")
    with pytest.raises(modelbench.SimulationError):
        modelbench.check_single_definitions([tmp_path / "cells.spice", tmp_path / "copy.spice"])


# records

def test_records_list_a_failed_corner_and_fail(tmp_path):
    from ringstore import records

    folder = tmp_path / "runs" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    Params.design().save(folder / "params.json")
    (folder / "command.log").write_text("slope_err_pct = 0.25\nmodel_r1_slope_mv_ns = 12.94\n")
    broken = tmp_path / "runs" / "spec" / "model" / "ss_cold"
    broken.mkdir()
    (broken / "params.json").write_text("{")
    (broken / "command.log").write_text("model bench failed: write.sp failed: Timestep too small\n")
    doc = tmp_path / "doc"
    doc.mkdir()
    assert records.main(["records", str(tmp_path / "runs"), str(doc)]) == 1
    text = (doc / "model_records.rst").read_text()
    assert "- ss_cold:" in text and "Timestep too small" in text and "- ff_hot:" in text
    assert "12.940" in text and "0.25" in text
    rows = (tmp_path / "runs" / "model_transfer.csv").read_text().splitlines()
    assert len(rows) == 2 + 151 + 301 and rows[2].startswith("tt,1,5.0,")
    assert (doc / "model_transfer.png").exists() and (doc / "model_dnl.png").exists()


def test_trim_code_adds_its_steps_through_the_read_gain():
    params = flat(trim_lsb_v=0.4e-3, read_gain=0.98)
    plain = model.out_reading_v(params, 1, 10.0)
    assert model.out_reading_v(params, 1, 10.0, code=10) - plain == pytest.approx(10 * 0.4e-3 * 0.98)
    for code in (-1, 32, 2.5):
        with pytest.raises(model.ModelError):
            model.out_reading_v(params, 1, 10.0, code=code)


def test_trim_step_from_the_full_code_against_code_zero(tmp_path):
    record = modelbench.write_sequence().record()
    t = np.arange(0.0, record["stop_ns"] + 1.0, 0.1) * NS
    vdd = 1.2
    columns = {"time": t}
    for write in record["writes"]:
        name = f"v(xdut.h{write['channel']})"
        columns.setdefault(name, np.full(t.size, vdd))
        after_pre = t >= (write["slot_ns"] + 6.0) * NS
        columns[name] = np.where(after_pre, vdd - 0.05e-3 - write["code"] * 0.41e-3, columns[name])
    write_dat(tmp_path / "write.dat", columns)
    assert modelbench.trim_lsb_v(tmp_path, record) == pytest.approx(0.41e-3)
    record["writes"] = [w for w in record["writes"] if w["code"] == 0]
    with pytest.raises(measure.MeasurementError):
        modelbench.trim_lsb_v(tmp_path, record)
