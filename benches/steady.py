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
    read_wrdata,
    unwarp_trapezoidal,
)
from xomeasure.spice import run_deck, signoff_environment  # noqa: E402
from xodeck import (  # noqa: E402
    CRYSTALS,
    OVERTONE_CRYSTALS,
    common,
    counting_qualifier,
    motional_arm,
    released,
    report,
    series_fs,
)

# drive steps around the motional current of the regulated swing, and the cycles each settles for
# The centre is the crossing that the drive steps have found at the three corners: 0.66 to 0.70 mA
# in the high range and 0.40 to 0.43 mA in the low range. A window that misses R1 is followed by one
# between the nearest steps on either side of it, at most twice. Each run starts from rest, so the
# same drive can land on either side in two runs; such steps give a narrow window around their mean.
DRIVE_CENTRE = {"hi": 0.68e-3, "lo": 0.41e-3}
FINE_SHARES = [0.92, 1.0, 1.08]
FINE_TRIES = 3
FINE_SPACING = 1.07
NARROW_SHARES = [0.97, 1.0, 1.03]

# share of each drive step over which its amplitude ramps
RAMP_SHARE = 0.4

# steps a cycle in the drive runs, which measure no frequency
# The trapezoidal rule keeps the amplitude at any step, so T/50 gives the swings and negative
# resistances of T/100 within 0.1% at half the cost.
DRIVE_STEPS = 50
SETTLE_CYCLES = {"hi": 500, "lo": 350}
MEASURE_CYCLES = 40

# The seeded run starts at the regulated point with RELEASE held on, settles for 450 cycles, and
# its hold, CLK frequency and current are judged over the last 500.
SETTLE_SEEDED_CYCLES = 450
HOLD_CYCLES = 500
SEEDED_CYCLES = SETTLE_SEEDED_CYCLES + HOLD_CYCLES

# saturation voltage of one core NMOS unit, from a bench copy of the unit at its gate and drain
# voltages, since the core's own devices are renumbered in an extracted netlist
VDSAT = "@m.xsense.msky130_fd_pr__nfet_01v8[vdsat]"

# nets that hold the loop and servo state, seeded from their mean over the drive step's last cycles
STATE_NETS = [
    "xin", "xout", "xdut.vctl", "xdut.vpk", "xdut.vref", "xdut.vgb", "xdut.xcore.g",
    "xdut.xservo.z", "xdut.xservo.f",
]


def crystal_for(key):
    """The crystal of a range key, fundamental (hi, lo) or third overtone (ovt_hi, ovt_lo)."""
    crystals = {**CRYSTALS, **OVERTONE_CRYSTALS}
    if key not in crystals:
        raise MeasurementError(f"no crystal for range {key}")
    return crystals[key]


def drive_deck(env, key, amps, cycles, tag, steps):
    crystal = crystal_for(key)
    fs = series_fs(crystal)
    period = 1.0 / fs
    step = cycles * period
    points = ["0", "0"]
    for k, amp in enumerate(amps):
        points += [f"{(k + RAMP_SHARE) * step:.9g}", f"{amp:.6g}", f"{(k + 1) * step:.9g}", f"{amp:.6g}"]
    probes = []
    for k in range(len(amps)):
        end = (k + 1) * step
        for net in STATE_NETS:
            label = net.replace(".", "_")
            probes.append(f"meas tran s{k}_{label} avg v({net}) from={end - 10 * period:.9g} to={end:.9g}")
            probes.append(f'echo "state{k}_{label} = $&s{k}_{label}"')
    probes = "\n".join(probes)
    saves = " ".join(["v(xin)", "v(xout)", "i(VDD)", "v(clk)", "i(VDRIVE)", VDSAT]
                     + [f"v({net})" for net in STATE_NETS if net not in ("xin", "xout")])
    return common(env, crystal, "drive") + f"""
* motional arm replaced by its current, with 100 Mohm of source resistance
* Each step ramps over the first part of its time, as an envelope would, so the servo keeps up
* with the core's class-C bias shift.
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
tran {period / steps:.6g} {len(amps) * step:.9g} 0 {period / steps:.6g}
{probes}
wrdata {tag}_{key}.dat v(xin) v(xout) i(VDD) v(clk) i(VDRIVE) {VDSAT}
.endc
.end
"""


