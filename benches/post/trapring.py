"""Trap ringing after a kick into XOUT: the late amplitude over the early one, each range."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from xomeasure import MeasurementError, crossings, read_wrdata  # noqa: E402

KICK = 0.1e-6

# early and late windows after the kick, each about eight cycles of the ring
# A lone ring of Q 36 reads 0.5 over eight cycles, so a trap of Q 40 that the circuit does not
# damp reads more.
WINDOWS = {"hi": (0.2e-6, 1.2e-6, 2.2e-6), "lo": (0.4e-6, 2.4e-6, 4.4e-6)}

# smallest early ring that shows the kick reached XOUT, far above the solver's floor
LEAST_RING = 100e-6


def residual(t, v, start, stop):
    """Time and v in start to stop, less the straight line fitted there (the servo's slow drift)."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 20 or t[0] > start or t[-1] < stop:
        raise MeasurementError(f"too few samples from {start * 1e6:.3g} to {stop * 1e6:.3g} us")
    slope, offset = np.polyfit(t[inside], v[inside], 1)
    return t[inside], v[inside] - (slope * t[inside] + offset)


def ring_amplitude(t, v, start, stop):
    """Largest departure from the fitted line in start to stop."""
    return float(np.abs(residual(t, v, start, stop)[1]).max())


def ring_ratio(t, v, kick, windows):
    """Late over early ring amplitude, and the ring's frequency in the early window."""
    early, middle, late = (kick + offset for offset in windows)
    first = ring_amplitude(t, v, early, middle)
    if first < LEAST_RING:
        raise MeasurementError(f"early ring of {first * 1e6:.3g} uV: the kick did not reach XOUT")
    times, ring = residual(t, v, early, middle)
    edges = crossings(times, ring, 0.0, rising=True)
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising crossings in the early window")
    freq = (edges.size - 1) / (edges[-1] - edges[0])
    return ring_amplitude(t, v, middle, late) / first, freq


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for key, windows in WINDOWS.items():
        data = read_wrdata(folder / f"ring_{key}.dat")
        ratio, freq = ring_ratio(data["time"], data["v(xout)"], KICK, windows)
        print(f"trap_ring_{key} = {ratio:.4g}")
        print(f"trap_ring_freq_{key}_mhz = {freq / 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"trapring: {error}", file=sys.stderr)
        sys.exit(1)
