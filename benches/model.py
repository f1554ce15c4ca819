"""Start-up model: block runs at the corner, the Verilog-A model from 1 uV, the transistors' swing, the loop."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from xomeasure import MeasurementError, crossings, fundamental, interpolate_where, read_wrdata  # noqa: E402
from xomeasure.spice import run_deck, signoff_environment  # noqa: E402
from xomeasure.waveform import settle_time  # noqa: E402
from xodeck import (  # noqa: E402
    CRYSTALS, TRANSIENT_OPTIONS, common, crystal_static, motional_arm, report, series_fs, supplies, trap,
)
import steady  # noqa: E402
from steady import crystal_for  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333e-5

# qualifier latency after AMPOK: two synchroniser edges, 1024 counted edges, then a falling edge
RELEASE_CYCLES = 2 + 1024 + 0.5

# steps a cycle in the overtone model's runs, which are 4 to 7 million steps long
# The trapezoidal rule keeps a lossless cycle's amplitude at any step. At N steps a cycle it slows
# every envelope's growth or decay by 1 + (pi / N)^2 and reads the frequency low by (pi / N)^2 / 3,
# here 2.5% and 0.82%. At tt in the high range AMPOK comes 1.8% later than with T/40.
OVERTONE_STEPS = 20

# model run: steps a cycle, and lengths in motional time constants
# A run that sees no release by the first length is repeated once at the second.
MODEL_STEPS = {"hi": 40, "lo": 40, "ovt_hi": OVERTONE_STEPS, "ovt_lo": OVERTONE_STEPS}
MODEL_TAUS = {"hi": 3.5, "lo": 3.5, "ovt_hi": 10.5, "ovt_lo": 10.5}
MODEL_TAUS_LONG = 12.0
# the model's regulated swing is its mean over this many cycles at the end of the run
SWING_CYCLES = 50

# XOUT's frequency over the cycles before release, and how far it may lie from the running mode
RATE_CYCLES = 100
MODE_TOLERANCE = 0.05

# start delay: EN steps at EN_STEP, and the core's gate and XOUT count as settled once they stay
# within GATE_BAND of their means over the run's last GATE_FLAT, as in the wake bench
EN_STEP = 1e-6
DELAY_RUN = 200e-6
GATE_BAND = 0.010
GATE_FLAT = 20e-6

# detector amplitudes, XOUT volts, each held 8 us
DETECTOR_AMPS = [0.30, 0.36, 0.42, 0.48, 0.54]
DETECTOR_STEPS = 50

# transistor drive steps around the model's regulated motional current, each a ramp and a length
# in cycles
# The first step ramps from rest. A step's swing is within 0.2% of its settled value 100 cycles
# after a ramp of 8%, although its negative resistance still moves with the servo's PI tail, so
# these steps are shorter than steady's.
DRIVE_SHARES = [0.95, 1.0, 1.05]
DRIVE_SCHEDULE = {"hi": [(150, 250), (20, 120), (20, 120)], "lo": [(100, 170), (20, 80), (20, 80)]}

# amplitude loop frequencies for the linearisation, Hz
LOOP_FREQUENCIES = np.logspace(1, 6, 501)


def block_header(env, crystal, title):
    """Supplies, EN and RANGE and the bias block, for block runs without the crystal."""
    return supplies(env, crystal, f"model block run, {title}") + """
XBIAS VDD 0 IREF EN RANGE OVERTONE NB ENH ENL RNGH RNGL OVTH OVTL VDDQ RSTN xo_bias
"""


def corner_temperature():
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasurementError("SIGNOFF_TEMP is not set; the model needs the corner's temperature")
    return float(os.environ["SIGNOFF_TEMP"])


# block runs


def core_deck(env, key):
    crystal = crystal_for(key)
    vdd = float(env["SIGNOFF_VDD"])
    return block_header(env, crystal, "core") + f"""
* XOUT held at the servo's level, VCTL and the gate bias through 1 kohm
VX XOUT 0 {0.47 * vdd:.4f}
VC VC0 0 {vdd}
RC VC0 VCTL 1k
VG VG0 0 0
RG VG0 VGB 1k
VPRE PRE 0 0
XCORE VDD 0 XIN XOUT NB VCTL VGB RNGH ENH ENL PRE xo_core

