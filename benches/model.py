#!/usr/bin/env python3
"""Model bench: block runs give the parameters of model/hemcurve_ref.sv, the trim search on the transistors gives
the codes and their 0 to 110 C curve, Icarus gives the model's curve at those codes, and err_mv is the largest
distance between the two."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gen_core  # noqa: E402
import gen_ptat_dac  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError, read_columns, read_table  # noqa: E402

ROOT = trim.ROOT
MODEL = ROOT / "model" / "hemcurve_ref.sv"
SWEEP = ROOT / "model" / "hemcurve_ref_sweep.sv"

TEMPS_C = trim.SWEEP_TEMPS_C
HELD_V = trim.TARGET_V
NB_WINDOW_V = (0.4, 0.8)  # nb from 0 to 110 C in a working core; a dead core leaves it near 0 V
UNIT_V = 5e-3  # across one rppd unit, about its share in the strings
SUPPLIES_V = (1.08, 1.32)  # the specification's supply range
KELVIN = 273.15
TREF = 298.15
TNOM = 300.15
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# DESIGN RATIOS, FROM THE CORE'S GENERATOR
N_R0 = gen_core.R0_UNITS
N_R1B = gen_core.R1B_UNITS
N_R3 = gen_core.R3_UNITS
DENSITY = 3 * gen_core.Q2_UNITS / gen_core.Q1_UNITS  # Q1 carries 3 bank units, Q2 one
NF = 1.018  # npn13G2 forward emission coefficient and its temperature coefficient, the kit's model card
TNF = 1.5e-4
FULL_PTAT = 63
K_LSB = 1 / gen_ptat_dac.DIODE_UNITS  # one DAC source finger against the pt diode's fingers
FULL_COMP = 15
K_KLSB = 1 / gen_core.KNEE_DIODE_FINGERS  # one knee output finger against the knee diode
EV_PER_KELVIN = 8.617333262e-5
EA_GRID_EV = np.round(np.arange(0.20, 1.41, 0.01), 2)  # activation energies tried for the leakage
KNEE_SOFT_GRID_A = np.geomspace(1e-10, 1e-6, 121)  # knee widths tried, 10 to a decade
KNEE_ITERATIONS = 60

# START-UP, FROM THE STARTUP BENCH, NOT MEASURED HERE
# `signoff sim signoff/hemcurve.toml startup --corner tt` on the extracted core: on the 1 ms ramp the output passes
# half its value with the supply at 0.756 V (nodes.dat of that run), and on the 1 us ramp it settles into 1% in
# 25.95 us, which a first-order relaxation does in ln(100) TAU_START. The model has no overshoot, nor has the circuit
# at tt (0.6007 V at most on either ramp). The agreement row judges the settled output only.
VDD_START = 0.756
TAU_START = 25.95e-6 / math.log(100)

PARAMETERS = ["RU25", "RTC1", "RTC2", "N_R0", "N_R1B", "N_R3", "VG0", "VBE25", "ETA", "NF", "TNF", "DENSITY",
              "DVBE_E0", "DVBE_E1", "DVBE_LEAK", "EA_LEAK", "K_BASE", "K_OUT", "K_PT", "IPT_LEAK", "K_LSB", "K_QK",
              "K_SRC", "KNEE_SOFT", "K_KLSB", "K_NEG", "DVREF_DVDD", "VDD_NOM", "VDD_START", "TAU_START"]


class ModelError(RuntimeError):
    pass


# BLOCK RUNS

def held_columns(name):
    return {"core": ["v(xref.na)", "v(xref.nb)", "v(xref.xcore.ne)", "i(vhold)", "i(vunit)"]}.get(
        name, ["v(xref.nb)", "i(vhold)"])


HELD_RUNS = [("core", 0, 0), ("dac", FULL_PTAT, 0), ("knee", 0, FULL_COMP), ("taken", 0, -FULL_COMP)]


def block_deck(header, netlist, top, vdd):
    first, last = TEMPS_C[0], TEMPS_C[-1]
    step = TEMPS_C[1] - TEMPS_C[0]
    lines = [
        "* hemcurve-ref model bench: block runs",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        f'.include "{trim.HARNESS}"',
        f'.include "{trim.OP_GUESS}"',
        f".param vdd={vdd}",
        trim.OP_TOLERANCES,
        "",
        "* The output is held at its target, so the source's current is what the bank, the DAC and the knee",
        "* deliver beyond R3, and no whole-circuit curve enters a parameter.",
        f"Vhold vref 0 {HELD_V}",
        "* One rppd unit, biased at about its share of a string.",
        "Xunit unit 0 0 rppd w=1u l=20u b=0",
        f"Vunit unit 0 {UNIT_V}",
        "",
        ".control",
    ]
    for name, ptat, comp in HELD_RUNS:
        lines += [f"* {name.upper()}: ptat_code {ptat}, signed knee code {comp}",
                  f"alterparam ptat = {ptat}", f"alterparam comp = {comp}", f"alterparam guess_temp = {first}",
                  "reset", f"dc temp {first} {last} {step}",
                  f"wrdata held_{name}.dat {' '.join(held_columns(name))}"]
    lines += ["* SUPPLY AT 25 C, BOTH CODES 0", "alterparam ptat = 0", "alterparam comp = 0",
              "alterparam guess_temp = 25", "setplot new", "set supply_plot = $curplot",
              f"let supply_vdd = vector({len(SUPPLIES_V)}) * 0", f"let supply_held = vector({len(SUPPLIES_V)}) * 0",
              f"let supply_nb = vector({len(SUPPLIES_V)}) * 0"]
    for index, supply in enumerate(SUPPLIES_V):
        lines += [f"alterparam vdd = {supply}", *trim.op_lines(25, "v(xref.nb)", NB_WINDOW_V, indent=""),
                  f"let {{$supply_plot}}.supply_vdd[{index}] = {supply}",
                  f"let {{$supply_plot}}.supply_held[{index}] = i(vhold)",
                  f"let {{$supply_plot}}.supply_nb[{index}] = v(xref.nb)"]
    lines += ["setplot $supply_plot", "wrdata supply.dat supply_vdd supply_held supply_nb", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def read_held(folder):
    """The held runs' vectors against TEMPS_C, by run name and column name."""
    runs = {}
    for name, _, _ in HELD_RUNS:
        columns = held_columns(name)
        path = Path(folder) / f"held_{name}.dat"
        try:
            data = read_columns(path, 2 * len(columns))
        except MeasureError as error:
            raise ModelError(str(error)) from None
        for index in range(len(columns)):
            if not np.allclose(data[:, 2 * index], TEMPS_C, atol=1e-9, rtol=0):
                raise ModelError(f"{path.name} does not run from {TEMPS_C[0]} to {TEMPS_C[-1]} C in steps of 5")
        runs[name] = {column: data[:, 2 * index + 1] for index, column in enumerate(columns)}
        low, high = NB_WINDOW_V
        nb = runs[name]["v(xref.nb)"]
        if np.any(nb < low) or np.any(nb > high):
            raise ModelError(f"{path.name} has nb outside {low} to {high} V, a dead operating point")
    return runs


