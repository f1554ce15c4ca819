"""RSTN's delay and the quiet CLK and READY after a 1 us EN-low pulse while oscillating."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from xomeasure import MeasurementError, crossings, read_wrdata  # noqa: E402

FS = 10e6
PULSE_END = 13e-6


def first_rise(t, v, level, after):
    edges = crossings(t, v, level, rising=True)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasurementError(f"no rising edge after {after * 1e6:.3g} us")
    return edges[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(folder / "enpulse.dat")
    t = data["time"]
    level = vdd / 2

    # EN's return and RSTN's rise after it
    en_return = first_rise(t, data["v(en)"], level, PULSE_END - 0.5e-6)
    pulse = (t > en_return - 0.9e-6) & (t < en_return)
    if data["v(rstn)"][pulse].max() > level:
        raise MeasurementError("RSTN stayed high while EN was low")
    if data["v(vddq)"][pulse].min() > level:
        raise MeasurementError("VDDQ stayed up while EN was low")
    rstn_rise = first_rise(t, data["v(rstn)"], level, en_return)
    print(f"rstn_delay_us = {1e6 * (rstn_rise - en_return):.4g}")

    # cycles from EN's return to the first CLK and READY edges
    # The oscillation runs through the pulse, so both must wait for a whole new count.
    for name in ("clk", "ready"):
        edge = first_rise(t, data[f"v({name})"], level, en_return)
        print(f"{name}_quiet_cycles = {(edge - en_return) * FS:.5g}")
    swing = data["v(xout)"][(t > en_return - 2e-6) & (t < en_return - 1e-6)]
    print(f"xout_before_pulse_vpp = {swing.max() - swing.min():.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"enpulse: {error}", file=sys.stderr)
        sys.exit(1)
