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


def common(env, crystal, title, enable=None, overtone=True):
    """Supplies and pins, the outputs' loads, the crystal's static part and its third-overtone arm.

    Without overtone the crystal is its static part alone, which carries no oscillation.
    """
    return supplies(env, crystal, title, enable) + """CCLK CLK 0 50f
CRDY READY 0 50f
""" + crystal_static(crystal, overtone)


def report(outcomes):
    """Each range's notes to stderr, then its figures as 'name = number'."""
    for results, notes in outcomes:
        for note in notes:
            print(note, file=sys.stderr)
    for results, notes in outcomes:
        for name, value in results.items():
            print(f"{name} = {value:.6g}")


def crystal_static(crystal, overtone=True):
    """The crystal's static part with package and board, and its third-overtone arm."""
    text = f"""
* static part of the crystal, package and board
C0 XIN XOUT {crystal['c0']}
CPA XIN 0 1.5p
CPB XOUT 0 1.5p
CAB XIN XOUT 0.5p
"""
    if not overtone:
        return text
    if crystal.get("overtone"):
        return text + other_modes(crystal) + trap(crystal)
    return text + f"""
* third-overtone arm
RM3 XIN M3 {9 * crystal['r1']}
LM3 M3 M4 {crystal['l1']}
CM3 M4 XOUT {crystal['c1'] / 9}
"""


def other_modes(crystal):
    """An overtone crystal's fundamental and fifth-overtone arms, Cn = 9 C3 / n^2 and Rn = n^2 R3 / 9."""
    return f"""
* fundamental and fifth-overtone arms
RMF XIN MF1 {crystal['r1'] / 9}
LMF MF1 MF2 {crystal['l1']}
CMF MF2 XOUT {9 * crystal['c1']}
RM5 XIN M51 {25 * crystal['r1'] / 9}
LM5 M51 M52 {crystal['l1']}
CM5 M52 XOUT {9 * crystal['c1'] / 25}
"""


def trap(crystal, scale=1.0, q=40):
    """The range's board trap from XOUT to VSS, its inductor scaled by scale, with Q q at the overtone."""
    return f"""
* board trap
.include {ROOT}/benches/include/overtone.inc
XTRAP XOUT 0 {crystal['trap']} scale={scale:.6g} q={q}
"""


def released(env):
    """The qualifier's outputs from the bench: RELEASE held high, RDYQ low, CKRAW loaded as by its flops."""
    return f"""VREL REL0 0 {float(env['SIGNOFF_VDD'])}
RREL REL0 RELEASE 1k
RRDY RDYQ 0 100k
CCK CKRAW 0 10f
"""


def motional_arm(crystal, seed, release):
    """The crystal's motional arm with C1 charged to seed volts until release seconds."""
    return f"""
* motional arm, C1 charged at the start and released
RM1 XIN M1 {crystal['r1']}
LM1 M1 M2 {crystal['l1']}
CM1 M2 M5 {crystal['c1']}
VSEED M5 XOUT pwl(0 {seed:.6g} {release:.6g} {seed:.6g} {release + 10e-9:.6g} 0)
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


def counting_qualifier(env):
    """The kit-cell qualifier counting at 10 MHz and at 5 MHz; prints its VDDQ current at each.

    The count is the qualifier's busiest state, so its current bounds the current after release,
    when the counter's clock is stopped and only the synchronisers, the release flop and the
    clock gate's latch still toggle. The released state itself would need 1024 cycles of the
    kit cells at sub-ns steps, about ten minutes a corner.
    """
    vdd = float(env["SIGNOFF_VDD"])
    cycles = START_CYCLES + COUNTED_CYCLES
    start = 10e-9
    sources, measures = [], []
    for key, fs in (("hi", 10e6), ("lo", 5e6)):
        period = 1.0 / fs
        sources.append(f"pulse(0 {vdd} {start:.6g} 0.3n 0.3n {period / 2 - 0.3e-9:.6g} {period:.6g} {cycles})")
        begin = start + START_CYCLES * period
        measures += [
            f"meas tran iq_{key} avg i(VQ) from={begin:.6g} to={begin + COUNTED_CYCLES * period:.6g}",
            f"let qualifier_{key}_ua = -iq_{key}*1e6",
            f'echo "qualifier_{key}_ua = $&qualifier_{key}_ua"',
        ]
        start += cycles * period + 100e-9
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

* CKRAW at 10 MHz, then at 5 MHz, through the squarer's output resistance
* The two sources are in series, and only one of them runs at a time.
VCHI CKS CKLO {sources[0]}
VCLO CKLO 0 {sources[1]}
RCK CKS CKRAW 1k

XQ VDDQ 0 CKRAW RSTN AMPOK RELEASE RDYQ xo_qualifier
CREL RELEASE 0 5f
CRDY RDYQ 0 5f

.control
save i(VQ) v(xq.count_0)
tran 0.1n {start:.6g} 0 1n
meas tran count_low min v(xq.count_0) from={10e-9 + START_CYCLES * 1e-7:.6g} to={10e-9 + cycles * 1e-7:.6g}
meas tran count_high max v(xq.count_0) from={10e-9 + START_CYCLES * 1e-7:.6g} to={10e-9 + cycles * 1e-7:.6g}
let counting = (count_high - count_low) gt {vdd / 2}
echo "qualifier_counting = $&counting"
{measure_text}
.endc
.end
"""