def read_supply(folder):
    path = Path(folder) / "supply.dat"
    try:
        data = read_columns(path, 6)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if data.shape[0] != len(SUPPLIES_V) or not np.allclose(data[:, 1], SUPPLIES_V, atol=1e-9, rtol=0):
        raise ModelError(f"{path.name} must hold the supplies {SUPPLIES_V}")
    low, high = NB_WINDOW_V
    if np.any(data[:, 5] < low) or np.any(data[:, 5] > high):
        raise ModelError(f"{path.name} has nb outside {low} to {high} V, a dead operating point")
    return data[:, 3]


# FITS

def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def unit_resistor(kelvin, ru25, rtc1, rtc2):
    dt = kelvin - TREF
    return ru25 * (1 + rtc1 * dt + rtc2 * dt * dt)


def base_emitter(kelvin, vg0, vbe25, eta):
    return vg0 - (vg0 - vbe25) * kelvin / TREF - eta * thermal_voltage(kelvin) * np.log(kelvin / TREF)


def leakage(kelvin, ea):
    """Junction leakage against temperature with activation energy ea, 1 at 25 C."""
    return np.exp(ea / EV_PER_KELVIN * (1 / TREF - 1 / np.asarray(kelvin, dtype=float)))


def delta_vbe(kelvin, e0, e1, leak=0.0, ea=0.7):
    ideal = NF * (1 + TNF * (kelvin - TNOM)) * thermal_voltage(kelvin) * math.log(DENSITY)
    return ideal + e0 + e1 * (kelvin - TREF) + leak * leakage(kelvin, ea)


def softplus(x, width):
    """width ln(1 + exp(x / width)), the smooth form of max(0, x)."""
    return width * np.logaddexp(0.0, np.asarray(x, dtype=float) / width)


def least_squares(columns, values):
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise ModelError("a fit has fewer independent points than parameters")
    return solution, values - matrix @ solution


