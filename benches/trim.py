#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (  # noqa: E402
    NGSPICE_ERROR, MeasureError, box_tc_ppm, nearest_code, pdk_root, read_columns, spice_number, spiceinit_text)

ROOT = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "benches" / "harness.spice"
OP_GUESS = ROOT / "benches" / "op_guess.spice"
DEFAULT_TOP = ROOT / "spice" / "hemcurve_ref.spice"

TARGET_V = 0.600
PTAT_CODES = list(range(64))
COMP_CODES = list(range(-15, 16))  # signed: comp_sign 1 below zero, comp_code the magnitude
PTAT_TEMP_C = 25
COMP_TEMP_C = 100
SWEEP_STEP_C = 5
SWEEP_TEMPS_C = list(range(0, 111, SWEEP_STEP_C))
WRITTEN_RESOLUTION_V = 1e-8  # wrdata keeps nine significant digits
CROSS_CHECK_V = 1e-4  # op tolerance, a tenth of one LSB
# With the default tolerances an op drifted by up to 30 uV with the path it was reached by. reltol 1e-6 failed every
# op of the extracted core at ss, 1.08 V and 0 C (gmin and source stepping too) where 1e-5 converges.
OP_TOLERANCES = ".option reltol=1e-5 vntol=1e-9"
WORKING_RANGE_V = (0.5, 0.7)  # outside it an operating point found a dead state of the core
RETRY_GUESS_C = 5  # an op outside the range is tried once more from a guess this much warmer

