#!/usr/bin/env python3
"""Run the project's own KLayout rule decks on a GDS and fail on any marker, a missing report or a deck error."""

import argparse
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["wide_metal.drc", "latchup.drc"]


class OwnDrcError(RuntimeError):
    pass


def read_report(report, top_cell):
    """Marker count a category, from a KLayout report database."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise OwnDrcError(f"cannot read {report}: {error}") from None
    if root.findtext("top-cell") != top_cell:
        raise OwnDrcError(f"{report} is for cell {root.findtext('top-cell')!r}, not {top_cell!r}")
    categories = [category.findtext("name").strip("'\"") for category in root.iterfind("categories/category")]
    if not categories:
        raise OwnDrcError(f"{report} holds no rule category")
    markers = dict.fromkeys(categories, 0)
    for item in root.iterfind("items/item"):
        name = (item.findtext("category") or "").strip("'\"")
        if name not in markers:
            raise OwnDrcError(f"{report} has a marker of unknown category {name!r}")
        markers[name] += 1
    return markers


def run_deck(deck, gds, top_cell, folder):
    # Absolute paths, because KLayout resolves a relative report path against the input's folder.
    report = (folder / f"{Path(deck).stem}.lyrdb").resolve()
    report.unlink(missing_ok=True)
    argv = ["klayout", "-b", "-r", str((ROOT / "rules" / deck).resolve()), "-rd", f"input={Path(gds).resolve()}",
            "-rd", f"top_cell={top_cell}", "-rd", f"report={report}", "-rd", "thr=1"]
    done = subprocess.run(argv, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise OwnDrcError(f"{deck} exited with {done.returncode}: {(done.stderr or done.stdout).strip()[-300:]}")
    if not report.is_file():
        raise OwnDrcError(f"{deck} wrote no report at {report}")
    return read_report(report, top_cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", default="hc_core")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "own_drc")
    args = parser.parse_args(argv)

    if not args.gds.is_file():
        print(f"own_drc: no layout at {args.gds}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    total = 0
    try:
        for deck in DECKS:
            for rule, count in run_deck(deck, args.gds, args.top, args.out).items():
                print(f"own/{Path(deck).stem}/{rule}: {count} markers")
                total += count
    except OwnDrcError as error:
        print(f"own_drc: {error}", file=sys.stderr)
        return 1
    print(f"own_drc: {total} markers in {args.top}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
