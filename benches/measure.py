#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

OP_WINDOW_V = (0.5, 0.7)
START_SUPPLY_V = 1.08
START_SUPPLY_TOLERANCE = 0.02
SETTLE_BAND = 0.01
LOW_FREQUENCY_PHASE_LIMIT_DEG = 45.0
# The psrr bench sweeps the supply from 1 Hz to 100 MHz; a sweep that stops short of either end is not the row's.
PSRR_SWEEP_HZ = (1.0, 100e6)
PSRR_SWEEP_TOLERANCE = 1e-6

SPICE_SCALE = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "mil": 25.4e-6,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")


class MeasureError(ValueError):
    pass


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    value = float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number: {text!r}")
    return value


def finite_vector(values, name):
    array = np.asarray(values, dtype=float).ravel()
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


# TEMPERATURE COEFFICIENT

def box_tc_ppm(temps, volts):
    temps = finite_vector(temps, "temps")
    volts = finite_vector(volts, "volts")
    if temps.size != volts.size or temps.size < 2:
        raise MeasureError("temps and volts need the same length and at least two points")
    span = temps.max() - temps.min()
    mean = volts.mean()
    if span <= 0 or mean <= 0:
        raise MeasureError("the box TC needs a temperature span and a positive mean")
    return float((volts.max() - volts.min()) / (mean * span) * 1e6)


# TRIM PICK

def nearest_code(codes, values, target):
    codes = [int(code) for code in codes]
    values = finite_vector(values, "values")
    if len(codes) != values.size:
        raise MeasureError("codes and values differ in length")
    if len(set(codes)) != len(codes):
        raise MeasureError("a code appears twice")
    return min(zip(codes, values), key=lambda pair: (abs(pair[1] - target), abs(pair[0]), pair[0]))[0]


# START-UP

def start_time(ramp, vdd):
    if not ramp > 0 or not vdd >= START_SUPPLY_V:
        raise MeasureError(f"a ramp of {ramp} s to {vdd} V never passes {START_SUPPLY_V} V")
    return ramp * START_SUPPLY_V / vdd


def check_supply(time, supply, t0):
    time = finite_vector(time, "time")
    supply = finite_vector(supply, "supply")
    if not time[0] <= t0 <= time[-1]:
        raise MeasureError(f"t0 = {t0:.4g} s lies outside the transient ({time[0]:.4g} to {time[-1]:.4g} s)")
    at_t0 = float(np.interp(t0, time, supply))
    if abs(at_t0 - START_SUPPLY_V) > START_SUPPLY_TOLERANCE * START_SUPPLY_V:
        raise MeasureError(f"the supply is {at_t0:.4g} V at t0 = {t0:.4g} s, not {START_SUPPLY_V} V:"
                           " the deck's ramp differs from SIGNOFF_RAMP")
    return at_t0