.control
* current control with the NMOS off
dc VC 0 {vdd} 0.01
wrdata core_control_{key}.dat i(VX)
* gate sweep at full gain, the NMOS against the PMOS sources
alter VC dc = {vdd}
dc VG 0.2 1.1 0.002
wrdata core_gate_{key}.dat i(VX)
* output conductance at the balance
meas dc vbalance when i(VX)=0
alter VG dc = $&vbalance
dc VX {0.47 * vdd - 0.05:.4f} {0.47 * vdd + 0.05:.4f} 0.01
wrdata core_output_{key}.dat i(VX)
.endc
.end
"""


def analyse_core(folder, key, temp_c):
    control = read_wrdata(folder / f"core_control_{key}.dat")
    vctl, ib = control["v-sweep"], control["i(vx)"]
    if ib.max() <= 0:
        raise MeasurementError(f"range {key}: the core's sources give no current")
    gate = read_wrdata(folder / f"core_gate_{key}.dat")
    vg, imbalance = gate["v-sweep"], gate["i(vx)"]
    ib_full = float(ib[-1])
    # balance: the NMOS takes the sources' whole current
    if imbalance[0] < 0 or imbalance[-1] > 0:
        raise MeasurementError(f"range {key}: the gate sweep does not balance the core")
    k = int(np.argmax(imbalance < 0))
    vbal = interpolate_where(vg[k - 1:k + 1], imbalance[k - 1:k + 1], 0.0)
    gm = -float(np.interp(vbal, vg[1:], np.diff(imbalance) / np.diff(vg)))
    output = read_wrdata(folder / f"core_output_{key}.dat")
    gds = -float(np.polyfit(output["v-sweep"], output["i(vx)"], 1)[0])
    ut = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    fit = tanh_fit(vctl, ib, rising=True)
    return {
        "ib_full": ib_full, "ib_floor": float(ib[0]), "gm": gm, "n": ib_full / (gm * ut), "gds": gds,
        "vctl_mid": fit["mid"], "vctl_width": fit["width"], "control_fit_error": fit["error"],
        "ut": ut, "table": (vctl, ib),
    }


def tanh_fit(x, y, rising):
    """y = low + (high - low) (1 + tanh((x - mid) / width)) / 2, or its fall, fitted between its rails.

    The rails are the ends of the sweep; mid and width come from a straight-line fit of
    atanh of the normalised curve where it lies between 5% and 95% of the span.
    """
    low, high = (float(y[0]), float(y[-1])) if rising else (float(y[-1]), float(y[0]))
    if high <= low:
        raise MeasurementError("a transfer to fit has no span between its rails")
    share = (np.asarray(y) - low) / (high - low)
    inner = (share > 0.05) & (share < 0.95)
    if inner.sum() < 3:
        raise MeasurementError("a transfer to fit has too few points between its rails")
    level = np.arctanh(2 * share[inner] - 1) if rising else np.arctanh(1 - 2 * share[inner])
    slope, offset = np.polyfit(np.asarray(x)[inner], level, 1)
    mid, width = -offset / slope, 1 / slope
    sign = 1 if rising else -1
    model = low + (high - low) * 0.5 * (1 + sign * np.tanh((np.asarray(x) - mid) / width))
    return {"low": low, "high": high, "mid": mid, "width": width,
            "error": float(np.max(np.abs(model - y)) / (high - low))}


def pins_deck(env, key):
    """Y parameters of the macro's pins at fs, at rest and full gain, without the crystal."""
    crystal = crystal_for(key)
    fs = series_fs(crystal)
    vdd = float(env["SIGNOFF_VDD"])
    return supplies(env, crystal, "model block run, pin admittances") + held_blocks(vdd) + f"""
CCLK CLK 0 50f
CRDY READY 0 50f

* AC drives through 1 F, open at DC so the circuit keeps its own levels
VAI AI 0 dc 0 ac 1
CAI AI XIN 1
VAO AO 0 dc 0 ac 0
CAO AO XOUT 1

.control
op
ac lin 1 {fs:.9g} {fs:.9g}
let y11r = real(-i(VAI))
let y11i = imag(-i(VAI))
let y21r = real(-i(VAO))
let y21i = imag(-i(VAO))
let gater = real(v(xcore.g))
let gatei = imag(v(xcore.g))
echo "y11r = $&y11r"
echo "y11i = $&y11i"
echo "y21r = $&y21r"
echo "y21i = $&y21i"
echo "gater = $&gater"
echo "gatei = $&gatei"
alter VAI ac = 0
alter VAO ac = 1
ac lin 1 {fs:.9g} {fs:.9g}
let y12r = real(-i(VAI))
let y12i = imag(-i(VAI))
let y22r = real(-i(VAO))
let y22i = imag(-i(VAO))
echo "y12r = $&y12r"
echo "y12i = $&y12i"
echo "y22r = $&y22r"
echo "y22i = $&y22i"
.endc
.end
"""


def analyse_pins(figures, key):
    crystal = crystal_for(key)
    w = 2 * math.pi * series_fs(crystal)
    y = {name: complex(figures[f"{name}r"], figures[f"{name}i"]) for name in ("y11", "y12", "y21", "y22")}
    active = y["y21"] - y["y12"]
    # pi network of the passive part, and the core's transadmittance beside it
    shunt_in, cross, shunt_out = y["y11"] + y["y12"], -y["y12"], y["y22"] + y["y12"]
    return {
        "gm_real": active.real, "gm_imag": active.imag,
        "gate_ratio": abs(complex(figures["gater"], figures["gatei"])),
        "c_in": shunt_in.imag / w, "g_in": shunt_in.real,
        "c_cross": cross.imag / w, "g_cross": cross.real,
        "c_out": shunt_out.imag / w, "g_out": shunt_out.real,
    }


