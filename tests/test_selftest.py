import pytest

from tidypulse.selftest_bench import verdicts

TRUE = {"positive": 0.440, "negative": 0.042, "negative_open": 0.041}
VCM = 0.600


def held(**changes):
    values = {"zero": 0.0, "positive": 0.440, "negative": 0.042, "negative_open": 0.041, "dc": 0.600}
    values.update(changes)
    return values


def test_ideal_detector_has_no_error():
    assert all(verdicts(held(), TRUE, VCM).values())


@pytest.mark.parametrize("name, value", [
    ("positive", 0.440 * 0.89), ("positive", 0.440 * 1.11),
    ("negative", 0.042 * 0.89), ("negative_open", 0.041 * 1.11),
    ("zero", 0.045), ("zero", -0.045),
    ("dc", 0.621), ("dc", 0.579),
])
def test_each_window_outside_its_range(name, value):
    result = verdicts(held(**{name: value}), TRUE, VCM)
    assert [window for window, ok in result.items() if not ok] == [name]


@pytest.mark.parametrize("name, value", [
    ("positive", 0.440 * 0.91), ("negative", 0.042 * 1.09), ("zero", 0.043), ("dc", 0.619),
])
def test_each_window_inside_its_range(name, value):
    assert all(verdicts(held(**{name: value}), TRUE, VCM).values())


def test_ranges_follow_the_run():
    # half the peaks: a held value right for one run is wrong for the other
    halved = {name: value / 2 for name, value in TRUE.items()}
    assert not verdicts(held(), halved, VCM)["positive"]
    assert verdicts(held(positive=0.220, negative=0.021, negative_open=0.0205), halved, VCM)["positive"]
    assert not verdicts(held(zero=0.030), halved, VCM)["zero"]


def test_missing_window_fails():
    values = held()
    del values["negative"]
    with pytest.raises(KeyError):
        verdicts(values, TRUE, VCM)
