"""Stop rules of the boot and wake benches against the figures they must still show."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/post"))

import boot  # noqa: E402
import wake  # noqa: E402

WAKE_LIMIT = 100e-6


def deck_value(pattern):
    match = re.search(pattern, (ROOT / "benches/boot.sp").read_text())
    assert match, pattern
    return float(match.group(1))


def test_boot_stops_under_the_post_scripts_drift_limit():
    # The deck's windows read about 0.1% under the post script's cycle means.
    assert deck_value(r"drift < ([0-9.]+)\)") <= boot.SETTLED_DRIFT - 0.002


def test_boot_windows_span_the_settled_window():
    span = deck_value(r"let t1 = tnow - ([0-9.]+)u") * 1e-6
    assert round(span * boot.FS) == boot.SETTLED_WINDOW


def test_wake_runs_show_a_settling_at_the_limit():
    for stop in (wake.STOP, wake.STOP_OVERTONE):
        assert stop - wake.EN_RISE - wake.FLAT > WAKE_LIMIT
