"""Wake from EN with the crystal at rest: settling, start-up levels and the pins before release."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from xomeasure import MeasurementError, read_wrdata  # noqa: E402
from xomeasure.spice import run_deck, signoff_environment  # noqa: E402
from xomeasure.waveform import settle_time  # noqa: E402
from xodeck import CRYSTALS, OVERTONE_CRYSTALS, common, cosim_qualifier  # noqa: E402

EN_RISE = 2e-6
BAND = 0.010
FLAT = 20e-6
START_WINDOW = 20e-6
# The fundamental runs stop 200 us after EN, where XOUT's level lies within 0.1 mV of its level at
# 300 us, and a settling of up to 180 us still shows. The overtone crystal's fifth-overtone arm rings
# after the EN step and holds the steps near 4 ns, so those runs stop 150 us after EN, which still
# shows a settling of up to 130 us.
STOP = 202e-6
STOP_OVERTONE = 152e-6

NETS = "v(xout) v(xdut.xsq.g) v(clk) v(ready) v(release) v(ampok) v(xin) v(xdut.vctl)"


def wake_deck(env, key, crystal):
    vdd = float(env["SIGNOFF_VDD"])
    # Each range is its own run, since a d_cosim image cannot be run twice in one ngspice session.
    enable = f"pwl(0 0 {EN_RISE} 0 {EN_RISE + 5e-9:.9g} {vdd})"
    # The motional arm carries no DC. Left in, the EN step would start the oscillation, and the run
    # would measure start-up rather than the bias settling. An overtone crystal keeps its
    # fundamental and fifth-overtone arms with the trap, which keeps them from starting.
    overtone = bool(crystal.get("overtone"))
    stop = STOP_OVERTONE if overtone else STOP
    return common(env, crystal, "wake from EN with the crystal at rest", enable, overtone=overtone) + f"""
* analog blocks as transistors, the qualifier through d_cosim
* Under this run's steps of up to 50 ns the kit-cell flops lose their state at CKRAW's edges, and
* the qualifier's own power-up with RSTN low is qual_power's.
XDUT VDD 0 XIN XOUT IREF EN RANGE OVERTONE CLK READY VDDQ RSTN CKRAW AMPOK RELEASE RDYQ godpierce_xo_analog
{cosim_qualifier(env, key)}
.option klu

.control
* ngspice lowers trtol to 1 with the qualifier's XSPICE bridges in the circuit; xtrtol keeps 7.
set xtrtol=7
tran 20n {stop:.6g} 0 50n
wrdata wake_{key}.dat {NETS}
.endc
.end
"""


def run_range(env, key, crystal):
    folder = Path(env["SIGNOFF_DIR"])
    run_deck(wake_deck(env, key, crystal), folder, f"wake_{key}")
    return read_wrdata(folder / f"wake_{key}.dat")


def measure(records, vdd):
    """Print each run's settling and levels; return the worst settling, VCTL sag, AMPOK and pin levels."""
    worst, sag, ampok_high = 0.0, 0.0, 0.0
    early = {"clk": 0.0, "ready": 0.0, "release": 0.0}
    for key, data in records.items():
        t = data["time"]

        # XOUT's level and the squarer's bias
        for net in ("v(xout)", "v(xdut.xsq.g)"):
            settle = settle_time(t, data[net], EN_RISE, BAND, FLAT)
            print(f"settle_{key}_{net[2:-1].replace('.', '_')}_us = {1e6 * settle:.4g}")
            worst = max(worst, settle)

        # pins before release
        after = t > EN_RISE
        for name in early:
            early[name] = max(early[name], float(data[f"v({name})"][after].max()))
        print(f"xin_wake_{key}_v = {data['v(xin)'][t > EN_RISE + 1e-6].min():.4g}")

        # core at full current and AMPOK low from EN to 20 us
        start = (t > EN_RISE) & (t < EN_RISE + START_WINDOW)
        vctl_low = float(data["v(xdut.vctl)"][start].min())
        print(f"vctl_low_{key}_v = {vctl_low:.4g}")
        sag = max(sag, vdd - vctl_low)
        ampok_high = max(ampok_high, float(data["v(ampok)"][start].max()))
    return worst, sag, ampok_high, early


def main():
    env = signoff_environment()
    vdd = float(env["SIGNOFF_VDD"])
    # The runs go one after the other, so the bench holds one core as signoff counts it.
    records = {key: run_range(env, key, crystal) for key, crystal in CRYSTALS.items()}
    overtone = {key: run_range(env, key, crystal) for key, crystal in OVERTONE_CRYSTALS.items()}

    # fundamental mode, then the overtone mode with the trap
    for mode, suffix in ((records, ""), (overtone, "_ovt")):
        worst, sag, ampok_high, early = measure(mode, vdd)
        print(f"settle{suffix}_us = {1e6 * worst:.4g}")
        print(f"vctl_sag{suffix}_v = {sag:.4g}")
        print(f"ampok_start{suffix}_v = {ampok_high:.4g}")
        for name, value in early.items():
            print(f"{name}_wake{suffix}_v = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
