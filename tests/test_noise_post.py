import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))

from noise import check_solver, circuit_loss, leeson, noise_split, port_impedance  # noqa: E402
from xomeasure import MeasurementError  # noqa: E402

W = 2 * math.pi * 10e6


def pierce(shunt_in, shunt_out, gm):
    """Impedance matrix of two pins with 16 pF each to ground, shunt conductances and a gm from XIN to XOUT."""
    y = np.array([[shunt_in + 1j * W * 16e-12, 0], [gm, shunt_out + 1j * W * 16e-12]])
    return np.linalg.inv(y)


def test_pierce_port_has_its_negative_resistance():
    # -gm / (w^2 C1 C2) with 1 mS: -9.9 ohm
    expected = -1e-3 / (W ** 2 * 16e-12 * 16e-12)
    assert port_impedance(pierce(0, 0, 1e-3)).real == pytest.approx(expected, rel=1e-9)


def test_loss_of_a_shunt_on_either_pin_without_the_gain():
    # 2 uS across 16 pF at 10 MHz: G / (G^2 + w^2 C^2) = 0.198 ohm
    expected = 2e-6 / (2e-6 ** 2 + (W * 16e-12) ** 2)
    assert circuit_loss(pierce(2e-6, 0, 1e-3)) == pytest.approx(expected, rel=1e-6)
    assert circuit_loss(pierce(0, 2e-6, 1e-3)) == pytest.approx(expected, rel=1e-6)
    assert circuit_loss(pierce(2e-6, 0, 0)) == pytest.approx(expected, rel=1e-6)


def test_loss_needs_a_finite_square_matrix():
    with pytest.raises(MeasurementError):
        circuit_loss(np.eye(3))
    with pytest.raises(MeasurementError):
        circuit_loss([[1, np.nan], [0, 1]])
    with pytest.raises(MeasurementError):
        circuit_loss([[1, 1], [1, 1]])


def test_leeson_sums_its_terms():
    # 1e-16 over A^2, Leeson corner 250 Hz, 1/f equal to half the white noise at 10 kHz
    expected = 10 * math.log10(1e-16 * (1 + (250 / 10e3) ** 2) * 1.5)
    assert leeson(1e-16, 2e4, 10e6, 10e3, 0.5) == pytest.approx(expected, abs=1e-9)
    # at the Leeson corner the resonator doubles the floor
    assert leeson(1e-16, 2e4, 10e6, 250, 0) == pytest.approx(-160 + 10 * math.log10(2), abs=1e-9)


def test_leeson_refuses_a_negative_flicker_or_floor():
    with pytest.raises(MeasurementError):
        leeson(1e-16, 2e4, 10e6, 10e3, -0.1)
    with pytest.raises(MeasurementError):
        leeson(0, 2e4, 10e6, 10e3, 0.5)


def density(**shares):
    return {name: np.array([value]) for name, value in shares.items()}


def test_split_adds_flicker_and_poly_thermal():
    data = {"onoise_spectrum": np.array([10.0]),
            "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8.1overf": np.array([3.0]),
            "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8.id": np.array([5.0]),
            "onoise_r.xcore.xrg1.rbody_thermal": np.array([1.5]),
            "onoise_r.xcore.xrg1.rbody_1overf": np.array([0.5])}
    assert noise_split(data, 0) == (10.0, 3.5, 1.5)


def test_split_fails_on_negative_or_missing_noise():
    with pytest.raises(MeasurementError):
        noise_split(density(onoise_spectrum=1.0, **{"onoise.m.xsw.id": -1e-20}), 0)
    with pytest.raises(MeasurementError):
        noise_split(density(**{"onoise.m.xsw.id": 1e-20}), 0)
    with pytest.raises(MeasurementError):
        noise_split(density(onoise_spectrum=1.0, **{"onoise.m.xsw.1overf": 2.0}), 0)


def test_solver_must_be_sparse_alone():
    check_solver("Using SPARSE 1.3 as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(MeasurementError):
        check_solver("Using KLU as Direct Linear Solver\n")
    with pytest.raises(MeasurementError):
        check_solver("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n")
    with pytest.raises(MeasurementError):
        check_solver("no analysis\n")
