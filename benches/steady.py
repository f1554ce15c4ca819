"""Regulated swing: sine drive across XIN-XOUT with the loop closed, then the seeded whole circuit."""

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
    duty_cycle,
    envelope_drift,
    frequency,
    fundamental,
    interpolate_where,
    phase_frequency,
    read_wrdata,
    unwarp_trapezoidal,
)
from xomeasure.spice import run_deck, signoff_environment  # noqa: E402
from xodeck import (  # noqa: E402
    CRYSTALS,
    OVERTONE_CRYSTALS,
    TRANSIENT_OPTIONS,
    common,
    counting_qualifier,
    motional_arm,
    released,
    report,
    series_fs,
)

# drive steps around the motional current of the regulated swing
# The centre is the crossing that the drive steps have found at the three corners: 0.66 to 0.70 mA
# in the high range and 0.40 to 0.43 mA in the low range. A window that misses R1 is followed by one
# between the nearest steps on either side of it, at most twice. Each run starts from rest, so the
# same drive can land on either side in two runs; such steps give a narrow window around their mean.
DRIVE_CENTRE = {"hi": 0.68e-3, "lo": 0.41e-3}
FINE_SHARES = [0.92, 1.0, 1.08]
FINE_TRIES = 3
FINE_SPACING = 1.07
NARROW_SHARES = [0.97, 1.0, 1.03]

# cycles of each drive step, and of the ramp that opens it
# The first step ramps from rest and then waits while the servo restores XOUT's mean after the
# core's class-C bias shift. Each later step moves the drive by a few percent, so it ramps briefly
# and settles for less. XOUT's mean still lies 40 to 90 mV under its level when a step ends, so
# the core's headroom reads lower on the drive steps than in the seeded run.
FIRST_RAMP = {"hi": 150, "lo": 100}
FIRST_CYCLES = {"hi": 350, "lo": 250}
STEP_RAMP = 20
STEP_CYCLES = {"hi": 200, "lo": 150}

# steps a cycle in the drive runs, which measure no frequency
# The trapezoidal rule keeps the amplitude at any step, so T/50 gives the swings and negative
# resistances of T/100 within 0.1% at half the cost.
DRIVE_STEPS = 50
MEASURE_CYCLES = 40

# The seeded run starts at the regulated point with RELEASE held on, settles, and its hold, CLK
# frequency and current are judged over the last 500 cycles.
HOLD_CYCLES = 500
# Steps of T/50 read the frequency about 1300 ppm low, which the trapezoidal unwarping removes.
SEEDED_STEPS = 50
SETTLE_SEEDED_CYCLES = 100
SEEDED_CYCLES = SETTLE_SEEDED_CYCLES + HOLD_CYCLES + 1
# XIN's phase over windows of ten cycles, and how far CLK's edge count may lie from it
PHASE_WINDOW = 10
CLK_MATCH = 500e-6

# saturation voltage of one core NMOS unit, from a bench copy of the unit at its gate and drain
# voltages, since the core's own devices are renumbered in an extracted netlist
VDSAT = "@m.xsense.msky130_fd_pr__nfet_01v8[vdsat]"

# nets that hold the loop and servo state
STATE_NETS = [
    "xin", "xout", "xdut.vctl", "xdut.vpk", "xdut.vref", "xdut.vgb", "xdut.xcore.g",
    "xdut.xservo.z", "xdut.xservo.f",
]

# nets of the seed: the loop and servo state, then every node coupled to a pin by a capacitor
# The drive steps end where the motional current crosses zero, so every net is read at that
# instant, the pins near their crests. Started from their means instead, the pins would carry the
# swing as a DC step into each coupling capacitor, which XIN loses only through 1 Mohm into 25 pF.
SEED_NETS = STATE_NETS + [
    "xdut.xbank.bi", "xdut.xbank.bo", "xdut.xbank.bl", "xdut.xbank.bk",
    "xdut.xbank.bt1", "xdut.xbank.bt2", "xdut.xbank.bt3", "xdut.xbank.bt4", "xdut.xbank.bt5",
    "xdut.xbank.bt6", "xdut.xpeak.gate", "xdut.xpeak.vb", "xdut.xsq.g", "xdut.xservo.ld0",
    "xdut.xservo.ld1",
]


