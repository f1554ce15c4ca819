"""Regulated swing in the overtone mode: steady's drive steps and seeded run with the trap fitted."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from xomeasure import MeasurementError  # noqa: E402
from xomeasure.spice import run_deck, signoff_environment  # noqa: E402
from xodeck import OVERTONE_CRYSTALS, common, report, series_fs  # noqa: E402
from model import held_blocks  # noqa: E402
import steady  # noqa: E402

# drive steps settle for as long as the fundamental crystals' in the same range
SETTLE_CYCLES = {"ovt_hi": steady.SETTLE_CYCLES["hi"], "ovt_lo": steady.SETTLE_CYCLES["lo"]}

# XOUT swing that the first window of drive steps is centred on
# The trap cancels most of XOUT's capacitance at the overtone, so the motional current of a given
# swing moves with the trap's inductor and the MIM corner, and the window's centre is taken from an
# AC run with the core at its current floor. Scaled by that run's transfer, the drive steps'
# crossings lie at 0.64 to 0.81 Vpp (high range) and 0.75 to 0.89 Vpp (low range) over the three
# corners, wider than one window, so the high range takes a second window at ss_cold and the low
# range at ff_hot.
CENTRE_SWING = {"ovt_hi": 0.76, "ovt_lo": 0.79}


def centre_deck(env, key):
    """XOUT's voltage for 1 A of motional current at fs, with the core at its current floor."""
    crystal = OVERTONE_CRYSTALS[key]
    fs = series_fs(crystal)
    return common(env, crystal, "XOUT against the overtone's motional current") + held_blocks(0.0) + f"""
* the overtone's arm replaced by its current
IARM XOUT XIN dc 0 ac 1

.control
ac lin 1 {fs:.9g} {fs:.9g}
let transfer = mag(v(xout))
echo "xout_per_ampere = $&transfer"
.endc
.end
"""


def run_range(env, key):
    folder = Path(env["SIGNOFF_DIR"])
    transfer = run_deck(centre_deck(env, key), folder, f"centre_{key}")["xout_per_ampere"]
    if not transfer > 0:
        raise MeasurementError(f"range {key}: XOUT does not respond to the motional current")
    centre = CENTRE_SWING[key] / (2 * transfer)
    results, notes = steady.run_range(env, key, centre, SETTLE_CYCLES[key])
    notes.insert(0, f"step {key}: XOUT {transfer:.1f} V/A at fs, first window centred on {centre * 1e3:.3f} mA")
    return results, notes


def main():
    env = signoff_environment()
    keys = sys.argv[1:] or list(OVERTONE_CRYSTALS)
    unknown = [key for key in keys if key not in OVERTONE_CRYSTALS]
    if unknown:
        raise MeasurementError(f"no overtone crystal for {', '.join(unknown)}")
    # Each range is a run of its own, one after the other.
    outcomes = [run_range(env, key) for key in keys]
    steady.add_qualifier(keys, outcomes, steady.qualifier_current(env))
    report(outcomes)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"steady_overtone: {error}", file=sys.stderr)
        sys.exit(1)
