import math

import numpy as np
import pytest

from ringstore import measure


def write_columns(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def test_load_columns_reads_named_columns(tmp_path):
    path = tmp_path / "run.dat"
    write_columns(path, ["time", "v(out)"], [[0, 1.0], [1e-9, 1.5], [2e-9, 2.0]])
    columns = measure.load_columns(path)
    assert columns["v(out)"][1] == pytest.approx(1.5)
    assert columns["time"][-1] == pytest.approx(2e-9)


def test_load_columns_fails_on_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.load_columns(tmp_path / "absent.dat")


def test_load_columns_fails_on_garbled_rows(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(out)\n0 1.0\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasurementError):
        measure.load_columns(path)


def test_load_columns_fails_without_time_header(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1.0\n1e-9 1.1\n2e-9 1.2\n")
    with pytest.raises(measure.MeasurementError):
        measure.load_columns(path)


def test_load_columns_fails_on_column_count(tmp_path):
    path = tmp_path / "run.dat"
    write_columns(path, ["time", "v(out)", "v(h0)"], [[0, 1.0], [1e-9, 1.1]])
    with pytest.raises(measure.MeasurementError):
        measure.load_columns(path)


def test_value_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 10.0, 30.0])
    assert measure.value_at(t, v, 1.5)[0] == pytest.approx(20.0)
    with pytest.raises(measure.MeasurementError):
        measure.value_at(t, v, 2.5)


def test_deviation_of_a_pattern_the_fit_cannot_absorb():
    # residual [d, -d, -d, d] is orthogonal to 1 and x, so the fit is the underlying line
    slope = 0.014
    x = np.array([5.0, 6.0, 7.0, 8.0])
    d = 0.0014
    y = 0.1 + slope * x + d * np.array([1, -1, -1, 1])
    assert measure.deviation_ns(x, y) == pytest.approx(0.1, rel=1e-9)


def test_deviation_does_not_depend_on_the_sign_of_the_slope():
    x = np.array([5.0, 6.0, 7.0, 8.0])
    y = 1.0 - 0.008 * x + 0.0008 * np.array([1, -1, -1, 1])
    assert measure.deviation_ns(x, y) == pytest.approx(0.1, rel=1e-9)


def test_line_fit_needs_two_distinct_points():
    with pytest.raises(measure.MeasurementError):
        measure.line_fit([5.0, 5.0], [0.1, 0.2])


def test_channels_ok_counts_points_near_the_line():
    x = np.array([12.0, 5.0, 18.0, 8.0, 20.0, 10.0, 15.0, 6.5])
    y = 0.0133 * x + 0.02
    assert measure.channels_ok(x, y, 0.0133) == 8
    y[2] += 0.0133 * 1.2
    assert measure.channels_ok(x, y, 0.0133) == 7


def test_channels_ok_is_zero_when_the_slope_is_far_from_design():
    x = np.linspace(5.0, 20.0, 8)
    assert measure.channels_ok(x, 0.0133 * x, 0.0133 * 1.1) == 8
    assert measure.channels_ok(x, 0.0133 * x, 0.0133 * 2.0) == 0
    assert measure.channels_ok(x, 0.0133 * x, 0.0133 / 2.0) == 0


def test_spread_is_range_over_mean_in_either_order():
    gains = [0.250, 0.2525, 0.2475, 0.250]
    assert measure.spread_pct(gains) == pytest.approx(2.0, rel=1e-9)
    assert measure.spread_pct(gains[::-1]) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.spread_pct([0.25])


def exponential_step(start_v, end_v, edge_s, tau_s):
    t = np.linspace(0.0, 120e-9, 24001)
    v = np.where(t < edge_s, start_v, end_v + (start_v - end_v) * np.exp(-(t - edge_s) / tau_s))
    return t, v


@pytest.mark.parametrize("start_v, end_v", [(2.2, 1.9), (1.9, 2.2)])
def test_settle_of_an_exponential_in_both_directions(start_v, end_v):
    t, v = exponential_step(start_v, end_v, 10e-9, 5e-9)
    expected = 5.0 * math.log(0.3 / 1e-3)
    assert measure.settle_ns(t, v, 10e-9, 110e-9) == pytest.approx(expected, abs=0.05)


