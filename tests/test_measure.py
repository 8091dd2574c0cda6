from pathlib import Path

import numpy as np
import pytest

from tidypulse.measure import (MeasurementError, bad_pulses, find_pulses, residual,
                               trigger_times)
from tidypulse.waveform import WaveformError, column, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
MIN_PEAK = 0.200


def load(name):
    waves = read_wrdata(CASES / name)
    time = column(waves, "time")
    diff = column(waves, "v(outp)") - column(waves, "v(outn)")
    return time, diff, trigger_times(time, column(waves, "v(trig)"))


def test_triggers_found_at_their_edges():
    _, _, triggers = load("pulses_tail.txt")
    assert np.allclose(triggers, 2e-9 + 10e-9 * np.arange(5), atol=2e-12)


def test_peak_width_and_timing_of_known_pulses():
    time, diff, triggers = load("pulses_tail.txt")
    pulses = find_pulses(time, diff, triggers, MIN_PEAK)
    assert len(pulses) == 5
    for pulse in pulses:
        assert pulse.peak == pytest.approx(0.300, abs=1e-3)
        assert pulse.width == pytest.approx(1.0e-9, abs=10e-12)
        assert pulse.peak_time - pulse.trigger == pytest.approx(1.5e-9, abs=15e-12)
    assert pulses[0].baseline == pytest.approx(0.0, abs=0.1e-3)
    assert pulses[1].baseline == pytest.approx(2.0e-3 * np.exp(-0.85 / 50), abs=0.15e-3)


def test_residual_of_known_tail():
    time, diff, triggers = load("pulses_tail.txt")
    worst, values = residual(time, diff, triggers)
    assert len(values) == 4
    assert worst == pytest.approx(2.0e-3, abs=0.05e-3)


def test_residual_window_starts_at_nine_ns():
    time, diff, triggers = load("pulses_tail.txt")
    later, _ = residual(time, diff, triggers, start=9.5e-9)
    assert later == pytest.approx(2.0e-3 * np.exp(-0.5 / 50), abs=0.01e-3)


@pytest.mark.parametrize("name", ["unequal_last.txt", "unequal_first.txt"])
def test_residual_picks_the_worst_window_in_either_order(name):
    time, diff, triggers = load(name)
    worst, values = residual(time, diff, triggers)
    assert worst == pytest.approx(2.5e-3, abs=0.05e-3)
    assert sorted(round(value * 1e4) for value in values) == [5, 10, 15, 25]


def test_swapped_polarity_fails_and_reads_with_the_other_sign():
    time, diff, triggers = load("swapped.txt")
    with pytest.raises(MeasurementError):
        find_pulses(time, diff, triggers, MIN_PEAK)
    pulses = find_pulses(time, diff, triggers, MIN_PEAK, sign=-1)
    assert all(pulse.peak == pytest.approx(0.300, abs=1e-3) for pulse in pulses)
    assert bad_pulses(time, diff, triggers, MIN_PEAK) == 10


@pytest.mark.parametrize("name", ["flat.txt", "missing_pulse.txt", "decay_only.txt", "double_pulse.txt"])
def test_waveforms_without_one_pulse_per_trigger_fail(name):
    time, diff, triggers = load(name)
    with pytest.raises(MeasurementError):
        find_pulses(time, diff, triggers, MIN_PEAK)


def test_bad_pulse_counts():
    for name, expected in [("pulses_tail.txt", 0), ("missing_pulse.txt", 1),
                           ("double_pulse.txt", 1), ("flat.txt", 5)]:
        time, diff, triggers = load(name)
        assert bad_pulses(time, diff, triggers, MIN_PEAK) == expected, name


def test_missing_waveform_file_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "no_such_run.txt")


def test_garbled_waveform_file_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "garbled.txt")


def test_missing_column_fails():
    waves = read_wrdata(CASES / "flat.txt")
    with pytest.raises(WaveformError):
        column(waves, "v(atp)")


def test_too_few_triggers_for_the_residual_fails():
    time, diff, triggers = load("pulses_tail.txt")
    with pytest.raises(MeasurementError):
        residual(time, diff, triggers[:4])


def test_flat_trigger_fails():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasurementError):
        trigger_times(time, np.zeros_like(time))


def test_pulse_cut_off_by_the_window_end_fails():
    time, diff, triggers = load("pulses_tail.txt")
    stop = time < triggers[-1] + 1.6e-9
    with pytest.raises(MeasurementError, match="half-maximum"):
        find_pulses(time[stop], diff[stop], triggers, MIN_PEAK)
