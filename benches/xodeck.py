"""Deck parts shared by the command benches: supplies, pins, the crystal and the d_cosim qualifier."""

import math
import sys
from pathlib import Path

from xomeasure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

CRYSTALS = {
    "hi": {"range": 1, "fs": 10e6, "r1": 40.0, "l1": 14.07e-3, "c1": 18e-15, "c0": 4e-12},
    "lo": {"range": 0, "fs": 5e6, "r1": 80.0, "l1": 84.4e-3, "c1": 12e-15, "c0": 3.5e-12},
}

# third-overtone crystals in the overtone mode, with their board traps
# r1, l1 and c1 name the running mode's arm (the third overtone), so the fundamental crystals'
# deck parts serve both. The fundamental and the fifth overtone stay in the static part.
OVERTONE_CRYSTALS = {
    "ovt_hi": {"range": 1, "overtone": 1, "fs": 10e6, "r1": 120.0, "l1": 126.7e-3, "c1": 2e-15,
               "c0": 4e-12, "trap": "trap_hi"},
    "ovt_lo": {"range": 0, "overtone": 1, "fs": 5e6, "r1": 240.0, "l1": 760e-3, "c1": 1.333e-15,
               "c0": 3.5e-12, "trap": "trap_lo"},
}


# solver options of the long transient runs of the whole macro
# KLU and device bypass take about a third off each step, and left the swings and levels of a
# drive run within 0.01% of the default solver's.
TRANSIENT_OPTIONS = ".option klu bypass=1"


def series_fs(crystal):
    return 1.0 / (2 * math.pi * math.sqrt(crystal["l1"] * crystal["c1"]))


def supplies(env, crystal, title, enable=None):
    """Header, supplies, the bench reference, EN, RANGE and OVERTONE.

    EN is high unless enable gives its source.
    """
    vdd = float(env["SIGNOFF_VDD"])
    enable = enable or f"{vdd}"
    return f"""* godpierce_xo {title}, {env['SIGNOFF_CORNER']}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/circuits/godpierce_xo.spice
.include {ROOT}/benches/include/board.inc
.option num_threads=1 method=trap

VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
XREF VDDB IREF bench_reference
VEN EN0 0 {enable}
REN EN0 EN 1k
VRA RA0 0 {vdd * crystal['range']}
RRA RA0 RANGE 1k
VOV OV0 0 {vdd * crystal.get('overtone', 0)}
ROV OV0 OVERTONE 1k
"""


def common(env, crystal, title, enable=None, overtone=True, rest=None):
    """Supplies and pins, the outputs' loads, the crystal's static part and its third-overtone arm.

    Without overtone the crystal is its static part alone, which carries no oscillation.
    """
    return supplies(env, crystal, title, enable) + """CCLK CLK 0 50f
CRDY READY 0 50f
""" + crystal_static(crystal, overtone, rest)


def report(outcomes):
    """Each range's notes to stderr, then its figures as 'name = number'."""
    for results, notes in outcomes:
        for note in notes:
            print(note, file=sys.stderr)
    for results, notes in outcomes:
        for name, value in results.items():
            print(f"{name} = {value:.6g}")


def crystal_static(crystal, overtone=True, rest=None):
    """The crystal's static part with package and board, and its arms of the modes that do not run.

    rest seeds a run that starts with the pins at a crest: it gives the pins' AC voltage there and,
    for an overtone crystal, the trap's DC block offset (see rest_arm and trap).
    """
    text = f"""
* static part of the crystal, package and board
C0 XIN XOUT {crystal['c0']}
CPA XIN 0 1.5p
CPB XOUT 0 1.5p
CAB XIN XOUT 0.5p
"""
    if not overtone:
        return text
    pins = rest["pins"] if rest else None
    if crystal.get("overtone"):
        # fundamental and fifth-overtone arms, Cn = 9 C3 / n^2 and Rn = n^2 R3 / 9
        return (text + "\n* fundamental and fifth-overtone arms\n"
                + rest_arm(crystal, "F", crystal["r1"] / 9, 9 * crystal["c1"], pins)
                + rest_arm(crystal, "5", 25 * crystal["r1"] / 9, 9 * crystal["c1"] / 25, pins)
                + trap(crystal, seed=rest["trap"] if rest else 0.0))
    return (text + "\n* third-overtone arm\n"
            + rest_arm(crystal, "3", 9 * crystal["r1"], crystal["c1"] / 9, pins))


def rest_arm(crystal, name, resistance, capacitance, pins=None):
    """A motional arm of a mode that does not run, on the running mode's inductance.

    Driven off its resonance by the pins, the arm carries a current in quadrature, so at a crest of
    the pins its current is zero and its capacitor holds 1 / (1 - w^2 L C) of the pins' AC voltage.
    Given that AC voltage, a source in series holds the capacitor there until 1 ns.
    """
    text = f"""RM{name} XIN M{name}1 {resistance:.6g}
LM{name} M{name}1 M{name}2 {crystal['l1']}
"""
    if pins is None:
        return text + f"CM{name} M{name}2 XOUT {capacitance:.6g}\n"
    share = 1 / (1 - (2 * math.pi * series_fs(crystal)) ** 2 * crystal["l1"] * capacitance)
    seed = pins * (1 - share)
    return text + f"""CM{name} M{name}2 M{name}3 {capacitance:.6g}
VS{name} M{name}3 XOUT pwl(0 {seed:.6g} 1e-09 {seed:.6g} 2e-09 0)
"""


