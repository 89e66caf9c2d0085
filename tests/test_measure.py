import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MEASURE = ROOT / "benches" / "measure.py"
sys.path.insert(0, str(ROOT / "benches"))

from measure import (  # noqa: E402
    MeasureError,
    box_tc_ppm,
    dropout_times,
    nearest_code,
    peak_v,
    settle_us,
    spice_number,
    unity_crossing,
    worst_rejection,
)


def run_measure(command, folder, cwd=None, **environment):
    home = folder / "home"
    home.mkdir(exist_ok=True)
    env = {"PATH": os.environ["PATH"], "HOME": str(home), **environment}
    return subprocess.run([sys.executable, str(MEASURE), command], cwd=cwd or ROOT, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}


# SPICE NUMBERS

@pytest.mark.parametrize("text, value", [
    ("1u", 1e-6), ("1m", 1e-3), ("1meg", 1e6), ("1.2", 1.2), ("2.5e-3", 2.5e-3),
    ("10us", 10e-6), ("4.7k", 4.7e3), ("-3n", -3e-9), ("1MEG", 1e6),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "u1", "nan", "1 u"])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(MeasureError):
        spice_number(text)


# BOX TC

def test_box_tc_known_answer():
    # (0.601 - 0.599) / (0.6 * 100 C) = 33.33 ppm/C
    assert box_tc_ppm([0, 50, 100], [0.600, 0.601, 0.599]) == pytest.approx(33.3333, rel=1e-4)


def test_box_tc_ignores_order_and_sign_of_slope():
    rising = box_tc_ppm([0, 50, 100], [0.599, 0.600, 0.601])
    falling = box_tc_ppm([100, 50, 0], [0.599, 0.600, 0.601])
    assert rising == pytest.approx(falling)
    assert rising == pytest.approx(0.002 / (0.6 * 100) * 1e6)


def test_box_tc_uses_the_full_temperature_span():
    assert box_tc_ppm([0, 110], [0.6, 0.6011]) == pytest.approx(0.0011 / (0.60055 * 110) * 1e6)


@pytest.mark.parametrize("temps, volts", [
    ([25], [0.6]), ([25, 25], [0.6, 0.61]), ([0, 110], [0.6]), ([0, 110], [0.6, math.nan]), ([], []),
])
def test_box_tc_rejects_bad_input(temps, volts):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, volts)


# NEAREST CODE

def test_nearest_code_unequal_in_both_orders():
    assert nearest_code([3, 4], [0.5990, 0.6005], 0.6) == 4
    assert nearest_code([3, 4], [0.5995, 0.6010], 0.6) == 3
    assert nearest_code([4, 3], [0.6005, 0.5990], 0.6) == 4


def test_nearest_code_tie_goes_low_in_both_orders():
    # Binary fractions, so the two distances are exactly equal.
    assert nearest_code([5, 6], [0.25, 0.75], 0.5) == 5
    assert nearest_code([6, 5], [0.75, 0.25], 0.5) == 5
    assert nearest_code([6, 5], [0.25, 0.75], 0.5) == 5


def test_nearest_code_tie_goes_to_the_smaller_magnitude_then_low():
    assert nearest_code([-2, 1], [0.5, 0.7], 0.6) == 1
    assert nearest_code([1, -2], [0.7, 0.5], 0.6) == 1
    assert nearest_code([2, -2], [0.7, 0.5], 0.6) == -2
    assert nearest_code([-2, 2], [0.5, 0.7], 0.6) == -2
    assert nearest_code([-3, 3], [0.5, 0.62], 0.6) == 3


def test_nearest_code_rejects_bad_input():
    with pytest.raises(MeasureError):
        nearest_code([1, 2], [0.6], 0.6)
    with pytest.raises(MeasureError):
        nearest_code([1, 1], [0.6, 0.61], 0.6)
    with pytest.raises(MeasureError):
        nearest_code([1, 2], [0.6, math.nan], 0.6)


# SETTLING

RAMP_S = 1e-6
VDD = 1.2
T0 = RAMP_S * 1.08 / VDD


def supply(time, ramp=RAMP_S, vdd=VDD):
    return vdd * np.minimum(time / ramp, 1.0)


