import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "logic_power")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import logic_power  # noqa: E402

LIB = os.path.join(CASES, "tiny.lib")
RING = os.path.join(CASES, "ring.json")


def test_known_sum():
    # flop 0.006 clock + 0.028 Q at 4 fF; inverters 0.003 + 0.020 at 4 fF and 0.003 + 0.028 at 8 fF;
    # 0.088 pJ a period at 100 MHz is 8.8 uW, and 38 nW of leakage
    power = logic_power.power_bound(RING, "top", LIB, 1e8)
    assert power == pytest.approx(8.838e-6, rel=1e-6)


def test_load_and_clock_move_the_bound():
    base = logic_power.power_bound(RING, "top", LIB, 1e8)
    assert logic_power.power_bound(RING, "top", LIB, 2e8) == pytest.approx(2 * base - 38e-9, rel=1e-6)
    heavier = logic_power.power_bound(RING, "top", LIB, 1e8, port=15e-15)
    # 10 fF more on the output port clamps inverter b's table at its 10 fF end: 0.032 instead of 0.028
    assert heavier == pytest.approx(base + 0.004e-12 * 1e8, rel=1e-6)


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "logic_power.py"), *args],
                          capture_output=True, text=True)


@pytest.mark.parametrize("order", [("2.5", "1.25"), ("1.25", "2.5")])
def test_adds_the_larger_analog_power(tmp_path, order):
    log = tmp_path / "run.log"
    log.write_text("power_run_mw = %s\npower_read_mw = %s\n" % order)
    result = run(RING, LIB, "--top", "top", "--clock", "1e8", "--add", str(log))
    assert result.returncode == 0
    assert "power_mw = 2.5088" in result.stdout


def test_cell_missing_from_liberty_fails():
    result = run(os.path.join(CASES, "unknown_cell.json"), LIB, "--top", "top")
    assert result.returncode != 0 and "nand" in result.stderr


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(open(LIB).read().replace('values ("0.010, 0.030", \\\n', 'values ("0.010", \\\n'))
    result = run(RING, str(bad), "--top", "top")
    assert result.returncode != 0 and "shape" in result.stderr


def test_missing_analog_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("power_run_mw = 1.0\n")
    result = run(RING, LIB, "--top", "top", "--add", str(log))
    assert result.returncode != 0
