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


ACTIVITY = os.path.join(CASES, "ring_activity.json")
BITS = {2, 3, 4, 5}


def test_rates_at_the_bound_give_the_bound():
    rates = logic_power.read_activity(ACTIVITY, BITS)
    power = logic_power.logic_power(RING, "top", LIB, 1e8, rates["every_period"])
    assert power == pytest.approx(logic_power.power_bound(RING, "top", LIB, 1e8), rel=1e-9)


@pytest.mark.parametrize("state, watts", [
    # leakage alone
    ("quiet", 38e-9),
    # the flop's clock pin, 0.004 + 0.002 pJ a period
    ("clock", 0.6e-6 + 38e-9),
    # net 4 every other period: inverter a's output 0.020 and b's input 0.003 pJ a toggle
    ("inverter", 1.15e-6 + 38e-9),
])
def test_known_activity(state, watts):
    rates = logic_power.read_activity(ACTIVITY, BITS)
    assert logic_power.logic_power(RING, "top", LIB, 1e8, rates[state]) == pytest.approx(watts, rel=1e-6)


@pytest.mark.parametrize("run_mw, read_mw, expected", [
    # the readout's logic outweighs 0.5 uW less analog power
    ("1.0", "0.9995", "logic_mw = 0.00884\npower_mw = 1.0083"),
    ("1.010", "1.0", "logic_mw = 0.00064\npower_mw = 1.0106"),
])
def test_takes_the_larger_total(tmp_path, run_mw, read_mw, expected):
    log = tmp_path / "run.log"
    log.write_text("power_run_mw = %s\npower_read_mw = %s\n" % (run_mw, read_mw))
    result = run(RING, LIB, "--top", "top", "--clock", "1e8", "--activity", ACTIVITY, "--add", str(log),
                 "--analog", "clock=power_run_mw", "every_period=power_read_mw")
    assert result.returncode == 0, result.stderr
    assert expected in result.stdout
    assert "logic_bound_mw = 0.00884" in result.stdout


@pytest.mark.parametrize("text", [
    "{\"states\": {\"quiet\": {\"periods\": 10, \"toggles\": {\"2\": 0, \"3\": 0, \"4\": 0}}}}",
    "{\"states\": {\"quiet\": {\"periods\": 10, \"toggles\": {\"2\": 0, \"3\": 0, \"4\": 0, \"5\": -1}}}}",
    "{\"states\": {\"quiet\": {\"periods\": 0, \"toggles\": {\"2\": 0, \"3\": 0, \"4\": 0, \"5\": 0}}}}",
    "{\"states\": {\"quiet\": {\"periods\": 10, \"toggles\": {\"2\": 0, \"3\": 0, \"4\": 0, \"5\": 0, \"9\": 1}}}}",
    "{\"states\": {\"quiet\": {\"periods\": 10, \"toggles\": {\"2\": 0, \"3\": 0, \"4\": 0, \"5\": 0}",
    "",
])
def test_garbled_activity_fails(tmp_path, text):
    bad = tmp_path / "activity.json"
    bad.write_text(text)
    result = run(RING, LIB, "--top", "top", "--activity", str(bad))
    assert result.returncode != 0 and "logic_power" in result.stderr


def test_missing_activity_fails(tmp_path):
    result = run(RING, LIB, "--top", "top", "--activity", str(tmp_path / "none.json"))
    assert result.returncode != 0


def test_activity_without_a_state_of_the_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("power_run_mw = 1.0\npower_read_mw = 1.0\n")
    result = run(RING, LIB, "--top", "top", "--activity", ACTIVITY, "--add", str(log))
    assert result.returncode != 0 and "running" in result.stderr


# toggle counts of the activity bench, benches/logic/activity.py
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))
import activity  # noqa: E402

VCD = os.path.join(CASES, "toggles.vcd")
NETS = {"n2": 2, "n3": 3, "n4": 4}


def test_counts_toggles_in_each_window():
    # n2 toggles every nanosecond, n3 once at 4 ns, and n4's pulse at 3 ns has no width
    windows = {"running": (0.5, 4.5, 4), "readout": (2.5, 4.75, 2)}
    counts = activity.count_toggles(open(VCD).read(), windows, NETS)
    assert counts == {"running": {2: 4, 3: 1}, "readout": {2: 2, 3: 1}}


def test_unknown_value_in_a_window_fails():
    # n3 is unknown until 0.2 ns
    with pytest.raises(activity.ActivityError, match="net 3 is unknown until 0.200"):
        activity.count_toggles(open(VCD).read(), {"running": (0.1, 4.5, 4)}, NETS)


def test_vcd_that_ends_early_fails():
    with pytest.raises(activity.ActivityError, match="ends"):
        activity.count_toggles(open(VCD).read(), {"running": (0.5, 8.5, 8)}, NETS)


def test_net_missing_from_the_vcd_fails():
    with pytest.raises(activity.ActivityError, match="not in the VCD"):
        activity.count_toggles(open(VCD).read(), {"running": (0.5, 4.5, 4)}, dict(NETS, n9=9))


@pytest.mark.parametrize("old, new", [("#3000", "#3O00"), ("1!\n", "1 !\n"), ("$timescale", "$times")])
def test_garbled_vcd_fails(old, new):
    text = open(VCD).read().replace(old, new, 1)
    with pytest.raises(activity.ActivityError):
        activity.count_toggles(text, {"running": (0.5, 4.5, 4)}, NETS)


def test_windows_from_the_bench():
    text = "window running 100.000 1124.000 32\nwindow readout 2000.000 6096.000 128\n"
    assert activity.read_windows(text) == {"running": (100.0, 1124.0, 32), "readout": (2000.0, 6096.0, 128)}
    with pytest.raises(activity.ActivityError, match="readout"):
        activity.read_windows("window running 100.000 1124.000 32\n")
    with pytest.raises(activity.ActivityError, match="no readout"):
        activity.read_windows(text + "error: no readout by 20 us\n")


def test_netlist_names_every_bit():
    import json
    text, bits = activity.netlist_verilog(json.load(open(RING)), "top")
    assert bits == {2, 3, 4, 5}
    assert "assign n2 = clk;" in text and "assign y = n5;" in text
    assert "flop u0 (.CLK(n2), .D(n5), .Q(n3));" in text