def startup_wave(time, v_op, excursions):
    """Half the target until 20 us, +0.5% after it, and single outside samples at the given times."""
    vout = np.where(time <= 20e-6, 0.5 * v_op, 1.005 * v_op)
    for when, factor in excursions:
        vout[np.argmin(abs(time - when))] = factor * v_op
    return vout


def write_run(folder, time, vout, vsrc, v_op, name="startup.dat"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "oppoint.dat").write_text(f" {1.2:.8e}  {v_op:.8e} \n")
    rows = [f" {t:.8e}  {v:.8e}  {t:.8e}  {s:.8e} " for t, v, s in zip(time, vout, vsrc)]
    (folder / name).write_text("\n".join(rows) + "\n")


TIME = np.round(np.linspace(0, 100e-6, 1001), 12)


@pytest.mark.parametrize("excursions, settle", [
    ([], 20.0 - 0.9),
    ([(30e-6, 1.015)], 30.0 - 0.9),
    ([(30e-6, 0.985)], 30.0 - 0.9),
    ([(30e-6, 1.015), (40e-6, 0.985)], 40.0 - 0.9),
    ([(30e-6, 0.985), (40e-6, 1.015)], 40.0 - 0.9),
    ([(30e-6, 1.0099), (40e-6, 0.9901)], 20.0 - 0.9),
])
def test_settle_known_answers(excursions, settle):
    vout = startup_wave(TIME, 0.6, excursions)
    assert settle_us(TIME, vout, T0, 0.6) == pytest.approx(settle, abs=1e-6)


def test_settle_is_zero_when_inside_before_t0():
    vout = np.where(TIME < 0.5e-6, 0.0, 0.6)
    assert settle_us(TIME, vout, T0, 0.6) == 0.0
    assert settle_us(TIME, np.full(TIME.size, 0.6), T0, 0.6) == 0.0


@pytest.mark.parametrize("vout, v_op", [
    (np.full(TIME.size, 0.23), 0.600),                       # resting in the wrong state
    (np.where(TIME < 90e-6, 0.6, 0.64), 0.600),              # leaves the band at the end
    (np.linspace(0, 0.58, TIME.size), 0.600),                # never inside
    (np.full(TIME.size, 0.45), 0.45),                        # operating point too low
    (np.full(TIME.size, 0.75), 0.75),                        # operating point too high
])
def test_settle_fails(vout, v_op):
    with pytest.raises(MeasureError):
        settle_us(TIME, vout, T0, v_op)


def test_settle_command(tmp_path):
    write_run(tmp_path, TIME, startup_wave(TIME, 0.6, [(30e-6, 1.015)]), supply(TIME), 0.6)
    done = run_measure("settle", tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RAMP="1u", SIGNOFF_VDD="1.2")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"settle_us": pytest.approx(29.1, abs=1e-3), "peak_v": pytest.approx(0.609, abs=1e-5)}


def test_settle_command_reads_the_work_folder_from_cwd(tmp_path):
    write_run(tmp_path, TIME, startup_wave(TIME, 0.6, []), supply(TIME), 0.6)
    done = run_measure("settle", tmp_path, cwd=tmp_path, SIGNOFF_RAMP="1u", SIGNOFF_VDD="1.2")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_us"] == pytest.approx(19.1, abs=1e-3)


def test_settle_command_slow_ramp(tmp_path):
    time = np.round(np.linspace(0, 5e-3, 501), 12)
    vout = np.where(time < 3e-3, 0.3, 0.61)
    write_run(tmp_path, time, vout, supply(time, ramp=1e-3, vdd=1.32), 0.61)
    done = run_measure("settle", tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RAMP="1m", SIGNOFF_VDD="1.32")
    assert done.returncode == 0, done.stderr
    # t0 = 1 ms * 1.08 / 1.32, the last outside sample is at 2.99 ms
    assert figures(done.stdout)["settle_us"] == pytest.approx((2.99e-3 - 1e-3 * 1.08 / 1.32) * 1e6, abs=1e-3)
    assert figures(done.stdout)["peak_v"] == pytest.approx(0.61, abs=1e-5)


