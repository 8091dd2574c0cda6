import numpy as np
import pytest

from tidypulse import model


def test_high_pass_of_a_step_follows_its_closed_form():
    tau = 4e-9
    time = np.linspace(0.0, 20e-9, 2001)
    step = np.where(time >= 1e-9, 0.3, 0.0)
    # a 10 ps ramp stands for the step edge
    step = np.clip((time - 1e-9) / 10e-12, 0.0, 1.0) * 0.3
    output = model.high_pass(time, step, tau)
    expected = np.where(time >= 1e-9 + 10e-12,
                        0.3 * tau / 10e-12 * (1 - np.exp(-10e-12 / tau))
                        * np.exp(-(time - 1e-9 - 10e-12) / tau), output)
    after = time > 1.1e-9
    assert np.max(np.abs(output[after] - expected[after])) < 1e-6
    assert output[np.searchsorted(time, 5e-9)] == pytest.approx(0.3 * np.exp(-1.0), rel=1e-2)


def test_high_pass_of_a_ramp_settles_at_slope_times_tau():
    tau = 2e-9
    time = np.linspace(0.0, 30e-9, 3001)
    output = model.high_pass(time, 1e7 * time, tau)
    assert output[-1] == pytest.approx(1e7 * tau, rel=1e-6)


def test_gaussian_has_the_width_it_is_given():
    time = np.linspace(0.0, 5e-9, 50001)
    wave = model.gaussian(time, 2e-9, 1.0e-9, 0.4)
    assert np.max(wave) == pytest.approx(0.4, rel=1e-6)
    assert model.width_at_half(time, wave) == pytest.approx(1.0e-9, rel=1e-4)


def test_width_at_half_of_a_rectangle_and_a_cut_pulse():
    time = np.linspace(0.0, 10e-9, 1001)
    wave = np.where((time > 2e-9) & (time < 4.5e-9), 1.0, 0.0)
    assert model.width_at_half(time, wave) == pytest.approx(2.5e-9, abs=2e-11)
    with pytest.raises(ValueError):
        model.width_at_half(time, np.where(time > 8e-9, 1.0, 0.0))


def test_pulse_tail_of_a_short_pulse_matches_the_high_pass():
    tau, period = 4e-9, 10e-9
    time = np.linspace(0.0, period, 100001)
    pulse = model.gaussian(time, 1e-9, 0.05e-9, 0.2)
    area = np.trapezoid(pulse, time)
    output = model.high_pass(time, pulse, tau)
    after = 8e-9
    assert output[np.searchsorted(time, after)] == pytest.approx(
        model.pulse_tail(after - 1e-9, area, tau), rel=1e-2)
    assert model.pulse_tail(0.0, area, tau) < 0


def test_periodic_tail_is_the_sum_of_every_earlier_tail():
    tau, period, area = 4e-9, 10e-9, 0.44e-9
    after = 7.5e-9
    summed = sum(model.pulse_tail(after + count * period, area, tau) for count in range(200))
    assert model.periodic_tail(after, area, tau, period) == pytest.approx(summed, rel=1e-12)
    assert model.periodic_tail(after, area, tau, period) / model.pulse_tail(after, area, tau) == \
        pytest.approx(1 / (1 - np.exp(-2.5)), rel=1e-12)


def test_periodic_state_is_the_summed_geometric_series():
    transition = np.array([[0.6, 0.1], [-0.2, 0.3]])
    forced = np.array([0.05, -0.02])
    summed = sum(np.linalg.matrix_power(transition, power) @ forced for power in range(400))
    state = model.periodic_state(transition, forced)
    assert np.allclose(state, summed, rtol=1e-10)
    assert np.allclose(transition @ state + forced, state)


def test_reset_left_and_release_step():
    assert model.reset_left(0.1, 4e-9, 20.0, 20.0, 5e-12) == pytest.approx(0.1 * np.exp(-20.0))
    assert model.release_step(2e-15, 1e-15, 1e-12, 1e-12) == pytest.approx(1e-3)
    assert model.release_step(1e-15, 2e-15, 1e-12, 1e-12) == pytest.approx(-1e-3)
    assert model.release_step(3e-15, 3e-15, 2e-12, 1e-12) == pytest.approx(-1.5e-3)


