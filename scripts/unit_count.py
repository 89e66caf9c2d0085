#!/usr/bin/env python3
"""Hold the unit count of every rppd string and npn13G2 group of hc_core to the schematic, exactly."""

import argparse
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

STRINGS = {
    "R0": ("nb", "ne"),
    "R1a": ("na", "vss"),
    "R1b": ("nb", "vss"),
    "R3": ("vref", "vss"),
}
GROUPS = {
    "Q1": ("na", "na", "vss"),
    "Q2": ("ne", "ne", "vss"),
    "Qt": ("pt", "na", "vss"),
    "Qk": ("kn", "na", "vss"),
    "balance": ("vdd", "nb", "vss"),
}

# KIT DEVICES
# Every subcircuit of the kit's ngspice models. Only rppd and npn13G2 are counted, the rest must still parse.
KIT_DEVICES = {
    "rparasitic", "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv",
    "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4",
    "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1",
    "rhigh", "rppd", "rsil", "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap", "sg13_lv_nmos",
    "sg13_lv_pmos",
}
PIN_COUNTS = {"rppd": 3, "npn13g2": 4}

# Magic ties every floating conductor to ground through 1e15 ohm (Rfloat lines); those are no resistors.
FLOAT_HOLDER_OHM = 1e12

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise ValueError(text)
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def logical_lines(path):
    """(line number, text) with comments dropped and continuation lines joined."""
    lines = []
    for index, raw in enumerate(path.read_text().splitlines(), 1):
        text = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{index}: a continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((index, text))
    return lines


class Circuit:
    def __init__(self, ports):
        self.ports = ports
        self.resistors = []      # (first, second, size)
        self.transistors = []    # (collector, base, emitter)
        self.other_pins = Counter()


def read(path, cell):
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    circuit, finished = None, False
    for index, text in logical_lines(path):
        where = f"{path}:{index}"
        words = text.lower().split()
        if words[0] == ".subckt":
            if circuit is not None and not finished:
                raise NetlistError(f"{where}: a subcircuit inside {cell}; the count needs a flat netlist")
            if len(words) > 1 and words[1] == cell.lower():
                circuit = Circuit([word for word in words[2:] if "=" not in word])
            continue
        if circuit is None or finished:
            continue
        if words[0] == ".ends":
            finished = True
        elif words[0].startswith("."):
            raise NetlistError(f"{where}: '{words[0]}' inside {cell} is not understood")
        else:
            device(circuit, words, where)
    if circuit is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if not finished:
        raise NetlistError(f"{path}: {cell} has no .ends")
    return circuit


def device(circuit, words, where):
    kind = words[0][0]
    if kind == "c" and len(words) == 4:
        if not _is_number(words[3]):
            _fail(where, words)
        return
    if kind == "r" and len(words) == 4 and _is_number(words[3]):
        if "0" in words[1:3] and number(words[3]) >= FLOAT_HOLDER_OHM:
            return
        raise NetlistError(f"{where}: a plain resistor ({' '.join(words)}); extract with capacitance only")
    if kind != "x":
        _fail(where, words)

    positional = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if not positional or positional[-1] not in KIT_DEVICES:
        _fail(where, words)
    model, pins = positional[-1], positional[:-1]
    if model not in PIN_COUNTS:
        circuit.other_pins.update(pins)
        return
    if len(pins) != PIN_COUNTS[model]:
        raise NetlistError(f"{where}: {model} with {len(pins)} pins, {PIN_COUNTS[model]} expected")
    for name in ("nx", "m"):
        if name in params and _value(params[name], where) != 1:
            raise NetlistError(f"{where}: {name}={params[name]}; every unit must be its own instance of one")
    if model == "rppd":
        size = tuple(round(_value(params.get(name, "0"), where), 12) for name in ("w", "l", "b"))
        circuit.resistors.append((pins[0], pins[1], size))
    else:
        circuit.transistors.append(tuple(pins[:3]))
        circuit.other_pins.update(pins)


def _is_number(text):
    try:
        number(text)
    except ValueError:
        return False
    return True


def _value(text, where):
    try:
        return number(text)
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is no number") from None


def _fail(where, words):
    raise NetlistError(f"{where}: cannot read '{' '.join(words)}'")


