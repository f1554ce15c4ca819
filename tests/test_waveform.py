import math

import numpy as np
import pytest

from xomeasure import (
    MeasurementError,
    crossings,
    cycle_swings,
    duty_cycle,
    envelope_drift,
    farthest_from,
    frequency,
    fundamental,
    interpolate_where,
    peak_to_peak,
    phase_frequency,
    read_wrdata,
)


def square(freq, duty, cycles, points=400):
    t = np.linspace(0, cycles / freq, cycles * points, endpoint=False)
    phase = (t * freq) % 1.0
    return t, np.where(phase < duty, 1.8, 0.0)


def test_frequency_of_sine():
    t = np.linspace(0, 2e-6, 20001)
    v = 0.85 + 0.4 * np.sin(2 * math.pi * 10.0007e6 * t)
    assert frequency(t, v, 0.85) == pytest.approx(10.0007e6, rel=2e-6)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasurementError):
        frequency(t, np.zeros_like(t), 0.9)


def test_duty_of_square_both_ways():
    t, v = square(10e6, 0.3, 20)
    assert duty_cycle(t, v, 0.9) == pytest.approx(30.0, abs=0.3)
    t, v = square(10e6, 0.7, 20)
    assert duty_cycle(t, v, 0.9) == pytest.approx(70.0, abs=0.3)


def test_duty_of_inverted_is_complement():
    t, v = square(5e6, 0.45, 20)
    assert duty_cycle(t, 1.8 - v, 0.9) == pytest.approx(55.0, abs=0.3)


def test_crossing_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(t, v, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert crossings(t, v, 0.5, rising=False) == pytest.approx([1.5])


def test_fundamental_amplitude_and_phase():
    freq = 10e6
    t = np.linspace(0, 10 / freq, 5001)
    v = 0.3 * np.cos(2 * math.pi * freq * t + 0.5) + 0.05 * np.cos(6 * math.pi * freq * t)
    a = fundamental(t, v, freq)
    assert abs(a) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(a) == pytest.approx(0.5, abs=1e-3)


def test_fundamental_sign_of_current():
    freq = 5e6
    t = np.linspace(0, 8 / freq, 4001)
    a = fundamental(t, -0.2 * np.cos(2 * math.pi * freq * t), freq)
    assert a.real == pytest.approx(-0.2, rel=1e-3)


def test_fundamental_short_window_fails():
    t = np.linspace(0, 0.5e-7, 100)
    with pytest.raises(MeasurementError):
        fundamental(t, np.sin(t), 10e6)


def test_cycle_swings_and_drift():
    freq = 10e6
    t = np.linspace(0, 200 / freq, 200 * 100 + 1)
    amplitude = 0.4 * (1 + 0.1 * t * freq / 200)
    v = 0.85 + amplitude * np.sin(2 * math.pi * freq * t)
    swings = cycle_swings(t, v, freq)
    assert swings[0] == pytest.approx(0.8, rel=2e-3)
    assert swings[-1] == pytest.approx(0.88, rel=2e-3)
    assert envelope_drift(swings, 100) == pytest.approx(0.045, rel=0.1)
    assert envelope_drift(swings[::-1], 100) < 0


def test_drift_needs_cycles():
    with pytest.raises(MeasurementError):
        envelope_drift(np.ones(10), 100)


def test_interpolate_rising_and_falling():
    assert interpolate_where([0.6, 0.8, 1.0], [60.0, 40.0, 30.0], 40.0) == pytest.approx(0.8)
    assert interpolate_where([0.6, 0.8, 1.0], [60.0, 40.0, 30.0], 50.0) == pytest.approx(0.7)
    assert interpolate_where([0.6, 0.8, 1.0], [30.0, 40.0, 60.0], 50.0) == pytest.approx(0.9)


def test_interpolate_unbracketed_fails():
    with pytest.raises(MeasurementError):
        interpolate_where([0.6, 0.8], [60.0, 50.0], 40.0)


def test_farthest_from_both_orders():
    assert farthest_from([48.0, 53.5], 50.0) == 53.5
    assert farthest_from([53.5, 48.0], 50.0) == 53.5
    assert farthest_from([46.0, 52.0], 50.0) == 46.0
    assert farthest_from([52.0, 46.0], 50.0) == 46.0


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(clk)\n 0 0\n 1e-9 1.8\n 2e-9 0\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(clk)"]
    assert data["v(clk)"][1] == 1.8


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(clk)\n 0 0\n 1e-9 x\n 2e-9 0\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path)
    path.write_text(" time v(clk)\n 0 0\n 1e-9\n 2e-9 0\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.dat")


def test_parse_figures_takes_numbers_only():
    from xomeasure.spice import parse_figures

    text = "Note: x\nswing_hi_vpp = 0.85\nrneg = -1.5e+02\nmeas: nan\nbad = abc\n"
    figures = parse_figures(text)
    assert figures == {"swing_hi_vpp": 0.85, "rneg": -150.0}


def test_environment_missing(monkeypatch):
    from xomeasure.spice import signoff_environment

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError):
        signoff_environment()


def test_settle_time_exponential_both_signs():
    from xomeasure.waveform import settle_time

    t = np.linspace(0, 300e-6, 30001)
    for sign in (1.0, -1.0):
        v = 0.85 - sign * 0.85 * np.exp(-np.clip(t - 2e-6, 0, None) / 10e-6)
        expected = 10e-6 * math.log(0.85 / 0.01)
        assert settle_time(t, v, 2e-6, 0.01, 20e-6) == pytest.approx(expected, rel=0.01)


def test_settle_time_unsettled_fails():
    from xomeasure.waveform import settle_time

    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasurementError):
        settle_time(t, t * 1e3, 0.0, 0.01, 20e-6)


def test_peak_to_peak_of_coarse_sine():
    for phase in np.linspace(0, 2 * math.pi, 13):
        t = np.arange(0, 1e-6, 5e-9)
        v = 0.85 + 0.45 * np.sin(2 * math.pi * 10e6 * t + phase)
        assert peak_to_peak(t, v) == pytest.approx(0.9, rel=5e-4)


def test_peak_to_peak_at_the_ends():
    t = np.linspace(0, 1, 5)
    assert peak_to_peak(t, np.array([2.0, 1.0, 0.5, 0.0, -1.0])) == 3.0
    assert peak_to_peak(t, np.array([1.0, 1.0, 1.0, 1.0, 1.0])) == 0.0


def test_peak_to_peak_needs_three_samples():
    with pytest.raises(MeasurementError):
        peak_to_peak(np.array([0.0, 1.0]), np.array([0.0, 1.0]))


def drifting_sine(freq, cycles, points=400):
    """A sine whose level and amplitude drift over the run, as XIN's do while the loops settle."""
    t = np.linspace(0, cycles / freq, cycles * points + 1)
    level = 0.8 + 0.05 * t / t[-1]
    amplitude = 0.4 * (1 + 0.02 * t / t[-1])
    return t, level + amplitude * np.cos(2 * math.pi * freq * t + 0.3)


@pytest.mark.parametrize("offset", [720e-6, -300e-6])
def test_phase_frequency_of_a_drifting_sine(offset):
    t, v = drifting_sine(10e6 * (1 + offset), 120)
    measured = phase_frequency(t, v, 10e6, 20e-7, 10)
    assert (measured / 10e6 - 1) == pytest.approx(offset, abs=0.1e-6)


def test_phase_frequency_needs_three_windows():
    t, v = drifting_sine(10e6, 25)
    with pytest.raises(MeasurementError):
        phase_frequency(t, v, 10e6, 0, 10)