def loop_deck(env, key):
    """Detector and OTA as in the macro, XOUT driven at each amplitude, then a release step."""
    crystal = crystal_for(key)
    vdd = float(env["SIGNOFF_VDD"])
    fs = series_fs(crystal)
    step = 1 / fs / DETECTOR_STEPS
    middle = 0.47 * vdd
    runs = []
    for k, amp in enumerate(DETECTOR_AMPS):
        runs.append(f"""alter @vx[sin] = [ {middle:.4f} {amp} {fs:.9g} 0 0 0 ]
tran {step:.4g} 8u 0 {step:.4g}
meas tran pk{k} avg v(vpk) from=6u to=8u
meas tran ref{k} avg v(vref) from=6u to=8u
meas tran ctl{k} avg v(vctl) from=6u to=8u
let diff{k} = pk{k} - ref{k}
echo "difference{k} = $&diff{k}"
echo "vctl{k} = $&ctl{k}"
echo "vref{k} = $&ref{k}"
""")
    runs = "".join(runs)
    step_amp = DETECTOR_AMPS[2]
    return block_header(env, crystal, "detector and OTA") + f"""{TRANSIENT_OPTIONS}

* XOUT drive through 1 kohm; VSTEP lowers the amplitude for the release run
VX XS XM SIN({middle:.4f} 0.3 {fs:.9g})
VSTEP XM 0 SIN(0 0 {fs:.9g} 8e-6)
RX XS XOUT 1k

* precharge over, as after RSTN
VPRE PRE 0 0
VPREB PREB 0 {vdd}
XPEAK VDD 0 XOUT NB ENH ENL PRE PREB VPK VREF xo_peak
XOTA VDD 0 VPK VREF NB ENH ENL RSTN OVTH VCTL AMPOK xo_ota
* core current-control gate and the qualifier's AMPOK input
CCTL VCTL 0 100f
CAMP AMPOK 0 10f

.save v(vpk) v(vref) v(vctl)
.control
{runs}
* release: {step_amp} V down by 15 mV at 8 us
alter @vx[sin] = [ {middle:.4f} {step_amp} {fs:.9g} 0 0 0 ]
alter @vstep[sin] = [ 0 -0.015 {fs:.9g} 8e-6 0 0 ]
tran {step:.4g} 22u 0 {step:.4g}
meas tran v1 avg v(vpk) from=8.5u to=8.6u
meas tran v2 avg v(vpk) from=10.5u to=10.6u
meas tran vf avg v(vpk) from=20u to=22u
let detector_tau = 2u/ln((v1 - vf)/(v2 - vf))
echo "detector_tau = $&detector_tau"
.endc
.end
"""


def analyse_detector(figures):
    amps = np.array(DETECTOR_AMPS)
    difference = np.array([figures[f"difference{k}"] for k in range(len(amps))])
    if not (difference[0] < 0 < difference[-1]):
        raise MeasurementError("the detector's setpoint lies outside its drive amplitudes")
    # straight line through the three points nearest the setpoint
    nearest = np.argsort(np.abs(difference))[:3]
    slope, offset = np.polyfit(amps[nearest], difference[nearest], 1)
    return {
        "slope": slope, "setpoint": -offset / slope, "tau": figures["detector_tau"],
        "vref": float(np.mean([figures[f"vref{k}"] for k in range(len(amps))])),
    }


def ota_deck(env, key, vref):
    """OTA with its inputs from sources at the detector's VREF, swept across its transfer."""
    crystal = crystal_for(key)
    return block_header(env, crystal, "OTA transfer") + f"""
VIR IRS 0 DC {vref:.5f}
RIR IRS IREFI 10k
VD IPS IRS DC 0 AC 1
RIP IPS IPK 10k
XOTA VDD 0 IPK IREFI NB ENH ENL RSTN OVTH VCTL AMPOK xo_ota
CCTL VCTL 0 100f
CAMP AMPOK 0 10f

.control
dc VD -0.3 0.3 0.002
wrdata ota_{key}.dat v(vctl) v(ampok)
.endc
.end
"""


def analyse_ota(folder, key, vdd):
    data = read_wrdata(folder / f"ota_{key}.dat")
    difference, vctl, ampok = data["v-sweep"], data["v(vctl)"], data["v(ampok)"]
    rising = vctl[-1] > vctl[0]
    fit = tanh_fit(difference, vctl, rising=rising)
    # AMPOK's trip, as the VCTL level where it crosses half the rail
    above = ampok > vdd / 2
    if above.all() or not above.any():
        raise MeasurementError(f"range {key}: AMPOK does not switch across the OTA's transfer")
    k = int(np.argmax(above != above[0]))
    pair = slice(k - 1, k + 1) if ampok[k] > ampok[k - 1] else slice(k, k - 2 if k > 1 else None, -1)
    trip = float(np.interp(vdd / 2, ampok[pair], vctl[pair]))
    trip_difference = float(np.interp(vdd / 2, ampok[pair], difference[pair]))
    return {"low": fit["low"], "high": fit["high"], "offset": fit["mid"],
            "width": fit["width"] if not rising else -fit["width"],
            "fit_error": fit["error"], "ampok_vctl": trip, "ampok_difference": trip_difference,
            "table": (difference, vctl)}


def ota_pole_deck(env, key, vref, difference):
    crystal = crystal_for(key)
    return block_header(env, crystal, "OTA pole") + f"""
VIR IRS 0 DC {vref:.5f}
RIR IRS IREFI 10k
VD IPS IRS DC {difference:.6f} AC 1
RIP IPS IPK 10k
XOTA VDD 0 IPK IREFI NB ENH ENL RSTN OVTH VCTL AMPOK xo_ota
CCTL VCTL 0 100f
CAMP AMPOK 0 10f

.control
ac dec 40 100 100Meg
let gain = mag(v(vctl))
meas ac gain0 find gain at=100
let corner = gain0/sqrt(2)
meas ac fpole when gain=corner fall=1
echo "ota_gain = $&gain0"
echo "ota_pole = $&fpole"
.endc
.end
"""