def test_startup_command_peak_ignores_the_ramp_before_t0(tmp_path):
    time = np.round(np.linspace(0, 5e-3, 501), 12)
    vout = np.where(time < 3e-3, 0.3, 0.61)
    vout[np.argmin(abs(time - 0.5e-3))] = 1.0                # before t0 = 0.818 ms
    vout[np.argmin(abs(time - 4e-3))] = 0.615                # after it, inside the settling band
    write_run(tmp_path, time, vout, supply(time, ramp=1e-3, vdd=1.32), 0.61)
    done = run_measure("settle", tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RAMP="1m", SIGNOFF_VDD="1.32")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["peak_v"] == pytest.approx(0.615, abs=1e-5)


@pytest.mark.parametrize("vout", [
    np.full(TIME.size, 0.23),
    np.where((TIME > 5e-6) & (TIME < 8e-6), 0.6, 0.23),
])
def test_settle_command_wrong_state_fails(tmp_path, vout):
    write_run(tmp_path, TIME, vout, supply(TIME), 0.600)
    done = run_measure("settle", tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RAMP="1u", SIGNOFF_VDD="1.2")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "1% of 0.6 V" in done.stderr


def test_settle_command_ramp_mismatch_fails(tmp_path):
    write_run(tmp_path, TIME, startup_wave(TIME, 0.6, []), supply(TIME, ramp=2e-6), 0.6)
    done = run_measure("settle", tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RAMP="1u", SIGNOFF_VDD="1.2")
    assert done.returncode != 0
    assert "supply" in done.stderr


@pytest.mark.parametrize("spoil", ["missing_startup", "missing_oppoint", "empty_startup", "empty_oppoint",
                                   "text", "columns", "nan", "two_oppoints", "no_ramp"])
def test_settle_command_bad_files_fail(tmp_path, spoil):
    write_run(tmp_path, TIME, startup_wave(TIME, 0.6, []), supply(TIME), 0.6)
    startup = tmp_path / "startup.dat"
    oppoint = tmp_path / "oppoint.dat"
    lines = startup.read_text().splitlines()
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RAMP": "1u", "SIGNOFF_VDD": "1.2"}
    if spoil == "missing_startup":
        startup.unlink()
    elif spoil == "missing_oppoint":
        oppoint.unlink()
    elif spoil == "empty_startup":
        startup.write_text("")
    elif spoil == "empty_oppoint":
        oppoint.write_text("\n")
    elif spoil == "text":
        startup.write_text("\n".join(lines[:500] + ["Error: simulation interrupted"] + lines[500:]))
    elif spoil == "columns":
        startup.write_text("\n".join(lines[:500] + [lines[500] + " 1.0"] + lines[501:]))
    elif spoil == "nan":
        startup.write_text("\n".join(lines[:500] + [" 5.0e-05  nan  5.0e-05  1.2"] + lines[501:]))
    elif spoil == "two_oppoints":
        oppoint.write_text(oppoint.read_text() * 2)
    elif spoil == "no_ramp":
        del environment["SIGNOFF_RAMP"]
    done = run_measure("settle", tmp_path, **environment)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("measure settle:")


# RESTART AFTER A DROPOUT

DROP_TIME = np.round(np.linspace(0, 160e-6, 1601), 12)
T_DROP, T_OFF, T_BACK = 60e-6, 61e-6, 63e-6
T0_BACK = T_BACK + RAMP_S * 1.08 / VDD


def dropout_supply(time, off=T_BACK - T_OFF):
    points = [0, RAMP_S, T_DROP, T_OFF, T_OFF + off, T_OFF + off + RAMP_S, 1.0]
    return np.interp(time, points, [0, VDD, VDD, 0, 0, VDD, VDD])


def dropout_wave(time, v_op, excursions=()):
    """Working from 20 us, down to a third during the dropout, back at +0.5% from 90 us, with outside samples."""
    vout = np.where(time <= 20e-6, 0.5 * v_op, v_op)
    vout = np.where((time > T_DROP) & (time <= 90e-6), v_op / 3, vout)
    vout = np.where(time > 90e-6, 1.005 * v_op, vout)
    for when, factor in excursions:
        vout[np.argmin(abs(time - when))] = factor * v_op
    return vout