CORNER_SECTIONS = {
    "tt": {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"},
    "ss": {"MOSlv": "mos_ss", "MOShv": "mos_ss", "RES": "res_wcs", "CAP": "cap_wcs", "HBT": "hbt_wcs", "DIO": "dio_ss"},
    "ff": {"MOSlv": "mos_ff", "MOShv": "mos_ff", "RES": "res_bcs", "CAP": "cap_bcs", "HBT": "hbt_bcs", "DIO": "dio_ff"},
}
CORNER_VDD = {"tt": 1.2, "ss": 1.08, "ff": 1.32}
GUESS_PROCESS = {"tt": 0, "ss": -1, "ff": 1, "sf": 0, "fs": 0}  # guess_process of op_guess.spice
MOS_CORNER = re.compile(r"(?im)^\s*\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+?)(?:_mismatch|_stat)?\s*$")


class TrimError(RuntimeError):
    pass


# DECK

def header_process(text):
    """The guess_process of the MOS corner that a model header loads, or 0 where it loads none (the test stand-ins)."""
    sections = set(MOS_CORNER.findall(text))
    if len(sections) > 1:
        raise TrimError(f"the model header loads MOS corners {', '.join(f'mos_{name}' for name in sorted(sections))}")
    if sections and sections <= set(GUESS_PROCESS):
        return GUESS_PROCESS[sections.pop()]
    if sections:
        raise TrimError(f"the model header loads the unknown MOS corner mos_{sections.pop()}")
    return 0


def code_list(codes):
    return " ".join(str(code) for code in codes)


def search_order(codes):
    """Codes in the order of a tie-break: smaller magnitude first, then the lower code."""
    return sorted(codes, key=lambda code: (abs(code), code))


def pick_lines(name, codes, values, target):
    # A strict comparison in search order keeps the code of smaller magnitude, then the lower one, on a tie.
    order = [codes.index(code) for code in search_order(codes)]
    return [
        f"let {name}_pick = {codes[order[0]]}",
        f"let {name}_best = abs({values}[{order[0]}] - {target})",
        f"foreach index {code_list(order[1:])}",
        f"  if abs({values}[$index] - {target}) < {name}_best",
        f"    let {name}_best = abs({values}[$index] - {target})",
        f"    let {name}_pick = {name}_code[$index]",
        "  end",
        "end",
    ]


def op_lines(temp_c, node="v(vref)", window=WORKING_RANGE_V, indent="  "):
    """An op at temp_c, tried again from other guesses while node lies outside window.

    When Newton, gmin and source stepping all fail, ngspice falls back to a transient op that holds the harness's
    supply at its time-0 value of 0 V, so a failed op shows as a dead output. The retries start from a guess
    RETRY_GUESS_C warmer, then from the 25 C guess, the one the guess's slopes were taken at: at ss, 1.08 V and 0 C
    the op failed from the 0 C and 5 C guesses and converged from the 25 C one. If every try fails, the dead value
    stays and the range checks of the search reject the run.
    """
    low, high = window
    lines = [f"{indent}reset", f"{indent}option temp={temp_c}", f"{indent}op"]
    retries = [temp_c + RETRY_GUESS_C] + ([PTAT_TEMP_C] if PTAT_TEMP_C not in (temp_c, temp_c + RETRY_GUESS_C) else [])
    for guess in retries:
        lines += [f"{indent}if {node} < {low} | {node} > {high}",
                  f"{indent}  echo retried an op at {temp_c} C from a guess at {guess} C",
                  f"{indent}  alterparam guess_temp = {guess}",
                  f"{indent}  reset", f"{indent}  option temp={temp_c}", f"{indent}  op",
                  f"{indent}  alterparam guess_temp = {temp_c}",
                  f"{indent}end"]
    return lines


def sweep_lines(stem="sweep"):
    """The 0 to 110 C sweep as two dc temperature sweeps out of the 25 C op, up and down, each point from the last.

    A sweep that began at 0 C from the guess failed there at some codes on the extracted core (dynamic gmin stepping,
    then a singular matrix in true gmin stepping), and ngspice fell back to a dead transient op. The 25 C op is the
    one the guess was taken at.
    """
    return [f"alterparam guess_temp = {PTAT_TEMP_C}", "reset",
            f"dc temp {PTAT_TEMP_C} {SWEEP_TEMPS_C[-1]} {SWEEP_STEP_C}", f"wrdata {stem}_hot.dat v(vref)",
            f"dc temp {PTAT_TEMP_C} {SWEEP_TEMPS_C[0]} {-SWEEP_STEP_C}", f"wrdata {stem}_cold.dat v(vref)"]


def read_two_sided(folder, stem="sweep"):
    """The curve over SWEEP_TEMPS_C from the two sweeps of sweep_lines; both must agree at 25 C."""
    hot_temps = [temp for temp in SWEEP_TEMPS_C if temp >= PTAT_TEMP_C]
    cold_temps = [temp for temp in reversed(SWEEP_TEMPS_C) if temp <= PTAT_TEMP_C]
    hot = read_sweep(Path(folder) / f"{stem}_hot.dat", hot_temps, columns=2)
    cold = read_sweep(Path(folder) / f"{stem}_cold.dat", cold_temps, columns=2)
    if abs(hot[0] - cold[0]) > CROSS_CHECK_V:
        raise TrimError(f"the two sweeps differ at {PTAT_TEMP_C} C: {hot[0]:.6f} and {cold[0]:.6f} V")
    return np.concatenate([cold[:0:-1], hot])


def trim_deck(header, netlist, top, harness, vdd, process=0):
    ptat = len(PTAT_CODES)
    comp = len(COMP_CODES)
    points = len(SWEEP_TEMPS_C)
    lines = [
        "* hemcurve-ref two-step trim search",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        f'.include "{harness}"',
        f'.include "{OP_GUESS}"',
        f".param vdd={vdd}",
        f".param guess_process={process}",
        "* With the default tolerances an op drifted by up to 30 uV with the path it was reached by.",
        OP_TOLERANCES,
        "",
        ".control",
        "* wrdata writes as many rows as the plot's scale, past the end of shorter vectors,",
        "* so each group has its own plot.",
        "setplot new",
        "set ptat_plot = $curplot",
        f"let ptat_code = vector({ptat}) * 0 - 1",
        f"let ptat_vref = vector({ptat}) * 0",
        "setplot new",
        "set comp_plot = $curplot",
        f"let comp_code = vector({comp}) * 0 - 1",
        f"let comp_vref = vector({comp}) * 0",
        "let comp_target = vector(1) * 0",
        "setplot new",
        "set pick_plot = $curplot",
        "let picks = vector(2) * 0 - 1",
        "",
        "* PTAT CODE AT 25 C",
        "* reset restores the deck's temperature, so it is set again after every reset.",
        f"alterparam guess_temp = {PTAT_TEMP_C}",
        f"foreach code {code_list(PTAT_CODES)}",
        "  alterparam ptat = $code",
        *op_lines(PTAT_TEMP_C),
        "  let {$ptat_plot}.ptat_code[$code] = $code",
        "  let {$ptat_plot}.ptat_vref[$code] = v(vref)",
        "end",
        "setplot $ptat_plot",
        *pick_lines("ptat", PTAT_CODES, "ptat_vref", TARGET_V),
        "let {$pick_plot}.picks[0] = ptat_pick",
        "let {$comp_plot}.comp_target[0] = ptat_vref[ptat_pick]",
        "alterparam ptat = $&ptat_pick",
        "",
        "* COMP CODE AT 100 C",
        f"alterparam guess_temp = {COMP_TEMP_C}",
        "* Unrolled, because a vector index cannot be negative.",
        *[line for index, code in enumerate(COMP_CODES) for line in (
            f"alterparam comp = {code}",
            *op_lines(COMP_TEMP_C, indent=""),
            f"let {{$comp_plot}}.comp_code[{index}] = {code}",
            f"let {{$comp_plot}}.comp_vref[{index}] = v(vref)")],
        "setplot $comp_plot",
        *pick_lines("comp", COMP_CODES, "comp_vref", "comp_target"),
        "let {$pick_plot}.picks[1] = comp_pick",
        "alterparam comp = $&comp_pick",
        "",
        "* SWEEP AT BOTH CODES",
        *sweep_lines(),
        "",
        "* RESULTS",
        "setplot $ptat_plot",
        "wrdata ptat.dat ptat_code ptat_vref",
        "setplot $comp_plot",
        "wrdata comp.dat comp_code comp_vref",
        "setplot $pick_plot",
        "wrdata picks.dat picks",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def curve_deck(header, netlist, top, harness, vdd, ptat, comp, process=0):
    """The 0 to 110 C sweep alone, at fixed codes."""
    lines = [
        "* hemcurve-ref curve at fixed codes",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        f'.include "{harness}"',
        f'.include "{OP_GUESS}"',
        f".param vdd={vdd}",
        f".param guess_process={process}",
        OP_TOLERANCES,
        "",
        ".control",
        f"alterparam ptat = {ptat}",
        f"alterparam comp = {comp}",
        *sweep_lines(),
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUN

def run_ngspice(folder, deck_name="trim.sp"):
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                          errors="replace", stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    log_path = folder / (Path(deck_name).stem + ".log")
    log_path.write_text(log)
    errors = [line.strip() for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise TrimError(f"ngspice failed ({len(errors)} error lines), first: {errors[0]}; see {log_path}")
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with {done.returncode}; see {log_path}")
    fallbacks = log.count("Transient op started")
    retries = log.count("retried an op at")
    if fallbacks or retries:
        print(f"trim: {fallbacks} operating points needed the transient fallback and {retries} were tried again;"
              f" see {log_path}", file=sys.stderr)
    return log


def read_sweep(path, keys, columns=4):
    """Values of a wrdata file against its keys: a pair of vectors in four columns, or a swept vector in two."""
    try:
        data = read_columns(path, columns)
    except MeasureError as error:
        raise TrimError(str(error)) from None
    found = data[:, columns // 2 - 1]
    if found.size != len(keys) or not np.array_equal(found, np.asarray(keys, dtype=float)):
        missing = sorted(set(keys) - {int(key) for key in found if key == int(key)})
        raise TrimError(f"{path.name} lacks points {missing or 'in order'}")
    return data[:, columns - 1]


def read_picks(path):
    try:
        data = read_columns(path, 2)
    except MeasureError as error:
        raise TrimError(str(error)) from None
    if data.shape[0] != 2 or np.any(data[:, 1] != np.round(data[:, 1])):
        raise TrimError(f"{path.name} must hold two whole codes")
    return int(data[0, 1]), int(data[1, 1])


def agreed_pick(name, simulated, codes, values, target):
    recomputed = nearest_code(codes, values, target)
    if simulated not in codes:
        raise TrimError(f"ngspice picked {name} code {simulated}, which was never simulated")
    if simulated != recomputed:
        # Only a tie closer than the written digits may differ from the simulator's own pick.
        gap = abs(values[codes.index(simulated)] - target) - abs(values[codes.index(recomputed)] - target)
        if gap > WRITTEN_RESOLUTION_V:
            raise TrimError(f"ngspice picked {name} code {simulated}, its written data give {recomputed}")
    return simulated


def evaluate(folder):
    ptat_vref = read_sweep(folder / "ptat.dat", PTAT_CODES)
    comp_vref = read_sweep(folder / "comp.dat", COMP_CODES)
    sweep_vref = read_two_sided(folder)
    ptat_simulated, comp_simulated = read_picks(folder / "picks.dat")
    for name, values in [("ptat", ptat_vref), ("comp", comp_vref), ("sweep", sweep_vref)]:
        low, high = WORKING_RANGE_V
        if np.any(values < low) or np.any(values > high):
            raise TrimError(f"the {name} search has outputs outside {low} to {high} V, a dead operating point")

    ptat_code = agreed_pick("ptat", ptat_simulated, PTAT_CODES, ptat_vref, TARGET_V)
    v25 = float(ptat_vref[PTAT_CODES.index(ptat_code)])
    comp_code = agreed_pick("comp", comp_simulated, COMP_CODES, comp_vref, v25)

    # The sweep repeats the chosen 100 C point, which shows that both codes reached the sweep.
    repeated = float(sweep_vref[SWEEP_TEMPS_C.index(COMP_TEMP_C)])
    chosen = float(comp_vref[COMP_CODES.index(comp_code)])
    if abs(repeated - chosen) > CROSS_CHECK_V:
        raise TrimError(f"the sweep gives {repeated:.6f} V at {COMP_TEMP_C} C, the comp search {chosen:.6f} V")

    return {
        "ptat_code": ptat_code,
        "comp": comp_code,
        "v25": float(sweep_vref[SWEEP_TEMPS_C.index(PTAT_TEMP_C)]),
        "tc_ppm": box_tc_ppm(SWEEP_TEMPS_C, sweep_vref),
        "sweep_vref": sweep_vref,
    }


def read_header(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TrimError(f"cannot read the model header {path}: {error.strerror}") from None


def write_curve(path, temps, volts):
    lines = ["temp_c,vref_v"] + [f"{temp:g},{volt:.9f}" for temp, volt in zip(temps, volts)]
    path.write_text("\n".join(lines) + "\n")


def trim(folder, header, netlist, top, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ["ptat.dat", "comp.dat", "sweep_hot.dat", "sweep_cold.dat", "picks.dat", "curve.csv"]:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "trim.sp").write_text(trim_deck(Path(header).resolve(), Path(netlist).resolve(),
                                              Path(top).resolve(), HARNESS, vdd, header_process(read_header(header))))
    run_ngspice(folder)

    result = evaluate(folder)
    write_curve(folder / "curve.csv", SWEEP_TEMPS_C, result["sweep_vref"])
    return result


def curve(folder, header, netlist, top, vdd, codes):
    ptat, comp = codes
    if ptat not in PTAT_CODES or comp not in COMP_CODES:
        raise TrimError(f"codes {ptat}, {comp} lie outside 0 to 63 and -15 to 15")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ["sweep_hot.dat", "sweep_cold.dat", "curve.csv"]:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "curve.sp").write_text(curve_deck(Path(header).resolve(), Path(netlist).resolve(), Path(top).resolve(),
                                                HARNESS, vdd, ptat, comp, header_process(read_header(header))))
    run_ngspice(folder, "curve.sp")

    sweep_vref = read_two_sided(folder)
    low, high = WORKING_RANGE_V
    if np.any(sweep_vref < low) or np.any(sweep_vref > high):
        raise TrimError(f"the curve has outputs outside {low} to {high} V, a dead operating point")
    write_curve(folder / "curve.csv", SWEEP_TEMPS_C, sweep_vref)
    return {"ptat_code": ptat, "comp": comp, "v25": float(sweep_vref[SWEEP_TEMPS_C.index(PTAT_TEMP_C)]),
            "tc_ppm": box_tc_ppm(SWEEP_TEMPS_C, sweep_vref), "sweep_vref": sweep_vref}


def report(result):
    print(f"ptat_code = {result['ptat_code']}")
    print(f"comp_sign = {int(result['comp'] < 0)}")
    print(f"comp_code = {abs(result['comp'])}")
    print(f"vout25_err_mv = {abs(result['v25'] - TARGET_V) * 1e3:.4f}")
    print(f"tc_ppm = {result['tc_ppm']:.3f}")


# STAND-ALONE CORNERS

def corner_header(corner):
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return "".join(f".lib {models / f'corner{kind}.lib'} {section}\n"
                   for kind, section in CORNER_SECTIONS[corner].items())


def leaf_netlist():
    leaves = sorted((ROOT / "spice").glob("hc_*.spice"))
    if not leaves:
        raise TrimError(f"no leaf netlists spice/hc_*.spice under {ROOT}")
    return "\n".join(leaf.read_text() for leaf in leaves)


def design_folder(folder, corner):
    """Prepare a folder for a design run outside signoff: simulator setup, corner models and leaf cells."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "header.spice").write_text(corner_header(corner))
    (folder / "cells.spice").write_text(leaf_netlist())
    return folder


def design_deck_head(title, folder, vdd):
    """First lines of a design-run deck: its title, the corner, the cells, the top level and the harness."""
    return [f"* {title}", f'.include "{folder / "header.spice"}"', f'.include "{folder / "cells.spice"}"',
            f'.include "{DEFAULT_TOP}"', f'.include "{HARNESS}"',
            f'.include "{OP_GUESS}"', f".param vdd={vdd}", OP_TOLERANCES]


def environment_setup(top):
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TrimError(f"{', '.join(missing)} not set: run under signoff or give --corner")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "top": top,
        "vdd": spice_number(os.environ["SIGNOFF_VDD"]),
    }


def environment_codes():
    """Fixed codes from signoff's --at ptat=P --at comp=C, which turn the search into one curve."""
    given = {name: os.environ.get(f"SIGNOFF_{name.upper()}", "").strip() for name in ("ptat", "comp")}
    if not any(given.values()):
        return None
    if not all(given.values()):
        raise TrimError("give both ptat and comp, or neither")
    codes = []
    for name, text in given.items():
        value = spice_number(text)  # signoff writes a parameter as a float, 28.0
        if value != round(value):
            raise TrimError(f"{name}={text} is not a whole code")
        codes.append(int(round(value)))
    return tuple(codes)


def corner_setup(corner, vdd, top, folder=None):
    folder = design_folder(folder or ROOT / "build" / "trim" / corner, corner)
    return {
        "folder": folder,
        "header": folder / "header.spice",
        "netlist": folder / "cells.spice",
        "top": top,
        "vdd": CORNER_VDD[corner] if vdd is None else vdd,
    }


def check_setup(setup):
    """A usable supply and the three files that a run includes."""
    if not math.isfinite(setup["vdd"]) or setup["vdd"] <= 0:
        raise TrimError(f"supply {setup['vdd']} V is not usable")
    for key in ["header", "netlist", "top"]:
        if not Path(setup[key]).is_file():
            raise TrimError(f"{key} file {setup[key]} does not exist")


def code_pair(text):
    try:
        ptat, comp = (int(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not two whole codes PTAT,COMP") from None
    return ptat, comp


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-step trim search of hemcurve_ref and its 0 to 110 C sweep.")
    parser.add_argument("--corner", choices=sorted(CORNER_SECTIONS),
                        help="run outside signoff, in build/trim/CORNER, from the kit's corner libraries")
    parser.add_argument("--vdd", type=float, help="supply with --corner (default: the corner's own)")
    parser.add_argument("--top", type=Path, default=Path(os.environ.get("HEMCURVE_TOP") or DEFAULT_TOP),
                        help="file that defines hemcurve_ref (default: $HEMCURVE_TOP, else spice/hemcurve_ref.spice)")
    parser.add_argument("--codes", type=code_pair, metavar="PTAT,COMP",
                        help="skip the search and sweep at these codes (COMP signed, -15 to 15)")
    parser.add_argument("--out", type=Path, help="run folder with --corner (default: build/trim/CORNER)")
    args = parser.parse_args(argv)

    try:
        if args.corner:
            setup = corner_setup(args.corner, args.vdd, args.top, args.out)
        else:
            setup = environment_setup(args.top)
        check_setup(setup)
        codes = args.codes or (None if args.corner else environment_codes())
        result = curve(**setup, codes=codes) if codes else trim(**setup)
    except (TrimError, MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