def fit_resistor(kelvin, ohms):
    dt = kelvin - TREF
    (r0, r1, r2), residual = least_squares([np.ones_like(dt), dt, dt * dt], ohms)
    return {"RU25": r0, "RTC1": r1 / r0, "RTC2": r2 / r0}, residual


def fit_base_emitter(kelvin, vbe):
    """VBE = VG0 (1 - T/TREF) + VBE25 T/TREF - ETA VT ln(T/TREF), linear in its three parameters."""
    ratio = kelvin / TREF
    (vg0, vbe25, eta), residual = least_squares(
        [1 - ratio, ratio, -thermal_voltage(kelvin) * np.log(ratio)], vbe)
    return {"VG0": vg0, "VBE25": vbe25, "ETA": eta}, residual


def fit_delta_vbe(kelvin, dvbe):
    """The part of DVBE that nf, tnf and the density leave: a line in T and a leakage term, whose activation
    energy is the one of EA_GRID_EV that leaves the smallest largest residual."""
    rest = dvbe - delta_vbe(kelvin, 0.0, 0.0)
    best = None
    for ea in EA_GRID_EV:
        (e0, e1, leak), residual = least_squares([np.ones_like(kelvin), kelvin - TREF, leakage(kelvin, ea)], rest)
        worst = float(np.max(np.abs(residual)))
        if best is None or worst < best[0]:
            best = (worst, {"DVBE_E0": e0, "DVBE_E1": e1, "DVBE_LEAK": leak, "EA_LEAK": float(ea)}, residual)
    return best[1], best[2]


def fit_output(ip, ic, iout):
    """IOUT = K_OUT (IP (1 + K_BASE) + IC): K_BASE is the base current that the balance HBTs draw from nb."""
    (a, b), residual = least_squares([ip, ic], iout)
    return {"K_OUT": b, "K_BASE": a / b - 1}, residual


def fit_dac(kelvin, ip, idac, ea):
    """IDAC = 63 K_LSB (K_PT IP + IPT_LEAK leakage) at full code: the tap's current and a leakage at pt."""
    (k_pt, leak), residual = least_squares([FULL_PTAT * K_LSB * ip, FULL_PTAT * K_LSB * leakage(kelvin, ea)], idac)
    return {"K_PT": k_pt, "IPT_LEAK": leak}, residual


def fit_knee(ip, unit, iknee):
    """Full-code knee current 15 K_KLSB softplus(K_QK IP - K_SRC I, KNEE_SOFT): Gauss-Newton for the two ratios
    at each width of KNEE_SOFT_GRID_A, keeping the width with the smallest largest residual."""
    branch = iknee / (FULL_COMP * K_KLSB)
    if not float(np.max(branch)) > 0:
        raise ModelError("the knee branch carries no current anywhere from 0 to 110 C")
    basis = np.column_stack([ip, -unit])
    # A hard knee fitted where the branch carries more than a quarter of its largest current starts each search.
    opened = branch > 0.25 * float(np.max(branch))
    if np.count_nonzero(opened) < 2:
        raise ModelError("the knee is open at fewer than two temperatures")
    start, _ = least_squares([ip[opened], -unit[opened]], branch[opened])
    best = None
    for width in KNEE_SOFT_GRID_A:
        ratios = start.copy()
        for _ in range(KNEE_ITERATIONS):
            x = basis @ ratios
            slope = 0.5 * (1 + np.tanh(0.5 * x / width))  # derivative of the softplus
            step, *_ = np.linalg.lstsq(basis * slope[:, None], branch - softplus(x, width), rcond=None)
            ratios = ratios + step
            if np.max(np.abs(step) / np.maximum(np.abs(ratios), 1e-30)) < 1e-12:
                break
        residual = branch - softplus(basis @ ratios, width)
        worst = float(np.max(np.abs(residual)))
        if np.isfinite(worst) and (best is None or worst < best[0]):
            best = (worst, width, ratios, residual)
    if best is None:
        raise ModelError("the knee fit found no finite solution")
    _, width, (k_qk, k_src), residual = best
    return {"K_QK": float(k_qk), "K_SRC": float(k_src), "KNEE_SOFT": float(width)}, residual * FULL_COMP * K_KLSB


def fit_taken(added, taken):
    """The knee current that comp_sign takes out of vref against the one it adds at the same code, hot half only."""
    hot = added > 0.25 * float(np.max(added))
    if np.count_nonzero(hot) < 2:
        raise ModelError("the knee is open at fewer than two temperatures")
    (k_neg,), residual = least_squares([added[hot]], -taken[hot])
    return {"K_NEG": float(k_neg)}, residual


