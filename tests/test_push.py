import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from push import SUPPLIES, UNIFORM_STEPS, measured_deck, snapshot, supply_state  # noqa: E402
from xomeasure import MeasurementError  # noqa: E402


def test_snapshot_takes_the_last_trough():
    # C1's voltage sampled at T/25 with its troughs between samples; XIN is at its crest there
    freq = 10e6
    t = np.arange(0, 3.0 / freq, 1 / (25 * freq))
    phase = 2 * math.pi * freq * t - 0.1
    arm = -580 * np.cos(phase)
    levels = {"xin": 0.8 + 0.4 * np.cos(phase), "vctl": 0.7 + 0.01 * t / t[-1]}
    instant, trough, values = snapshot(t, arm, levels)
    assert instant == pytest.approx((2 + 0.1 / (2 * math.pi)) / freq, abs=2e-11)
    assert trough == pytest.approx(-580, rel=2e-3)
    assert values["xin"] == pytest.approx(1.2, abs=2e-3)
    assert values["vctl"] == pytest.approx(0.7 + 0.01 * instant / t[-1], abs=1e-6)


def test_snapshot_fails_without_a_trough():
    t = np.linspace(0, 1e-7, 30)
    with pytest.raises(MeasurementError):
        snapshot(t, np.linspace(0, 1, 30), {"xin": np.zeros(30)})


def test_supply_state_moves_the_pins_to_the_scaled_mean():
    values = {"xin": 1.2, "xout": 0.4, "xdut.xbank.bo": 0.05, "xdut.xservo.f": 0.81, "xdut.vctl": 0.7}
    means = {"xin": 0.76, "xout": 0.82}
    for vdd, target in ((1.62, 0.738), (1.98, 0.902)):
        state = supply_state(values, means, vdd)
        assert state["xin"] == pytest.approx(1.2 - 0.76 + target)
        assert state["xout"] == pytest.approx(0.4 - 0.82 + target)
        assert state["xdut.xbank.bo"] == pytest.approx(0.05 - 0.82 + target)
        assert state["xdut.xservo.f"] == pytest.approx(0.81 * vdd / 1.8)
        assert state["xdut.vctl"] == 0.7


def test_measured_decks_share_equal_steps():
    # the same held step and length at every supply, as the design review's DR-4 asks
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_CORNER": "tt",
           "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": "."}
    values = {"xin": 1.2, "xout": 0.4, "xdut.xbank.bo": 0.0, "xdut.xservo.f": 0.8}
    means = {"xin": 0.8, "xout": 0.8}
    for key in ("hi", "lo"):
        decks = [measured_deck(env, key, vdd, values, means, 500.0) for vdd in SUPPLIES]
        trans = {next(line for line in deck.splitlines() if line.startswith("tran ")) for deck in decks}
        assert len(trans) == 1
        step, _, start, largest = (float(word) for word in trans.pop().split()[1:])
        assert step == largest and start == 0
        assert all(UNIFORM_STEPS in deck for deck in decks)
