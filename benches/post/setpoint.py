"""The XOUT swing at which the detector and OTA put VCTL at its regulated level."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from xomeasure import MeasurementError, interpolate_where, peak_to_peak, read_wrdata  # noqa: E402

STEP = 5e-6
STEPS = 4
WINDOW = 1e-6

# VCTL near the middle of its regulated range in the steady bench's drive steps
VCTL_REGULATED = 0.75


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "setpoint.dat")
    t, xout, vctl = data["time"], data["v(xout)"], data["v(vctl)"]

    swings, levels = [], []
    for k in range(STEPS):
        end = (k + 1) * STEP
        window = (t > end - WINDOW) & (t <= end)
        if not window.any():
            raise MeasurementError(f"no samples in step {k}")
        swings.append(peak_to_peak(t[window], xout[window]))
        levels.append(float(vctl[window].mean()))
        print(f"vctl_step{k}_v = {levels[-1]:.4g}")

    print(f"setpoint_loop_vpp = {interpolate_where(swings, levels, VCTL_REGULATED):.5g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"setpoint: {error}", file=sys.stderr)
        sys.exit(1)