def trap(crystal, scale=1.0, q=40, seed=0.0):
    """The range's board trap from XOUT to VSS, its inductor scaled by scale, with Q q at the overtone.

    A seed holds the DC block that many volts under XOUT until 1 ns.
    """
    return f"""
* board trap
.include {ROOT}/benches/include/overtone.inc
XTRAP XOUT 0 {crystal['trap']} scale={scale:.6g} q={q} seed={seed:.6g} release=1n
"""


def released(env):
    """The qualifier's outputs from the bench: RELEASE held high, RDYQ low, CKRAW loaded as by its flops."""
    return f"""VREL REL0 0 {float(env['SIGNOFF_VDD'])}
RREL REL0 RELEASE 1k
RRDY RDYQ 0 100k
CCK CKRAW 0 10f
"""


def motional_arm(crystal, seed, release):
    """The crystal's motional arm with C1 charged to seed volts until release seconds.

    The seed falls to zero in 1 ns. A release spread over a time r rings the arm at
    sinc(w r / 2) of the seed's current, which was 1.6% short at 10 MHz with the 10 ns of an
    ordinary edge and is 0.02% with 1 ns.
    """
    return f"""
* motional arm, C1 charged at the start and released
RM1 XIN M1 {crystal['r1']}
LM1 M1 M2 {crystal['l1']}
CM1 M2 M5 {crystal['c1']}
VSEED M5 XOUT pwl(0 {seed:.6g} {release:.6g} {seed:.6g} {release + 1e-9:.6g} 0)
"""


def cosim_qualifier(env, key):
    """The d_cosim qualifier include, pointed at the Icarus image through a link of its own for each range."""
    text = (ROOT / "benches/include/qualifier_cosim.inc").read_text()
    image = ROOT / "build/xo_qualifier.vvp"
    if not image.is_file():
        raise MeasurementError(f"{image} is missing; run make build")
    # ngspice lowercases the d_cosim path, so it is given as a lowercase link in the run folder.
    link = Path(env["SIGNOFF_DIR"]) / f"qualifier_{key}.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)
    return text.replace("$ROOT/build/xo_qualifier.vvp", link.name)


# qualifier's current: cycles from reset to the count, and the cycles each current is averaged over
START_CYCLES = 6
COUNTED_CYCLES = 16


def counting_qualifier(env, keys=("hi", "lo")):
    """The kit-cell qualifier counting at each range key's frequency, with its VDDQ current at each.

    The count is the qualifier's busiest state, so its current bounds the current after release,
    when the counter's clock is stopped and only the synchronisers, the release flop and the
    clock gate's latch still toggle. The released state itself would need 1024 cycles of the
    kit cells at sub-ns steps, about ten minutes a corner.
    """
    vdd = float(env["SIGNOFF_VDD"])
    cycles = START_CYCLES + COUNTED_CYCLES
    start = 10e-9
    sources, measures = [], []
    for index, key in enumerate(keys):
        period = 1.0 / CRYSTALS[key]["fs"]
        pulse = f"pulse(0 {vdd} {start:.6g} 0.3n 0.3n {period / 2 - 0.3e-9:.6g} {period:.6g} {cycles})"
        node = "0" if index == len(keys) - 1 else f"CK{index + 1}"
        sources.append(f"VC{key.upper()} CK{index} {node} {pulse}")
        begin = start + START_CYCLES * period
        if index == 0:
            first = (begin, start + cycles * period)
        measures += [
            f"meas tran iq_{key} avg i(VQ) from={begin:.6g} to={begin + COUNTED_CYCLES * period:.6g}",
            f"let qualifier_{key}_ua = -iq_{key}*1e6",
            f'echo "qualifier_{key}_ua = $&qualifier_{key}_ua"',
        ]
        start += cycles * period + 100e-9
    source_text = "\n".join(sources)
    measure_text = "\n".join(measures)
    return f"""* godpierce_xo qualifier current while counting, {env['SIGNOFF_CORNER']}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.option num_threads=1 method=trap

* rail through the header's on-resistance, RSTN and AMPOK high from the start
VQ VQS 0 {vdd}
RQ VQS VDDQ 20
VRS RSS 0 pwl(0 0 5n 0 6n {vdd})
RRS RSS RSTN 1k
VAM AMS 0 {vdd}
RAM AMS AMPOK 1k

* CKRAW at each range's frequency in turn, through the squarer's output resistance
* The sources are in series, and only one of them runs at a time.
{source_text}
RCK CK0 CKRAW 1k

XQ VDDQ 0 CKRAW RSTN AMPOK RELEASE RDYQ xo_qualifier
CREL RELEASE 0 5f
CRDY RDYQ 0 5f
{TRANSIENT_OPTIONS}

.control
save i(VQ) v(xq.count_0)
tran 0.1n {start:.6g} 0 1n
meas tran count_low min v(xq.count_0) from={first[0]:.6g} to={first[1]:.6g}
meas tran count_high max v(xq.count_0) from={first[0]:.6g} to={first[1]:.6g}
let counting = (count_high - count_low) gt {vdd / 2}
echo "qualifier_counting = $&counting"
{measure_text}
.endc
.end
"""