def squarer_deck(env, key):
    """XIN's amplitude at which CKRAW starts, from a slow amplitude ramp."""
    crystal = crystal_for(key)
    vdd = float(env["SIGNOFF_VDD"])
    fs = series_fs(crystal)
    ramp, top = 20e-6, 0.05
    return block_header(env, crystal, "squarer threshold") + f"""{TRANSIENT_OPTIONS}

* XIN through 1 kohm, amplitude from 0 to {top} V over {ramp * 1e6:.0f} us after 5 us at rest
BX XS 0 V = {0.47 * vdd:.4f} + {top} * max(time - 5u, 0) / {ramp:.6g} * sin({2 * math.pi * fs:.9g} * time)
RX XS XIN 1k
XSQ VDD 0 XIN ENH RSTN 0 0 CKRAW CLK READY xo_squarer
CCK CKRAW 0 10f
CCLK CLK 0 50f
CRDY READY 0 50f

.control
tran {1 / fs / 50:.4g} {5e-6 + ramp:.6g} 0 {1 / fs / 50:.4g}
meas tran first when v(ckraw)={vdd / 2:.4f} cross=3
let amp = {top} * (first - 5u) / {ramp:.6g}
echo "squarer_amplitude = $&amp"
.endc
.end
"""


# the model


def model_deck(env, key, parameters, taus):
    crystal = crystal_for(key)
    fs = series_fs(crystal)
    period = 1 / fs
    tau = 2 * crystal["l1"] / crystal["r1"]
    stop = taus * tau
    core, pins, detector, ota = (parameters[name] for name in ("core", "pins", "detector", "ota"))
    loop_tau = detector["tau"] + parameters["ota_tau"]
    temp_c = corner_temperature()
    osdi = "\n".join(f"pre_osdi {ROOT}/build/model/{name}.osdi" for name in ("xo_core_model", "xo_loop_model"))
    if crystal.get("overtone"):
        # The overtone mode's AMPOK comes from the amplitude comparator, whose trip lies where VCTL
        # is still within a few tens of mV of its rail. So AMPOK is read from the detector's
        # difference through the loop's pole against the OTA run's trip, not from VCTL.
        ampok_source = f"""
* detector difference through the loop's pole, for AMPOK
BDIF DIFS 0 V = {detector['slope']:.6g} * (v(env) - {detector['setpoint']:.6g})
RDIF DIFS DIF 1
CDIF DIF 0 {loop_tau:.6g}
"""
        ampok_measure = f"meas tran t_ampok when v(dif)={ota['ampok_difference']:.5f} rise=1"
        ampok_save = " v(dif)"
    else:
        ampok_source = ""
        ampok_measure = f"meas tran t_ampok when v(vctl)={ota['ampok_vctl']:.5f} fall=1"
        ampok_save = ""
    return f"""* godpierce_xo start-up model, range {key}, parameters from the block runs at {env['SIGNOFF_CORNER']}
.option num_threads=1 method=trap

* crystal and board, as in the transistor benches
{crystal_static(crystal)}{motional_arm(crystal, 0.0, 1.0)}
* the macro's passive pin loads at fs, full gain
CIN XIN 0 {pins['c_in']:.6g}
RIN XIN 0 {1 / pins['g_in']:.6g}
CCROSS XIN XOUT {pins['c_cross']:.6g}
RCROSS XIN XOUT {1 / pins['g_cross']:.6g}
COUT XOUT 0 {pins['c_out']:.6g}
ROUT XOUT 0 {1 / (pins['g_out'] - core['gds']):.6g}

NCORE XIN XOUT VCTL core
.model core xo_core_model gm_real={pins['gm_real']:.6g} gm_imag={pins['gm_imag']:.6g} f0={fs:.9g}
+ gate_ratio={pins['gate_ratio']:.6g} n={core['n']:.6g} temp_c={temp_c} gds={core['gds']:.6g}
+ ib_floor={core['ib_floor']:.6g} ib_full={core['ib_full']:.6g}
+ vctl_mid={core['vctl_mid']:.6g} vctl_width={core['vctl_width']:.6g}
NLOOP XOUT VCTL loop
.model loop xo_loop_model f0={fs:.9g} slope={detector['slope']:.6g} setpoint={detector['setpoint']:.6g}
+ vctl_low={ota['low']:.6g} vctl_high={ota['high']:.6g} ota_offset={ota['offset']:.6g} ota_width={ota['width']:.6g}
+ tau={loop_tau:.6g}

* the seed: 1 uV at XOUT
.ic v(xout)=1u

* envelopes for the record
BENV ENV 0 V = sqrt(v(xout)^2 + (ddt(v(xout)) / {2 * math.pi * fs:.9g})^2)
{ampok_source}
.control
{osdi}
save v(xin) v(xout) v(vctl) v(env) i(VSEED){ampok_save}
tran {stop / 2000:.6g} {stop:.6g} 0 {period / MODEL_STEPS[key]:.6g}
* a crossing that never comes leaves -1
let t_ampok = -1
let t_squarer = -1
let edge_first = -1
let edge_last = -1
let end_first = -1
let end_last = -1
{ampok_measure}
meas tran t_squarer when v(xin)={parameters['squarer_amplitude']:.5f} rise=1
meas tran xout_pp pp v(xout) from={stop - SWING_CYCLES * period:.9g} to={stop:.9g}
meas tran xin_pp pp v(xin) from={stop - SWING_CYCLES * period:.9g} to={stop:.9g}
meas tran motional_pp pp i(VSEED) from={stop - SWING_CYCLES * period:.9g} to={stop:.9g}
meas tran vctl_end avg v(vctl) from={stop - SWING_CYCLES * period:.9g} to={stop:.9g}

* XOUT's rising zero crossings over the last {RATE_CYCLES} cycles before release
let t_release = t_ampok
if t_squarer > t_ampok
  let t_release = t_squarer
end
let t_window = t_release + {(RELEASE_CYCLES - RATE_CYCLES) * period:.9g}
meas tran edge_first when v(xout)=0 rise=1 from=$&t_window
meas tran edge_last when v(xout)=0 rise={RATE_CYCLES + 1} from=$&t_window
let edge_span = edge_last - edge_first

* and over {RATE_CYCLES} cycles at the end of the run, on whatever mode it runs
meas tran end_first when v(xout)=0 rise=1 from={stop - 4 * RATE_CYCLES * period:.9g}
meas tran end_last when v(xout)=0 rise={RATE_CYCLES + 1} from={stop - 4 * RATE_CYCLES * period:.9g}
let end_span = end_last - end_first

echo "xout_pp = $&xout_pp"
echo "xin_pp = $&xin_pp"
echo "motional_pp = $&motional_pp"
echo "vctl_end = $&vctl_end"
echo "t_ampok = $&t_ampok"
echo "t_squarer = $&t_squarer"
echo "edge_first = $&edge_first"
echo "edge_span = $&edge_span"
echo "end_first = $&end_first"
echo "end_span = $&end_span"
linearize v(env) v(vctl)
wrdata envelope_{key}.dat v(env) v(vctl)
.endc
.end
"""