def test_dropout_times_known_answer():
    assert dropout_times(DROP_TIME, dropout_supply(DROP_TIME)) == pytest.approx((T_DROP, T_BACK), abs=1e-12)
    long_off = dropout_supply(DROP_TIME, off=20e-6)
    assert dropout_times(DROP_TIME, long_off) == pytest.approx((T_DROP, T_OFF + 20e-6), abs=1e-12)


@pytest.mark.parametrize("supply", [
    supply(DROP_TIME),                                         # no dropout
    np.where(DROP_TIME < 2e-6, 0.0, VDD * np.minimum(DROP_TIME / 1e-4, 1.0)),  # at 0 V only before the ramp
    dropout_supply(DROP_TIME)[:-1],                            # lengths differ
])
def test_dropout_times_fail(supply):
    with pytest.raises(MeasureError):
        dropout_times(DROP_TIME, supply)


@pytest.mark.parametrize("excursions, settle", [
    ([], 90.0 - T0_BACK * 1e6),
    ([(120e-6, 1.015)], 120.0 - T0_BACK * 1e6),
    ([(120e-6, 1.015), (130e-6, 0.985)], 130.0 - T0_BACK * 1e6),
    ([(120e-6, 0.985), (130e-6, 1.015)], 130.0 - T0_BACK * 1e6),
])
def test_dropout_command_known_answers(tmp_path, excursions, settle):
    write_run(tmp_path, DROP_TIME, dropout_wave(DROP_TIME, 0.6, excursions), dropout_supply(DROP_TIME), 0.6,
              "restart.dat")
    done = run_measure("dropout", tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RAMP="1u", SIGNOFF_VDD="1.2")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_us"] == pytest.approx(settle, abs=1e-3)


def test_dropout_command_peak_after_the_return(tmp_path):
    vout = dropout_wave(DROP_TIME, 0.6, [(10e-6, 1.2), (100e-6, 1.05)])  # the first bump is before the dropout
    write_run(tmp_path, DROP_TIME, vout, dropout_supply(DROP_TIME), 0.6, "restart.dat")
    done = run_measure("dropout", tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RAMP="1u", SIGNOFF_VDD="1.2")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["peak_v"] == pytest.approx(0.63, abs=1e-5)


@pytest.mark.parametrize("spoil", ["not_working_before", "missing", "columns", "no_dropout", "ramp_mismatch",
                                   "ends_outside"])
def test_dropout_command_fails(tmp_path, spoil):
    vout = dropout_wave(DROP_TIME, 0.6)
    vsrc = dropout_supply(DROP_TIME)
    if spoil == "not_working_before":
        vout = np.where(DROP_TIME <= T_DROP, 0.3, vout)
    elif spoil == "no_dropout":
        vsrc = supply(DROP_TIME)
    elif spoil == "ramp_mismatch":
        vsrc = np.interp(DROP_TIME, [0, RAMP_S, T_DROP, T_OFF, T_BACK, T_BACK + 3 * RAMP_S, 1.0],
                         [0, VDD, VDD, 0, 0, VDD, VDD])
    elif spoil == "ends_outside":
        vout = np.where(DROP_TIME > 150e-6, 0.64, vout)
    write_run(tmp_path, DROP_TIME, vout, vsrc, 0.6, "restart.dat")
    restart = tmp_path / "restart.dat"
    if spoil == "missing":
        restart.unlink()
    elif spoil == "columns":
        lines = restart.read_text().splitlines()
        restart.write_text("\n".join(lines[:700] + [lines[700] + " 1.0"] + lines[701:]))
    done = run_measure("dropout", tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RAMP="1u", SIGNOFF_VDD="1.2")
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("measure dropout:")


# PEAK AFTER THE SUPPLY PASSES 1.08 V

def test_peak_known_answer():
    # A ramp to 0.64 V at 12 us and back to 0.60 V at 20 us
    vout = np.interp(TIME, [0, 2e-6, 12e-6, 20e-6, 100e-6], [0.0, 0.1, 0.64, 0.60, 0.60])
    assert peak_v(TIME, vout, T0) == pytest.approx(0.64, abs=1e-9)
    assert peak_v(TIME, startup_wave(TIME, 0.6, [(30e-6, 1.015)]), T0) == pytest.approx(0.609, abs=1e-9)