# STRINGS
def strings(circuit):
    """({(end, end): sorted chain lengths}, {(end, end): sizes}, dummy units): series rppd chains through inner nodes."""
    ends = defaultdict(list)
    for unit, (first, second, _) in enumerate(circuit.resistors):
        ends[first].append(unit)
        ends[second].append(unit)
    inner = {net for net, units in ends.items()
             if len(units) == 2 and net not in circuit.ports and not circuit.other_pins[net] and net != "0"}

    chains, sizes, dummies, seen = defaultdict(list), defaultdict(set), 0, set()
    for start in range(len(circuit.resistors)):
        if start in seen:
            continue
        seen.add(start)
        members, outer = [start], []
        for net in circuit.resistors[start][:2]:
            unit = start
            while net in inner:
                following = next((other for other in ends[net] if other != unit), None)
                if following is None or following in seen:
                    break
                seen.add(following)
                members.append(following)
                first, second, _ = circuit.resistors[following]
                net, unit = (second if first == net else first), following
            outer.append(net)
        if outer[0] == outer[1]:
            dummies += len(members)
            continue
        key = tuple(sorted(outer))
        chains[key].append(len(members))
        sizes[key].update(circuit.resistors[unit][2] for unit in members)
    return {key: sorted(lengths) for key, lengths in chains.items()}, sizes, dummies


# GROUPS
def groups(circuit):
    """({(collector, base, emitter): units}, dummy units). A unit with base and emitter on one net is a dummy."""
    found = Counter(pins for pins in circuit.transistors if pins[1] != pins[2])
    return found, sum(1 for pins in circuit.transistors if pins[1] == pins[2])


# COMPARISON
def compare(schematic, extracted):
    """(report lines, strings and groups compared, differences)."""
    lines, compared, differences = [], 0, 0
    names = {ends: name for name, ends in STRINGS.items()} | {pins: name for name, pins in GROUPS.items()}

    chains_s, sizes_s, dummies_s = strings(schematic)
    chains_e, sizes_e, dummies_e = strings(extracted)
    keys = list(dict.fromkeys([tuple(sorted(ends)) for ends in STRINGS.values()] + sorted(chains_s) + sorted(chains_e)))
    for key in keys:
        name = names.get(key) or names.get(key[::-1]) or "-"
        have_s, have_e = chains_s.get(key, []), chains_e.get(key, [])
        same = have_s == have_e and sizes_s.get(key, set()) == sizes_e.get(key, set())
        compared, differences = compared + 1, differences + (not same)
        lines.append(f"string {name:8} {key[0] + ' to ' + key[1]:18} schematic {_lengths(have_s):>10}  "
                     f"extracted {_lengths(have_e):>10}  {'ok' if same else 'DIFFERS'}")
        if have_s == have_e and not same:
            lines.append(f"    unit sizes (w, l, b): schematic {sorted(sizes_s[key])}, extracted {sorted(sizes_e[key])}")

    units_s, hbt_dummies_s = groups(schematic)
    units_e, hbt_dummies_e = groups(extracted)
    keys = list(dict.fromkeys(list(GROUPS.values()) + sorted(units_s) + sorted(units_e)))
    for key in keys:
        name = names.get(key, "-")
        same = units_s[key] == units_e[key]
        compared, differences = compared + 1, differences + (not same)
        lines.append(f"group  {name:8} {' '.join(key):18} schematic {units_s[key]:>10}  "
                     f"extracted {units_e[key]:>10}  {'ok' if same else 'DIFFERS'}")

    lines.append(f"dummies (not compared): rppd {dummies_s} and {dummies_e}, npn13G2 {hbt_dummies_s} and {hbt_dummies_e}")
    return lines, compared, differences


def _lengths(lengths):
    return " + ".join(map(str, lengths)) or "0"


def check_schematic(circuit):
    """Every named string and group must be in the schematic, so that a netlist read wrong can't agree with nothing."""
    chains, _, _ = strings(circuit)
    units, _ = groups(circuit)
    missing = [name for name, ends in STRINGS.items() if tuple(sorted(ends)) not in chains]
    missing += [name for name, pins in GROUPS.items() if not units[pins]]
    if missing:
        raise NetlistError(f"the schematic has no {', '.join(missing)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", type=Path, default=ROOT / "spice" / "hc_core.spice")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted" / "hc_core.spice")
    parser.add_argument("--cell", default="hc_core")
    args = parser.parse_args(argv)
    try:
        schematic = read(args.schematic, args.cell)
        extracted = read(args.extracted, args.cell)
        check_schematic(schematic)
    except NetlistError as error:
        print(f"unit_count: {error}", file=sys.stderr)
        return 2
    lines, compared, differences = compare(schematic, extracted)
    print("\n".join(lines))
    if differences:
        print(f"unit_count: {differences} of {compared} strings and groups differ")
        return 1
    print("unit_count: every string and group agrees")
    return 0


if __name__ == "__main__":
    sys.exit(main())