def test_settle_is_measured_from_the_given_edge():
    t, v = exponential_step(2.2, 1.9, 20e-9, 5e-9)
    late = measure.settle_ns(t, v, 10e-9, 110e-9)
    assert late == pytest.approx(10.0 + 5.0 * math.log(0.3 / 1e-3), abs=0.05)


def test_settle_fails_outside_the_record():
    t, v = exponential_step(2.2, 1.9, 10e-9, 5e-9)
    with pytest.raises(measure.MeasurementError):
        measure.settle_ns(t, v, 10e-9, 200e-9)


def test_change_is_a_magnitude_in_mv():
    t = np.array([0.0, 1e-6, 2e-6])
    assert measure.change_mv(t, np.array([0.90, 0.895, 0.893]), 0.0, 2e-6) == pytest.approx(7.0)
    assert measure.change_mv(t, np.array([0.893, 0.895, 0.90]), 0.0, 2e-6) == pytest.approx(7.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_drift_of_a_ramp_over_the_window_before_the_sample(sign):
    # 0.025 mV/ns rising or falling: 0.05 mV over the 2 ns before the sample, whatever came earlier
    t = np.linspace(0.0, 20e-9, 2001)
    v = 2.2 + sign * np.where(t < 5e-9, 1e-3, 25e3 * t)
    assert measure.drift_mv(t, v, 16e-9, 2e-9) == pytest.approx(0.05, rel=1e-3)
    assert measure.drift_mv(t, v, 16e-9, 4e-9) == pytest.approx(0.10, rel=1e-3)


def test_drift_catches_a_kick_inside_the_window_and_not_one_before():
    t = np.linspace(0.0, 20e-9, 2001)
    v = np.full_like(t, 2.2)
    v[(t > 14.5e-9) & (t < 15e-9)] += 0.3e-3
    assert measure.drift_mv(t, v, 16e-9, 2e-9) == pytest.approx(0.3)
    assert measure.drift_mv(t, v, 18e-9, 2e-9) == pytest.approx(0.0)


def test_drift_fails_outside_the_record():
    t = np.linspace(0.0, 20e-9, 201)
    with pytest.raises(measure.MeasurementError):
        measure.drift_mv(t, np.zeros_like(t), 1e-9, 2e-9)


def ramps(t, edges, start=0.0):
    """A line between 0 and 1.2 V starting at start, with 100 ps linear edges at the given
    (time, rising) pairs."""
    v = np.full_like(t, start)
    for when, rising in edges:
        ramp = np.clip((t - when) / 100e-12, 0.0, 1.0)
        v = np.where(t >= when, (ramp if rising else 1.0 - ramp) * 1.2, v)
    return v


def test_overlap_is_the_time_both_lines_are_high():
    t = np.linspace(0.0, 4e-9, 40001)
    q = ramps(t, [(1.0e-9, True)])
    qb = ramps(t, [(1.15e-9, False)], start=1.2)
    # q crosses mid-rail at 1.05 ns, qb at 1.20 ns
    assert measure.overlap_s(t, q, qb, 0.6, 0.5e-9, 3e-9) == pytest.approx(150e-12, abs=1e-12)
    assert measure.overlap_s(t, qb, q, 0.6, 0.5e-9, 3e-9) == pytest.approx(150e-12, abs=1e-12)


def test_a_gap_between_the_lines_gives_a_negative_overlap():
    t = np.linspace(0.0, 4e-9, 40001)
    # q rises, drops back for 200 ps and rises again while qb has fallen: the source is off
    q = ramps(t, [(1.0e-9, True), (1.3e-9, False), (1.5e-9, True)])
    qb = ramps(t, [(1.1e-9, False)], start=1.2)
    assert measure.overlap_s(t, q, qb, 0.6, 0.5e-9, 3e-9) == pytest.approx(-200e-12, abs=1e-12)


def test_edge_takes_ten_to_ninety_in_either_direction():
    t = np.linspace(0.0, 4e-9, 40001)
    rise = ramps(t, [(1.0e-9, True)])
    fall = ramps(t, [(2.0e-9, False)], start=1.2)
    assert measure.edge_s(t, rise, 0.12, 1.08, 0.5e-9, 3e-9) == pytest.approx(80e-12, abs=1e-12)
    assert measure.edge_s(t, fall, 0.12, 1.08, 0.5e-9, 3e-9) == pytest.approx(80e-12, abs=1e-12)
    slow = np.clip((t - 1e-9) / 400e-12, 0, 1) * 1.2
    assert measure.edge_s(t, slow, 0.12, 1.08, 0.5e-9, 3e-9) == pytest.approx(320e-12, abs=1e-12)


def test_edge_fails_without_a_whole_edge_in_the_window():
    t = np.linspace(0.0, 4e-9, 4001)
    with pytest.raises(measure.MeasurementError):
        measure.edge_s(t, np.full_like(t, 1.2), 0.12, 1.08, 0.5e-9, 3e-9)
    with pytest.raises(measure.MeasurementError):
        measure.overlap_s(t, t, t, 0.6, 3e-9, 5e-9)


def test_mean_power_of_two_supplies():
    t = np.linspace(0.0, 100e-9, 1001)
    vdd = np.full_like(t, 1.2)
    idd = np.full_like(t, -100e-6)
    vddr = np.full_like(t, 3.3)
    iddr = np.full_like(t, -70e-6)
    total = measure.mean_power_mw(t, [(vdd, idd), (vddr, iddr)], 10e-9, 90e-9)
    assert total == pytest.approx(0.12 + 0.231, rel=1e-9)


def test_mean_power_keeps_a_short_pulse():
    t = np.array([0.0, 49.99e-9, 50e-9, 50.1e-9, 50.11e-9, 100e-9])
    current = np.array([0.0, 0.0, -1e-3, -1e-3, 0.0, 0.0])
    vdd = np.full_like(t, 1.0)
    energy_j = 1.0 * 1e-3 * (0.1e-9 + 0.5 * 0.01e-9 * 2)
    assert measure.mean_power_mw(t, [(vdd, current)], 0.0, 100e-9) == pytest.approx(
        energy_j / 100e-9 * 1e3, rel=1e-6)


def test_white_current_noise_on_an_integrating_capacitor():
    # sigma = s * sqrt(T / 2) / C for a one-sided white density s
    frequency = np.linspace(0.0, 50e9, 2000001)
    density = np.full_like(frequency, 1e-12)
    sigma = measure.integrated_noise_v(frequency, density, 2e-12, 20e-9)
    assert sigma == pytest.approx(1e-12 * math.sqrt(10e-9) / 2e-12, rel=0.02)
    longer = measure.integrated_noise_v(frequency, density, 2e-12, 40e-9)
    assert longer / sigma == pytest.approx(math.sqrt(2.0), rel=0.02)


def test_ktc_and_band_rms():
    assert measure.ktc_v(2e-12, 27.0) == pytest.approx(45.5e-6, rel=0.01)
    assert measure.ktc_v(2e-12, 125.0) > measure.ktc_v(2e-12, -40.0)
    frequency = np.linspace(0.0, 1e6, 1001)
    assert measure.rms_v(frequency, np.full_like(frequency, 1e-8)) == pytest.approx(1e-5)


def test_load_numbers_needs_the_right_count(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("-2.8e-05 -1.6e-05\n")
    assert measure.load_numbers(path, 2) == pytest.approx([-2.8e-05, -1.6e-05])
    with pytest.raises(measure.MeasurementError):
        measure.load_numbers(path, 3)
    path.write_text("-2.8e-05 garbage\n")
    with pytest.raises(measure.MeasurementError):
        measure.load_numbers(path, 2)


def test_rising_edges_finds_each_upward_crossing_between_samples():
    t = np.arange(0.0, 10.0)
    v = np.array([0, 0, 1, 1, 0, 0, 0.5, 1, 1, 0], dtype=float)
    edges = measure.rising_edges(t, v, 0.5)
    assert edges == pytest.approx([1.5, 6.0])
    # a falling edge is not a rising one
    assert measure.rising_edges(t, 1.0 - v, 0.5) == pytest.approx([3.5, 8.5])


def test_high_lines_names_only_the_lines_above_the_threshold():
    t = np.array([0.0, 1.0, 2.0])
    columns = {"time": t, "a": np.array([0.0, 1.2, 1.2]), "b": np.array([1.2, 0.0, 0.0])}
    assert measure.high_lines(columns, ["a", "b"], 0.0, 0.6) == [1]
    assert measure.high_lines(columns, ["a", "b"], 1.5, 0.6) == [0]
    with pytest.raises(measure.MeasurementError):
        measure.high_lines(columns, ["a", "b"], 5.0, 0.6)
    with pytest.raises(KeyError):
        measure.high_lines(columns, ["a", "c"], 1.0, 0.6)


BINARY_MV = {0: 0.05, 1: 0.45, 2: 0.85, 4: 1.65, 8: 3.25, 16: 6.45, 31: 12.45}


def test_dac_figures_of_an_exact_binary_bank():
    figures = measure.dac_figures(BINARY_MV)
    assert figures["lsb"] == pytest.approx(0.4)
    assert figures["range"] == pytest.approx(12.4)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["monotonic"] == 1
    assert figures["full_against_bits_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_dac_figures_see_a_short_top_bit_at_the_major_carry():
    steps = dict(BINARY_MV)
    steps[16] = 0.05 + 6.0
    figures = measure.dac_figures(steps)
    # 15 and 16 give the same level: a missing code, DNL -1
    assert figures["lsb"] == pytest.approx(12.0 / 31)
    assert figures["dnl_lsb"] == pytest.approx(1.0)
    assert figures["monotonic"] == 0


def test_dac_figures_keep_the_sign_of_a_bank_that_moves_the_wrong_way():
    figures = measure.dac_figures({code: -step for code, step in BINARY_MV.items()})
    assert figures["lsb"] == pytest.approx(-0.4)


@pytest.mark.parametrize("codes", [(0, 1, 2, 4, 8, 16), (0, 1, 2, 4, 16, 31), (1, 2, 4, 8, 16, 31), (0, 1, 2, 4, 8, 30)])
def test_dac_figures_need_code_zero_every_bit_and_the_full_code(codes):
    with pytest.raises(measure.MeasurementError):
        measure.dac_figures({code: BINARY_MV.get(code, 1.0) for code in codes})


def test_kick_takes_the_step_off_a_steady_leak():
    t = np.linspace(0.0, 100e-9, 10001)
    leak = 1.0 - 1e3 * t
    for step in (0.1e-3, -0.1e-3):
        v = leak + step * (t > 50e-9)
        assert measure.kick_mv(t, v, 50e-9) == pytest.approx(step * 1e3, abs=1e-6)
    assert measure.kick_mv(t, leak, 50e-9) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.kick_mv(t, leak, 5e-9)


def test_mean_between_of_a_ramp_is_its_middle():
    t = np.linspace(0.0, 10.0, 11)
    assert measure.mean_between(t, 2.0 * t, 2.5, 7.5) == pytest.approx(10.0)
    with pytest.raises(measure.MeasurementError):
        measure.mean_between(t, t, 5.0, 12.0)


def test_code_step_fit_finds_the_step_beside_two_lines():
    intervals = [5.0, 10.0, 15.0, 20.0, 5.0, 15.0, 25.0, 35.0]
    groups = [1, 1, 1, 1, 2, 2, 2, 2]
    codes = [3, 0, 17, 31, 9, 2, 0, 24]
    slopes = {1: 13.7e-3, 2: 7.8e-3}
    readings = [0.006 + slopes[g] * x + 0.4e-3 * c for g, x, c in zip(groups, intervals, codes)]
    assert measure.code_step_fit(groups, intervals, readings, codes) == pytest.approx(0.4e-3, rel=1e-9)
    flipped = [0.006 + slopes[g] * x - 0.4e-3 * c for g, x, c in zip(groups, intervals, codes)]
    assert measure.code_step_fit(groups, intervals, flipped, codes) == pytest.approx(-0.4e-3, rel=1e-9)


def test_code_step_fit_refuses_codes_it_cannot_tell_from_the_lines():
    intervals = [5.0, 10.0, 15.0, 20.0]
    with pytest.raises(measure.MeasurementError):
        measure.code_step_fit([1] * 4, intervals, [0.1, 0.2, 0.3, 0.4], [7] * 4)
    with pytest.raises(measure.MeasurementError):
        measure.code_step_fit([1] * 4, intervals, [0.1, 0.2, 0.3], [1, 2, 3, 4])