def run_model(env, folder, key, parameters):
    """Model from 1 uV: its figures, the release in seconds, XOUT's frequency before it, and a note.

    A run with no release, or one that releases on another mode of the crystal, gives no release
    time and a note that says why.
    """
    crystal = crystal_for(key)
    fs = series_fs(crystal)
    tau = 2 * crystal["l1"] / crystal["r1"]
    for taus in (MODEL_TAUS[key], MODEL_TAUS_LONG):
        figures = run_deck(model_deck(env, key, parameters, taus), folder, f"model_{key}",
                           may_fail=("t_ampok", "t_squarer", "edge_first", "edge_last", "end_first", "end_last"))
        if figures["t_ampok"] > 0 and figures["t_squarer"] > 0:
            release = max(figures["t_ampok"], figures["t_squarer"]) + RELEASE_CYCLES / fs
            if release < (taus - 0.3) * tau:
                break
    else:
        return figures, None, None, f"range {key}: no release within {MODEL_TAUS_LONG} tau"
    rate = crossing_rate(figures, "edge")
    if abs(rate / fs - 1) > MODE_TOLERANCE:
        return figures, None, rate, (f"range {key}: released at {rate / 1e6:.4f} MHz, "
                                     f"off the running mode at {fs / 1e6:.4f} MHz")
    return figures, release, rate, None


def delay_deck(env, key):
    """The macro from an EN step with the crystal at rest and the qualifier's outputs at reset."""
    crystal = crystal_for(key)
    vdd = float(env["SIGNOFF_VDD"])
    enable = f"pwl(0 0 {EN_STEP} 0 {EN_STEP + 5e-9:.9g} {vdd})"
    # The motional arms carry no DC, so they are left out, or the EN step would start the crystal.
    board = trap(crystal) if crystal.get("overtone") else ""
    header = common(env, crystal, "start delay from EN", enable, overtone=False) + board
    return header + f"""{TRANSIENT_OPTIONS}
XDUT VDD 0 XIN XOUT IREF EN RANGE OVERTONE CLK READY VDDQ RSTN CKRAW AMPOK RELEASE RDYQ godpierce_xo_analog
RREL RELEASE 0 100k
RRDY RDYQ 0 100k
CCK CKRAW 0 10f

.control
save v(rstn) v(xdut.xcore.g) v(xout)
tran 20n {DELAY_RUN:.6g} 0 50n
wrdata delay_{key}.dat v(rstn) v(xdut.xcore.g) v(xout)
.endc
.end
"""


def start_delay(env, folder, key):
    """EN to RSTN's rise, and EN to the core's bias settled, in seconds, from the macro's run."""
    run_deck(delay_deck(env, key), folder, f"delay_{key}")
    data = read_wrdata(folder / f"delay_{key}.dat")
    levels = [data["v(xdut.xcore.g)"], data["v(xout)"]]
    return delay_from_record(data["time"], data["v(rstn)"], levels, float(env["SIGNOFF_VDD"]))


def delay_from_record(t, rstn, levels, vdd):
    """EN to RSTN's first rise through half the rail, and EN to the last of levels within GATE_BAND of its end.

    EN rises at EN_STEP. The core's bias counts as settled once its gate and XOUT are both within
    the band, and never before RSTN has risen, since the gate is held at VGB until then.
    """
    rises = crossings(t, rstn, vdd / 2, rising=True)
    rises = rises[rises > EN_STEP]
    if rises.size == 0:
        raise MeasurementError("RSTN does not rise after EN")
    reset = float(rises[0]) - EN_STEP
    return reset, max([reset] + [settle_time(t, level, EN_STEP, GATE_BAND, GATE_FLAT) for level in levels])


def crossing_rate(figures, name):
    """XOUT's frequency from the first of RATE_CYCLES + 1 rising zero crossings and their span.

    The span is taken in the deck, since the two times are printed to six digits only.
    """
    if not (figures[f"{name}_first"] > 0 and figures[f"{name}_span"] > 0):
        raise MeasurementError(f"XOUT has no {RATE_CYCLES} whole cycles for its frequency ({name})")
    return RATE_CYCLES / figures[f"{name}_span"]


