"""Boot from EN: settled swing, the swing at the first CLK edge, and XIN's lowest level."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from xomeasure import MeasurementError, crossings, cycle_swings, envelope_drift, read_wrdata  # noqa: E402

FS = 10e6
SETTLED_WINDOW = 500
SETTLED_DRIFT = 0.01


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(folder / "boot.dat")
    t, vout, clk = data["time"], data["v(xout)"], data["v(clk)"]

    swings = cycle_swings(t, vout, FS, 2e-6)
    drift = envelope_drift(swings, SETTLED_WINDOW)
    if abs(drift) >= SETTLED_DRIFT:
        raise MeasurementError(f"envelope still moves {100 * drift:.2f}% over the last {SETTLED_WINDOW} cycles")

    edges = crossings(t, clk, vdd / 2, rising=True)
    if edges.size == 0:
        raise MeasurementError("CLK was never released")
    first = edges[0]
    cycle = int((first - 2e-6) * FS)
    at_release = swings[max(cycle - 2, 0):cycle + 1].mean()

    print(f"swing_hi_vpp = {swings[-50:].mean():.5g}")
    last = edges[-51:]
    if last.size == 51:
        print(f"clk_mhz = {50 / (last[-1] - last[0]) / 1e6:.6g}")
    print(f"drift_hi_pct = {100 * drift:.4g}")
    print(f"release_us = {1e6 * (first - 2e-6):.5g}")
    print(f"swing_release_hi_vpp = {at_release:.5g}")
    print(f"xin_min_hi_v = {data['v(xin)'][t > first].min():.4g}")
    print(f"xout_min_boot_v = {vout[t > first].min():.4g}")
    rises = crossings(t, data["v(ampok)"], vdd / 2, rising=True)
    print(f"ampok_rises = {rises.size}")
    if not np.isfinite(at_release):
        raise MeasurementError("no swing at release")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"boot: {error}", file=sys.stderr)
        sys.exit(1)
