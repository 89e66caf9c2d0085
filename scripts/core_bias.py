#!/usr/bin/env python3
"""Print the base currents that the Qt and Qk taps draw from na and the balance units draw from nb."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import gen_core  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

TAPS = {"na": [f"xqt_{index}" for index in range(gen_core.QT_UNITS)]
        + [f"xqk_{index}" for index in range(gen_core.QK_UNITS)],
        "nb": [f"xqbal_{index}" for index in range(gen_core.QT_UNITS + gen_core.QK_UNITS)]}
REFERENCE = [f"xq1_{index}" for index in range(gen_core.Q1_UNITS)]


def probe(device, quantity):
    return f"@q.xref.xcore.{device}.qnpn13g2[{quantity}]"


def deck(folder, temp, vdd):
    lines = trim.design_deck_head("hc_core base currents", folder, vdd)
    lines += [".control", f"option temp={temp}", "op", "print v(vref)"]
    for device in TAPS["na"] + TAPS["nb"] + REFERENCE:
        lines.append(f"print {probe(device, 'ib')} {probe(device, 'ic')}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    values = {}
    for match in re.finditer(r"^(\S+)\s*=\s*(\S+)$", log, re.MULTILINE):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return values


def base_balance(values):
    """Base current taken from na by Qt and Qk, from nb by the balance units, and Q1's collector current."""
    wanted = ["v(vref)"] + [probe(device, kind).lower() for device in TAPS["na"] + TAPS["nb"] + REFERENCE
                            for kind in ["ib", "ic"]]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise MeasureError(f"{len(missing)} values missing from the log, first {missing[0]}")

    def total(devices, kind):
        return sum(values[probe(device, kind).lower()] for device in devices)

    return total(TAPS["na"], "ib"), total(TAPS["nb"], "ib"), total(REFERENCE, "ic")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(trim.CORNER_SECTIONS), default="ss")
    parser.add_argument("--temp", type=float, default=110)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    vdd = trim.CORNER_VDD[args.corner] if args.vdd is None else args.vdd

    folder = trim.design_folder(ROOT / "build" / "core_bias" / f"{args.corner}_{args.temp:g}", args.corner)
    (folder / "bias.sp").write_text(deck(folder, args.temp, vdd))
    try:
        log = trim.run_ngspice(folder, "bias.sp")
    except trim.TrimError as error:
        print(f"core_bias: {error}", file=sys.stderr)
        return 1

    try:
        values = parse(log)
        on_na, on_nb, q1 = base_balance(values)
    except MeasureError as error:
        print(f"core_bias: {error}", file=sys.stderr)
        return 1

    print(f"corner = {args.corner}, vdd = {vdd:g} V, temp = {args.temp:g} C")
    print(f"vref_v = {values['v(vref)']:.6f}")
    print(f"q1_collector_ua = {q1 * 1e6:.4f}")
    print(f"base_na_na = {on_na * 1e9:.3f}")
    print(f"base_nb_na = {on_nb * 1e9:.3f}")
    print(f"imbalance_na = {(on_na - on_nb) * 1e9:.3f}")
    print(f"imbalance_of_q1_ppm = {(on_na - on_nb) / q1 * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