# transistors and loop


def held_blocks(vctl):
    """The macro's leaf blocks as in godpierce_xo_analog, with VCTL held and the OTA's output loaded."""
    return f"""
* leaf blocks, VCTL held through 1 kohm in place of the OTA's output
XBIAS VDD 0 IREF EN RANGE OVERTONE NB ENH ENL RNGH RNGL OVTH OVTL VDDQ RSTN xo_bias
XCORE VDD 0 XIN XOUT NB VCTLC VGB RNGH ENH ENL PRE xo_core
XSERVO VDD 0 XOUT XIN NB ENH ENL RSTN OVTH OVTL VGB PRE PREB xo_servo
XBANK 0 XIN XOUT RNGL OVTH OVTL xo_capbank
XPEAK VDD 0 XOUT NB ENH ENL PRE PREB VPK VREF xo_peak
XOTA VDD 0 VPK VREF NB ENH ENL RSTN OVTH VCTLO AMPOK xo_ota
XSQ VDD 0 XIN ENH RSTN RELEASE RDYQ CKRAW CLK READY xo_squarer
VREL RELEASE 0 0
VRDY RDYQ 0 0
CCK CKRAW 0 10f
CCTLO VCTLO 0 100f
VHOLD VHOLD 0 {vctl:.5f}
RHOLD VHOLD VCTLC 1k
"""


def held_deck(env, key, vctl):
    """Macro's blocks with VCTL held at the regulated level and a current injected into XOUT."""
    crystal = crystal_for(key)
    return common(env, crystal, "XOUT's DC path at the regulated current") + held_blocks(vctl) + f"""
IINJ 0 XOUT dc 0 ac 1

.control
ac dec 20 10 {LOOP_FREQUENCIES[-1]:.6g}
let gate_real = real(v(xcore.g))
let gate_imag = imag(v(xcore.g))
let hertz = real(frequency)
wrdata held_{key}.dat hertz gate_real gate_imag
.endc
.end
"""


def servo_transfer(folder, key):
    """Share of a current injected into XOUT that the NMOS takes through its gate, against frequency.

    The servo's integrator leaves all of a slow current to the NMOS, so the gate's response is
    normalised to its value at the lowest frequency.
    """
    data = read_wrdata(folder / f"held_{key}.dat")
    f = data["hertz"]
    gate = data["gate_real"] + 1j * data["gate_imag"]
    share = gate / gate[0]
    real = np.interp(LOOP_FREQUENCIES, f, share.real)
    imag = np.interp(LOOP_FREQUENCIES, f, share.imag)
    return real + 1j * imag, abs(1 / gate[0])


def bessel_ratio(x):
    """I1(x) / I0(x) and x d ln(I1/I0) / dx, from numpy's exponentially scaled Bessel functions."""
    i0, i1 = np.i0(x), bessel_i1(x)
    ratio = i1 / i0
    # I1' = I0 - I1 / x and I0' = I1
    log_slope = x * ((i0 - i1 / x) / i1 - i1 / i0)
    return ratio, log_slope


def bessel_i1(x):
    """I1(x) by its power series; 150 terms hold it to rounding for x below 60."""
    x = np.asarray(x, dtype=float)
    term = x / 2
    total = term.copy()
    for k in range(1, 150):
        term = term * (x / 2) ** 2 / (k * (k + 1))
        total = total + term
    return total


def net_negative_resistance(parameters, key, current, x):
    """-Re Z(XIN, XOUT) of the model's pin network at fs, C0 and board kept, motional arms removed."""
    crystal = crystal_for(key)
    w = 2 * math.pi * series_fs(crystal)
    core, pins = parameters["core"], parameters["pins"]
    share = current / core["ib_full"]
    ratio, _ = bessel_ratio(np.array([x]))
    transconductance = complex(pins["gm_real"], pins["gm_imag"]) * share * 2 * float(ratio[0]) / x
    overtone = 1 / complex(9 * crystal["r1"], w * crystal["l1"] - 9 / (w * crystal["c1"]))
    cross = complex(pins["g_cross"], w * (pins["c_cross"] + crystal["c0"] + 0.5e-12)) + overtone
    shunt_in = complex(pins["g_in"], w * (pins["c_in"] + 1.5e-12))
    shunt_out = complex(pins["g_out"] - core["gds"] + core["gds"] * share, w * (pins["c_out"] + 1.5e-12))
    admittance = np.array([[shunt_in + cross, -cross], [-cross + transconductance, shunt_out + cross]])
    voltage = np.linalg.solve(admittance, np.array([1.0, -1.0]))
    return -(voltage[0] - voltage[1]).real


