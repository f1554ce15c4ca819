"""CLK duty at 10 and 5 MHz, the worse of two XIN swings."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from xomeasure import MeasurementError, crossings, duty_cycle, farthest_from, peak_to_peak, read_wrdata  # noqa: E402

START = 2e-6
CYCLES = 10


def measure(folder, case, vdd):
    data = read_wrdata(Path(folder) / f"duty_{case}.dat")
    t, clk = data["time"], data["v(clk)"]
    window = t >= START
    duty = duty_cycle(t[window], clk[window], vdd / 2, cycles=CYCLES)
    edges = crossings(t[window], clk[window], vdd / 2)
    if edges.size < CYCLES + 1:
        raise MeasurementError(f"{case}: only {edges.size} CLK edges after {START * 1e6} us")
    inside = (t >= edges[-CYCLES - 1]) & (t <= edges[-1])
    swing = peak_to_peak(t[inside], data["v(xin)"][inside])
    print(f"xin_{case.replace('.', 'p')}_vpp = {swing:.4g}")
    return duty


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = {case: measure(folder, case, vdd) for case in ("10_0.6", "10_1.2", "5_0.6", "5_1.2")}

    print(f"duty_hi_pct = {farthest_from([results['10_0.6'], results['10_1.2']], 50.0):.5g}")
    print(f"duty_lo_pct = {farthest_from([results['5_0.6'], results['5_1.2']], 50.0):.5g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
