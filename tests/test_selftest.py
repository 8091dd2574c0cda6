import numpy as np
import pytest

from tidypulse.measure import MeasurementError
from tidypulse.selftest_bench import followed_peak, verdicts

TRUE = {"positive": 0.440, "negative": 0.020, "negative_open": 0.036}
VCM = 0.600


def held(**changes):
    values = {"zero": 0.0, "positive": 0.440, "negative": 0.020, "negative_open": 0.036, "dc": 0.600}
    values.update(changes)
    return values


def failed(result):
    return [check for check, ok in result.items() if not ok]


def test_ideal_detector_has_no_error():
    assert all(verdicts(held(), TRUE, VCM).values())


@pytest.mark.parametrize("name, value", [
    ("positive", 0.440 * 0.89), ("positive", 0.440 * 1.11),
    ("negative", 0.020 - 0.045), ("negative_open", 0.036 + 0.045),
    ("zero", 0.045), ("zero", -0.045),
    ("dc", 0.621), ("dc", 0.579),
])
def test_each_window_outside_its_range(name, value):
    assert failed(verdicts(held(**{name: value}), TRUE, VCM)) == [name]


@pytest.mark.parametrize("name, value", [
    ("positive", 0.440 * 0.91), ("negative", 0.020 + 0.014), ("negative_open", 0.036 + 0.043),
    ("zero", 0.043), ("dc", 0.619),
])
def test_each_window_inside_its_range(name, value):
    assert all(verdicts(held(**{name: value}), TRUE, VCM).values())


def test_reset_pair_needs_the_larger_peak_with_rsten_low():
    assert failed(verdicts(held(negative=0.030, negative_open=0.028), TRUE, VCM)) == ["reset_pair"]
    assert failed(verdicts(held(negative=0.028, negative_open=0.030), TRUE, VCM)) == []
    assert failed(verdicts(held(negative=0.030, negative_open=0.030), TRUE, VCM)) == ["reset_pair"]


def test_ranges_follow_the_run():
    # half the peaks: a held value right for one run is wrong for the other
    halved = {name: value / 2 for name, value in TRUE.items()}
    assert not verdicts(held(), halved, VCM)["positive"]
    assert verdicts(held(positive=0.220, negative=0.010, negative_open=0.018), halved, VCM)["positive"]
    assert not verdicts(held(zero=0.030), halved, VCM)["zero"]


def test_missing_window_fails():
    values = held()
    del values["negative"]
    with pytest.raises(KeyError):
        verdicts(values, TRUE, VCM)


def test_followed_peak_keeps_a_wide_pulse():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where((time > 3e-9) & (time < 5e-9), 0.040, 0.0)
    assert followed_peak(time, wave) == pytest.approx(0.040, rel=0.01)


def test_followed_peak_shrinks_a_narrow_spike():
    # 0.1 ns at 40 mV over a 0.5 ns mean is 8 mV, on an uneven time grid
    time = np.sort(np.concatenate([np.linspace(0, 10e-9, 701), np.linspace(4.9e-9, 5.2e-9, 97)]))
    wave = np.where((time >= 5e-9) & (time < 5.1e-9), 0.040, 0.0)
    assert followed_peak(time, wave) == pytest.approx(0.008, rel=0.05)


def test_followed_peak_picks_the_larger_of_two_in_either_order():
    time = np.linspace(0, 10e-9, 2001)
    first = np.where((time > 2e-9) & (time < 3e-9), 0.030, 0.0)
    second = np.where((time > 6e-9) & (time < 7e-9), 0.020, 0.0)
    assert followed_peak(time, first + second) == pytest.approx(0.030, rel=0.01)
    assert followed_peak(time, first[::-1] + second[::-1]) == pytest.approx(0.030, rel=0.01)


def test_followed_peak_fails_on_a_short_record():
    time = np.linspace(0, 0.3e-9, 31)
    with pytest.raises(MeasurementError):
        followed_peak(time, np.zeros_like(time))
