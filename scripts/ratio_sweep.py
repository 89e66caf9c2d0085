#!/usr/bin/env python3
"""Print the output slope from 0 to 110 C at ptat_code 0, 32 and 63, the run that sets the core ratios."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402
from measure import MeasureError, box_tc_ppm  # noqa: E402

CODES = [0, 32, 63]
TEMPS_C = trim.SWEEP_TEMPS_C


def deck(folder, vdd, comp):
    lines = trim.design_deck_head("hemcurve-ref slope at three PTAT codes", folder, vdd)
    lines += [".control", f"alterparam comp = {comp}"]
    # Each curve is the trim search's: two dc temperature sweeps out of the 25 C op, each point from the last.
    for code in CODES:
        lines += [f"alterparam ptat = {code}", *trim.sweep_lines(f"code{code}")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def summarize(temps, curve):
    """Least-squares slope in V/K, the output at 25 C, and the box TC in ppm/C of one curve."""
    temps = np.asarray(temps, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if temps.size != curve.size or temps.size < 2 or not np.all(np.isfinite(curve)):
        raise MeasureError("a curve needs one finite value at each of at least two temperatures")
    if not temps.min() <= 25 <= temps.max():
        raise MeasureError("the temperatures do not reach 25 C")
    slope = np.polyfit(temps, curve, 1)[0]
    at25 = float(np.interp(25, temps, curve))
    return slope, at25, box_tc_ppm(temps, curve)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(trim.CORNER_SECTIONS), default="tt")
    parser.add_argument("--comp", type=int, default=0, help="comp_code during the sweep (default 0, knee off)")
    args = parser.parse_args(argv)
    vdd = trim.CORNER_VDD[args.corner]

    folder = trim.design_folder(ROOT / "build" / "ratio_sweep" / args.corner, args.corner)
    for code in CODES:
        for side in ("hot", "cold"):
            (folder / f"code{code}_{side}.dat").unlink(missing_ok=True)
    (folder / "slope.sp").write_text(deck(folder, vdd, args.comp))
    try:
        trim.run_ngspice(folder, "slope.sp")
        curves = {code: trim.read_two_sided(folder, f"code{code}") for code in CODES}
    except (trim.TrimError, MeasureError) as error:
        print(f"ratio_sweep: {error}", file=sys.stderr)
        return 1

    print(f"corner = {args.corner}, vdd = {vdd:g} V, comp_code = {args.comp}")
    for code in CODES:
        slope, at25, box = summarize(TEMPS_C, curves[code])
        print(f"ptat_code {code:2d}: slope {slope * 1e6:+.1f} uV/K, vout(25 C) {at25:.5f} V, box {box:.1f} ppm/C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