def test_amplitude_and_ramp_time():
    assert model.amplitude(300e-6, 700.0) == pytest.approx(0.21)
    assert model.ramp_time(1.2, 40e-6 / 50e-15) == pytest.approx(1.5e-9)


def test_jitter_is_a_quadrature_sum():
    assert model.jitter([3e-3, 4e-3], [1e9, 1e9]) == pytest.approx(5e-12)
    assert model.jitter([1e-3], [-1e9]) == pytest.approx(1e-12)


def test_line_of_a_cosine_and_of_a_gated_waveform():
    period = 10e-9
    time = np.linspace(0.0, period, 20001)
    wave = 0.2 * np.cos(2 * np.pi * time / period + 0.3) + 0.05
    assert model.line(time, wave, period) == pytest.approx(0.2, rel=1e-4)

    # a flat 1 mV over the last nanosecond: 2/T times the line of a 1 ns gate
    flat = np.full_like(time, 1e-3)
    expected = 2 / period * 1e-3 * abs(
        (np.exp(-2j * np.pi * 1.0) - np.exp(-2j * np.pi * 0.9)) / (-2j * np.pi / period))
    assert model.line(time, flat, period, 9e-9, period) == pytest.approx(expected, rel=1e-3)
    assert model.rejection_db(1e-3, 0.1) == pytest.approx(40.0)
    assert model.rejection_db(0.1, 1e-3) == pytest.approx(-40.0)


def test_side_admittance_limits():
    r, c, c_out, c_pu = 850.0, 6e-12, 0.2e-12, 0.3e-12
    low = model.side_admittance(2 * np.pi * 1e3, r, c, c_out, 1.0 / 20.0, c_pu)
    assert 1 / low.real == pytest.approx(r, rel=1e-3)
    middle = model.side_admittance(2 * np.pi * 50e6, r, c, c_out, 1.0 / 0.01, c_pu)
    assert middle.imag / (2 * np.pi * 50e6) == pytest.approx(c + c_out, rel=1e-3)
    floating = model.side_admittance(2 * np.pi * 50e6, r, c, c_out, 0.0, c_pu)
    assert floating.imag / (2 * np.pi * 50e6) == pytest.approx(c_out + c * c_pu / (c + c_pu), rel=1e-3)


def constant_shaper(charge, width, rest_conductance):
    """A Gaussian pulse current of a given charge at 2 ns and a linear rest device."""
    time = np.linspace(0.0, 10e-9, 1001)
    levels = np.array([-1.0, 1.0])
    pulse = model.gaussian(time, 2e-9, width, 1.0)
    pulse *= charge / np.trapezoid(pulse, time)
    rows = np.array([pulse - rest_conductance * level for level in levels])
    return model.Shaper(time, levels, rows)


def test_side_run_is_a_first_order_high_pass_of_a_stiff_node():
    filt = model.Filter(r=800.0, c=6e-12, c_out=1e-15, c_pu=1e-9, g_rest=0.0, r_clamp=20.0, r_on=20.0)
    shaper = constant_shaper(1e-10, 0.5e-9, 0.0)
    time, node, output, state = model.side_run(shaper, filt, 10e-9, 1, step=5e-12)
    through_r = np.trapezoid(output, time) / filt.r
    assert filt.c_pu * state[0] + filt.c_out * state[1] + through_r == pytest.approx(1e-10, rel=1e-4)
    expected = model.high_pass(time, node, filt.r * filt.c)
    assert np.max(np.abs(output - expected)) < 1e-3 * np.max(node)
    assert 0 < output[-1] < 0.25 * np.max(output)


