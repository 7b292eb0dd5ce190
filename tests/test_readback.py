import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import readback  # noqa: E402

LEVELS_A = np.where(np.arange(32) < 16, 0.45, -0.45)


def reads(gain, offset):
    return gain * LEVELS_A + offset, gain * -LEVELS_A + offset


def test_known_cells():
    gain = np.full(32, 0.99)
    offset = np.full(32, 0.002)
    gain[5], offset[20] = 0.96, -0.007
    read_a, read_b = reads(gain, offset)
    fitted_gain, fitted_offset = readback.cell_gains_offsets(read_a, read_b, LEVELS_A, -LEVELS_A)
    assert fitted_gain == pytest.approx(gain)
    assert fitted_offset == pytest.approx(offset)
    result = readback.figures(fitted_gain, fitted_offset)
    assert result["gain_error_pct"] == pytest.approx(4.0)
    assert result["offset_mv"] == pytest.approx(7.0)
    assert result["gain_spread_pct"] == pytest.approx(np.std(gain) / np.mean(gain) * 100)
    assert result["offset_spread_mv"] == pytest.approx(np.std(offset) * 1e3)


@pytest.mark.parametrize("low,high", [(0.97, 1.02), (1.02, 0.97)])
def test_worst_either_side(low, high):
    gain = np.ones(32)
    gain[3], gain[30] = low, high
    result = readback.figures(gain, np.zeros(32))
    assert result["gain_error_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("first,second", [(0.004, -0.006), (-0.006, 0.004)])
def test_worst_offset_either_sign(first, second):
    offset = np.zeros(32)
    offset[0], offset[31] = first, second
    assert readback.figures(np.ones(32), offset)["offset_mv"] == pytest.approx(6.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_along_the_row(sign):
    gain = 0.98 + sign * 0.0004 * np.arange(32)
    shape = readback.row_shape(gain)
    assert shape["gain_ramp_pct"] == pytest.approx(sign * 0.0124 / np.mean(gain) * 100)
    assert shape["gain_end_pct"] == pytest.approx(sign * 0.0004 * 16 / np.mean(gain) * 100)


@pytest.mark.parametrize("last,other", [(0.99, 0.96), (0.96, 0.99)])
def test_odd_last_cells(last, other):
    gain = np.full(32, other)
    gain[30:] = last
    shape = readback.row_shape(gain)
    assert shape["gain_end_pct"] == pytest.approx((last - other) / np.mean(gain) * 100)
    assert abs(shape["gain_ramp_pct"]) < abs(shape["gain_end_pct"])


def test_short_row_fails():
    with pytest.raises(ValueError):
        readback.row_shape([1.0, 1.0])


def log_text(read_a, read_b):
    return "".join("read_a = %.9g\nread_b = %.9g\ninput_a = %.9g\ninput_b = %.9g\n" % (a, b, x, -x)
                   for a, b, x in zip(read_a, read_b, LEVELS_A))


def run_log(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "readback.py"), str(log)],
                          capture_output=True, text=True)


def test_log_round_trip(tmp_path):
    read_a, read_b = reads(np.full(32, 0.98), np.full(32, 0.001))
    result = run_log(tmp_path, log_text(read_a, read_b))
    assert result.returncode == 0
    assert "gain_error_pct = 2.0000" in result.stdout
    assert "offset_mv = 1.0000" in result.stdout


def test_gain_by_cell(tmp_path):
    gain = 0.97 + 0.0005 * np.arange(32)
    gain[31] = 0.99
    read_a, read_b = reads(gain, np.zeros(32))
    result = run_log(tmp_path, log_text(read_a, read_b))
    assert result.returncode == 0
    assert "gain_cell_1 = 0.97000" in result.stdout
    assert "gain_cell_2 = 0.97050" in result.stdout
    assert "gain_cell_31 = 0.98500" in result.stdout
    assert "gain_cell_32 = 0.99000" in result.stdout
    assert "gain_end_pct = " in result.stdout


def test_missing_cell_fails(tmp_path):
    result = run_log(tmp_path, "read_a = 0.1\nread_b = -0.1\ninput_a = 0.1\ninput_b = -0.1\n" * 31)
    assert result.returncode != 0


def test_garbled_value_fails(tmp_path):
    result = run_log(tmp_path, "read_a = x\nread_b = -0.1\ninput_a = 0.1\ninput_b = -0.1\n" * 32)
    assert result.returncode != 0
