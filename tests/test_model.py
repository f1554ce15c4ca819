"""Fits, crossings and the loop parts of the start-up model bench."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from model import EN_STEP, analyse_ota, bessel_ratio, crossing, crossing_rate, delay_from_record, tanh_fit  # noqa: E402
from xomeasure import MeasurementError  # noqa: E402


def test_tanh_fit_recovers_a_rising_transfer():
    x = np.linspace(0, 1.8, 91)
    y = 5e-6 + 95e-6 * 0.5 * (1 + np.tanh((x - 0.9) / 0.3))
    fit = tanh_fit(x, y, rising=True)
    # the ends of the sweep sit just inside the rails, so the fit is close, not exact
    assert fit["mid"] == pytest.approx(0.9, abs=0.01)
    assert fit["width"] == pytest.approx(0.3, rel=0.05)
    assert fit["error"] < 0.02


def test_tanh_fit_recovers_a_falling_transfer():
    x = np.linspace(-0.3, 0.3, 301)
    y = 0.4 + 1.3 * 0.5 * (1 - np.tanh((x + 0.04) / 0.07))
    fit = tanh_fit(x, y, rising=False)
    assert fit["mid"] == pytest.approx(-0.04, abs=0.002)
    assert fit["width"] == pytest.approx(0.07, rel=0.02)


def test_tanh_fit_refuses_a_flat_transfer():
    with pytest.raises(MeasurementError):
        tanh_fit(np.linspace(0, 1, 11), np.ones(11), rising=True)


def test_crossing_between_steps():
    assert crossing([0.80, 0.85, 0.90], [60.0, 45.0, 30.0], 40.0) == pytest.approx(0.8667, abs=1e-4)


def test_crossing_beyond_the_steps():
    # 60 to 50 ohm over the first two steps reaches 40 ohm at 0.9
    assert crossing([0.80, 0.85, 0.88], [60.0, 50.0, 45.0], 40.0) == pytest.approx(0.91, abs=1e-9)


def test_bessel_ratio_against_tables():
    # I1(1)/I0(1) = 0.5651591/1.2660659, I1(5)/I0(5) = 24.335642/27.239872
    ratio, _ = bessel_ratio(np.array([1.0, 5.0]))
    assert ratio == pytest.approx([0.446390, 0.893383], abs=1e-5)


def test_bessel_log_slope_numerically():
    x = 3.0
    step = 1e-5
    ratio_low, _ = bessel_ratio(np.array([x - step]))
    ratio_high, _ = bessel_ratio(np.array([x + step]))
    expected = x * (math.log(ratio_high[0]) - math.log(ratio_low[0])) / (2 * step)
    _, slope = bessel_ratio(np.array([x]))
    assert slope[0] == pytest.approx(expected, rel=1e-5)


def test_crossing_rate_of_known_edges():
    assert crossing_rate({"edge_first": 1.2e-2, "edge_span": 100 / 9.95e6}, "edge") == pytest.approx(9.95e6)
    # on the fundamental the same count of edges takes three times as long
    assert crossing_rate({"end_first": 1.2e-2, "end_span": 300 / 9.95e6}, "end") == pytest.approx(3.3167e6, rel=1e-4)


def test_crossing_rate_refuses_missing_or_swapped_edges():
    # the deck leaves -1 in a measure that fails, so a missing last edge gives a negative span
    with pytest.raises(MeasurementError):
        crossing_rate({"edge_first": -1, "edge_span": 0}, "edge")
    with pytest.raises(MeasurementError):
        crossing_rate({"edge_first": 1.2e-2, "edge_span": -1.2e-2 - 1}, "edge")
    with pytest.raises(KeyError):
        crossing_rate({"edge_first": 1.2e-2, "edge_span": 1e-5}, "end")


def delay_record(reset_at, gate_tau):
    """RSTN rising reset_at after EN, and the gate falling by 0.2 V with gate_tau from then on."""
    t = np.arange(0, 200e-6, 20e-9)
    rstn = np.where(t > EN_STEP + reset_at, 1.8, 0.0)
    after = np.clip(t - EN_STEP - reset_at, 0, None)
    gate = 0.6 + 0.2 * np.exp(-after / gate_tau)
    return t, rstn, gate


def test_delay_from_record_known_answer():
    t, rstn, gate = delay_record(3e-6, 5e-6)
    reset, settle = delay_from_record(t, rstn, [gate], 1.8)
    assert reset == pytest.approx(3e-6, abs=0.05e-6)
    # 0.2 V decays into the 10 mV band after 5 us times ln 20
    assert settle == pytest.approx(3e-6 + 5e-6 * math.log(20), abs=0.05e-6)


def test_delay_from_record_takes_the_later_level_in_either_order():
    t, rstn, fast = delay_record(3e-6, 5e-6)
    slow = delay_record(3e-6, 10e-6)[2]
    expected = 3e-6 + 10e-6 * math.log(20)
    assert delay_from_record(t, rstn, [fast, slow], 1.8)[1] == pytest.approx(expected, abs=0.05e-6)
    assert delay_from_record(t, rstn, [slow, fast], 1.8)[1] == pytest.approx(expected, abs=0.05e-6)


def test_delay_from_record_is_at_least_the_reset():
    t, rstn, gate = delay_record(4e-6, 5e-6)
    level = np.full_like(t, 0.7)
    assert delay_from_record(t, rstn, [level], 1.8) == pytest.approx((4e-6, 4e-6), abs=0.05e-6)


def test_delay_from_record_refuses_a_missing_reset_or_a_moving_level():
    t, rstn, gate = delay_record(3e-6, 5e-6)
    with pytest.raises(MeasurementError):
        delay_from_record(t, np.zeros_like(t), [gate], 1.8)
    t, rstn, gate = delay_record(3e-6, 100e-6)
    with pytest.raises(MeasurementError):
        delay_from_record(t, rstn, [gate], 1.8)


def write_ota_sweep(folder, trip):
    """Falling OTA transfer with AMPOK stepping to the rail at the difference trip."""
    difference = np.linspace(-0.3, 0.3, 301)
    vctl = 0.45 + 1.12 * 0.5 * (1 - np.tanh((difference + 0.04) / 0.06))
    ampok = np.where(difference > trip, 1.62, 0.0)
    rows = ["v-sweep v(vctl) v(ampok)"] + [f"{x:.6e} {v:.6e} {a:.6e}" for x, v, a in zip(difference, vctl, ampok)]
    (folder / "ota_ovt_hi.dat").write_text("\n".join(rows) + "\n")


def test_analyse_ota_gives_the_trip_as_difference_and_vctl(tmp_path):
    # the trip lies halfway between the samples at -0.200 and -0.198 V
    write_ota_sweep(tmp_path, -0.199)
    ota = analyse_ota(tmp_path, "ovt_hi", 1.62)
    assert ota["ampok_difference"] == pytest.approx(-0.199, abs=1e-6)
    expected = 0.45 + 1.12 * 0.5 * (1 - math.tanh((-0.199 + 0.04) / 0.06))
    assert ota["ampok_vctl"] == pytest.approx(expected, abs=2e-3)


def test_analyse_ota_refuses_an_ampok_that_never_switches(tmp_path):
    write_ota_sweep(tmp_path, 0.5)
    with pytest.raises(MeasurementError):
        analyse_ota(tmp_path, "ovt_hi", 1.62)