def crystal_for(key):
    """The crystal of a range key, fundamental (hi, lo) or third overtone (ovt_hi, ovt_lo)."""
    crystals = {**CRYSTALS, **OVERTONE_CRYSTALS}
    if key not in crystals:
        raise MeasurementError(f"no crystal for range {key}")
    return crystals[key]


def drive_schedule(key, count):
    """Ramp and length in cycles of each of count drive steps, the first one from rest."""
    base = key.removeprefix("ovt_")
    return [(FIRST_RAMP[base], FIRST_CYCLES[base])] + [(STEP_RAMP, STEP_CYCLES[base])] * (count - 1)


def step_ends(schedule, period):
    """Time at which each drive step ends, a whole number of cycles from the start."""
    return [period * sum(cycles for _, cycles in schedule[:k + 1]) for k in range(len(schedule))]


def drive_deck(env, key, amps, schedule, tag, steps):
    crystal = crystal_for(key)
    fs = series_fs(crystal)
    period = 1.0 / fs
    ends = step_ends(schedule, period)
    points = ["0", "0"]
    begin = 0.0
    for amp, (ramp, _), end in zip(amps, schedule, ends):
        points += [f"{begin + ramp * period:.9g}", f"{amp:.6g}", f"{end:.9g}", f"{amp:.6g}"]
        begin = end
    # every seed net where each step ends, and the pins' means over its last ten cycles
    probes = []
    for k, end in enumerate(ends):
        for net in SEED_NETS:
            label = f"s{k}_{net.replace('.', '_')}"
            probes.append(f"meas tran {label} find v({net}) at={end:.9g}")
            probes.append(f'echo "seed{k}_{net.replace(".", "_")} = $&{label}"')
        for net in ("xin", "xout"):
            label = f"m{k}_{net}"
            probes.append(f"meas tran {label} avg v({net}) from={end - 10 * period:.9g} to={end:.9g}")
            probes.append(f'echo "mean{k}_{net} = $&{label}"')
    probes = "\n".join(probes)
    saves = " ".join(["v(xin)", "v(xout)", "i(VDD)", "v(clk)", "i(VDRIVE)", VDSAT]
                     + [f"v({net})" for net in SEED_NETS if net not in ("xin", "xout")])
    return common(env, crystal, "drive") + f"""{TRANSIENT_OPTIONS}

* motional arm replaced by its current, with 100 Mohm of source resistance
* Each step ramps over its first cycles, as an envelope would, and ends on a zero of the current.
BDRIVE XOUT DRV I = pwl(time, {', '.join(points)}) * sin({2 * math.pi * fs:.9g} * time)
VDRIVE DRV XIN 0
RDRIVE XOUT XIN 100meg

* sense copy of one core unit
ESD SD 0 XOUT 0 1
ESG SG 0 xdut.xcore.g 0 1
XSENSE SD SG 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XDUT VDD 0 XIN XOUT IREF EN RANGE OVERTONE CLK READY VDDQ RSTN CKRAW AMPOK RELEASE RDYQ godpierce_xo_analog
* release held on so CLK runs into its load
{released(env)}
.control
save {saves}
tran {period / steps:.6g} {ends[-1] + period / steps:.9g} 0 {period / steps:.6g}
{probes}
wrdata {tag}_{key}.dat v(xin) v(xout) i(VDD) v(clk) i(VDRIVE) {VDSAT}
.endc
.end
"""