def fit(runs, supply_held, vdd):
    """All parameters of the model from the block runs, with each fit's residual."""
    kelvin = np.asarray(TEMPS_C, dtype=float) + KELVIN
    core = runs["core"]
    # ngspice counts a source's current from its + node through it, so the unit's current reads negative.
    ohms = UNIT_V / -core["i(vunit)"]
    if np.any(ohms <= 0):
        raise ModelError("the rppd unit draws no current or the wrong way")
    params = {"N_R0": N_R0, "N_R1B": N_R1B, "N_R3": N_R3, "NF": NF, "TNF": TNF, "DENSITY": DENSITY,
              "K_LSB": K_LSB, "K_KLSB": K_KLSB, "VDD_NOM": vdd, "VDD_START": VDD_START, "TAU_START": TAU_START}
    residuals = {}

    found, residuals["ru_ohm"] = fit_resistor(kelvin, ohms)
    params.update(found)
    ru = unit_resistor(kelvin, params["RU25"], params["RTC1"], params["RTC2"])

    # R1b and R0 hang from nb, so VBE and DVBE are read there, with the amplifier's offset in them.
    vbe = core["v(xref.nb)"]
    dvbe = core["v(xref.nb)"] - core["v(xref.xcore.ne)"]
    found, residuals["vbe_v"] = fit_base_emitter(kelvin, vbe)
    params.update(found)
    found, residuals["dvbe_v"] = fit_delta_vbe(kelvin, dvbe)
    params.update(found)
    ip = dvbe / (N_R0 * ru)
    ic = vbe / (N_R1B * ru)

    # The held source takes what the circuit delivers into vref beyond R3's current.
    r3 = N_R3 * ru
    iout = core["i(vhold)"] + HELD_V / r3
    found, residuals["iout_a"] = fit_output(ip, ic, iout)
    params.update(found)
    unit = ip * (1 + params["K_BASE"]) + ic

    found, residuals["idac_a"] = fit_dac(kelvin, ip, runs["dac"]["i(vhold)"] - core["i(vhold)"], params["EA_LEAK"])
    params.update(found)
    knee = runs["knee"]["i(vhold)"] - core["i(vhold)"]
    found, residuals["iknee_a"] = fit_knee(ip, unit, knee)
    params.update(found)
    found, residuals["itaken_a"] = fit_taken(knee, runs["taken"]["i(vhold)"] - core["i(vhold)"])
    params.update(found)

    low, high = supply_held
    params["DVREF_DVDD"] = N_R3 * params["RU25"] * (high - low) / (SUPPLIES_V[1] - SUPPLIES_V[0])
    return params, residuals, {"knee_branch_a": knee / (FULL_COMP * K_KLSB)}


def residual_mv(residuals, params):
    """Each fit's largest residual as it moves vref, in mV, from the output sum's weights at 25 C. RU cancels from
    vref, so its fit is left out here."""
    r3 = params["N_R3"] * params["RU25"]
    weights = {
        "vbe_v": params["N_R3"] / params["N_R1B"] * params["K_OUT"],
        "dvbe_v": params["N_R3"] / params["N_R0"] * params["K_OUT"] * (1 + params["K_BASE"]),
        "iout_a": r3, "idac_a": r3, "iknee_a": r3, "itaken_a": r3,
    }
    return {name: float(np.max(np.abs(residuals[name]))) * weight * 1e3 for name, weight in weights.items()}


def params_text(params):
    lines = ["// generated by benches/model.py from the model bench's block runs; do not edit"]
    for name in PARAMETERS:
        value = params[name]
        if name.startswith("N_") or name == "DENSITY":
            lines.append(f"localparam real {name} = {value:g};")
        else:
            lines.append(f"localparam real {name} = {value:.12g};")
    return "\n".join(lines) + "\n"


# MODEL IN ICARUS

