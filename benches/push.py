"""Frequency pushing: the seeded whole circuit at 1.62, 1.8 and 1.98 V, both ranges."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from xomeasure import (  # noqa: E402
    MeasurementError,
    cycle_swings,
    frequency,
    phase_frequency,
    read_wrdata,
    unwarp_trapezoidal,
)
from xomeasure.spice import run_deck, signoff_environment  # noqa: E402
from xodeck import CRYSTALS, TRANSIENT_OPTIONS, common, motional_arm, released, series_fs  # noqa: E402
from steady import STATE_NETS  # noqa: E402

SUPPLIES = [1.62, 1.8, 1.98]
NOMINAL = 1.8

# first guess of the regulated point for the state run: XOUT's mean at 0.47 VDD, 0.86 Vpp on both
# pins, and the motional current that gives it at tt
MEAN_SHARE = 0.47
SWING_VPP = 0.86
SEED_AMPS = {"hi": 0.65e-3, "lo": 0.385e-3}

# state run at 1.8 V: coarse steps, long enough for the servo, the gate bias and VCTL to come near
# their regulated levels
# Its trapezoidal shift of about -8000 ppm moves the frequency but hardly the levels, which are
# all that it hands on.
# Its snapshot still carries the servo's slow ramp, so the figures depend on its length: 300 and 150
# cycles moved pushing by 1 and 5 ppm at tt, and 240 and 120 cycles by 12 and 10 ppm.
STATE_STEPS = 20
STATE_CYCLES = {"hi": 360, "lo": 180}
STATE_TAIL = 3

# measured runs: equal steps of T/50 and equal cycle counts at every supply, XIN timed after SKIP
# over the whole windows that fit, 8 in the high range and 6 in the low
STEPS = 50
CYCLES = {"hi": 136, "lo": 91}
SKIP = {"hi": 55, "lo": 30}
WINDOW = 10
CLK_MATCH = 500e-6

# What the short runs settle
# Every supply starts from the state run's snapshot with the same seed, only the pins' means and
# the servo's sense node moved with VDD. The skipped cycles let the servo and the amplitude loop
# follow the new supply. Neither run settles the crystal's envelope, whose time constant is 2 L1/R1
# over one plus the loop gain (about 50 us high and 140 us low), and the regulated swing moves by
# about 3% across the supplies. Each frequency therefore still carries some of that transient, and
# pushing is resolved to about 3 ppm. At tt, runs of 450 (high) and 300 (low) cycles timed over
# their last 150 and 100 cycles gave -1.1 and -0.6 ppm, where this bench gave 1.2 and 0.3 ppm with
# the seed's earlier 10 ns release and gives 2.1 and 1.6 ppm with its 1 ns release and KLU.

# nets of the snapshot: the loop and servo state, then every node that is coupled to a pin by a
# capacitor, since the operating point would charge that capacitor to the pin's crest
# The low-range plates BI and BO float in the high range. Left out, they start near VSS and their
# switches' junctions clamp XIN and XOUT at the first trough. VB is held because its 0.25 uA would
# otherwise carry the current that the operating point drives through the detector's gate resistor.
NETS = STATE_NETS + ["xdut.xbank.bi", "xdut.xbank.bo", "xdut.xpeak.gate", "xdut.xpeak.vb", "xdut.xsq.g"]

ARM = "arm"

# every step at the deck's largest step, with the long runs' solver options
# With the default trtol, ngspice refines the steps at CLK's edges, differently at each supply, and
# unwarping over such steps left up to 10 ppm of scatter at T/50 and up to 1.6 ppm at T/100. With
# equal steps the warping is removed exactly, and T/50 gave the frequencies of T/100 within 0.7 ppm
# at tt and ss_cold. The state run takes a third fewer Newton iterations. KLU and device bypass
# moved each frequency by at most 0.8 ppm and pushing by at most 1.2 ppm at tt.
UNIFORM_STEPS = f"\n.option trtol=1000\n{TRANSIENT_OPTIONS}\n"


def state_deck(env, key):
    crystal = CRYSTALS[key]
    fs = series_fs(crystal)
    period = 1.0 / fs
    mean = MEAN_SHARE * NOMINAL
    amplitude = SWING_VPP / 2
    # The pins start at the crests that match C1's charge. From their means they would carry the
    # swing as a DC step, which XIN loses only through 1 Mohm into about 25 pF. The servo's sense
    # node starts at the mean, so the operating point keeps the servo at rest, and the floating
    # plates start with their troughs at VSS.
    seed = SEED_AMPS[key] / (2 * math.pi * fs * crystal["c1"]) + 2 * amplitude
    end = STATE_CYCLES[key] * period
    step = period / STATE_STEPS
    nets = " ".join(f"v({net})" for net in NETS)
    plate = 2 * amplitude if crystal["range"] else 0.0
    initial = {"xin": mean + amplitude, "xout": mean - amplitude, "xdut.xservo.f": mean,
               "xdut.xbank.bi": plate, "xdut.xbank.bo": 0.0}
    initial = " ".join(f"v({net})={value:.6g}" for net, value in initial.items())
    return common(env, crystal, "pushing state") + UNIFORM_STEPS + motional_arm(crystal, seed, 1e-9) + f"""
