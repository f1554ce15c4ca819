"""EN falling while oscillating: the lowest pin levels as the clamps take the crystal's energy."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from xomeasure import MeasurementError, read_wrdata  # noqa: E402
from xomeasure.spice import run_deck, signoff_environment  # noqa: E402
from xodeck import CRYSTALS, common, motional_arm, released, series_fs  # noqa: E402

FALL = 150e-6
STOP = 200e-6

# C1 charge that rings near the regulated motional current of each range
SEED_CURRENT = {"hi": 0.62e-3, "lo": 0.38e-3}


def deck(env, key):
    crystal = CRYSTALS[key]
    fs = series_fs(crystal)
    vdd = float(env["SIGNOFF_VDD"])
    seed = SEED_CURRENT[key] / (2 * math.pi * fs * crystal["c1"])
    enable = f"pwl(0 {vdd} {FALL} {vdd} {FALL + 5e-9} 0)"
    step = 1 / fs / 50
    return common(env, crystal, "EN falling", enable) + motional_arm(crystal, seed, 1e-6) + f"""
XDUT VDD 0 XIN XOUT IREF EN RANGE OVERTONE CLK READY VDDQ RSTN CKRAW AMPOK RELEASE RDYQ godpierce_xo_analog

* released state from the bench
* The qualifier takes no part in the disable, and d_cosim stops on the step rejections at the EN edge.
{released(env)}
.control
save v(xin) v(xout) v(clk)
tran {step:.4g} {STOP} 0 {step:.4g}
wrdata enfall_{key}.dat v(xin) v(xout) v(clk)
.endc
.end
"""


def main():
    env = signoff_environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    for key in CRYSTALS:
        run_deck(deck(env, key), folder, f"enfall_{key}")
        data = read_wrdata(folder / f"enfall_{key}.dat")
        t = data["time"]
        before = (t > FALL - 10e-6) & (t < FALL)
        after = t > FALL
        print(f"enfall_swing_{key}_vpp = {np.ptp(data['v(xout)'][before]):.4g}")
        print(f"enfall_xin_min_{key}_v = {data['v(xin)'][after].min():.4g}")
        print(f"enfall_xout_min_{key}_v = {data['v(xout)'][after].min():.4g}")
        late = t > FALL + 50e-9
        if data["v(clk)"][late].max() > 0.1 * vdd:
            raise MeasurementError(f"CLK is not low 50 ns after EN falls, range {key}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"enfall: {error}", file=sys.stderr)
        sys.exit(1)
