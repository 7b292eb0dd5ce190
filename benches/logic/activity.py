#!/usr/bin/env python3
"""Toggle count of every net of the synthesized sequencer in its running and readout states, from a
VCD of the Yosys netlist run in Icarus (benches/logic/activity_tb.sv)."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).with_name("activity_tb.sv")
STATES = ("running", "readout")


class ActivityError(Exception):
    pass


def _net(bit):
    if isinstance(bit, str):
        return "1'b" + bit
    return "n%d" % bit


def _bus(bits):
    nets = [_net(bit) for bit in bits]
    return nets[0] if len(nets) == 1 else "{%s}" % ", ".join(reversed(nets))


def netlist_verilog(netlist, top):
    """Verilog of the JSON netlist with each net bit named n<bit>, so that the VCD names map to bits."""
    module = netlist["modules"][top]
    if not module["cells"]:
        raise ActivityError("module %s has no cells" % top)
    bits = set()
    for cell in module["cells"].values():
        bits.update(b for pin in cell["connections"].values() for b in pin if isinstance(b, int))
    for port in module["ports"].values():
        bits.update(b for b in port["bits"] if isinstance(b, int))

    lines = ["module %s(%s);" % (top, ", ".join(module["ports"]))]
    for name, port in module["ports"].items():
        width = len(port["bits"])
        lines.append("  %s %s%s;" % (port["direction"], "[%d:0] " % (width - 1) if width > 1 else "", name))
    lines += ["  wire n%d;" % bit for bit in sorted(bits)]
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            pin = name if len(port["bits"]) == 1 else "%s[%d]" % (name, index)
            if port["direction"] == "input":
                lines.append("  assign n%d = %s;" % (bit, pin))
            else:
                lines.append("  assign %s = %s;" % (pin, _net(bit)))
    for index, cell in enumerate(module["cells"].values()):
        pins = ", ".join(".%s(%s)" % (pin, _bus(bits_)) for pin, bits_ in cell["connections"].items())
        lines.append("  %s u%d (%s);" % (cell["type"], index, pins))
    lines.append("endmodule")
    return "\n".join(lines) + "\n", bits


def read_windows(text):
    """State -> (start, stop, periods) from the bench's 'window STATE START STOP PERIODS' lines."""
    if re.search(r"^error", text, re.M):
        raise ActivityError("bench: " + re.search(r"^error.*$", text, re.M).group(0))
    windows = {}
    for state, start, stop, periods in re.findall(r"^window (\w+) (\S+) (\S+) (\d+)\s*$", text, re.M):
        if state in windows:
            raise ActivityError("two windows of %s" % state)
        windows[state] = (float(start), float(stop), int(periods))
    missing = [s for s in STATES if s not in windows]
    if missing:
        raise ActivityError("no window for %s" % ", ".join(missing))
    return windows


UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


def count_toggles(text, windows, names):
    """Toggles of each VCD net in `names` (VCD name -> key) within each window (ns). A net's value is
    taken at the end of each time step, and an unknown value inside a window fails."""
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise ActivityError("VCD without $enddefinitions")
    timescale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not timescale:
        raise ActivityError("no readable $timescale in the VCD")
    scale = int(timescale.group(1)) * UNITS[timescale.group(2)]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", header):
        if name in names:
            codes.setdefault(code, []).append(names[name])
    absent = sorted(set(names.values()) - {key for keys in codes.values() for key in keys})
    if absent:
        raise ActivityError("nets not in the VCD: %s" % ", ".join(map(str, absent[:8])))

    value = {}
    pending = {}
    counts = {state: {} for state in windows}
    time = 0.0

    def settle():
        for code, new in pending.items():
            old = value.get(code)
            if old == new:
                continue
            value[code] = new
            for state, (start, stop, _) in windows.items():
                if start <= time < stop:
                    if old not in ("0", "1"):
                        raise ActivityError("net %s is unknown until %.3f ns, inside the %s window"
                                            % (codes[code][0], time, state))
                    if new not in ("0", "1"):
                        raise ActivityError("net %s goes %s at %.3f ns, inside the %s window"
                                            % (codes[code][0], new, time, state))
                    for key in codes[code]:
                        counts[state][key] = counts[state].get(key, 0) + 1
        pending.clear()

    for line in body.splitlines()[1:]:
        word = line.strip()
        if not word or word[0] in "$bBrR":
            continue
        if word[0] == "#":
            settle()
            if not word[1:].isdigit():
                raise ActivityError("unreadable VCD time: %s" % word)
            time = int(word[1:]) * scale
        elif word[0] in "01xzXZ" and len(word) > 1 and not any(c.isspace() for c in word[1:]):
            if word[1:] in codes:
                pending[word[1:]] = word[0].lower()
        else:
            raise ActivityError("unreadable VCD line: %s" % word)
    settle()
    if time < max(stop for _, stop, _ in windows.values()):
        raise ActivityError("VCD ends at %.3f ns, before the last window closes" % time)
    return counts


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise ActivityError("%s exited with %d: %s" % (command[0], result.returncode, result.stderr.strip()[-400:]))
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--top", default="skavo_seq")
    parser.add_argument("--out", required=True, help="activity file (JSON) to write")
    args = parser.parse_args(argv)

    out = Path(args.out).resolve()
    work = out.parent
    work.mkdir(parents=True, exist_ok=True)
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

    text, bits = netlist_verilog(json.load(open(args.netlist)), args.top)
    source = work / "activity_netlist.v"
    source.write_text(text)
    image = work / "activity_tb.vvp"
    vcd = work / "activity.vcd"
    if vcd.exists():
        vcd.unlink()
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.01", "-o", str(image), str(BENCH.resolve()),
         str(source), str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")], work)
    windows = read_windows(run(["vvp", "-n", str(image), "+vcd=" + str(vcd)], work))
    counts = count_toggles(vcd.read_text(), windows, {"n%d" % bit: bit for bit in bits})
    vcd.unlink()

    activity = {"netlist": os.path.basename(args.netlist), "top": args.top, "states": {}}
    for state in STATES:
        periods = windows[state][2]
        activity["states"][state] = {
            "periods": periods,
            "toggles": {str(bit): counts[state].get(bit, 0) for bit in sorted(bits)},
        }
        total = sum(counts[state].values())
        print("activity %s: %d periods, %.1f toggles a period over %d nets"
              % (state, periods, total / periods, len(bits)))
    out.write_text(json.dumps(activity, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (ActivityError, OSError, KeyError, ValueError) as error:
        print("activity: %s" % error, file=sys.stderr)
        sys.exit(1)
