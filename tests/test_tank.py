import shutil
import subprocess

import pytest

import numpy as np

from xomeasure import MeasurementError, frequency, read_wrdata, unwarp_trapezoidal

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# Trapezoidal steps of T/100 shift a tank's frequency by about -329 ppm and steps of T/50, the push
# bench's, by about -1316 ppm. Unwarping removes either.
@pytest.mark.parametrize("case, low, high", [("tank.sp", -360, -300), ("tank_t50.sp", -1360, -1270)])
def test_tank_frequency_at_bench_step(tmp_path, case, low, high):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / case, tmp_path)
    result = subprocess.run(["ngspice", "-b", case], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = read_wrdata(tmp_path / "tank.dat")
    t = data["time"]
    measured = frequency(t, data["v(a)"], 0.0)
    raw_ppm = (measured / 10e6 - 1) * 1e6
    assert low < raw_ppm < high
    corrected = unwarp_trapezoidal(measured, np.diff(t))
    assert abs((corrected / 10e6 - 1) * 1e6) < 5


def test_unwarp_undoes_the_trapezoidal_turn():
    steps = np.full(1000, 1e-9)
    true = 10e6
    measured = np.sum(2 * np.arctan(2 * np.pi * true * steps / 2)) / (2 * np.pi * steps.sum())
    assert abs(unwarp_trapezoidal(measured, steps) / true - 1) < 1e-9


def test_unwarp_refuses_empty_steps():
    with pytest.raises(MeasurementError):
        unwarp_trapezoidal(10e6, [])