def loop_margin(parameters, point, share, key):
    """Phase margin of the amplitude loop at the model's regulated point, with the servo.

    With u the relative amplitude, m the relative change of the NMOS mean current and b that of
    the sources' current, the envelope obeys tau s u = (aI m + aA u) / R1, where aI and aA are
    the net negative resistance's slopes against ln I and ln A at the regulated point. The NMOS
    mean current follows m = T b + (1 - T) x r u, where r = I1/I0 and T is the servo's share of
    a current into XOUT. The detector and OTA give b = gI dVCTL/dA A u / Ib / (1 + s tau_loop).
    """
    crystal = crystal_for(key)
    tau = 2 * crystal["l1"] / crystal["r1"]
    r1 = crystal["r1"]
    core, pins, detector, ota = (parameters[name] for name in ("core", "pins", "detector", "ota"))
    amplitude = point["xout_pp"] / 2
    x = pins["gate_ratio"] * (point["xin_pp"] / 2) / (core["n"] * core["ut"])
    ratio = float(bessel_ratio(np.array([x]))[0][0])

    # local slopes of the block runs' own transfers at the regulated VCTL
    vctl = point["vctl_end"]
    control, current = core["table"]
    ib = float(np.interp(vctl, control, current))
    control_slope = float(np.interp(vctl, control, np.gradient(current, control)))
    difference, output = ota["table"]
    order = np.argsort(output)
    at = float(np.interp(vctl, output[order], difference[order]))
    ota_slope = float(np.interp(at, difference, np.gradient(output, difference)))
    loop_tau = detector["tau"] + parameters["ota_tau"]

    # the envelope's slopes, from the pin network at the model's own current
    model_current = model_bias(core, vctl)
    step = 1e-3
    rneg = net_negative_resistance(parameters, key, model_current, x)
    slope_current = (net_negative_resistance(parameters, key, model_current * (1 + step), x) - rneg) / step
    slope_amplitude = (net_negative_resistance(parameters, key, model_current, x * (1 + step)) - rneg) / step

    s = 2j * math.pi * LOOP_FREQUENCIES
    forward = -control_slope * ota_slope * detector["slope"] * amplitude / ib / (1 + s * loop_tau)
    envelope = (slope_current / r1) * share / (
        tau * s - slope_amplitude / r1 - (slope_current / r1) * (1 - share) * x * ratio)
    loop = forward * envelope
    magnitude = np.abs(loop)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise MeasurementError(f"range {key}: the amplitude loop has no crossover between "
                               f"{LOOP_FREQUENCIES[0]:.0f} Hz and {LOOP_FREQUENCIES[-1]:.0f} Hz")
    k = int(np.argmax(magnitude < 1))
    fc = float(np.exp(np.interp(0.0, np.log(magnitude[k - 1:k + 1])[::-1],
                                np.log(LOOP_FREQUENCIES[k - 1:k + 1])[::-1])))
    phase = np.unwrap(np.angle(loop))
    margin = 180 + math.degrees(float(np.interp(fc, LOOP_FREQUENCIES, phase)))
    return {"pm": margin, "gain": float(magnitude[0]), "fc": fc, "ib": ib, "x": x, "rneg": rneg,
            "gross": slope_current}


def model_bias(core, vctl):
    """The Verilog-A core's bias current at VCTL."""
    span = core["ib_full"] - core["ib_floor"]
    return core["ib_floor"] + span * 0.5 * (1 + math.tanh((vctl - core["vctl_mid"]) / core["vctl_width"]))


def transistor_swing(env, folder, key, motional_amp):
    """Regulated swing of the transistors from three drive steps around the model's motional current."""
    crystal = crystal_for(key)
    schedule = DRIVE_SCHEDULE[key]
    amps = [share * motional_amp for share in DRIVE_SHARES]
    deck = steady.drive_deck(env, key, amps, schedule, "drive", steady.DRIVE_STEPS)
    figures = run_deck(deck, folder, f"drive_{key}")
    steps = steady.measure_drive(folder, key, amps, schedule, "drive", figures)
    notes = [f"drive {key} {k}: {step['amp'] * 1e3:.3f} mA, swing {step['swing']:.4f} Vpp, "
             f"rneg {step['rneg']:.1f} ohm" for k, step in enumerate(steps)]
    rneg = [step["rneg"] for step in steps]
    swings = [step["swing"] for step in steps]
    # peak to peak, and twice the fundamental, which is all that the model's XOUT carries
    data = read_wrdata(folder / f"drive_{key}.dat")
    period = 1 / series_fs(crystal)
    doubled = []
    for end in steady.step_ends(schedule, period):
        end -= period
        start = end - steady.MEASURE_CYCLES * period
        window = (data["time"] >= start - period) & (data["time"] <= end + period)
        doubled.append(2 * abs(fundamental(data["time"][window], data["v(xout)"][window],
                                           1 / period, start, end)))
    if min(rneg) > 0:
        level = [math.log(value) for value in rneg]
        target = math.log(crystal["r1"])
    else:
        level, target = rneg, crystal["r1"]
    if not min(level) <= target <= max(level):
        notes.append(f"drive {key}: R1 lies outside the steps, the crossing is extrapolated from the nearest two")
    return crossing(swings, level, target), crossing(doubled, level, target), notes


def crossing(xs, ys, target):
    """The x where ys reaches target, linear between the steps and beyond the nearest two outside them."""
    if min(ys) <= target <= max(ys):
        return interpolate_where(xs, ys, target)
    pair = slice(0, 2) if abs(ys[0] - target) < abs(ys[-1] - target) else slice(-2, None)
    (x0, x1), (y0, y1) = xs[pair], ys[pair]
    if y0 == y1:
        raise MeasurementError("drive steps of equal negative resistance give no crossing")
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)


