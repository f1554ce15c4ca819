import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from steady import add_qualifier, crystal_for, retry_window  # noqa: E402
from xomeasure import MeasurementError  # noqa: E402


def steps(amps, rneg):
    return [{"amp": amp, "rneg": value} for amp, value in zip(amps, rneg)]


def test_retry_moves_up_from_highest_short_step():
    amps = retry_window([(0.4e-3, 300), (0.5e-3, 200)], 80)
    assert amps == pytest.approx([0.5e-3, 0.535e-3, 0.57245e-3])


def test_retry_moves_down_to_lowest_long_step():
    amps = retry_window([(0.4e-3, 60), (0.5e-3, 20)], 80)
    assert amps[-1] == pytest.approx(0.4e-3)
    assert amps[0] < amps[1] < amps[2]


def test_retry_spans_both_sides():
    amps = retry_window([(0.40e-3, 200), (0.42e-3, 100), (0.50e-3, 30), (0.46e-3, 50)], 80)
    assert amps == pytest.approx([0.42e-3, 0.44e-3, 0.46e-3])


def test_retry_narrows_when_one_drive_gave_both_sides():
    # 0.424 mA read 84 ohm in one run and 60 ohm in the next
    amps = retry_window([(0.398e-3, 179), (0.424e-3, 84), (0.424e-3, 60), (0.454e-3, 20)], 80)
    assert amps == pytest.approx([0.97 * 0.424e-3, 0.424e-3, 1.03 * 0.424e-3])


def test_crystal_for_each_range_key():
    assert crystal_for("hi")["r1"] == 40.0 and not crystal_for("hi").get("overtone")
    assert crystal_for("ovt_lo")["overtone"] and crystal_for("ovt_lo")["r1"] == 240.0
    with pytest.raises(MeasurementError):
        crystal_for("ovt_mid")


def test_qualifier_current_goes_to_its_own_range():
    outcomes = [({"idd_ovt_lo_ua": 60.0}, []), ({"idd_hi_ua": 65.0}, [])]
    add_qualifier(["ovt_lo", "hi"], outcomes, {"hi": 2.4e-6, "lo": 1.2e-6})
    assert outcomes[0][0]["idd_ovt_lo_ua"] == pytest.approx(61.2)
    assert outcomes[1][0]["idd_hi_ua"] == pytest.approx(67.4)
    assert outcomes[1][0]["idd_analog_hi_ua"] == pytest.approx(65.0)


def test_qualifier_current_missing_range_fails():
    with pytest.raises(KeyError):
        add_qualifier(["lo"], [({"idd_lo_ua": 50.0}, [])], {"hi": 2.4e-6})
