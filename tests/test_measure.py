"""Known-answer tests of the waveform measurements."""

import math
import os

import numpy as np
import pytest

import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")


def uneven_time(stop, count, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


def test_mean_of_offset_sine_on_uneven_steps():
    time = uneven_time(10e-6, 20000)
    values = 2.2 + 0.05 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.mean(time, values, 2e-6, 8e-6) == pytest.approx(2.2, abs=2e-5)


def test_mean_weights_by_time_not_by_sample():
    time = np.array([0.0, 1.0, 1.001, 1.002, 1.003, 2.0])
    values = np.array([1.0, 1.0, 3.0, 3.0, 1.0, 1.0])
    assert measure.mean(time, values, 0.0, 2.0) == pytest.approx(1.0, abs=5e-3)


def test_peak_to_peak_of_triangle():
    time = np.linspace(0, 1e-6, 1001)
    values = 2.2 + 0.006 * (2 * np.abs((time * 20e6) % 1 - 0.5) - 0.5)
    assert measure.peak_to_peak(time, values, 0, 1e-6) == pytest.approx(0.006, rel=1e-3)


def test_crossings_find_each_edge_and_direction():
    time = np.linspace(0, 90e-9, 9001)
    square = np.where((time % 50e-9) < 25e-9, 1.2, 0.0)
    rising = measure.crossings(time, square, 0.6, +1)
    falling = measure.crossings(time, square, 0.6, -1)
    assert np.allclose(rising, [50e-9], atol=2e-11)
    assert np.allclose(falling, [25e-9, 75e-9], atol=2e-11)


def test_high_fraction_of_quarter_duty():
    time = np.linspace(0, 1e-6, 100001)
    pulse = np.where((time % 100e-9) < 25e-9, 1.2, 0.0)
    assert measure.high_fraction(time, pulse, 0.6, 0, 1e-6) == pytest.approx(0.25, abs=2e-3)


def pump_pulses(period, pattern, cycles):
    time = np.linspace(0, cycles * period, cycles * 400 + 1)
    index = np.floor(time / period).astype(int) % len(pattern)
    running = np.array(pattern)[index]
    phase = np.where(running & ((time % period) < period / 2), 1.2, 0.0)
    return time, phase


def test_skipped_percent_every_other_cycle():
    time, phase = pump_pulses(50e-9, [True, False], 40)
    assert measure.skipped_percent(time, phase, 0.6, 50e-9, 0.1e-9, 40 * 50e-9 - 0.1e-9) == \
        pytest.approx(50.0, abs=3)


def test_skipped_percent_every_cycle_and_one_in_four():
    time, phase = pump_pulses(50e-9, [True], 40)
    assert measure.skipped_percent(time, phase, 0.6, 50e-9, 0.1e-9, 2e-6) == pytest.approx(0.0, abs=3)
    time, phase = pump_pulses(50e-9, [True, False, False, False], 40)
    assert measure.skipped_percent(time, phase, 0.6, 50e-9, 0.1e-9, 2e-6) == pytest.approx(75.0, abs=3)


def test_skipped_percent_refuses_more_pulses_than_cycles():
    time, phase = pump_pulses(25e-9, [True], 80)
    with pytest.raises(measure.MeasureError):
        measure.skipped_percent(time, phase, 0.6, 50e-9, 0.1e-9, 2e-6)


def test_plateaus_of_a_step_up_and_down():
    time = np.array([0, 8e-6, 8.01e-6, 16e-6, 16.01e-6, 24e-6])
    load = np.array([10e-6, 10e-6, 100e-6, 100e-6, 10e-6, 10e-6])
    dense = np.linspace(0, 24e-6, 24001)
    stretches = measure.plateaus(dense, np.interp(dense, time, load))
    assert [round(level * 1e6) for _, _, level in stretches] == [10, 100, 10]
    assert stretches[0][1] == pytest.approx(8e-6, abs=2e-9)
    assert stretches[1][0] == pytest.approx(8.01e-6, abs=2e-9)


def test_plateaus_of_a_no_load_run_with_leakage_noise():
    # The extracted pump's no-load meter read 2.16 to 2.27 pA, moving with each burst
    time = np.linspace(0, 26e-6, 26001)
    rng = np.random.default_rng(7)
    load = 2.21e-12 + 0.05e-12 * rng.standard_normal(time.size)
    stretches = measure.plateaus(time, load)
    assert len(stretches) == 1
    assert stretches[0][0] == 0.0 and stretches[0][1] == pytest.approx(26e-6)


def test_plateaus_still_see_a_small_load_step():
    time = np.array([0, 10e-6, 10.01e-6, 20e-6])
    load = np.array([0, 0, 1e-6, 1e-6])
    dense = np.linspace(0, 20e-6, 20001)
    stretches = measure.plateaus(dense, np.interp(dense, time, load))
    assert [round(level * 1e6, 3) for _, _, level in stretches] == [0, 1.0]


def test_deviation_takes_the_larger_excursion_in_either_order():
    time = np.linspace(0, 4e-6, 4001)
    dip = 2.2 - 0.040 * np.exp(-((time - 1e-6) / 0.1e-6) ** 2)
    bump = 0.025 * np.exp(-((time - 3e-6) / 0.1e-6) ** 2)
    assert measure.deviation(time, dip + bump, 2.2, 0, 4e-6) == pytest.approx(0.040, rel=1e-3)
    mirrored = 2.2 + 0.040 * np.exp(-((time - 3e-6) / 0.1e-6) ** 2) \
        - 0.025 * np.exp(-((time - 1e-6) / 0.1e-6) ** 2)
    assert measure.deviation(time, mirrored, 2.2, 0, 4e-6) == pytest.approx(0.040, rel=1e-3)


def test_extreme_picks_the_worst_in_both_orders():
    time = np.linspace(0, 1, 5)
    assert measure.extreme(time, np.array([3, -2, 1, 5, 0.0]), 0, 1, "min") == -2
    assert measure.extreme(time, np.array([0.0, 5, 1, -2, 3]), 0, 1, "min") == -2
    assert measure.extreme(time, np.array([0.0, 5, 1, -2, 3]), 0, 1, "max") == 5


def test_settle_time_of_exponential():
    tau = 1e-6
    time = np.linspace(0, 20e-6, 200001)
    start = 1e-6
    values = np.where(time < start, 0.0, 2.2 * (1 - np.exp(-(time - start) / tau)))
    expected = tau * math.log(1 / 0.02)
    assert measure.settle_time(time, values, start, 2.2, 0.02) == pytest.approx(expected, rel=1e-3)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time * 1e6, 0, 2.2, 0.02)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_loop_figures_of_two_pole_loop():
    frequency = np.logspace(3, 9, 1201)
    gain = two_pole(frequency, 1000.0, 1e3, 2e6)
    crossover, margin, gain_margin = measure.loop_figures(frequency, gain)
    # Solve |T| = 1 directly for the known answer
    candidates = np.logspace(5, 7, 200001)
    exact = candidates[np.argmin(np.abs(np.abs(two_pole(candidates, 1000.0, 1e3, 2e6)) - 1))]
    phase = -math.degrees(math.atan(exact / 1e3) + math.atan(exact / 2e6))
    assert crossover == pytest.approx(exact, rel=5e-3)
    assert margin == pytest.approx(180 + phase, abs=0.3)
    assert math.isinf(gain_margin)