def measure_drive(folder, key, amps, schedule, tag, figures):
    crystal = crystal_for(key)
    fs = series_fs(crystal)
    period = 1.0 / fs
    data = read_wrdata(Path(folder) / f"{tag}_{key}.dat")
    t = data["time"]
    vin, vout = data["v(xin)"], data["v(xout)"]
    steps = []
    for k, (amp, end) in enumerate(zip(amps, step_ends(schedule, period))):
        start = end - MEASURE_CYCLES * period
        window = (t >= start - period) & (t <= end + period)
        tw = t[window]
        voltage = fundamental(tw, vin[window] - vout[window], fs, start, end)
        current = fundamental(tw, data["i(vdrive)"][window], fs, start, end)
        impedance = voltage / current
        swing = cycle_swings(tw, vout[window], fs, start)[:MEASURE_CYCLES].mean()
        inside = (t >= start) & (t <= end)
        steps.append({
            "amp": amp,
            "rneg": -impedance.real,
            "swing": swing,
            "xout_min": vout[inside].min(),
            "core_margin": (vout[inside] - data[VDSAT.lower()][inside]).min(),
            "idd": -data["i(vdd)"][inside].mean(),
            "duty": duty_cycle(t[inside], data["v(clk)"][inside], float(data["v(clk)"][inside].max()) / 2),
            "seed": {net: figures[f"seed{k}_{net.replace('.', '_')}"] for net in SEED_NETS},
            "pins": figures[f"mean{k}_xin"] - figures[f"mean{k}_xout"],
            "xout_mean": figures[f"mean{k}_xout"],
        })
    return steps


def regulated_point(steps, r1):
    """Interpolate the drive steps at the swing where the negative resistance equals R1.

    Rneg falls as a power of the swing near the setpoint, so the interpolation is in ln Rneg
    wherever every step's Rneg is positive.
    """
    rneg = [step["rneg"] for step in steps]
    swings = [step["swing"] for step in steps]
    if min(rneg) > 0:
        swing = interpolate_where(swings, [math.log(value) for value in rneg], math.log(r1))
    else:
        swing = interpolate_where(swings, rneg, r1)
    for k in range(len(steps) - 1):
        low, high = steps[k], steps[k + 1]
        if (low["swing"] - swing) * (high["swing"] - swing) <= 0:
            share = (swing - low["swing"]) / (high["swing"] - low["swing"])
            point = {"swing": swing}
            for name in ("amp", "idd", "duty", "pins", "xout_mean"):
                point[name] = low[name] + share * (high[name] - low[name])
            point["seed"] = {
                net: low["seed"][net] + share * (high["seed"][net] - low["seed"][net])
                for net in SEED_NETS
            }
            return point
    raise MeasurementError("regulated swing lies outside the drive steps")


def seed_voltage(crystal, point):
    """VSEED's voltage that leaves C1 at its crest where the drive's current crosses zero.

    C1 then holds the pins' mean difference plus the motional current over w C1, and through
    VSEED the operating point puts the pins' difference less the seed across it.
    """
    crest = point["amp"] / (2 * math.pi * series_fs(crystal) * crystal["c1"])
    return point["seed"]["xin"] - point["seed"]["xout"] - point["pins"] - crest


def seeded_deck(env, key, point):
    crystal = crystal_for(key)
    fs = series_fs(crystal)
    period = 1.0 / fs
    initial = " ".join(f"v({net})={value:.6g}" for net, value in point["seed"].items())
    # C1 starts charged, so the arm rings at the regulated current from the start. The arms of the
    # other modes and an overtone crystal's trap start as they stand at the pins' crest.
    rest = {"pins": point["seed"]["xin"] - point["seed"]["xout"] - point["pins"],
            "trap": point["seed"]["xout"] - point["xout_mean"]}
    arm = motional_arm(crystal, seed_voltage(crystal, point), 1e-9)
    return common(env, crystal, "seeded", rest=rest) + arm + f"""{TRANSIENT_OPTIONS}
XDUT VDD 0 XIN XOUT IREF EN RANGE OVERTONE CLK READY VDDQ RSTN CKRAW AMPOK RELEASE RDYQ godpierce_xo_analog
* release held on, so the run need not count the qualifier's 1024 cycles
{released(env)}
.ic {initial}

.control
save v(xin) v(xout) v(clk) i(VDD)
tran {period / SEEDED_STEPS:.6g} {SEEDED_CYCLES * period:.9g} 0 {period / SEEDED_STEPS:.6g}
wrdata seeded_{key}.dat v(xin) v(xout) v(clk) i(VDD)
.endc
.end
"""


