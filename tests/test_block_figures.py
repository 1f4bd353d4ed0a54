import math

import numpy as np
import pytest

import block_figures as figures
from adc_measure import MeasureError


def test_gain_removes_the_offset_and_keeps_the_sign():
    # out = 18 in + 5 mV offset
    assert figures.differential_gain(7.8e-3, 18 * 7.8e-3 + 5e-3, -7.8e-3, -18 * 7.8e-3 + 5e-3) == pytest.approx(18)
    assert figures.differential_gain(-7.8e-3, -18 * 7.8e-3 + 5e-3, 7.8e-3, 18 * 7.8e-3 + 5e-3) == pytest.approx(18)
    assert figures.differential_gain(7.8e-3, -0.14, -7.8e-3, 0.14) == pytest.approx(-17.95, rel=1e-3)


def test_gain_needs_two_inputs():
    with pytest.raises(MeasureError):
        figures.differential_gain(1e-3, 0.1, 1e-3, 0.1)


def test_energy_of_a_known_pulse():
    # 10 uA for 62.5 ns in each of 16 conversions from 1.2 V: 0.75 pJ per conversion.
    time = np.arange(0, 16e-6, 0.5e-9)
    on = (time % 1e-6) < 62.5e-9
    table = {"time": time, "i(vdd)": np.where(on, -10e-6, 0.0)}
    energy = figures.energy_per_conversion_pj(table, "i(vdd)", 1.2, 0.0, 16e-6 - 0.5e-9, 16)
    assert energy == pytest.approx(0.75, rel=0.01)


def test_mean_current_of_a_known_pulse():
    # 40 nA for half of a 100 ns window delivers 20 nA on average; a sink reads negative.
    time = np.linspace(0, 200e-9, 2001)
    table = {"time": time, "i(vd1)": np.where(time < 150e-9, -40e-9, 0.0)}
    assert figures.mean_current(table, "i(vd1)", 100e-9, 200e-9) == pytest.approx(20e-9, rel=0.01)
    table["i(vd1)"] = -table["i(vd1)"]
    assert figures.mean_current(table, "i(vd1)", 100e-9, 200e-9) == pytest.approx(-20e-9, rel=0.01)


def test_energy_window_outside_the_record_fails():
    table = {"time": np.linspace(0, 1e-6, 11), "i(vdd)": np.zeros(11)}
    with pytest.raises(MeasureError):
        figures.energy_per_conversion_pj(table, "i(vdd)", 1.2, 0.0, 2e-6, 1)


def exponential(tau, final=0.6, length=2e-6):
    time = np.linspace(0, length, 20001)
    return {"time": time, "vb": final * (1 - np.exp(-time / tau))}


def test_settling_of_an_exponential():
    # Within 0.1 % after ln(1000) = 6.91 time constants.
    assert figures.settle_ns(exponential(50e-9), "vb", 0.0, 1e-3) == pytest.approx(6.908 * 50, rel=0.01)
    assert figures.settle_ns(exponential(100e-9), "vb", 0.0, 1e-3) == pytest.approx(6.908 * 100, rel=0.01)


def test_settling_counts_a_late_excursion():
    table = exponential(50e-9)
    table["vb"][(table["time"] > 1e-6) & (table["time"] < 1.01e-6)] += 0.01
    assert figures.settle_ns(table, "vb", 0.0, 1e-3) == pytest.approx(1010, abs=1)


def test_unsettled_record_fails():
    with pytest.raises(MeasureError, match="not settled"):
        figures.settle_ns(exponential(1e-6, length=1e-6), "vb", 0.0, 1e-3)


def test_worst_idle_in_either_order():
    points = {"slot12_high": 12e-9, "refresh_slot5": -85e-9, "between": 3e-9}
    assert figures.worst_idle_na(points) == ("refresh_slot5", pytest.approx(85))
    assert figures.worst_idle_na(dict(reversed(list(points.items())))) == ("refresh_slot5", pytest.approx(85))


def test_idle_without_points_or_with_nan_fails():
    with pytest.raises(MeasureError):
        figures.worst_idle_na({})
    with pytest.raises(MeasureError):
        figures.worst_idle_na({"slot12_low": math.nan})
    with pytest.raises(MeasureError):
        figures.worst_idle_na({"slot12_high": 5e-9, "slot12_low": math.nan})
