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


def test_drive_schedule_starts_from_rest():
    from steady import FIRST_CYCLES, FIRST_RAMP, STEP_CYCLES, STEP_RAMP, drive_schedule
    schedule = drive_schedule("ovt_lo", 5)
    assert schedule[0] == (FIRST_RAMP["lo"], FIRST_CYCLES["lo"])
    assert schedule[1:] == [(STEP_RAMP, STEP_CYCLES["lo"])] * 4


def test_step_ends_are_whole_cycles():
    from steady import step_ends
    assert step_ends([(150, 350), (20, 200), (20, 200)], 1e-7) == pytest.approx([35e-6, 55e-6, 75e-6])


def test_seed_leaves_c1_at_its_crest():
    # C1 must hold the pins' mean difference plus the motional current over w C1, and the
    # operating point puts the pins' difference less the seed across it.
    import math
    from steady import seed_voltage
    crystal = crystal_for("hi")
    point = {"amp": 0.68e-3, "pins": -0.04, "seed": {"xin": 0.31, "xout": 1.22}}
    crest = 0.68e-3 / (2 * math.pi * (1 / (2 * math.pi * math.sqrt(crystal["l1"] * crystal["c1"]))) * crystal["c1"])
    c1_voltage = point["seed"]["xin"] - point["seed"]["xout"] - seed_voltage(crystal, point)
    assert c1_voltage == pytest.approx(point["pins"] + crest)


def test_regulated_point_interpolates_the_seed():
    from steady import SEED_NETS, regulated_point
    low = {"amp": 1.0, "rneg": 80.0, "swing": 0.80, "idd": 1.0, "duty": 50.0, "pins": 0.0,
           "xout_mean": 0.80, "seed": {net: 0.0 for net in SEED_NETS}}
    high = {"amp": 2.0, "rneg": 20.0, "swing": 0.90, "idd": 2.0, "duty": 50.0, "pins": 0.1,
            "xout_mean": 0.84, "seed": {net: 1.0 for net in SEED_NETS}}
    point = regulated_point([low, high], 40.0)
    assert point["swing"] == pytest.approx(0.85)
    assert point["seed"]["xdut.vgb"] == pytest.approx(0.5)
    assert point["pins"] == pytest.approx(0.05)