def measure_seeded(folder, key, point):
    crystal = crystal_for(key)
    fs = series_fs(crystal)
    period = 1.0 / fs
    data = read_wrdata(Path(folder) / f"seeded_{key}.dat")
    t, vout, clk = data["time"], data["v(xout)"], data["v(clk)"]
    level = float(signoff_environment()["SIGNOFF_VDD"]) / 2
    hold = t[-1] - (HOLD_CYCLES + 0.5) * period
    after = t >= hold
    if clk[after].max() < level:
        raise MeasurementError("CLK does not run in the seeded run")
    # CLK's edges fall between steps of T/50 and each can be a fraction of a step out, so the
    # frequency is timed on XIN, the squarer's input, and CLK must give one pulse a cycle.
    measured = phase_frequency(t[after], data["v(xin)"][after], fs, hold + period / 4, PHASE_WINDOW)
    clk_frequency = frequency(t[after], clk[after], level)
    if abs(clk_frequency / measured - 1) > CLK_MATCH:
        raise MeasurementError(f"CLK runs at {clk_frequency:.7g} Hz against XIN's {measured:.7g} Hz, "
                               f"range {key}")
    # trapezoidal warping taken out over the run's own steps
    f_clk = unwarp_trapezoidal(measured, np.diff(t[after]))
    swings = cycle_swings(t, vout, fs, hold)
    return {
        f"clk_pull_{key}_ppm": (f_clk / fs - 1.0) * 1e6,
        f"drift_{key}_pct": 100 * envelope_drift(swings, HOLD_CYCLES),
        f"seeded_swing_{key}_vpp": swings[-50:].mean(),
        f"idd_{key}_ua": -1e6 * data["i(vdd)"][after].mean(),
        f"clk_duty_{key}_pct": duty_cycle(t[after], clk[after], level),
    }


def loop_gain(steps, r1):
    """Amplitude loop gain from the two drive steps on either side of R1.

    With the core's negative resistance proportional to its current over the swing,
    d ln Rneg / d ln A = -(1 + loop gain).
    """
    for low, high in zip(steps, steps[1:]):
        if (low["rneg"] - r1) * (high["rneg"] - r1) <= 0:
            if min(low["rneg"], high["rneg"]) <= 0 or low["swing"] == high["swing"]:
                raise MeasurementError("the steps around R1 give no loop gain")
            slope = math.log(high["rneg"] / low["rneg"]) / math.log(high["swing"] / low["swing"])
            return -slope - 1.0
    raise MeasurementError("no two drive steps lie on either side of R1")


def brackets(steps, r1):
    """True when R1 lies within the steps' negative resistances."""
    rneg = [step["rneg"] for step in steps]
    return min(rneg) <= r1 <= max(rneg)


def retry_window(tried, r1):
    """Drive steps for the next fine run, from every (drive, rneg) tried so far."""
    above = [amp for amp, rneg in tried if rneg > r1]
    below = [amp for amp, rneg in tried if rneg < r1]
    if above and below:
        start, end = max(above), min(below)
        if end > start * FINE_SPACING:
            return [start, (start + end) / 2, end]
        centre = (start + end) / 2
        return [share * centre for share in NARROW_SHARES]
    if above:
        start = max(above)
        return [start, start * FINE_SPACING, start * FINE_SPACING ** 2]
    end = min(below)
    return [end / FINE_SPACING ** 2, end / FINE_SPACING, end]


