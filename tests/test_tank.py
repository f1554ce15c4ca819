import shutil
import subprocess

import pytest

from xomeasure import frequency, read_wrdata

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_tank_frequency_at_bench_step(tmp_path):
    # Trapezoidal steps of T/250 shift a tank's frequency by about -53 ppm.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "tank.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "tank.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = read_wrdata(tmp_path / "tank.dat")
    measured = frequency(data["time"], data["v(a)"], 0.0)
    error_ppm = (measured / 10e6 - 1) * 1e6
    assert abs(error_ppm) < 60
    assert error_ppm < -20