def test_peak_picks_the_higher_bump_in_both_orders():
    lower_first = startup_wave(TIME, 0.6, [(30e-6, 1.03), (40e-6, 1.05)])
    higher_first = startup_wave(TIME, 0.6, [(30e-6, 1.05), (40e-6, 1.03)])
    assert peak_v(TIME, lower_first, T0) == pytest.approx(0.63, abs=1e-9)
    assert peak_v(TIME, higher_first, T0) == pytest.approx(0.63, abs=1e-9)


EDGE_TIME = np.array([0.0, 0.5e-6, 0.8e-6, T0, 1.0e-6, 2e-6, 10e-6])


@pytest.mark.parametrize("time, vout, peak", [
    (EDGE_TIME, [0.0, 0.2, 1.1, 0.2, 0.4, 0.6, 0.6], 0.6),      # spike a sample before t0: left out
    (EDGE_TIME, [0.0, 0.2, 0.4, 1.1, 0.4, 0.6, 0.6], 1.1),      # spike exactly at t0: counted
    (np.delete(EDGE_TIME, 3), [0.0, 0.2, 1.1, 0.1, 0.55, 0.5], 0.6),   # no sample at t0: 1.1 - (1.1 - 0.1) / 2
])
def test_peak_edge_at_t0(time, vout, peak):
    assert peak_v(time, np.array(vout), T0) == pytest.approx(peak, abs=1e-9)


@pytest.mark.parametrize("time, vout, t0", [
    (TIME, np.where(TIME < 50e-6, 0.6, np.nan), T0),          # a value that is not finite
    (TIME, np.full(TIME.size - 1, 0.6), T0),                   # lengths differ
    (TIME, np.full(TIME.size, 0.6), 200e-6),                   # t0 after the transient
    (TIME, np.full(TIME.size, 0.6), -1e-6),                    # t0 before it
    (TIME[::-1], np.full(TIME.size, 0.6), T0),                 # time runs backwards
    (TIME[:1], np.full(1, 0.6), 0.0),                          # a single point
])
def test_peak_fails(time, vout, t0):
    with pytest.raises(MeasureError):
        peak_v(time, vout, t0)


# PHASE MARGIN

def single_pole(freq, gain=100.0, pole=1e3):
    return gain / (1 + 1j * freq / pole)


FREQ = np.logspace(0, 9, 9 * 40 + 1)


def test_unity_crossing_single_pole():
    ugf, margin = unity_crossing(FREQ, single_pole(FREQ))
    expected_ugf = 1e3 * math.sqrt(100**2 - 1)
    assert ugf == pytest.approx(expected_ugf, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected_ugf / 1e3)), abs=0.1)


def test_unity_crossing_unwraps_past_180():
    # Three poles: the phase at the crossing is -232.7 deg, so the margin is negative.
    loop = 100 / (1 + 1j * FREQ / 1e3) ** 3
    x = math.sqrt(100 ** (2 / 3) - 1)
    ugf, margin = unity_crossing(FREQ, loop)
    assert ugf == pytest.approx(1e3 * x, rel=2e-3)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.2)


def test_unity_crossing_takes_the_first_crossing():
    freq = np.array([1.0, 10.0, 100.0, 1000.0])
    magnitude = np.array([10.0, 0.5, 2.0, 0.5])
    phase = np.radians([0.0, -90.0, -100.0, -170.0])
    ugf, margin = unity_crossing(freq, magnitude * np.exp(1j * phase))
    fraction = 1 / (1 - math.log10(0.5))
    assert ugf == pytest.approx(10**fraction)
    assert margin == pytest.approx(180 - 90 * fraction)


@pytest.mark.parametrize("loop", [
    -single_pole(FREQ),                     # positive feedback as probed
    single_pole(FREQ, gain=0.8),            # no gain at the lowest frequency
    np.full(FREQ.size, 10.0 + 0j),          # never crosses
    1j * single_pole(FREQ),                 # 90 deg at the lowest frequency
])
def test_unity_crossing_fails(loop):
    with pytest.raises(MeasureError):
        unity_crossing(FREQ, loop)


