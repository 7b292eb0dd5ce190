import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import loop_view  # noqa: E402

CASE = Path(__file__).parent / "cases" / "loop_view" / "pair.spice"


def view(breaks, text=None):
    header, body = loop_view.read_subckt(text or CASE.read_text(), "toy")
    return loop_view.break_gates(header, body, "toy_open", breaks, ("vdd", "vss"))


def test_gates_move_to_the_port_and_loads_stay():
    lines = view({"fb": ({"XP1", "XP2"}, "fbx")})
    assert lines[0] == ".subckt toy_open inp inn out vdd vss fb fbx"
    assert "XP1 a fbx vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4" in lines
    assert "XP2LOAD vss fb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4" in lines
    # the diode keeps its gate: only the named devices move
    assert "XP3 fb fb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4" in lines
    assert lines[-1] == ".ends"


def test_nfet_load_goes_to_the_positive_rail_and_continuations_join():
    lines = view({"inn": ({"XN2"}, "innx")})
    assert "XN2LOAD vdd inn tail vss sky130_fd_pr__nfet_01v8 L=1 W=2" in lines
    assert "XN2 b innx tail vss sky130_fd_pr__nfet_01v8 L=1 W=2" in lines


def test_a_device_on_another_gate_fails():
    with pytest.raises(ValueError, match="gate is inp"):
        view({"fb": ({"XN1"}, "fbx")})


def test_a_missing_device_fails():
    with pytest.raises(ValueError, match="XP9"):
        view({"fb": ({"XP1", "XP9"}, "fbx")})


def test_a_capacitor_is_no_gate():
    with pytest.raises(ValueError, match="not a MOSFET"):
        view({"b": ({"XC1"}, "bx")})


def test_missing_or_open_subcircuit_fails():
    with pytest.raises(ValueError, match="0 definitions"):
        loop_view.read_subckt(CASE.read_text(), "other")
    with pytest.raises(ValueError, match="no .ends"):
        loop_view.read_subckt(CASE.read_text().replace(".ends", ""), "toy")


def test_bad_break_argument_fails():
    with pytest.raises(Exception):
        loop_view.parse_break("fb:fbx")
