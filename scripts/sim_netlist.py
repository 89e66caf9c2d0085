#!/usr/bin/env python3
"""Copy signoff's extracted netlist of hc_core for simulation: self-heating off on every npn13G2, the resistors that
signoff puts on floating nets lowered from 1e15 to 1e9 ohm, and the dummy devices whose every terminal sits on one
net left out. Everything else is kept as it is."""

import argparse
import re
import sys
from pathlib import Path

HBT_LINE = re.compile(r"^X\S*\s.*\bnpn13g2\b", re.IGNORECASE)
SELFT = re.compile(r"\bselft\s*=", re.IGNORECASE)
CAPACITOR = re.compile(r"^C\S*\s+\S+\s+\S+\s+(\S+)\s*$", re.IGNORECASE)
FLOATING = re.compile(r"^(Rfloat\d+\s+\S+\s+0)\s+1e15\s*$")
FLOATING_OHM = "1e9"
INSTANCE = re.compile(r"^X\S*\s", re.IGNORECASE)


class PrepareError(ValueError):
    pass


def capacitance_total(lines):
    total = 0.0
    for line in lines:
        match = CAPACITOR.match(line)
        if match:
            try:
                total += float(match.group(1))
            except ValueError:
                raise PrepareError(f"capacitor value is not a plain number: {line.strip()}") from None
    return total


def instance_nets(line):
    """Nets of an instance line: the words between its name and its model, which comes before the first key=value."""
    words = line.split()[1:]
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if count < 2 or any("=" not in word for word in words[count:]):
        raise PrepareError(f"an instance line of unknown form: {line.strip()}")
    return words[:count - 1]


def prepare(text):
    lines = text.splitlines()
    out = []
    hbts = floating = dummies = 0
    for index, line in enumerate(lines):
        if INSTANCE.match(line) and len(set(instance_nets(line))) == 1:
            # Its terminal currents all flow from one net back into it, so it adds nothing. A dummy npn13G2 left in
            # (all four terminals on vss) made every Newton start fail, and each op ran 1000 and more iterations.
            dummies += 1
            continue
        if HBT_LINE.match(line):
            if index + 1 < len(lines) and lines[index + 1].startswith("+"):
                raise PrepareError(f"an npn13G2 line continues on the next line: {line.strip()}")
            if SELFT.search(line):
                raise PrepareError(f"an npn13G2 line already sets selft: {line.strip()}")
            line = f"{line.rstrip()} selft=0"
            hbts += 1
        elif line.startswith("Rfloat"):
            match = FLOATING.match(line)
            if not match:
                raise PrepareError(f"a floating-net resistor of unknown form: {line.strip()}")
            line = f"{match.group(1)} {FLOATING_OHM}"
            floating += 1
        out.append(line)
    if hbts == 0:
        raise PrepareError("no npn13G2 instance found")
    if capacitance_total(out) != capacitance_total(lines):
        raise PrepareError("the capacitance total changed")
    return "\n".join(out) + "\n", hbts, floating, dummies, capacitance_total(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        result, hbts, floating, dummies, total = prepare(args.source.read_text())
    except (OSError, PrepareError) as error:
        print(f"sim_netlist: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(result)
    print(f"sim_netlist: selft=0 on {hbts} npn13G2, {floating} floating-net resistors at {FLOATING_OHM} ohm,"
          f" {dummies} one-net dummies left out, {total * 1e12:.3f} pF of capacitors unchanged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