def test_unity_crossing_rejects_falling_frequencies():
    with pytest.raises(MeasureError):
        unity_crossing(FREQ[::-1], single_pole(FREQ[::-1]))


def two_pole_answer(deck):
    text = deck.read_text()
    values = {name: spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", re.search(r"(?m)^\.param (.*)$", text)[1])}
    r2b = values["r2"] * values["rb"] / (values["r2"] + values["rb"])
    gain = values["gm1"] * values["r1"] * values["gm2"] * r2b
    tau1 = values["r1"] * values["c1"]
    tau2 = r2b * (values["c2"] + values["cb"])
    # |T|^2 = 1 is a quadratic in w^2
    w2 = max(np.roots([tau1**2 * tau2**2, tau1**2 + tau2**2, 1 - gain**2]).real)
    w = math.sqrt(w2)
    return w / (2 * math.pi), 180 - math.degrees(math.atan(w * tau1) + math.atan(w * tau2))


@pytest.fixture
def two_pole_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "two_pole_loop.spice"
    shutil.copy(CASES / "two_pole_loop.spice", deck)
    (tmp_path / "home").mkdir()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "HOME": str(tmp_path / "home")})
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "loop.dat").is_file()
    return tmp_path


def test_pm_two_pole_loop(two_pole_run):
    ugf, margin = two_pole_answer(CASES / "two_pole_loop.spice")
    done = run_measure("pm", two_pole_run, SIGNOFF_DIR=str(two_pole_run))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"pm_deg", "ugf_hz"}
    assert found["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert found["ugf_hz"] == pytest.approx(ugf, rel=0.01)


def test_pm_reads_three_columns(two_pole_run):
    data = np.loadtxt(two_pole_run / "loop.dat")
    assert data.shape[1] == 3
    assert data[0, 1] > 1 and abs(data[0, 2]) < 0.01 * data[0, 1]


@pytest.mark.parametrize("spoil", ["missing", "empty", "text", "columns"])
def test_pm_bad_files_fail(two_pole_run, spoil):
    loop = two_pole_run / "loop.dat"
    lines = loop.read_text().splitlines()
    if spoil == "missing":
        loop.unlink()
    elif spoil == "empty":
        loop.write_text("")
    elif spoil == "text":
        loop.write_text("\n".join(lines[:10] + ["frequency tloop"] + lines[10:]))
    elif spoil == "columns":
        loop.write_text("\n".join(" ".join(line.split()[:2]) for line in lines))
    done = run_measure("pm", two_pole_run, SIGNOFF_DIR=str(two_pole_run))
    assert done.returncode != 0
    assert done.stdout == ""


# SUPPLY REJECTION

PSRR_FREQ = np.logspace(0, 8, 161)


def resonant_response(freq, rs=99e3, r=1e3, c=1e-9, f0=200e3):
    inductance = 1 / ((2 * math.pi * f0) ** 2 * c)
    s = 2j * math.pi * np.asarray(freq)
    parallel = 1 / (1 / r + 1 / (s * inductance) + s * c)
    return parallel / (rs + parallel)


def test_worst_rejection_known_answer():
    min_db, at_hz = worst_rejection(PSRR_FREQ, resonant_response(PSRR_FREQ))
    assert min_db == pytest.approx(40.0, abs=0.05)
    assert at_hz == pytest.approx(200e3, rel=0.06)


def test_worst_rejection_takes_the_smallest_rejection_anywhere():
    # a flat 60 dB with one point at 30 dB near the top of the sweep
    response = np.full(PSRR_FREQ.size, 1e-3 + 0j)
    response[-3] = 10 ** (-30 / 20) * 1j
    min_db, at_hz = worst_rejection(PSRR_FREQ, response)
    assert min_db == pytest.approx(30.0)
    assert at_hz == PSRR_FREQ[-3]


@pytest.mark.parametrize("freq, response", [
    (PSRR_FREQ[:-20], resonant_response(PSRR_FREQ[:-20])),     # stops at 10 MHz
    (PSRR_FREQ[20:], resonant_response(PSRR_FREQ[20:])),       # starts at 10 Hz
    (PSRR_FREQ[::-1], resonant_response(PSRR_FREQ[::-1])),     # falling frequencies
    (PSRR_FREQ, np.zeros(PSRR_FREQ.size)),                     # no response
    (PSRR_FREQ, np.full(PSRR_FREQ.size, np.nan)),              # not finite
    (PSRR_FREQ, resonant_response(PSRR_FREQ)[:-1]),            # lengths differ
])
def test_worst_rejection_fails(freq, response):
    with pytest.raises(MeasureError):
        worst_rejection(freq, response)


@pytest.fixture
def resonant_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "resonant_supply.spice"
    shutil.copy(CASES / "resonant_supply.spice", deck)
    (tmp_path / "home").mkdir()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "HOME": str(tmp_path / "home")})
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "psrr.dat").is_file()
    return tmp_path