XDUT VDD 0 XIN XOUT IREF EN RANGE OVERTONE CLK READY VDDQ RSTN CKRAW AMPOK RELEASE RDYQ godpierce_xo_analog
{released(env)}
.ic {initial}

.control
save {nets} v(m2) v(m5)
tran {step:.6g} {end:.9g} {end - STATE_TAIL * period:.9g} {step:.6g}
let {ARM} = v(m2) - v(m5)
wrdata push_state_{key}.dat {nets} {ARM}
.endc
.end
"""


def snapshot(t, arm, levels):
    """Every net at the last trough of C1's voltage, where the motional current is zero.

    A parabola through the lowest sample and its neighbours places the trough, and each net is
    read from its own parabola there, since the coarse steps would miss a crest by up to 1%.
    """
    t = np.asarray(t, dtype=float)
    arm = np.asarray(arm, dtype=float)
    inner = np.nonzero((arm[1:-1] <= arm[:-2]) & (arm[1:-1] < arm[2:]))[0] + 1
    if inner.size == 0:
        raise MeasurementError("C1's voltage has no trough in the state run's tail")
    k = inner[-1]
    span = slice(k - 1, k + 2)
    steps = (t[span] - t[k]) / (t[k + 1] - t[k])
    curve = np.polyfit(steps, arm[span], 2)
    vertex = -curve[1] / (2 * curve[0])
    instant = t[k] + vertex * (t[k + 1] - t[k])
    values = {net: float(np.polyval(np.polyfit(steps, np.asarray(wave)[span], 2), vertex))
              for net, wave in levels.items()}
    return instant, float(np.polyval(curve, vertex)), values


def read_state(folder, key):
    """Levels at the state run's last current zero, the pins' means, and C1's voltage there."""
    crystal = CRYSTALS[key]
    period = 1.0 / series_fs(crystal)
    data = read_wrdata(Path(folder) / f"push_state_{key}.dat")
    t = data["time"]
    levels = {net: data[f"v({net})"] for net in NETS}
    _, arm, values = snapshot(t, data[ARM], levels)
    cycle = (t >= t[-1] - period)
    means = {net: float(levels[net][cycle].mean()) for net in ("xin", "xout")}
    return values, means, arm


def supply_state(values, means, vdd):
    """The snapshot at another supply, with the pins' means moved to XOUT's mean scaled with VDD.

    XIN's mean belongs at XOUT's, its only DC path being 1 Mohm to XOUT, but it settles far more
    slowly than the state run lasts.
    """
    target = means["xout"] * vdd / NOMINAL
    state = dict(values)
    for net in ("xin", "xout"):
        state[net] += target - means[net]
    # BO floats on XOUT's side and keeps its charge, while BI's junction clamps its trough
    state["xdut.xbank.bo"] += target - means["xout"]
    state["xdut.xservo.f"] *= vdd / NOMINAL
    return state


