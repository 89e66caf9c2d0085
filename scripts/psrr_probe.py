#!/usr/bin/env python3
"""Print where supply ripple enters: the ac ripple on the core's and amplifier's nodes for 1 V on the supply source,
at a few frequencies, at one corner, with the 5 pF load (a design run, outside signoff). The core is make extract's
simulation copy unless --schematic is given."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

CORNER_TEMP_C = {"tt": 25, "ss": 0, "ff": 110}  # the specification's corners: tt 25 C, slow 0 C, fast 110 C
FREQUENCIES = ["1k", "178k", "1meg", "10meg", "100meg"]
# name: ngspice expression of the ripple. vsg_bank is the bank's gate-source ripple, which the bank turns into
# current; the other nodes are read against ground.
PROBES = {
    "vdd": "v(vdd)",
    "vsg_bank": "v(vdd)-v(xref.vgp)",
    "na": "v(xref.na)",
    "nb": "v(xref.nb)",
    "ne": "v(xref.xcore.ne)",
    "vsg_dac": "v(vdd)-v(xref.pt)",
    "ibias": "v(xref.ibias)",
    "folda": "v(xref.xamp.folda)",
    "foldb": "v(xref.xamp.foldb)",
    "mirror": "v(xref.xamp.mirror)",
    "vref": "v(vref)",
}
EXTRACTED = ROOT / "build" / "extracted" / "hc_core_sim.spice"
VALUE = re.compile(r"^(\w+)_at_(\w+)\s*=\s*(\S+)", re.MULTILINE)


def deck(folder, vdd, temp_c):
    lines = trim.design_deck_head("hemcurve-ref supply ripple probe", folder, vdd)
    low, high = trim.WORKING_RANGE_V
    lines += [".control", f"alterparam guess_temp = {temp_c}", *trim.op_lines(temp_c, indent=""),
              f"if v(vref) < {low} or v(vref) > {high}", "  echo \"error: no working operating point\"", "  quit 1",
              "end", "alter @Vsupply[acmag] = 1"]
    for frequency in FREQUENCIES:
        lines.append(f"ac lin 1 {frequency} {frequency}")
        for name, expression in PROBES.items():
            lines += [f"let probe = db({expression})", f"echo \"{name}_at_{frequency} = $&probe\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    table = {}
    for name, frequency, value in VALUE.findall(log):
        try:
            table[name, frequency] = float(value)
        except ValueError:
            raise trim.TrimError(f"unparsed probe value {name}_at_{frequency} = {value}") from None
    missing = [(name, frequency) for name in PROBES for frequency in FREQUENCIES if (name, frequency) not in table]
    if missing:
        raise trim.TrimError(f"{len(missing)} probe values missing from the log, first {missing[0]}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(trim.CORNER_SECTIONS), default="tt")
    parser.add_argument("--schematic", action="store_true", help="the schematic core in place of the extracted one")
    args = parser.parse_args(argv)
    vdd = trim.CORNER_VDD[args.corner]
    folder = trim.design_folder(ROOT / "build" / "psrr_probe" / args.corner, args.corner)
    if not args.schematic:
        if not EXTRACTED.is_file():
            print(f"psrr_probe: {EXTRACTED} is missing: run make extract, or give --schematic", file=sys.stderr)
            return 1
        leaves = sorted(path for path in (ROOT / "spice").glob("hc_*.spice") if path.name != "hc_core.spice")
        (folder / "cells.spice").write_text("\n".join(path.read_text() for path in leaves + [EXTRACTED]))
    (folder / "probe.sp").write_text(deck(folder, vdd, CORNER_TEMP_C[args.corner]))
    try:
        table = parse(trim.run_ngspice(folder, "probe.sp"))
    except trim.TrimError as error:
        print(f"psrr_probe: {error}", file=sys.stderr)
        return 1
    view = "schematic" if args.schematic else "extracted"
    print(f"corner = {args.corner}, vdd = {vdd:g} V, {CORNER_TEMP_C[args.corner]} C, {view} core; ripple in dB against 1 V on the supply source")
    print("| node | " + " | ".join(FREQUENCIES) + " |")
    print("|---|" + "---|" * len(FREQUENCIES))
    for name in PROBES:
        print(f"| {name} | " + " | ".join(f"{table[name, frequency]:.1f}" for frequency in FREQUENCIES) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