def run_range(env, key, centre, shares=FINE_SHARES):
    """Drive steps at shares of centre amperes, the regulated point, then the seeded run."""
    crystal = crystal_for(key)
    folder = Path(env["SIGNOFF_DIR"])
    results, notes = {}, []
    amps = [share * centre for share in shares]
    tried = []
    for attempt in range(FINE_TRIES):
        schedule = drive_schedule(key, len(amps))
        figures = run_deck(drive_deck(env, key, amps, schedule, "drive", DRIVE_STEPS), folder, f"drive_{key}")
        steps = measure_drive(folder, key, amps, schedule, "drive", figures)
        if brackets(steps, crystal["r1"]):
            break
        tried += [(step["amp"], step["rneg"]) for step in steps]
        amps = retry_window(tried, crystal["r1"])
        missed = ", ".join(f"{step['rneg']:.1f}" for step in steps)
        moved = ", ".join(f"{amp * 1e3:.3f}" for amp in amps)
        notes.append(f"step {key}: drive steps missed R1 ({missed} ohm), moved to {moved} mA")
    else:
        raise MeasurementError(f"range {key}: {FINE_TRIES} windows of drive steps missed R1")
    for k, step in enumerate(steps):
        notes.append(f"step {key} {k}: drive {step['amp'] * 1e3:.3f} mA, swing {step['swing']:.4f} Vpp, "
                     f"rneg {step['rneg']:.1f} ohm, xout min {step['xout_min']:.3f} V, "
                     f"vds - vdsat {step['core_margin']:.3f} V")
    point = regulated_point(steps, crystal["r1"])
    results[f"swing_{key}_vpp"] = point["swing"]
    results[f"duty_drive_{key}_pct"] = point["duty"]
    results[f"idd_drive_{key}_ua"] = 1e6 * point["idd"]
    results[f"xout_min_{key}_v"] = min(step["xout_min"] for step in steps)
    results[f"core_margin_{key}_v"] = min(step["core_margin"] for step in steps)

    # crossover of the envelope loop, the crystal's 2 L1 / R1 integrating the loop gain
    gain = loop_gain(steps, crystal["r1"])
    tau = 2 * crystal["l1"] / crystal["r1"]
    results[f"loop_gain_{key}"] = gain
    results[f"loop_crossover_{key}_khz"] = gain / (2 * math.pi * tau) / 1e3

    run_deck(seeded_deck(env, key, point), folder, f"seeded_{key}")
    results.update(measure_seeded(folder, key, point))
    return results, notes


def qualifier_current(env, keys):
    """The kit-cell qualifier's VDDQ current at each range key's frequency, from its run at the corner."""
    ranges = sorted({key.removeprefix("ovt_") for key in keys})
    figures = run_deck(counting_qualifier(env, ranges), Path(env["SIGNOFF_DIR"]), "qualifier")
    if figures.get("qualifier_counting") != 1:
        raise MeasurementError("the kit-cell qualifier did not count")
    return {key: 1e-6 * figures[f"qualifier_{key}_ua"] for key in ranges}


def add_qualifier(keys, outcomes, qualifier):
    """Each range's supply current with the qualifier's VDDQ current added, and both parts printed.

    The seeded run holds RELEASE from the bench, so the qualifier's current is added here. A key of
    the overtone mode takes the current of its range's frequency.
    """
    for key, (results, notes) in zip(keys, outcomes):
        share = qualifier[key.removeprefix("ovt_")]
        results[f"idd_analog_{key}_ua"] = results[f"idd_{key}_ua"]
        results[f"idd_qualifier_{key}_ua"] = 1e6 * share
        results[f"idd_{key}_ua"] += 1e6 * share


def main():
    env = signoff_environment()
    # The ranges run one after the other, so the bench holds one core as signoff counts it.
    outcomes = [run_range(env, key, DRIVE_CENTRE[key]) for key in CRYSTALS]
    add_qualifier(list(CRYSTALS), outcomes, qualifier_current(env, list(CRYSTALS)))
    report(outcomes)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"steady: {error}", file=sys.stderr)
        sys.exit(1)
