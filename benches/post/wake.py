"""Settle time of XOUT's DC level and the squarer self-bias after EN, and pin levels before release."""

import os
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from xomeasure import MeasurementError, read_wrdata  # noqa: E402
from xomeasure.waveform import settle_time  # noqa: E402

EN_RISE = 2e-6
BAND = 0.010
FLAT = 20e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    worst = 0.0
    early = {"clk": 0.0, "ready": 0.0, "release": 0.0}
    for key in ("hi", "lo"):
        data = read_wrdata(folder / f"wake_{key}.dat")
        t = data["time"]
        for net in ("v(xout)", "v(xdut.xa.xsq.g)"):
            settle = settle_time(t, data[net], EN_RISE, BAND, FLAT)
            print(f"settle_{key}_{net[2:-1].replace('.', '_')}_us = {1e6 * settle:.4g}")
            worst = max(worst, settle)
        after = t > EN_RISE
        for name in early:
            early[name] = max(early[name], float(data[f"v({name})" if name != "release" else "v(xdut.release)"][after].max()))
        print(f"xin_wake_{key}_v = {data['v(xin)'][t > EN_RISE + 1e-6].min():.4g}")
    print(f"settle_us = {1e6 * worst:.4g}")
    for name, value in early.items():
        print(f"{name}_wake_v = {value:.4g}")
    if vdd <= 0:
        raise MeasurementError("no supply")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