def test_psrr_resonant_supply(resonant_run):
    done = run_measure("psrr", resonant_run, SIGNOFF_DIR=str(resonant_run))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"min_db", "fmin_hz"}
    assert found["min_db"] == pytest.approx(40.0, abs=0.05)
    assert found["fmin_hz"] == pytest.approx(200e3, rel=0.06)


def test_psrr_reads_the_work_folder_from_cwd(resonant_run):
    done = run_measure("psrr", resonant_run, cwd=resonant_run)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["min_db"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("spoil", ["missing", "empty", "text", "columns", "short"])
def test_psrr_bad_files_fail(resonant_run, spoil):
    sweep = resonant_run / "psrr.dat"
    lines = sweep.read_text().splitlines()
    if spoil == "missing":
        sweep.unlink()
    elif spoil == "empty":
        sweep.write_text("")
    elif spoil == "text":
        sweep.write_text("\n".join(lines[:10] + ["frequency v(vref)"] + lines[10:]))
    elif spoil == "columns":
        sweep.write_text("\n".join(" ".join(line.split()[:2]) for line in lines))
    elif spoil == "short":
        sweep.write_text("\n".join(lines[:-30]))
    done = run_measure("psrr", resonant_run, SIGNOFF_DIR=str(resonant_run))
    assert done.returncode != 0
    assert done.stdout == ""


def test_unknown_command_fails(tmp_path):
    done = run_measure("nosuch", tmp_path, SIGNOFF_DIR=str(tmp_path))
    assert done.returncode == 2
    assert "usage" in done.stderr


# WORKING-STATE REFERENCE
from measure import reference_deck  # noqa: E402

TRANSIENT_DECK = """* startup at slow
.lib models.lib mos_ss
.option seed=1
.param vdd=1.08
.include cells.spice
Vsupply vsrc 0 DC {vdd} PWL(0 0 {ramp} {vdd})
.subckt keep a
.ends
.option method=gear
.tran 50n {ramp+100u} 0 {max(ramp/200, 10n)} uic
.control
run
wrdata startup.dat v(vref) v(vsrc)
.endc
.param ramp=1u
.end
"""


def test_reference_deck_keeps_the_circuit_and_drops_the_transient():
    lines = reference_deck(TRANSIENT_DECK).splitlines()
    assert lines[:9] == TRANSIENT_DECK.splitlines()[:9]
    assert not any(line.startswith(".tran") or line == "run" for line in lines)
    assert lines[9] == ".param ramp=1u"
    assert lines[10].startswith(".include") and lines[10].endswith('op_guess.spice"')
    assert lines[11:] == [".control", "op", "wrdata oppoint.dat v(vref)", ".endc", ".end"]


@pytest.mark.parametrize("deck", ["", TRANSIENT_DECK.replace(".tran", "*.tran"),
                                  TRANSIENT_DECK.replace(".control", "*.control")])
def test_reference_deck_refuses_a_deck_it_cannot_read(deck):
    with pytest.raises(MeasureError):
        reference_deck(deck)


def test_startup_command_fails_without_the_deck(tmp_path):
    done = run_measure("startup", tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RAMP="1u", SIGNOFF_VDD="1.08")
    assert done.returncode == 1
    assert "run.sp" in done.stderr
