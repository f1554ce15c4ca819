"""run_deck: a failed measure voids a run unless the caller allows it."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from xomeasure import MeasurementError  # noqa: E402
from xomeasure.spice import run_deck  # noqa: E402

DECK = (ROOT / "tests/cases/missed_measure.sp").read_text()


def test_missed_measure_voids_the_run(tmp_path):
    with pytest.raises(MeasurementError):
        run_deck(DECK, tmp_path, "missed")


def test_allowed_measure_keeps_its_preset_value(tmp_path):
    figures = run_deck(DECK, tmp_path, "missed", may_fail=("t_cross",))
    assert figures["t_cross"] == -1
