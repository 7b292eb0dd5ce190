#!/usr/bin/env python3
"""Supply power of a synthesised netlist from a Liberty file, at a given clock: an upper bound with
every pin switching every period, and with an activity file, the power at each state's toggle rates.

In the bound each clock pin takes one rising and one falling edge a period, and every other pin one
edge. An output's energy is read from its table at the net's own load (the input pins it drives, plus
a wire and port allowance) and at the worst input slew of the table, and includes the charge of that
load. No net of the sequencer switches more often, so the bound holds at any activity. With toggle
rates, each pin's bound term is scaled by its net's toggles a period over the bound's (two for a
clock pin, one for the rest). Leakage is added on top.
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

    def terms(self, loads):
        """(pin, energy of one period in the bound, edges a period in the bound) of every pin."""
        terms = []
        for name, (_, (rises, falls)) in self.inputs.items():
            rise = max((_energy(b, 0) for b in rises), default=0.0)
            fall = max((_energy(b, 0) for b in falls), default=0.0)
            if name in self.clocks:
                terms.append((name, rise + fall, 2))
            else:
                terms.append((name, max(rise, fall), 1))
        for name, (rises, falls) in self.outputs.items():
            load = loads.get(name, 0.0)
            terms.append((name, max((_energy(b, load) for b in rises + falls), default=0.0), 1))
        return terms

    def energy(self, loads):
        """Energy of one period: clock pins both edges, every other pin one edge."""
        return sum(energy for _, energy, _ in self.terms(loads))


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


def _module(netlist, top):
    module = json.load(open(netlist))["modules"][top]
    if not module["cells"]:
        raise ValueError("%s: module %s has no cells" % (netlist, top))
    return module


def netlist_bits(netlist, top):
    """Every net bit that a cell pin or a port of the module uses."""
    module = _module(netlist, top)
    bits = {b for cell in module["cells"].values() for pin in cell["connections"].values() for b in pin}
    bits.update(b for port in module["ports"].values() for b in port["bits"])
    return {b for b in bits if isinstance(b, int)}


def logic_powers(netlist, top, liberty, clock_hz, rate_sets, wire=2e-15, port=5e-15):
    """Supply power in watts for each entry of `rate_sets`, from one reading of the netlist and the
    Liberty: the bound for None, else the power at those rates (net bit -> toggles a period).
    `wire` is added per driven pin, `port` per output port bit."""
    module = _module(netlist, top)
    instances = module["cells"]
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

    powers = [0.0] * len(rate_sets)
    for cell in instances.values():
        library = cells[cell["type"]]
        connections = cell["connections"]
        loads = {pin: sum(load.get(bit, 0.0) for bit in bits)
                 for pin, bits in connections.items() if pin in library.outputs}
        for pin, energy, edges in library.terms(loads):
            for index, rates in enumerate(rate_sets):
                if rates is None:
                    scale = 1.0
                else:
                    # a pin tied to a constant never switches
                    bits = connections.get(pin, [])
                    scale = max((rates[b] for b in bits if isinstance(b, int)), default=0.0) / edges
                powers[index] += energy * scale * farad * clock_hz
        for index in range(len(rate_sets)):
            powers[index] += library.leakage * watt
    return powers


def logic_power(netlist, top, liberty, clock_hz, rates=None, wire=2e-15, port=5e-15):
    """Supply power in watts: the bound, or at `rates` (net bit -> toggles a period) when given."""
    return logic_powers(netlist, top, liberty, clock_hz, [rates], wire, port)[0]


def power_bound(netlist, top, liberty, clock_hz, wire=2e-15, port=5e-15):
    """Supply power bound in watts; `wire` is added per driven pin, `port` per output port bit."""
    return logic_power(netlist, top, liberty, clock_hz, None, wire, port)


def read_activity(path, bits):
    """State -> (net bit -> toggles a period) from an activity file, which must cover exactly `bits`."""
    with open(path) as source:
        activity = json.load(source)
    states = activity.get("states") if isinstance(activity, dict) else None
    if not isinstance(states, dict) or not states:
        raise ValueError("%s: no states" % path)
    rates = {}
    for state, record in states.items():
        periods = record.get("periods") if isinstance(record, dict) else None
        toggles = record.get("toggles") if isinstance(record, dict) else None
        if not isinstance(periods, int) or periods < 1 or not isinstance(toggles, dict):
            raise ValueError("%s: state %s needs a period count and toggles" % (path, state))
        counts = {}
        for key, count in toggles.items():
            if not key.isdigit() or not isinstance(count, int) or count < 0:
                raise ValueError("%s: state %s: bad toggle count %r for net %r" % (path, state, count, key))
            counts[int(key)] = count
        if set(counts) != set(bits):
            missing, extra = sorted(set(bits) - set(counts)), sorted(set(counts) - set(bits))
            raise ValueError("%s: state %s does not match the netlist (missing nets %s, unknown nets %s)"
                             % (path, state, missing[:8], extra[:8]))
        rates[state] = {bit: count / periods for bit, count in counts.items()}
    return rates


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("liberty")
    parser.add_argument("--top", default="skavo_seq")
    parser.add_argument("--clock", type=float, default=31.25e6, help="clock frequency in Hz")
    parser.add_argument("--activity", metavar="JSON", help="toggle counts of each state (benches/logic/activity.py)")
    parser.add_argument("--add", metavar="LOG", help="simulator log whose analog powers (mW) are added")
    parser.add_argument("--analog", nargs="+", default=["running=power_run_mw", "readout=power_read_mw"],
                        metavar="STATE=FIGURE",
                        help="each state's analog power figure in that log; the larger total is taken")
    parser.add_argument("--figure", default="power_mw")
    args = parser.parse_args(argv)
    try:
        states = dict(item.split("=", 1) for item in args.analog)
        analog = {state: read_figure(args.add, name) for state, name in states.items()} if args.add else {}
        rates = {}
        if args.activity:
            rates = read_activity(args.activity, netlist_bits(args.netlist, args.top))
            missing = sorted(set(analog) - set(rates))
            if missing:
                raise ValueError("%s: no state %s" % (args.activity, ", ".join(missing)))
        judged = list(analog or rates) if rates else []
        powers = logic_powers(args.netlist, args.top, args.liberty, args.clock,
                              [None] + [rates[state] for state in judged])
        bound = powers[0] * 1e3
        logic = {state: power * 1e3 for state, power in zip(judged, powers[1:])}
    except (OSError, ValueError, KeyError) as error:
        sys.exit("logic_power: %s" % error)

    print("logic_bound_mw = %.5f" % bound)
    for state in logic:
        print("logic_%s_mw = %.5f" % (state, logic[state]))
    if analog:
        if logic:
            worst = max(analog, key=lambda state: analog[state] + logic[state])
            print("logic_mw = %.5f" % logic[worst])
            print("%s = %.4f" % (args.figure, analog[worst] + logic[worst]))
        else:
            print("%s = %.4f" % (args.figure, max(analog.values()) + bound))


if __name__ == "__main__":
    main()
