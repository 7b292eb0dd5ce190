#!/usr/bin/env python3
"""Sequencer benches in Icarus: the self-checking bench and the reset test, each on the RTL and on
the synthesized netlist, summed into the figures failures and unknown_outputs."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/skavo_seq.sv"]
NETLIST = "build/synth/skavo_seq.v"

# bench source and the figure it prints
BENCHES = [
    ("benches/logic/seq_tb.sv", "failures"),
    ("benches/logic/reset_tb.sv", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The single 'name = N' line of a bench's output; anything else is an error."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args()

    root = Path.cwd()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    if not (root / NETLIST).is_file():
        raise BenchError(f"{NETLIST} is missing (make synth)")

    views = {
        "rtl": ([], [str(root / f) for f in RTL]),
        "gates": (["-DGATES", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.01"],
                  [str(root / NETLIST), str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")]),
    }

    totals = {figure: 0 for _, figure in BENCHES}
    for bench, figure in BENCHES:
        for view, (defines, sources) in views.items():
            image = out / f"{Path(bench).stem}_{view}.vvp"
            run(["iverilog", "-g2012", *defines, "-o", str(image), str(root / bench), *sources], out)
            text = run(["vvp", "-n", str(image)], out)
            (out / f"{Path(bench).stem}_{view}.log").write_text(text)
            count = read_figure(text, figure)
            print(f"{Path(bench).stem} {view}: {figure} {count}")
            for line in text.splitlines():
                if line.startswith(("FAIL", "UNKNOWN")):
                    print(f"  {line}")
            totals[figure] += count

    for figure, count in totals.items():
        print(f"{figure} = {count}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