def measured_deck(env, key, vdd, values, means, seed):
    crystal = CRYSTALS[key]
    period = 1.0 / series_fs(crystal)
    supply = dict(env, SIGNOFF_VDD=f"{vdd}")
    initial = " ".join(f"v({net})={value:.6g}" for net, value in supply_state(values, means, vdd).items())
    step = period / STEPS
    header = common(supply, crystal, f"pushing at {vdd} V") + UNIFORM_STEPS
    return header + motional_arm(crystal, seed, 1e-9) + f"""
XDUT VDD 0 XIN XOUT IREF EN RANGE OVERTONE CLK READY VDDQ RSTN CKRAW AMPOK RELEASE RDYQ godpierce_xo_analog
{released(supply)}
.ic {initial}

.control
save v(xin) v(xout) v(clk)
tran {step:.6g} {CYCLES[key] * period:.9g} 0 {step:.6g}
wrdata {tag(key, vdd)}.dat v(xin) v(xout) v(clk)
.endc
.end
"""


def tag(key, vdd):
    return f"push_{key}_{round(vdd * 100)}"


def measure(folder, key, vdd):
    crystal = CRYSTALS[key]
    fs = series_fs(crystal)
    data = read_wrdata(Path(folder) / f"{tag(key, vdd)}.dat")
    t, clk = data["time"], data["v(clk)"]
    start = SKIP[key] / fs
    # CLK's edges fall between the run's steps of T/50 and can each be half a step out, so CLK's
    # frequency is timed on XIN, the squarer's input, and CLK must give one pulse for each cycle
    measured = phase_frequency(t, data["v(xin)"], fs, start, WINDOW)
    window = t >= start
    clk_frequency = frequency(t[window], clk[window], vdd / 2)
    if abs(clk_frequency / measured - 1) > CLK_MATCH:
        raise MeasurementError(f"CLK runs at {clk_frequency:.7g} Hz against XIN's {measured:.7g} Hz "
                               f"at {vdd} V, range {key}")
    swing = cycle_swings(t, data["v(xout)"], fs, t[-1] - 20 / fs).mean()
    return measured, unwarp_trapezoidal(measured, np.diff(t[window])), swing


def run_supply(env, key, vdd, values, means, seed):
    folder = Path(env["SIGNOFF_DIR"]) / tag(key, vdd)
    run_deck(measured_deck(env, key, vdd, values, means, seed), folder, tag(key, vdd))
    return measure(folder, key, vdd)


def run_range(env, key):
    # each run in a folder of its own
    folder = Path(env["SIGNOFF_DIR"]) / f"push_state_{key}"
    run_deck(state_deck(dict(env, SIGNOFF_VDD=f"{NOMINAL}"), key), folder, f"push_state_{key}")
    values, means, arm = read_state(folder, key)
    # C1 holds its trough voltage through the seed source, and the pins hold their own.
    seed = values["xin"] - values["xout"] - arm

    runs = [run_supply(env, key, vdd, values, means, seed) for vdd in SUPPLIES]
    return values, seed, dict(zip(SUPPLIES, runs))


def main():
    env = signoff_environment()
    # The runs go one after the other, so the bench holds one core as signoff counts it.
    outcomes = {key: run_range(env, key) for key in CRYSTALS}

    for key, (state, seed, runs) in outcomes.items():
        fs = series_fs(CRYSTALS[key])
        levels = ", ".join(f"{net} {value:.4f}" for net, value in state.items())
        print(f"state {key}: seed {seed:.1f} V, {levels}", file=sys.stderr)
        for vdd, (measured, corrected, swing) in runs.items():
            print(f"run {key} {vdd} V: XOUT {swing:.4f} Vpp, {(measured / fs - 1) * 1e6:.2f} ppm above fs "
                  f"as run, {(corrected / fs - 1) * 1e6:.2f} ppm unwarped", file=sys.stderr)
            print(f"clk_pull_{key}_{round(vdd * 100)}_ppm = {(corrected / fs - 1) * 1e6:.6g}")
        # Where Newton fails, ngspice still cuts a step, at different places at each supply, so the
        # trapezoidal warping is taken out of each run over its own steps rather than left to cancel
        low, middle, high = (runs[vdd][1] for vdd in SUPPLIES)
        print(f"pushing_{key}_ppm = {(high - low) / middle * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"push: {error}", file=sys.stderr)
        sys.exit(1)
