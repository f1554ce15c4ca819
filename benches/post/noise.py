"""Phase noise at 10 kHz offset, high range, from the .noise run and Leeson's formula."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from xomeasure import MeasurementError, read_wrdata  # noqa: E402
from xodeck import CRYSTALS, series_fs  # noqa: E402

# Leeson's formula, an estimate from .noise
# ngspice has no periodic noise analysis, so the figure comes from the small-signal noise of the
# circuit at its regulated DC bias with the crystal's motional arm removed:
#
#     L(fm) = 10 log10[ Sv(f0) / A^2 * (1 + (f0 / (2 QL fm))^2) * (1 + fc / fm) ]
#
# Sv(f0) is the noise density at XOUT at the series resonance in V^2/Hz and A the carrier's peak
# amplitude at XOUT, so Sv / A^2 is the noise-to-carrier ratio with half of the noise in phase.
# fc / fm is the 1/f over the white density at XOUT at the offset itself, so the transfer to XOUT
# cancels. QL is w L1 / (R1 + Rc), where Rc is the loss that the circuit adds across the pins.
OFFSET = 10e3

# XOUT carrier at the regulated swing
SWING_VPP = 0.86

# two noise points, the offset and the series resonance, matched to 1 ppm
MATCH = 1e-6


def row_at(data, frequency):
    """Index of the row at frequency."""
    found = np.nonzero(np.abs(data["frequency"] / frequency - 1) < MATCH)[0]
    if found.size != 1:
        raise MeasurementError(f"no single row at {frequency:.7g} Hz in {data['frequency'].tolist()}")
    return int(found[0])


def port_impedance(z):
    """Impedance across XIN-XOUT from the 2x2 impedance matrix of the pins to ground."""
    z = np.asarray(z, dtype=complex)
    return z[0, 0] + z[1, 1] - z[0, 1] - z[1, 0]


def circuit_loss(z):
    """Series loss that the circuit adds across the pins, its forward transconductance taken out.

    In the admittance matrix the core's gain appears as y21 - y12. With y21 set to y12 the
    network is reciprocal and keeps its resistors, output conductances and capacitances.
    """
    z = np.asarray(z, dtype=complex)
    if z.shape != (2, 2) or not np.all(np.isfinite(z)):
        raise MeasurementError("impedance matrix must be 2x2 and finite")
    try:
        y = np.linalg.inv(z)
    except np.linalg.LinAlgError as error:
        raise MeasurementError(f"impedance matrix is singular: {error}") from error
    reciprocal = np.array([[y[0, 0], y[0, 1]], [y[0, 1], y[1, 1]]])
    return float(port_impedance(np.linalg.inv(reciprocal)).real)


def leeson(floor, loaded_q, carrier, offset, flicker_ratio):
    """Leeson's single-sideband phase noise in dBc/Hz.

    floor is Sv(f0) / A^2, and flicker_ratio is fc / fm, the 1/f over the white density at the offset.
    """
    if floor <= 0 or loaded_q <= 0 or carrier <= 0 or offset <= 0 or flicker_ratio < 0:
        raise MeasurementError("Leeson's formula needs a positive floor, Q and frequencies")
    resonator = 1 + (carrier / (2 * loaded_q * offset)) ** 2
    return 10 * math.log10(floor * resonator * (1 + flicker_ratio))


def noise_split(data, index):
    """Total, 1/f and poly-resistor thermal noise densities at one row, each in V^2/Hz."""
    if "onoise_spectrum" not in data:
        raise MeasurementError("noise file holds no onoise_spectrum")
    shares = {name: values[index] for name, values in data.items() if name.startswith("onoise")}
    negative = [name for name, value in shares.items() if value < 0]
    if negative:
        # A fully-on 5 V switch of the kit gives negative thermal noise.
        raise MeasurementError(f"negative noise power from {', '.join(negative[:5])}")
    total = shares["onoise_spectrum"]
    flicker = sum(value for name, value in shares.items() if name.endswith("1overf"))
    poly = sum(value for name, value in shares.items()
               if name.startswith("onoise_r.") and name.endswith("_thermal"))
    if total <= 0 or flicker > total * (1 + 1e-6):
        raise MeasurementError(f"noise shares do not add up: total {total:.4g}, 1/f {flicker:.4g}")
    return total, flicker, poly


def check_solver(log):
    """The run must have used the sparse solver, since KLU breaks .noise."""
    solvers = set(re.findall(r"Using (\S+).* as Direct Linear Solver", log))
    if solvers != {"SPARSE"}:
        raise MeasurementError(f"solver {sorted(solvers) or 'unknown'}, not SPARSE alone")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    crystal = CRYSTALS["hi"]
    carrier = series_fs(crystal)
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read the run's log: {error}") from error
    check_solver(log)

    impedance = read_wrdata(folder / "noise_impedance.dat")
    k = row_at(impedance, carrier)
    z = [[impedance[f"z{i}{j}_re"][k] + 1j * impedance[f"z{i}{j}_im"][k] for j in (1, 2)] for i in (1, 2)]
    loss = circuit_loss(z)
    loaded_q = 2 * math.pi * carrier * crystal["l1"] / (crystal["r1"] + loss)

    density = read_wrdata(folder / "noise_density.dat")
    carrier_total, _, carrier_poly = noise_split(density, row_at(density, carrier))
    offset_total, offset_flicker, _ = noise_split(density, row_at(density, OFFSET))
    if carrier_poly <= 0:
        raise MeasurementError("the poly resistors make no noise")
    if offset_total - offset_flicker <= 0:
        raise MeasurementError(f"no white noise at {OFFSET:.0f} Hz")
    flicker_ratio = offset_flicker / (offset_total - offset_flicker)

    amplitude = SWING_VPP / 2
    floor = carrier_total / amplitude ** 2
    print(f"rneg_ss_hi_ohm = {-port_impedance(z).real:.5g}")
    print(f"circuit_loss_hi_ohm = {loss:.4g}")
    print(f"loaded_q_hi = {loaded_q:.5g}")
    print(f"xout_noise_hi_nv = {1e9 * math.sqrt(carrier_total):.4g}")
    print(f"poly_noise_hi_pct = {100 * carrier_poly / carrier_total:.3g}")
    print(f"flicker_corner_hi_khz = {flicker_ratio * OFFSET / 1e3:.4g}")
    print(f"pn_floor_hi_dbc = {10 * math.log10(floor):.4g}")
    print(f"pn_10k_hi_dbc = {leeson(floor, loaded_q, carrier, OFFSET, flicker_ratio):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