def run_logged(command, folder, log_name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, errors="replace",
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (Path(folder) / log_name).write_text(log)
    return done.returncode, log


def model_curve(folder, ptat, comp, vdd):
    """The model's output from 0 to 110 C at both codes, from hemcurve_ref_params.svh in folder."""
    folder = Path(folder)
    out = folder / "model_curve.csv"
    out.unlink(missing_ok=True)
    status, log = run_logged(["iverilog", "-g2012", "-I", str(folder), "-o", "sweep.vvp", str(SWEEP), str(MODEL)],
                             folder, "iverilog.log")
    if status != 0:
        raise ModelError(f"iverilog exited with {status}; see {folder / 'iverilog.log'}")
    status, log = run_logged(["vvp", "-n", "sweep.vvp", f"+ptat={ptat}", f"+comp={comp}", f"+vdd={vdd:.9g}",
                              f"+out={out}"], folder, "vvp.log")
    # Some vvp versions exit 0 after $fatal, so the log must also hold the pass line and no FATAL or ERROR.
    if status != 0 or "FATAL" in log or "ERROR" in log or "hemcurve_ref_sweep wrote" not in log:
        raise ModelError(f"the model sweep failed; see {folder / 'vvp.log'}")
    return read_curve(out)


def read_curve(path):
    """A temp_c,vref_v curve on TEMPS_C."""
    try:
        data = read_table(path, ["temp_c", "vref_v"])
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if data.shape[0] != len(TEMPS_C) or not np.array_equal(data[:, 0], np.asarray(TEMPS_C, dtype=float)):
        raise ModelError(f"{Path(path).name} does not run from {TEMPS_C[0]} to {TEMPS_C[-1]} C in steps of 5")
    return data[:, 1]


def largest_distance(circuit, model):
    """The largest distance between two curves on the same temperatures, and where it is."""
    circuit = np.asarray(circuit, dtype=float)
    model = np.asarray(model, dtype=float)
    if circuit.shape != model.shape or circuit.size == 0:
        raise ModelError("the two curves differ in length")
    if not (np.all(np.isfinite(circuit)) and np.all(np.isfinite(model))):
        raise ModelError("a curve holds a value that is not finite")
    distance = np.abs(model - circuit)
    index = int(np.argmax(distance))
    return float(distance[index]), index


def write_rows(path, header, columns):
    lines = [",".join(header)] + [",".join(f"{value:.9g}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


# BENCH

def model_bench(folder, header, netlist, top, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    for path in blocks.glob("*.dat"):
        path.unlink()
    (blocks / ".spiceinit").write_text(trim.spiceinit_text())
    (blocks / "blocks.sp").write_text(block_deck(Path(header).resolve(), Path(netlist).resolve(),
                                                 Path(top).resolve(), vdd))

    # The block runs and the trim search are two ngspice runs of one thread each, side by side.
    with ThreadPoolExecutor(max_workers=2) as pool:
        block_run = pool.submit(trim.run_ngspice, blocks, "blocks.sp")
        trim_run = pool.submit(trim.trim, folder / "trim", header, netlist, top, vdd)
        block_run.result()
        trimmed = trim_run.result()

    runs = read_held(blocks)
    params, residuals, extra = fit(runs, read_supply(blocks), vdd)
    (folder / "hemcurve_ref_params.svh").write_text(params_text(params))
    model = model_curve(folder, trimmed["ptat_code"], trimmed["comp"], vdd)
    err, where = largest_distance(trimmed["sweep_vref"], model)

    write_rows(folder / "curves.csv", ["temp_c", "circuit_v", "model_v"], [TEMPS_C, trimmed["sweep_vref"], model])
    write_rows(folder / "knee.csv", ["temp_c", "iknee_a"], [TEMPS_C, extra["knee_branch_a"]])
    (folder / "codes.txt").write_text(f"ptat_code = {trimmed['ptat_code']}\ncomp = {trimmed['comp']}\n")
    (folder / "parameters.csv").write_text("name,value\n" + "".join(f"{name},{params[name]:.12g}\n"
                                                                    for name in PARAMETERS))
    return {"ptat_code": trimmed["ptat_code"], "comp": trimmed["comp"], "err": err,
            "err_temp": TEMPS_C[where], "residual_mv": residual_mv(residuals, params),
            "residual_ru_ohm": float(np.max(np.abs(residuals["ru_ohm"]))), "params": params}


def report(result):
    print(f"model: largest ru fit residual {result['residual_ru_ohm']:.4g} ohm")
    for name, value in result["residual_mv"].items():
        print(f"model: largest {name.split('_')[0]} fit residual {value:.4f} mV at vref")
    print(f"model: largest distance at {result['err_temp']} C")
    print(f"ptat_code = {result['ptat_code']}")
    print(f"comp_sign = {int(result['comp'] < 0)}")
    print(f"comp_code = {abs(result['comp'])}")
    print(f"err_mv = {result['err'] * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(trim.CORNER_SECTIONS),
                        help="run outside signoff, in build/model-bench/CORNER, on the schematics")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            setup = trim.corner_setup(args.corner, None, trim.DEFAULT_TOP, ROOT / "build" / "model-bench" / args.corner)
        else:
            setup = trim.environment_setup(trim.DEFAULT_TOP)
        trim.check_setup(setup)
        result = model_bench(**setup)
    except (ModelError, trim.TrimError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
