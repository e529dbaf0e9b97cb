import math
from pathlib import Path

import numpy as np
import pytest

from measure.data import MeasureError, read_wrdata
from measure.loop import loop_gain, phase_margin
from measure.response import error_pct, peak
from measure.settling import (Unsettled, excursion_pct, overshoot_pct, peak_pct, period_means, ripple_pct,
                              settle_time, settled_final, worst)
from measure.spectrum import harmonics, thd_db
from records import stepped_means, true_overshoot_pct

CASES = Path(__file__).parent / "cases"


def uneven_time(t_end, count, seed=3):
    """Time points with uneven steps, as ngspice gives them."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * t_end))


# spectrum

def test_thd_of_known_harmonics():
    time = uneven_time(100e-6, 20000)
    frequency = 100e3
    value = 0.45 + 0.025 * np.sin(2 * np.pi * frequency * time) \
        + 0.00025 * np.sin(2 * np.pi * 2 * frequency * time) \
        + 0.0005 * np.cos(2 * np.pi * 3 * frequency * time)
    thd, fundamental = thd_db(time, value, frequency, 100e-6, 10)
    expected = 20 * math.log10(math.hypot(0.00025, 0.0005) / 0.025)
    assert thd == pytest.approx(expected, abs=0.2)
    assert fundamental == pytest.approx(0.025, rel=0.002)


def test_thd_doubles_with_the_harmonic():
    time = uneven_time(50e-6, 20000)
    base = np.sin(2 * np.pi * 1e5 * time)
    small, _ = thd_db(time, base + 0.01 * np.sin(2 * np.pi * 3e5 * time), 1e5, 50e-6, 5)
    large, _ = thd_db(time, base + 0.02 * np.sin(2 * np.pi * 3e5 * time), 1e5, 50e-6, 5)
    assert large - small == pytest.approx(6.02, abs=0.1)
    assert small == pytest.approx(-40, abs=0.1)


def test_square_wave_harmonics():
    # A square wave holds only odd harmonics, of 4/(pi k) its height.
    time = np.linspace(0, 40e-6, 80001)
    value = 0.02 * np.sign(np.sin(2 * np.pi * 1e5 * time + 1e-9))
    amplitudes = harmonics(time, value, 1e5, 40e-6, 4)
    assert amplitudes[1] == pytest.approx(4 / math.pi * 0.02, rel=0.01)
    assert amplitudes[3] == pytest.approx(4 / (3 * math.pi) * 0.02, rel=0.02)
    assert amplitudes[2] < 1e-4 * amplitudes[1]


def test_window_outside_data_fails():
    time = np.linspace(0, 10e-6, 1000)
    with pytest.raises(MeasureError):
        thd_db(time, np.sin(2 * np.pi * 1e5 * time), 1e5, 20e-6, 10)


def test_no_signal_fails():
    time = np.linspace(0, 10e-6, 1000)
    with pytest.raises(MeasureError):
        thd_db(time, np.zeros_like(time), 1e5, 10e-6, 1)


# response

def test_peak_of_known_band_pass():
    frequency, magnitude = np.loadtxt(CASES / "bandpass_100k_q2.dat", unpack=True)
    centre, gain = peak(frequency, magnitude)
    assert centre == pytest.approx(1e5, rel=0.003)
    assert gain == pytest.approx(20 * math.log10(1.2), abs=0.02)
    assert error_pct(centre, 2e5) == pytest.approx(50, abs=0.5)
    assert error_pct(centre * 2, 1e5) == pytest.approx(100, abs=0.5)


def test_peak_at_sweep_end_fails():
    frequency = np.logspace(3, 4, 20)
    with pytest.raises(MeasureError):
        peak(frequency, frequency)


def test_negative_magnitude_fails():
    with pytest.raises(MeasureError):
        peak([1, 2, 3], [1, -2, 1])


# settling

def test_period_means_remove_ripple():
    time = uneven_time(20e-6, 40000)
    value = 2.0 + 0.3 * np.sin(2 * np.pi * 1e6 * time)
    _, means = period_means(time, value, 1e-6, 0, 20e-6)
    assert len(means) == 20
    assert np.allclose(means, 2.0, atol=1e-3)


def test_settle_of_known_exponential():
    # 1% of a unit step is reached at tau ln 100.
    tau = 6e-6
    time = uneven_time(100e-6, 50000)
    value = 1.0 - np.exp(-time / tau)
    centres, means = period_means(time, value, 0.1e-6, 0, 100e-6)
    settle = settle_time(centres, means, 0.01)
    assert settle == pytest.approx(tau * math.log(100), rel=0.03)


def test_settle_of_falling_step():
    time = uneven_time(100e-6, 50000)
    value = 1.0 + np.exp(-time / 6e-6)
    centres, means = period_means(time, value, 0.1e-6, 0, 100e-6)
    assert settle_time(centres, means, 0.01) == pytest.approx(6e-6 * math.log(100), rel=0.03)


def test_unsettled_record_fails():
    time = np.linspace(0, 10e-6, 1001)
    centres, means = period_means(time, 1 - np.exp(-time / 20e-6), 1e-6, 0, 10e-6)
    with pytest.raises(MeasureError):
        settle_time(centres, means, 0.001, final=1.0)


def test_settled_final_is_the_mean_of_the_last_periods():
    means = np.concatenate((np.linspace(1.0, 2.0, 30), np.full(60, 2.0)))
    means[-20:] += np.tile([1e-3, -1e-3], 10)
    assert settled_final(means) == pytest.approx(2.0, rel=1e-9)
    assert settled_final(0.5 * means) == pytest.approx(1.0, rel=1e-9)


def test_moving_record_fails():
    # 0.31% between the halves of the last 20 periods, rising or falling, is still moving.
    rising = 1.0 + np.linspace(0, 0.0186, 60)
    with pytest.raises(Unsettled):
        settled_final(rising)
    with pytest.raises(Unsettled):
        settled_final(rising[::-1])
    # 0.1% between the halves of each window, but 0.3% between the windows
    with pytest.raises(Unsettled, match="final value moved"):
        settled_final(1.0 + np.linspace(0, 0.0059, 60))
    assert settled_final(1.0 + np.linspace(0, 0.0059, 60), gap=10) == pytest.approx(1.00495, rel=1e-6)


def test_windows_that_disagree_are_not_settled():
    # each window flat, 30 periods apart, 0.3% or 0.1% apart from each other, in either direction
    for level in (1.003, 1 / 1.003):
        with pytest.raises(Unsettled, match="final value moved"):
            settled_final(np.concatenate((np.ones(40), np.full(30, level))))
    assert settled_final(np.concatenate((np.ones(40), np.full(30, 1.001)))) == pytest.approx(1.001)
    # a window 30 periods before the end that moves across a level equal to the final one
    for slope in (1, -1):
        means = np.ones(70)
        means[20:40] = 1 + slope * np.linspace(-0.003, 0.003, 20)
        with pytest.raises(Unsettled, match="ending 30 periods"):
            settled_final(means)
        means[20:40] = 1 + slope * np.linspace(-0.001, 0.001, 20)
        assert settled_final(means) == 1.0


def test_chop_alternation_is_not_movement():
    # alternate periods 1% apart, as the chopped replica gives, with no drift
    means = 1.0 + 0.005 * np.tile([1, -1], 30)
    assert settled_final(means) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(MeasureError):
        settled_final(means, periods=19)


def test_short_or_empty_record_fails():
    with pytest.raises(MeasureError, match="shorter than 50"):
        settled_final(np.ones(49))
    assert settled_final(np.ones(50)) == 1.0
    with pytest.raises(MeasureError):
        settled_final(np.ones(50), gap=0)
    with pytest.raises(MeasureError):
        settled_final(np.zeros(55))
    with pytest.raises(MeasureError):
        settled_final(np.full(55, np.nan))


def first_check(means, period, rule, start=49.8e-6, end=400e-6):
    """End of the record at the first check, every 2 us as in the decks, where `rule` accepts it."""
    for check in np.arange(start, end, 2e-6):
        count = int(np.floor(check / period + 1e-9))
        if count > len(means):
            break
        try:
            rule(means[:count])
        except Unsettled:
            continue
        return check, count
    return None, None


def test_ringing_loop_is_not_settled_at_its_first_peak():
    # zeta 0.35 and a 10 kHz crossing overshoot by 31%, peaking 47 us after the step
    period = 1e-6 / 1.05
    _, means = stepped_means(0.35)
    before = 200e-9 * 1.005

    def last_window_only(record):
        last = record[-20:]
        moved = abs(np.mean(last[10:]) - np.mean(last[:10])) / np.mean(last)
        if moved >= 0.002:
            raise Unsettled("moving")

    check, count = first_check(means, period, last_window_only, start=19.8e-6)
    assert 40e-6 < check < 70e-6
    assert overshoot_pct(means[:count], before, np.mean(means[count - 20:count])) < 5
    with pytest.raises(Unsettled):
        settled_final(means[:count], gap=32)
    # within the lock bench's 150 us cap after the step, no check accepts the record
    assert first_check(means, period, lambda record: settled_final(record, gap=32), end=150e-6)[0] is None
    # the whole record settles, and reads the overshoot whichever way the step goes
    final = settled_final(means, gap=32)
    assert final == pytest.approx(200e-9 * 1.055, rel=1e-3)
    assert overshoot_pct(means, before, final) == pytest.approx(true_overshoot_pct(0.35), abs=1)
    _, falling = stepped_means(0.35, step=-0.05)
    assert overshoot_pct(falling, before, settled_final(falling, gap=32)) == \
        pytest.approx(true_overshoot_pct(0.35), abs=1)


def test_damped_loop_settles():
    period = 1e-6 / 1.05
    _, means = stepped_means(0.8)
    check, count = first_check(means, period, lambda record: settled_final(record, gap=32))
    assert 60e-6 < check < 100e-6
    final = settled_final(means[:count], gap=32)
    assert final == pytest.approx(200e-9 * 1.055, rel=1.5e-3)
    assert overshoot_pct(means[:count], 200e-9 * 1.005, final) == pytest.approx(true_overshoot_pct(0.8), abs=1)


def test_peak_in_both_signs():
    assert peak_pct([1.0, 2.0, 1.5, 1.0], 1.0) == pytest.approx(100)
    assert peak_pct([1.0, 0.25, 0.9, 1.0], 1.0) == pytest.approx(-75)
    assert peak_pct([1.0, 0.25, 2.0, 1.0], 1.0) == pytest.approx(100)
    assert peak_pct([1.0, 2.0, 0.25, 1.0], 1.0) == pytest.approx(100)


def test_overshoot_of_known_response():
    # Second-order step with zeta = 0.5 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3%.
    zeta, omega = 0.5, 2 * np.pi * 25e3
    time = np.linspace(0, 400e-6, 40001)
    damped = omega * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * time) * (np.cos(damped * time)
                                                    + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * time))
    rising = 1.0 + 0.05 * response
    falling = 1.0 - 0.05 * response
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert overshoot_pct(rising, 1.0) == pytest.approx(expected, abs=0.3)
    assert overshoot_pct(falling, 1.0) == pytest.approx(expected, abs=0.3)
    assert overshoot_pct(1.0 + 0.05 * (1 - np.exp(-time / 1e-5)), 1.0) == pytest.approx(0, abs=1e-6)


def test_ripple_of_known_wave():
    time = np.linspace(0, 10e-6, 10001)
    value = 1.0 + 0.02 * np.sin(2 * np.pi * 1e6 * time)
    assert ripple_pct(time, value, 0, 10e-6) == pytest.approx(4.0, rel=0.01)


def test_worst_in_both_orders():
    assert worst({"thd_100k": -50.0, "thd_20k": -42.0}) == ("thd_20k", -42.0)
    assert worst({"thd_20k": -42.0, "thd_100k": -50.0}) == ("thd_20k", -42.0)
    assert worst({"a": 3.0, "b": 7.0}, larger_is_worse=False) == ("a", 3.0)
    assert worst({"b": 7.0, "a": 3.0}, larger_is_worse=False) == ("a", 3.0)


def test_worst_of_missing_value_fails():
    with pytest.raises(MeasureError):
        worst({"thd_100k": -50.0, "thd_20k": float("nan")})
    with pytest.raises(MeasureError):
        worst({})


def test_excursion_from_the_window_start_in_both_signs():
    times = np.arange(10) + 0.5
    means = np.array([0.0, 0.4, 1.3, 0.9, 1.05, 1.0, 1.0, 1.0, 1.0, 1.0])
    # the first period is before the window, the second 60% low, the third 30% high
    assert excursion_pct(times, means, 1.0, 1.0) == pytest.approx(-60)
    assert excursion_pct(times, means, 1.0, 2.0) == pytest.approx(30)
    assert excursion_pct(times, 2 - means, 1.0, 2.0) == pytest.approx(-30)
    assert excursion_pct(times, means * 2, 2.0, 3.0) == pytest.approx(-10)


def test_excursion_without_periods_fails():
    with pytest.raises(MeasureError):
        excursion_pct(np.arange(3) + 0.5, np.ones(3), 1.0, 5.0)
    with pytest.raises(MeasureError):
        excursion_pct([], [], 1.0, 0.0)
    with pytest.raises(MeasureError):
        excursion_pct(np.arange(3) + 0.5, np.ones(3), 0.0, 0.0)


# loop gain

def two_pole_loop(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_margin_of_known_two_pole_loop():
    frequency = np.logspace(1, 8, 561)
    # 1000 with poles at 1 kHz and 1 MHz: unity at 786 kHz, 51.8 degrees
    margin, crossing = phase_margin(frequency, two_pole_loop(frequency, 1000, 1e3, 1e6))
    squared = np.roots([1e-18, 1e-6 + 1e-12, 1 - 1e6])
    unity = math.sqrt(max(squared.real))
    assert unity == pytest.approx(786e3, rel=0.01)
    assert crossing == pytest.approx(unity, rel=0.002)
    assert margin == pytest.approx(180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e6)), abs=0.1)


def test_margin_sign_of_positive_feedback():
    frequency = np.logspace(1, 8, 561)
    margin, _ = phase_margin(frequency, -two_pole_loop(frequency, 1000, 1e3, 1e6))
    assert margin == pytest.approx(51.8 - 180, abs=0.2)


def test_margin_with_a_zero_at_dc_reads_modulo_360():
    frequency = np.logspace(1, 8, 561)
    s = 2j * np.pi * frequency
    loop = two_pole_loop(frequency, 1000, 1e3, 1e6) * (s / (s + 2 * np.pi * 10))
    assert phase_margin(frequency, loop)[0] == pytest.approx(
        phase_margin(frequency, two_pole_loop(frequency, 1000, 1e3, 1e6))[0], abs=0.5)


def test_worst_of_two_crossings_in_both_orders():
    frequency = np.logspace(1, 8, 561)
    low = two_pole_loop(frequency, 1000, 1e3, 1e6)
    high = two_pole_loop(frequency, 100, 1e3, 1e6)
    assert phase_margin(frequency, low)[0] < phase_margin(frequency, high)[0]
    margins = {"a": phase_margin(frequency, low)[0], "b": phase_margin(frequency, high)[0]}
    assert worst(margins, larger_is_worse=False)[0] == "a"
    assert worst(dict(reversed(list(margins.items()))), larger_is_worse=False)[0] == "a"


def test_double_injection_on_known_loop():
    # ngspice run of tests/cases/known_loop.sp: 10 uS into 1 MOhm || 100 pF, 1 mS into 100 kOhm || 2 pF,
    # fed back through a 100 kOhm divider loaded by 0.2 pF, so the break is loaded on both sides
    frequency, (v_re, v_im, i_re, i_im) = read_wrdata(CASES / "known_loop.dat", 4)
    measured = loop_gain(v_re + 1j * v_im, i_re + 1j * i_im)
    s = 2j * np.pi * frequency
    node_in = 1 / (1 / 1e5 + s * 0.2e-12)
    divider = 1e5 + node_in
    first = 1 / (1 / 1e6 + s * 100e-12)
    second = 1 / (1 / 1e5 + s * 2e-12 + 1 / divider)
    exact = 10e-6 * first * 1e-3 * second * node_in / divider
    assert np.max(np.abs(measured / exact - 1)) < 1e-3
    assert phase_margin(frequency, measured)[0] == pytest.approx(phase_margin(frequency, exact)[0], abs=0.1)
    assert phase_margin(frequency, measured)[0] == pytest.approx(65.66, abs=0.1)


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(1, 8, 100)
    with pytest.raises(MeasureError):
        phase_margin(frequency, 0.5 * two_pole_loop(frequency, 1, 1e3, 1e6))


def test_garbled_loop_fails():
    frequency = np.logspace(1, 8, 100)
    loop = two_pole_loop(frequency, 1000, 1e3, 1e6)
    loop[50] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(frequency, loop)
    with pytest.raises(MeasureError):
        phase_margin(frequency[::-1], two_pole_loop(frequency, 1000, 1e3, 1e6))
    with pytest.raises(MeasureError):
        phase_margin(frequency[:1], loop[:1])


# files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.dat", 1)


@pytest.mark.parametrize("name", ["garbled.dat", "not_a_number.dat", "text_in_data.dat", "empty.dat"])
def test_bad_file_fails(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, 2 if name == "garbled.dat" else 1)


def test_wrdata_columns(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" 0 1 0 2\n 1e-6 3 1e-6 4\n")
    scale, (first, second) = read_wrdata(path, 2)
    assert list(scale) == [0, 1e-6]
    assert list(first) == [1, 3] and list(second) == [2, 4]