def test_loop_figures_gain_margin_of_three_poles():
    frequency = np.logspace(2, 9, 1401)
    s = 1j * frequency
    gain = 100.0 / (1 + s / 1e4) ** 3
    crossover, margin, gain_margin = measure.loop_figures(frequency, gain)
    # Phase reaches -180 degrees at sqrt(3) times the pole, where |T| = 100/8
    assert gain_margin == pytest.approx(-20 * math.log10(100 / 8), abs=0.1)
    assert margin < 0


def test_loop_figures_fail_without_crossover():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(frequency, np.full(frequency.shape, 10.0 + 0j))
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(frequency, np.full(frequency.shape, 0.1 + 0j))


def test_thresholds_of_hysteretic_flag():
    current = np.linspace(0, 0.4e-6, 401)
    rising = np.where(current > 0.2e-6, 1.5, 0.0)
    rises, _ = measure.thresholds(current, rising, 0.75)
    falling_sweep = current[::-1]
    falling = np.where(falling_sweep > 0.16e-6, 1.5, 0.0)
    _, falls = measure.thresholds(falling_sweep, falling, 0.75)
    assert rises == pytest.approx([0.2e-6], abs=1e-9)
    assert falls == pytest.approx([0.16e-6], abs=1e-9)


def test_load_table_reads_header_and_scale(tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text("time v(vout) i(vmeter)\n0 2.2 1e-5\n1e-9 2.21 1e-5\n")
    table = measure.load_table(str(path))
    assert list(table["scale"]) == [0, 1e-9]
    assert table["v(vout)"][1] == 2.21


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "short_row_wrdata.txt", "absent.txt"])
def test_load_table_fails_on_bad_input(name):
    with pytest.raises(measure.MeasureError):
        measure.load_table(os.path.join(CASES, name))


def test_window_outside_data_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean(time, time, 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean(time, time, 0.5e-6, 0.5e-6)


def test_report_refuses_nan(capsys):
    measure.report("eff_pct", 47.25)
    assert capsys.readouterr().out == "eff_pct = 47.25\n"
    with pytest.raises(measure.MeasureError):
        measure.report("eff_pct", float("nan"))
