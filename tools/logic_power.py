#!/usr/bin/env python3
"""Upper bound on a synthesised netlist's supply power from a Liberty file, at a given clock.

Each clock pin takes one rising and one falling edge a period, and every other pin is taken to
switch once a period. An output's energy is read from its table at the net's own load (the input
pins it drives, plus a wire and port allowance) and at the worst input slew of the table, and
includes the charge of that load. No net of the sequencer switches more often, so this bounds the
power at any activity. Leakage is added on top.
"""
import argparse
import json
import re
import sys

import numpy as np

from figures import read_figure
from leakage import POWER_UNITS

CAP_UNITS = {"pf": 1e-12, "ff": 1e-15}


def _blocks(text, keyword):
    """(name, body) of each `keyword (name) { ... }` group at any depth, braces matched."""
    for match in re.finditer(r'\b%s\s*\(\s*"?([\w$]*)"?\s*\)\s*\{' % keyword, text):
        depth, index = 1, match.end()
        while depth and index < len(text):
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        if depth:
            raise ValueError("unbalanced braces in %s %s" % (keyword, match.group(1)))
        yield match.group(1), text[match.end():index - 1]


def _numbers(text):
    return [float(v) for v in re.findall(r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?", text)]


def _table(body):
    """(index_1, index_2 or None, values as rows) of one power table."""
    index_1 = re.search(r"index_1\s*\(([^)]*)\)", body)
    index_2 = re.search(r"index_2\s*\(([^)]*)\)", body)
    values = re.search(r"values\s*\(([^;]*)\)\s*;", body)
    if not values:
        raise ValueError("power table without values")
    rows = [_numbers(row) for row in re.findall(r'"([^"]*)"', values.group(1))]
    first = _numbers(index_1.group(1)) if index_1 else [0.0]
    second = _numbers(index_2.group(1)) if index_2 else None
    if second is None:
        rows = [[v] for row in rows for v in row]
    if len(rows) != len(first) or any(len(row) != len(second or [0]) for row in rows):
        raise ValueError("power table of the wrong shape")
    return first, second, rows


def _energy(body, load):
    """Largest energy of a table over its input slews, at `load` for an output table."""
    first, second, rows = _table(body)
    if second is None:
        return max(abs(v) for row in rows for v in row)
    worst = 0.0
    for row in rows:
        worst = max(worst, abs(float(np.interp(load, second, row))))
    return worst


class Cell:
    """Energies and capacitances of one Liberty cell, in Liberty units."""

    def __init__(self, body):
        leakage = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)\s*;", body)
        self.leakage = float(leakage.group(1)) if leakage else None
        self.inputs, self.clocks, self.outputs = {}, set(), {}
        for name, pin in _blocks(body, "pin"):
            direction = re.search(r'direction\s*:\s*"?(\w+)', pin)
            tables = [b for _, b in _blocks(pin, "rise_power")], [b for _, b in _blocks(pin, "fall_power")]
            if direction and direction.group(1) == "input":
                cap = re.search(r"^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", pin, re.M)
                if not cap:
                    raise ValueError("input pin %s without capacitance" % name)
                self.inputs[name] = (float(cap.group(1)), tables)
                if re.search(r'clock\s*:\s*"?true', pin):
                    self.clocks.add(name)
            elif direction and direction.group(1) == "output":
                self.outputs[name] = tables

    def energy(self, loads):
        """Energy of one period: clock pins both edges, every other pin one edge."""
        total = 0.0
        for name, (_, (rises, falls)) in self.inputs.items():
            rise = max((_energy(b, 0) for b in rises), default=0.0)
            fall = max((_energy(b, 0) for b in falls), default=0.0)
            total += rise + fall if name in self.clocks else max(rise, fall)
        for name, (rises, falls) in self.outputs.items():
            load = loads.get(name, 0.0)
            total += max((_energy(b, load) for b in rises + falls), default=0.0)
        return total


def liberty_cells(path, wanted):
    """Cell name -> Cell for the cells in `wanted`, and the units: volt, farad, joule, leakage watt."""
    text = open(path).read()
    voltage = re.search(r"nom_voltage\s*:\s*([0-9.eE+-]+)\s*;", text)
    leak_unit = re.search(r'leakage_power_unit\s*:\s*"?(\w+)"?\s*;', text)
    cap_unit = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    if not voltage or not leak_unit or leak_unit.group(1) not in POWER_UNITS or not cap_unit \
            or cap_unit.group(2).lower() not in CAP_UNITS:
        raise ValueError("%s: no nominal voltage, leakage unit or capacitance unit" % path)
    farad = float(cap_unit.group(1)) * CAP_UNITS[cap_unit.group(2).lower()]
    cells = {}
    for name, body in _blocks(text, "cell"):
        if name in wanted:
            cell = Cell(body)
            if cell.leakage is None:
                raise ValueError("%s: cell %s has no leakage" % (path, name))
            cells[name] = cell
    missing = sorted(set(wanted) - set(cells))
    if missing:
        raise ValueError("cells not in %s: %s" % (path, ", ".join(missing)))
    # internal energies are tabulated in capacitance unit times volt squared
    return cells, float(voltage.group(1)), farad, POWER_UNITS[leak_unit.group(1)]


def power_bound(netlist, top, liberty, clock_hz, wire=2e-15, port=5e-15):
    """Supply power bound in watts; `wire` is added per driven pin, `port` per output port bit."""
    module = json.load(open(netlist))["modules"][top]
    instances = module["cells"]
    if not instances:
        raise ValueError("%s: module %s has no cells" % (netlist, top))
    cells, _, farad, watt = liberty_cells(liberty, {cell["type"] for cell in instances.values()})

    load = {}
    for cell in instances.values():
        library = cells[cell["type"]]
        for pin, bits in cell["connections"].items():
            if pin in library.inputs:
                for bit in bits:
                    load[bit] = load.get(bit, 0.0) + library.inputs[pin][0] + wire / farad
    for port_ in module["ports"].values():
        if port_["direction"] == "output":
            for bit in port_["bits"]:
                load[bit] = load.get(bit, 0.0) + port / farad

    power = 0.0
    for cell in instances.values():
        library = cells[cell["type"]]
        loads = {pin: sum(load.get(bit, 0.0) for bit in bits)
                 for pin, bits in cell["connections"].items() if pin in library.outputs}
        power += library.energy(loads) * farad * clock_hz + library.leakage * watt
    return power


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("liberty")
    parser.add_argument("--top", default="skavo_seq")
    parser.add_argument("--clock", type=float, default=31.25e6, help="clock frequency in Hz")
    parser.add_argument("--add", metavar="LOG", help="simulator log whose analog powers (mW) are added")
    parser.add_argument("--analog", nargs="+", default=["power_run_mw", "power_read_mw"],
                        help="the analog power figures in that log; the larger one is taken")
    parser.add_argument("--figure", default="power_mw")
    args = parser.parse_args(argv)
    try:
        logic = power_bound(args.netlist, args.top, args.liberty, args.clock)
        analog = max(read_figure(args.add, name) for name in args.analog) if args.add else None
    except (OSError, ValueError, KeyError) as error:
        sys.exit("logic_power: %s" % error)
    print("logic_power_bound_mw = %.5f" % (logic * 1e3))
    if analog is not None:
        print("%s = %.4f" % (args.figure, analog + logic * 1e3))


if __name__ == "__main__":
    main()
