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

# XOUT swing that the drive steps are centred on, and their shares of the centre's current
# The trap cancels most of XOUT's capacitance at the overtone, so the motional current of a given
# swing moves with the trap's inductor and the MIM corner, and the window's centre is taken from an
# AC run with the core at its current floor. The high range's loop gain is near 4, so its negative
# resistance moves only about 1.5 times across 16% of drive. Five steps over 32% then span the
# crossing wherever the AC run's estimate lies within about 15% of it.
CENTRE_SWING = {"ovt_hi": 0.60, "ovt_lo": 0.79}
WINDOW_SHARES = [0.84, 0.92, 1.0, 1.08, 1.16]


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
    results, notes = steady.run_range(env, key, centre, WINDOW_SHARES)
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
    steady.add_qualifier(keys, outcomes, steady.qualifier_current(env, keys))
    report(outcomes)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"steady_overtone: {error}", file=sys.stderr)
        sys.exit(1)