def test_side_run_keeps_charge_over_capacitance_on_a_floating_node():
    filt = model.Filter(r=800.0, c=6e-12, c_out=0.2e-12, c_pu=0.3e-12, g_rest=0.0, r_clamp=20.0, r_on=20.0)
    shaper = constant_shaper(0.3e-12, 0.5e-9, 0.0)
    time, node, output, state = model.side_run(shaper, filt, 10e-9, 1, step=5e-12)
    assert state[0] == pytest.approx(0.3e-12 / (filt.c + filt.c_pu), rel=1e-3)
    area = np.trapezoid(output, time)
    assert area == pytest.approx(filt.r * 0.3e-12 * filt.c / (filt.c + filt.c_pu), rel=1e-3)


def test_side_run_with_reset_discharges_and_releases():
    filt = model.Filter(r=800.0, c=6e-12, c_out=0.2e-12, c_pu=0.3e-12, g_rest=0.0, r_clamp=20.0, r_on=20.0)
    shaper = constant_shaper(0.3e-12, 0.5e-9, 0.0)
    timing = model.Timing(clamp_open=0.5e-9, close=4e-9, clamp_close=4.05e-9, release=7.8e-9)
    time, node, output, state = model.side_run(shaper, filt, 10e-9, 2, reset=True, timing=timing)
    assert abs(state[0] - state[1]) < 1e-6
    assert abs(output[-1]) < 1e-6

    # a release charge alone: a step of q over C + C_out, decaying through R (C + C_out); a stiff
    # clamp keeps the shaper node's own settling from taking charge through R
    filt.r_clamp = 0.5
    time, node, output, state = model.side_run(shaper, filt, 10e-9, 1, reset=True, timing=timing,
                                               charge=-10e-15, idle=True)
    tau = filt.r * (filt.c + filt.c_out)
    moment = np.searchsorted(time, 9e-9)
    expected = -10e-15 / (filt.c + filt.c_out) * np.exp(-(time[moment] - 7.8e-9) / tau)
    assert output[moment] == pytest.approx(expected, rel=2e-2)


def test_steady_state_of_a_linear_side_is_the_summed_series():
    filt = model.Filter(r=800.0, c=6e-12, c_out=0.2e-12, c_pu=0.3e-12, g_rest=1 / 5e3, r_clamp=20.0, r_on=20.0)
    shaper = constant_shaper(0.3e-12, 0.5e-9, filt.g_rest)
    period = 10e-9
    state = model.steady_state(shaper, filt, period)
    assert np.allclose(model.period_map(shaper, filt, period, state), state, atol=1e-7)

    # the same state from the series: x = forced + transition x, with the map's linear parts
    forced = model.period_map(shaper, filt, period, np.zeros(2))
    columns = []
    for unit in np.eye(2) * 1e-3:
        columns.append((model.period_map(shaper, filt, period, unit) - forced) / 1e-3)
    transition = np.array(columns).T
    summed = sum(np.linalg.matrix_power(transition, power) @ forced for power in range(3000))
    assert np.allclose(state, summed, rtol=1e-3, atol=1e-6)
    assert state[0] > 0


def test_resampled_shaper_keeps_its_levels_and_follows_a_bend_without_overshoot():
    time = np.array([0.0, 1e-9])
    levels = np.array([-0.6, -0.55, -0.5, -0.45, -0.3, 0.0])
    rest = 1e-6 * np.exp(-(levels + 0.45) / 0.03) + 20e-6 * (-levels)
    rows = np.column_stack([rest, rest])
    shaper = model.Shaper(time, levels, rows, 5e-3)
    for level, current in zip(levels, rest):
        assert shaper.rest(level) == pytest.approx(current, rel=1e-9)
    fine = np.linspace(-0.6, 0.0, 601)
    resampled = np.array([shaper.rest(level) for level in fine])
    assert np.all(np.diff(resampled) <= 0.0)
    exact = 1e-6 * np.exp(-(-0.525 + 0.45) / 0.03) + 20e-6 * 0.525
    straight = 0.5 * (rest[1] + rest[2])
    assert abs(shaper.rest(-0.525) - exact) < 0.5 * abs(straight - exact)
