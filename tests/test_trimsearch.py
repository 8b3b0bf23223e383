import numpy as np
import pytest

from ringstore import measure, trimsearch

LSB = 0.33e-3


def test_codes_bring_readings_within_one_lsb_and_leave_the_highest_alone():
    readings = np.array([5.10, 4.30, 5.62, 4.95, 5.31, 4.71, 5.02, 5.48]) * 1e-3
    codes = trimsearch.choose_codes(readings, LSB)
    assert codes[2] == 0
    after = readings + np.array(codes) * LSB
    assert np.ptp(after) <= LSB
    # channel 1 sits 1.32 mV, four codes, below the highest
    assert codes[1] == 4


def test_codes_raise_the_low_channels_not_the_high_ones():
    readings = np.full(8, 5.0e-3)
    readings[3] -= 10 * LSB
    codes = trimsearch.choose_codes(readings, LSB)
    assert codes[3] == 10
    assert sum(codes) == 10


def test_codes_stop_at_the_full_code():
    readings = np.full(8, 20e-3)
    readings[0] = 0.0
    assert trimsearch.choose_codes(readings, LSB)[0] == 31


@pytest.mark.parametrize("readings, lsb", [([1e-3] * 7, LSB), ([1e-3] * 7 + [np.nan], LSB), ([1e-3] * 8, 0.0),
                                           ([1e-3] * 8, -LSB)])
def test_codes_need_eight_readings_and_a_positive_lsb(readings, lsb):
    with pytest.raises(measure.MeasurementError):
        trimsearch.choose_codes(readings, lsb)


def test_measured_lsb_is_the_change_over_the_codes():
    before = np.array([5.0, 4.0, 4.5, 5.0, 4.2, 4.9, 4.8, 4.4]) * 1e-3
    codes = [0, 3, 1, 0, 2, 0, 0, 2]
    after = before + np.array(codes) * 0.41e-3
    assert trimsearch.measured_lsb(before, after, codes) == pytest.approx(0.41e-3)
    assert trimsearch.measured_lsb(after, before, codes) == pytest.approx(-0.41e-3)
    assert trimsearch.measured_lsb(before, before, [0] * 8) is None


def test_search_pass_sets_every_code_before_its_channel_is_written():
    seq = trimsearch.search_sequence([0, 3, 1, 0, 2, 31, 0, 2])
    assert [w["code"] for w in seq.writes] == [0, 3, 1, 0, 2, 31, 0, 2]
    assert [w["interval_ns"] for w in seq.writes] == [5.0] * 8
    assert [r["channel"] for r in seq.reads] == list(range(8))