def measure_drive(folder, key, amps, cycles, tag, figures):
    crystal = crystal_for(key)
    fs = series_fs(crystal)
    period = 1.0 / fs
    data = read_wrdata(Path(folder) / f"{tag}_{key}.dat")
    t = data["time"]
    vin, vout = data["v(xin)"], data["v(xout)"]
    steps = []
    for k, amp in enumerate(amps):
        end = (k + 1) * cycles * period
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
            "state": {net: figures[f"state{k}_{net.replace('.', '_')}"] for net in STATE_NETS},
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
            for name in ("amp", "idd", "duty"):
                point[name] = low[name] + share * (high[name] - low[name])
            point["state"] = {
                net: low["state"][net] + share * (high["state"][net] - low["state"][net])
                for net in STATE_NETS
            }
            return point
    raise MeasurementError("regulated swing lies outside the drive steps")


def seeded_deck(env, key, point):
    crystal = crystal_for(key)
    fs = series_fs(crystal)
    period = 1.0 / fs
    seed = point["amp"] / (2 * math.pi * fs * crystal["c1"])
    initial = " ".join(f"v({net})={value:.6g}" for net, value in point["state"].items())
    # C1 starts charged, so the arm rings at the regulated current from the start.
    return common(env, crystal, "seeded") + motional_arm(crystal, seed, 1e-9) + f"""
XDUT VDD 0 XIN XOUT IREF EN RANGE OVERTONE CLK READY VDDQ RSTN CKRAW AMPOK RELEASE RDYQ godpierce_xo_analog
* release held on, so the run need not count the qualifier's 1024 cycles
{released(env)}
.ic {initial}

.control
tran {period / 100:.6g} {SEEDED_CYCLES * period:.9g} 0 {period / 100:.6g}
wrdata seeded_{key}.dat v(xout) v(clk) i(VDD)
.endc
.end
"""


def measure_seeded(folder, key, point):
    crystal = crystal_for(key)
    fs = series_fs(crystal)
    data = read_wrdata(Path(folder) / f"seeded_{key}.dat")
    t, vout, clk = data["time"], data["v(xout)"], data["v(clk)"]
    level = float(signoff_environment()["SIGNOFF_VDD"]) / 2
    after = t >= t[-1] - HOLD_CYCLES / fs
    if clk[after].max() < level:
        raise MeasurementError("CLK does not run in the seeded run")
    # steps of T/100, with the trapezoidal warping of about -329 ppm taken out over the run's steps
    f_clk = unwarp_trapezoidal(frequency(t[after], clk[after], level), np.diff(t[after]))
    swings = cycle_swings(t, vout, fs, t[0] + 100 / fs)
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


def run_range(env, key, centre, cycles):
    """Drive steps around centre amperes, each settling for cycles, the regulated point, then the seeded run."""
    crystal = crystal_for(key)
    folder = Path(env["SIGNOFF_DIR"])
    results, notes = {}, []
    amps = [share * centre for share in FINE_SHARES]
    tried = []
    for attempt in range(FINE_TRIES):
        figures = run_deck(drive_deck(env, key, amps, cycles, "drive", DRIVE_STEPS), folder, f"drive_{key}")
        steps = measure_drive(folder, key, amps, cycles, "drive", figures)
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


def qualifier_current(env):
    """The kit-cell qualifier's VDDQ current at each range's frequency, from its run at the corner."""
    figures = run_deck(counting_qualifier(env), Path(env["SIGNOFF_DIR"]), "qualifier")
    if figures.get("qualifier_counting") != 1:
        raise MeasurementError("the kit-cell qualifier did not count")
    return {key: 1e-6 * figures[f"qualifier_{key}_ua"] for key in CRYSTALS}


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
    outcomes = [run_range(env, key, DRIVE_CENTRE[key], SETTLE_CYCLES[key]) for key in CRYSTALS]
    add_qualifier(list(CRYSTALS), outcomes, qualifier_current(env))
    report(outcomes)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"steady: {error}", file=sys.stderr)
        sys.exit(1)
