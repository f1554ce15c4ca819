import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))

from trapring import ring_ratio  # noqa: E402
from xomeasure import MeasurementError  # noqa: E402

WINDOWS = (0.2e-6, 1.2e-6, 2.2e-6)


def kicked(q, freq=8e6, amplitude=5e-3, drift=2e-3):
    """A ring of quality q from a kick at 0.5 us, on a level that drifts by drift volts a microsecond."""
    t = np.arange(0, 3e-6, 1e-9)
    after = np.clip(t - 0.5e-6, 0, None)
    ring = amplitude * np.exp(-math.pi * freq * after / q) * np.sin(2 * math.pi * freq * after)
    return t, 0.85 + drift * 1e6 * t + np.where(t > 0.5e-6, ring, 0.0)


def test_decay_of_a_known_ring():
    # 8 cycles at Q 20: exp(-pi 8 / 20) = 0.285, a peak either side of it
    t, v = kicked(20)
    ratio, freq = ring_ratio(t, v, 0.5e-6, WINDOWS)
    assert ratio == pytest.approx(math.exp(-math.pi * 8 / 20), rel=0.05)
    assert freq == pytest.approx(8e6, rel=0.01)


def test_growing_ring_reads_above_one():
    t, v = kicked(-40)
    ratio, _ = ring_ratio(t, v, 0.5e-6, WINDOWS)
    assert ratio == pytest.approx(math.exp(math.pi * 8 / 40), rel=0.05)


def test_drift_alone_is_not_a_ring():
    t, v = kicked(20, amplitude=0.0)
    with pytest.raises(MeasurementError):
        ring_ratio(t, v, 0.5e-6, WINDOWS)


def test_windows_past_the_run_fail():
    t, v = kicked(20)
    with pytest.raises(MeasurementError):
        ring_ratio(t[:2000], v[:2000], 0.5e-6, WINDOWS)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    import trapring

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        trapring.main()
    (tmp_path / "ring_hi.dat").write_text("time v(xout)\n0 0.85\n1e-9 nan\n")
    with pytest.raises(MeasurementError):
        trapring.main()