def settle_us(time, vout, t0, v_op, band=SETTLE_BAND):
    time = finite_vector(time, "time")
    vout = finite_vector(vout, "vout")
    if time.size != vout.size or time.size < 2:
        raise MeasureError("time and vout need the same length and at least two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not OP_WINDOW_V[0] <= v_op <= OP_WINDOW_V[1]:
        raise MeasureError(f"the operating point {v_op:.6g} V is not a working state"
                           f" ({OP_WINDOW_V[0]} to {OP_WINDOW_V[1]} V)")

    outside = np.abs(vout - v_op) > band * v_op
    if outside.all():
        raise MeasureError(f"the output never comes within {band:.0%} of {v_op:.6g} V")
    if outside[-1]:
        raise MeasureError(f"the output ends at {vout[-1]:.6g} V, outside {band:.0%} of {v_op:.6g} V")
    if not outside.any():
        return 0.0
    last_outside = time[np.flatnonzero(outside)[-1]]
    return max(0.0, (last_outside - t0) * 1e6)


def peak_v(time, vout, t0):
    time = finite_vector(time, "time")
    vout = finite_vector(vout, "vout")
    if time.size != vout.size or time.size < 2:
        raise MeasureError("time and vout need the same length and at least two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not time[0] <= t0 <= time[-1]:
        raise MeasureError(f"t0 = {t0:.4g} s lies outside the transient ({time[0]:.4g} to {time[-1]:.4g} s)")

    # The value at t0 is interpolated between the samples on either side, so a sample just before t0 counts
    # only through the part of its line that lies after t0.
    at_t0 = float(np.interp(t0, time, vout))
    later = vout[time > t0]
    return max(at_t0, float(later.max())) if later.size else at_t0


# RESTART
# The source rests at 0 V during a dropout. Its last sample there starts the return ramp, and the sample on the
# plateau before it is where the dropout began.

SUPPLY_OFF_V = 1e-3


def dropout_times(time, supply):
    time = finite_vector(time, "time")
    supply = finite_vector(supply, "supply")
    if time.size != supply.size or time.size < 2:
        raise MeasureError("time and supply need the same length and at least two points")
    plateau = supply >= supply.max() * (1 - 1e-6)
    off = supply <= SUPPLY_OFF_V
    if not off.any() or not plateau[: np.flatnonzero(off)[-1]].any():
        raise MeasureError("the supply never drops out after reaching its plateau")
    back = np.flatnonzero(off)[-1]
    drop = np.flatnonzero(plateau[:back])[-1]
    return float(time[drop]), float(time[back])


def check_working_state(time, vout, when, v_op, band=SETTLE_BAND):
    level = float(np.interp(when, finite_vector(time, "time"), finite_vector(vout, "vout")))
    if abs(level - v_op) > band * v_op:
        raise MeasureError(f"the output is {level:.6g} V when the dropout begins, not within {band:.0%} of the"
                           f" working state {v_op:.6g} V")
    return level


# STABILITY

def unity_crossing(freq, loop_gain):
    freq = finite_vector(freq, "freq")
    loop_gain = np.asarray(loop_gain, dtype=complex).ravel()
    if loop_gain.size != freq.size or freq.size < 2:
        raise MeasureError("freq and loop gain need the same length and at least two points")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("the loop gain holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")

    magnitude = np.abs(loop_gain)
    start_phase = math.degrees(np.angle(loop_gain[0]))
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at {freq[0]:.4g} Hz, not above 1")
    if abs(start_phase) > LOW_FREQUENCY_PHASE_LIMIT_DEG:
        raise MeasureError(f"T has a phase of {start_phase:.1f} deg at {freq[0]:.4g} Hz:"
                           " the loop is not negative feedback as probed")

    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError("|T| never falls below 1")
    after = int(below[0])
    before = after - 1

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    log_f = np.log10(freq[[before, after]])
    log_m = np.log10(magnitude[[before, after]])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    ugf = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_at = phase[before] + fraction * (phase[after] - phase[before])
    return float(ugf), float(180.0 + phase_at)


# SUPPLY REJECTION

def worst_rejection(freq, response, sweep=PSRR_SWEEP_HZ):
    """Smallest rejection -20 log10 |vref/vdd| over the sweep, in dB, and the frequency where it falls."""
    freq = finite_vector(freq, "freq")
    response = np.asarray(response, dtype=complex).ravel()
    if response.size != freq.size or freq.size < 2:
        raise MeasureError("freq and the output response need the same length and at least two points")
    if not np.all(np.isfinite(response)):
        raise MeasureError("the output response holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    low, high = sweep
    if freq[0] > low * (1 + PSRR_SWEEP_TOLERANCE) or freq[-1] < high * (1 - PSRR_SWEEP_TOLERANCE):
        raise MeasureError(f"the sweep runs from {freq[0]:.4g} to {freq[-1]:.4g} Hz, not from {low:.4g} to {high:.4g} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("the output response holds a zero")
    rejection = -20 * np.log10(magnitude)
    worst = int(np.argmin(rejection))
    return float(rejection[worst]), float(freq[worst])


# FILES

def read_columns(path, count):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")
    if any(len(row) != count for row in rows):
        raise MeasureError(f"{path} must hold {count} columns on every line")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds text that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return data


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def read_table(path, names):
    path = existing(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [name.strip() for name in lines[0].split(",")]
    if header != names:
        raise MeasureError(f"{path} must begin with the header {','.join(names)}, not {lines[0]!r}")

    rows = [line.split(",") for line in lines[1:]]
    if len(rows) < 2:
        raise MeasureError(f"{path} needs at least two rows of data")
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} must hold {len(names)} columns on every line")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds text that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {names[0]} must rise from row to row")
    return data


def work_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or os.getcwd())


def environment_number(name):
    text = os.environ.get(name, "").strip()
    if not text:
        raise MeasureError(f"{name} is not set")
    return spice_number(text)


# WORKING-STATE REFERENCE
# The start-up transient carries no nodeset, and at some crossings (ss, 1.32 V, 0 C) an op without one finds no
# solution. The reference op is therefore a deck of its own: the transient deck's circuit and corner, its
# transient and control lines dropped, and the working-state guess added.

OP_GUESS = Path(__file__).resolve().parent / "op_guess.spice"
OSDI_FILES = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
# The same reading of an ngspice log as signoff's, so a run that signoff would void fails here too.
NGSPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Could not find include file|Warning from checkvalid|"
    r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit")


def reference_deck(transient_deck):
    lines = transient_deck.splitlines()
    if not lines or not any(line.lower().startswith(".tran") for line in lines):
        raise MeasureError("the start-up deck has no .tran line")
    if not any(line.lower().startswith(".control") for line in lines):
        raise MeasureError("the start-up deck has no control section")
    circuit = []
    control = False
    for line in lines:
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            control = True
        if not control and not lowered.startswith(".tran") and lowered != ".end":
            circuit.append(line)
        if lowered.startswith(".endc"):
            control = False
    return "\n".join(circuit + [f'.include "{OP_GUESS}"', ".control", "op", "wrdata oppoint.dat v(vref)", ".endc",
                                ".end"]) + "\n"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def spiceinit_text():
    osdi = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    return "\n".join(lines + [f"osdi '{osdi / name}.osdi'" for name in OSDI_FILES]) + "\n"


def run_reference(folder):
    deck = folder / "run.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {deck}: {error}") from None
    (folder / "oppoint.dat").unlink(missing_ok=True)
    (folder / "reference.sp").write_text(reference_deck(text))
    init = folder / "reference_init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(spiceinit_text())
    done = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, capture_output=True, text=True,
                          errors="replace", stdin=subprocess.DEVNULL, env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    log = done.stdout + done.stderr
    (folder / "reference.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if errors or done.returncode != 0:
        raise MeasureError(f"the reference op failed ({errors[0] if errors else f'exit {done.returncode}'});"
                           f" see {folder / 'reference.log'}")


# COMMANDS

def read_oppoint(folder):
    # wrdata gives the op plot's first vector as a scale column, so the output is the second column.
    operating = read_columns(folder / "oppoint.dat", 2)
    if operating.shape[0] != 1:
        raise MeasureError(f"oppoint.dat holds {operating.shape[0]} points, not one")
    return float(operating[0, 1])


def read_transient(path):
    # wrdata repeats the time column before each vector: time, v(vref), time, v(vsrc).
    data = read_columns(path, 4)
    if data.shape[0] < 2 or not np.array_equal(data[:, 0], data[:, 2]):
        raise MeasureError(f"{Path(path).name} needs at least two points on one time scale")
    return data[:, 0], data[:, 1], data[:, 3]


def command_settle():
    folder = work_folder()
    t0 = start_time(environment_number("SIGNOFF_RAMP"), environment_number("SIGNOFF_VDD"))
    v_op = read_oppoint(folder)
    time, vout, supply = read_transient(folder / "startup.dat")
    check_supply(time, supply, t0)

    settle = settle_us(time, vout, t0, v_op)
    peak = peak_v(time, vout, t0)
    print(f"settle_us = {settle:.4f}")
    print(f"peak_v = {peak:.5f}")


def command_pm():
    data = read_columns(work_folder() / "loop.dat", 3)
    ugf, margin = unity_crossing(data[:, 0], data[:, 1] + 1j * data[:, 2])
    print(f"pm_deg = {margin:.3f}")
    print(f"ugf_hz = {ugf:.6g}")


def command_startup():
    run_reference(work_folder())
    command_settle()


def command_dropout():
    folder = work_folder()
    v_op = read_oppoint(folder)
    time, vout, supply = read_transient(folder / "restart.dat")
    t_drop, t_back = dropout_times(time, supply)
    check_working_state(time, vout, t_drop, v_op)
    t0 = t_back + start_time(environment_number("SIGNOFF_RAMP"), environment_number("SIGNOFF_VDD"))
    check_supply(time, supply, t0)

    print(f"settle_us = {settle_us(time, vout, t0, v_op):.4f}")
    print(f"peak_v = {peak_v(time, vout, t0):.5f}")


def command_restart():
    run_reference(work_folder())
    command_dropout()


def command_psrr():
    # wrdata gives frequency, real and imaginary part of v(vref) for a supply source of unit AC magnitude.
    data = read_columns(work_folder() / "psrr.dat", 3)
    min_db, at_hz = worst_rejection(data[:, 0], data[:, 1] + 1j * data[:, 2])
    print(f"min_db = {min_db:.3f}")
    print(f"fmin_hz = {at_hz:.6g}")


COMMANDS = {"settle": command_settle, "startup": command_startup, "dropout": command_dropout,
            "restart": command_restart, "pm": command_pm, "psrr": command_psrr}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: {Path(argv[0]).name} {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[1]]()
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
