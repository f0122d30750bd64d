"""Tests of the bench-level picks in the post scripts."""

import numpy as np
import pytest

import loop


def test_loop_margin_takes_the_worse_when_raw_is_worse():
    frequency = np.logspace(3, 9, 1201)
    s = 1j * frequency
    gain = 3000.0 / ((1 + s / 1e3) * (1 + s / 2e6) * (1 + s / 4e6))
    raw, averaged, worst = loop.margins(frequency, gain)
    assert raw[1] < averaged[1]
    assert worst == raw[1]
    assert averaged[0] < raw[0]


def test_loop_margin_takes_the_worse_when_averaged_is_worse():
    frequency = np.logspace(3, 9, 1201)
    s = 1j * frequency
    # Two integrators and a zero: the phase recovers above the zero, so the lower,
    # duty-scaled crossover has the smaller margin
    gain = (2e5 / s) ** 2 * (1 + s / 1e5)
    raw, averaged, worst = loop.margins(frequency, gain)
    assert averaged[1] < raw[1]
    assert worst == averaged[1]


def test_tap_flatness_of_a_pole_at_five_megahertz():
    frequency = np.logspace(4, 8, 401)
    response = 0.137 / (1 + 1j * frequency / 5e6)
    gain_db, phase_deg = loop.tap_flatness(frequency, response)
    top = frequency[frequency <= 5e6][-1] / 5e6
    assert gain_db == pytest.approx(10 * np.log10(1 + top ** 2), abs=0.01)
    assert phase_deg == pytest.approx(np.degrees(np.arctan(top) - np.arctan(1e4 / 5e6)), abs=0.02)
    assert gain_db > 2.8


def test_tap_flatness_of_a_flat_tap():
    frequency = np.logspace(4, 8, 401)
    gain_db, phase_deg = loop.tap_flatness(frequency, np.full(frequency.shape, 0.137 + 0j))
    assert gain_db == pytest.approx(0.0, abs=1e-9)
    assert phase_deg == pytest.approx(0.0, abs=1e-9)