def run_range(env, key):
    crystal = crystal_for(key)
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    temp_c = corner_temperature()
    notes = []

    # block runs
    run_deck(core_deck(env, key), folder, f"core_{key}")
    core = analyse_core(folder, key, temp_c)
    pins = analyse_pins(run_deck(pins_deck(env, key), folder, f"pins_{key}"), key)
    detector = analyse_detector(run_deck(loop_deck(env, key), folder, f"loop_{key}"))
    run_deck(ota_deck(env, key, detector["vref"]), folder, f"ota_{key}")
    ota = analyse_ota(folder, key, vdd)
    balance = ota["offset"]
    pole = run_deck(ota_pole_deck(env, key, detector["vref"], balance), folder, f"ota_pole_{key}")
    squarer = run_deck(squarer_deck(env, key), folder, f"squarer_{key}")
    parameters = {
        "core": core, "pins": pins, "detector": detector, "ota": ota,
        "ota_tau": 1 / (2 * math.pi * pole["ota_pole"]),
        "squarer_amplitude": squarer["squarer_amplitude"],
    }
    notes.append(f"range {key}: gm {core['gm'] * 1e3:.3f} mS at {core['ib_full'] * 1e6:.1f} uA, n {core['n']:.3f}, "
                 f"transadmittance {pins['gm_real'] * 1e3:.3f}{pins['gm_imag'] * 1e3:+.3f}j mS, "
                 f"gate ratio {pins['gate_ratio']:.3f}, Cin {pins['c_in'] * 1e12:.2f} pF, "
                 f"Cout {pins['c_out'] * 1e12:.2f} pF, Ccross {pins['c_cross'] * 1e12:.2f} pF, "
                 f"Gin {pins['g_in'] * 1e6:.2f} uS, Gout {pins['g_out'] * 1e6:.2f} uS "
                 f"of which the core's {core['gds'] * 1e6:.2f} uS")
    notes.append(f"range {key}: control mid {core['vctl_mid']:.3f} V width {core['vctl_width']:.3f} V "
                 f"(fit within {100 * core['control_fit_error']:.1f}%), detector slope {detector['slope']:.3f} "
                 f"setpoint {2 * detector['setpoint']:.3f} Vpp, OTA {ota['low']:.3f} to {ota['high']:.3f} V "
                 f"offset {ota['offset'] * 1e3:.1f} mV width {ota['width'] * 1e3:.1f} mV "
                 f"(fit within {100 * ota['fit_error']:.1f}%), AMPOK at VCTL {ota['ampok_vctl']:.3f} V "
                 f"and VPK - VREF {ota['ampok_difference'] * 1e3:.1f} mV, "
                 f"loop tau {(detector['tau'] + parameters['ota_tau']) * 1e6:.2f} us, "
                 f"squarer from {parameters['squarer_amplitude'] * 1e3:.1f} mV")

    # the model from 1 uV, timed from EN by the macro's own start delay
    rstn, delay = start_delay(env, folder, key)
    point, release, rate, note = run_model(env, folder, key, parameters)
    tau = 2 * crystal["l1"] / crystal["r1"]
    results = {f"rstn_delay_{key}_us": 1e6 * rstn, f"start_delay_{key}_us": 1e6 * delay}
    try:
        results[f"end_freq_{key}_mhz"] = crossing_rate(point, "end") / 1e6
    except MeasurementError as error:
        notes.append(f"range {key}: {error}")
    if rate is not None:
        results[f"release_freq_{key}_mhz"] = rate / 1e6
    if note:
        # With no release on the running mode the model has no regulated point, so the swing and
        # loop figures are not printed and their rows fail as unmeasured.
        notes.append(note + f"; start-up printed as {MODEL_TAUS_LONG} tau, and no swing or loop figures")
        results[f"startup_{key}_tau"] = MODEL_TAUS_LONG
        return results, notes
    results[f"startup_{key}_tau"] = (delay + release) / tau
    results[f"swing_model_{key}_vpp"] = point["xout_pp"]
    results[f"ampok_model_{key}_tau"] = point["t_ampok"] / tau
    if crystal.get("overtone"):
        # The overtone mode's swing and hold come from its seeded transistor run.
        return results, notes

    # the transistors' regulated swing, and the loop at the model's regulated point
    motional_amp = point["motional_pp"] / 2
    swing, fundamental_swing, drive_notes = transistor_swing(env, folder, key, motional_amp)
    notes += drive_notes
    results[f"swing_transistor_{key}_vpp"] = swing
    results[f"fundamental_transistor_{key}_vpp"] = fundamental_swing
    results[f"swing_err_{key}_pct"] = 100 * abs(point["xout_pp"] - swing) / swing
    results[f"agree_first_cycles_{key}"] = DRIVE_SCHEDULE[key][0][1]
    results[f"agree_cycles_{key}"] = DRIVE_SCHEDULE[key][1][1]

    run_deck(held_deck(env, key, point["vctl_end"]), folder, f"held_{key}")
    share, gm_held = servo_transfer(folder, key)
    loop = loop_margin(parameters, point, share, key)
    notes.append(f"range {key}: regulated at VCTL {point['vctl_end']:.3f} V, Ib {loop['ib'] * 1e6:.1f} uA, "
                 f"x {loop['x']:.1f}, net Rneg {loop['rneg']:.1f} ohm, gross {loop['gross']:.1f} ohm, "
                 f"held NMOS gm {gm_held * 1e3:.3f} mS")
    results[f"loop_pm_{key}_deg"] = loop["pm"]
    results[f"loop_gain_model_{key}"] = loop["gain"]
    results[f"loop_crossover_model_{key}_khz"] = loop["fc"] / 1e3
    return results, notes


def main():
    env = signoff_environment()
    keys = sys.argv[1:] or list(CRYSTALS)
    # unknown range keys fail before any run
    for key in keys:
        crystal_for(key)
    # The ranges run one after the other, so the bench holds one core as signoff counts it.
    report([run_range(env, key) for key in keys])


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
