import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

KELVIN = np.asarray(model.TEMPS_C, dtype=float) + model.KELVIN

# A parameter set near the typical corner's, with EA_LEAK and KNEE_SOFT on their search grids.
KNOWN = {
    "RU25": 5200.0, "RTC1": 1.5e-4, "RTC2": 4e-7, "VG0": 0.98, "VBE25": 0.609, "ETA": 3.2,
    "DVBE_E0": 3e-5, "DVBE_E1": 1e-6, "DVBE_LEAK": 1e-6, "EA_LEAK": 0.9,
    "K_BASE": 0.004, "K_OUT": 2.005, "K_PT": 0.751, "IPT_LEAK": 7e-12,
    "K_QK": 1.35, "K_SRC": 0.6, "KNEE_SOFT": float(model.KNEE_SOFT_GRID_A[80]), "K_NEG": 1.03,
    "DVREF_DVDD": -3.6e-4,
}


def synthetic_runs(p=KNOWN):
    """Block-run vectors that the model's own equations give for the parameters p."""
    ru = model.unit_resistor(KELVIN, p["RU25"], p["RTC1"], p["RTC2"])
    vbe = model.base_emitter(KELVIN, p["VG0"], p["VBE25"], p["ETA"])
    dvbe = model.delta_vbe(KELVIN, p["DVBE_E0"], p["DVBE_E1"], p["DVBE_LEAK"], p["EA_LEAK"])
    ip = dvbe / (model.N_R0 * ru)
    ic = vbe / (model.N_R1B * ru)
    unit = ip * (1 + p["K_BASE"]) + ic
    held = p["K_OUT"] * unit - model.HELD_V / (model.N_R3 * ru)
    dac = model.FULL_PTAT * model.K_LSB * (p["K_PT"] * ip + p["IPT_LEAK"] * model.leakage(KELVIN, p["EA_LEAK"]))
    knee = model.FULL_COMP * model.K_KLSB * model.softplus(p["K_QK"] * ip - p["K_SRC"] * unit, p["KNEE_SOFT"])
    runs = {
        "core": {"v(xref.na)": vbe + 4e-4, "v(xref.nb)": vbe, "v(xref.xcore.ne)": vbe - dvbe, "i(vhold)": held,
                 "i(vunit)": -model.UNIT_V / ru},
        "dac": {"v(xref.nb)": vbe, "i(vhold)": held + dac},
        "knee": {"v(xref.nb)": vbe, "i(vhold)": held + knee},
        "taken": {"v(xref.nb)": vbe, "i(vhold)": held - p["K_NEG"] * knee},
    }
    low = 1e-7
    supply = np.array([low, low + p["DVREF_DVDD"] * 0.24 / (model.N_R3 * p["RU25"])])
    return runs, supply


def write_held(folder, runs):
    for name, _, _ in model.HELD_RUNS:
        columns = [np.column_stack([model.TEMPS_C, runs[name][key]]) for key in model.held_columns(name)]
        np.savetxt(folder / f"held_{name}.dat", np.hstack(columns), fmt="%.12e")


# FITS

def test_fit_recovers_every_parameter():
    runs, supply = synthetic_runs()
    params, residuals, extra = model.fit(runs, supply, 1.2)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-5, abs=1e-15), name
    assert params["VDD_NOM"] == 1.2
    assert set(model.PARAMETERS) <= set(params)
    assert all(value < 1e-4 for value in model.residual_mv(residuals, params).values())
    assert extra["knee_branch_a"][-1] > 10 * extra["knee_branch_a"][0] > 0


def test_fit_tells_a_factor_of_two_and_a_sign():
    doubled = dict(KNOWN, K_PT=2 * KNOWN["K_PT"], K_SRC=-KNOWN["K_SRC"], DVREF_DVDD=-KNOWN["DVREF_DVDD"],
                   K_NEG=-2 * KNOWN["K_NEG"])
    params, _, _ = model.fit(*synthetic_runs(doubled), 1.2)
    assert params["K_PT"] == pytest.approx(2 * KNOWN["K_PT"], rel=1e-5)
    assert params["K_NEG"] == pytest.approx(-2 * KNOWN["K_NEG"], rel=1e-5)
    assert params["K_SRC"] == pytest.approx(-KNOWN["K_SRC"], rel=1e-4)
    assert params["DVREF_DVDD"] == pytest.approx(-KNOWN["DVREF_DVDD"], rel=1e-9)


def test_activation_energy_is_the_grid_point_that_fits():
    for ea in (0.5, 1.2):
        dvbe = model.delta_vbe(KELVIN, 1e-5, 2e-6, 5e-7, ea)
        found, residual = model.fit_delta_vbe(KELVIN, dvbe)
        assert found["EA_LEAK"] == pytest.approx(ea)
        assert np.max(np.abs(residual)) < 1e-10


def test_base_emitter_fit_is_exact_on_its_own_form():
    vbe = model.base_emitter(KELVIN, 1.17, 0.65, 4.0)
    found, residual = model.fit_base_emitter(KELVIN, vbe)
    assert (found["VG0"], found["VBE25"], found["ETA"]) == pytest.approx((1.17, 0.65, 4.0), rel=1e-9)
    assert np.max(np.abs(residual)) < 1e-12


def test_resistor_fit_reads_a_falling_resistor():
    ohms = model.unit_resistor(KELVIN, 4000.0, -2e-4, 1e-6)
    found, _ = model.fit_resistor(KELVIN, ohms)
    assert (found["RU25"], found["RTC1"], found["RTC2"]) == pytest.approx((4000.0, -2e-4, 1e-6), rel=1e-9)


def test_knee_fit_refuses_a_knee_that_never_opens():
    ip = np.linspace(5e-7, 7e-7, KELVIN.size)
    with pytest.raises(model.ModelError, match="no current"):
        model.fit_knee(ip, 2 * ip, np.zeros_like(ip))


def test_a_unit_resistor_with_the_wrong_current_fails():
    runs, supply = synthetic_runs()
    runs["core"]["i(vunit)"] = -runs["core"]["i(vunit)"]
    with pytest.raises(model.ModelError, match="wrong way"):
        model.fit(runs, supply, 1.2)


def test_a_fit_with_too_few_points_fails():
    with pytest.raises(model.ModelError, match="fewer independent points"):
        model.least_squares([np.ones(3), np.ones(3)], np.ones(3))


# LARGEST DISTANCE

@pytest.mark.parametrize("circuit, model_curve, expected, where", [
    ([0.6, 0.6, 0.6], [0.6001, 0.5997, 0.6], 3e-4, 1),
    ([0.6, 0.6, 0.6], [0.5997, 0.6001, 0.6], 3e-4, 0),
    ([0.6, 0.6, 0.6], [0.6, 0.6001, 0.6006], 6e-4, 2),
    ([0.6006, 0.6, 0.6], [0.6, 0.6, 0.6001], 6e-4, 0),
])
def test_largest_distance_takes_either_sign_anywhere(circuit, model_curve, expected, where):
    distance, index = model.largest_distance(circuit, model_curve)
    assert distance == pytest.approx(expected, rel=1e-9)
    assert index == where


def test_largest_distance_refuses_unequal_or_missing_curves():
    with pytest.raises(model.ModelError, match="length"):
        model.largest_distance([0.6, 0.6], [0.6])
    with pytest.raises(model.ModelError, match="not finite"):
        model.largest_distance([0.6, 0.6], [0.6, math.nan])


# FILES

def test_held_files_round_trip(tmp_path):
    runs, _ = synthetic_runs()
    write_held(tmp_path, runs)
    read = model.read_held(tmp_path)
    assert np.allclose(read["core"]["v(xref.nb)"], runs["core"]["v(xref.nb)"], rtol=1e-11)
    assert np.allclose(read["knee"]["i(vhold)"], runs["knee"]["i(vhold)"], rtol=1e-11)


def test_a_missing_or_garbled_held_file_fails(tmp_path):
    runs, _ = synthetic_runs()
    write_held(tmp_path, runs)
    (tmp_path / "held_dac.dat").unlink()
    with pytest.raises(model.ModelError, match="held_dac.dat"):
        model.read_held(tmp_path)
    write_held(tmp_path, runs)
    text = (tmp_path / "held_core.dat").read_text().splitlines()
    (tmp_path / "held_core.dat").write_text("\n".join(text[:5] + ["0 0.5 garbled"] + text[6:]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_held(tmp_path)


def test_a_held_run_with_a_dead_core_fails(tmp_path):
    runs, _ = synthetic_runs()
    runs["knee"]["v(xref.nb)"] = runs["knee"]["v(xref.nb)"].copy()
    runs["knee"]["v(xref.nb)"][7] = 2e-5
    write_held(tmp_path, runs)
    with pytest.raises(model.ModelError, match="held_knee.dat has nb outside"):
        model.read_held(tmp_path)


def test_a_held_file_on_other_temperatures_fails(tmp_path):
    runs, _ = synthetic_runs()
    write_held(tmp_path, runs)
    path = tmp_path / "held_knee.dat"
    data = np.loadtxt(path)
    data[3, 0] += 1
    np.savetxt(path, data)
    with pytest.raises(model.ModelError, match="steps of 5"):
        model.read_held(tmp_path)


def test_supply_file_needs_both_supplies_in_a_working_core(tmp_path):
    (tmp_path / "supply.dat").write_text(" 0 1.08 0 1e-7 0 0.61\n 1 1.2 1 1e-7 1 0.61\n")
    with pytest.raises(model.ModelError, match="supplies"):
        model.read_supply(tmp_path)
    (tmp_path / "supply.dat").write_text(" 0 1.08 0 1e-7 0 0.61\n 1 1.32 1 2e-7 1 0.0003\n")
    with pytest.raises(model.ModelError, match="dead"):
        model.read_supply(tmp_path)
    (tmp_path / "supply.dat").write_text(" 0 1.08 0 1e-7 0 0.61\n 1 1.32 1 2e-7 1 0.61\n")
    assert list(model.read_supply(tmp_path)) == [1e-7, 2e-7]


def test_curve_reader_refuses_what_is_not_a_curve(tmp_path):
    path = tmp_path / "curve.csv"
    good = ["temp_c,vref_v"] + [f"{temp},0.6" for temp in model.TEMPS_C]
    path.write_text("\n".join(good) + "\n")
    assert model.read_curve(path).size == len(model.TEMPS_C)
    for lines in (good[1:], good[:-1], good[:4] + ["15,x"] + good[5:], good[:4] + ["16,0.6"] + good[5:],
                  good[:4] + ["15,0.6,1"] + good[5:], good[:4] + ["15,nan"] + good[5:]):
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(model.ModelError):
            model.read_curve(path)
    with pytest.raises(model.ModelError, match="is missing"):
        model.read_curve(tmp_path / "missing.csv")


def test_parameter_file_holds_every_parameter_once():
    params, _, _ = model.fit(*synthetic_runs(), 1.2)
    text = model.params_text(params)
    for name in model.PARAMETERS:
        assert text.count(f"localparam real {name} = ") == 1, name


def test_block_deck_holds_the_output_and_four_runs():
    text = model.block_deck(Path("/h.spice"), Path("/n.spice"), Path("/t.spice"), 1.2)
    assert "\nVhold vref 0 0.6\n" in text
    for name, ptat, comp in model.HELD_RUNS:
        assert f"alterparam ptat = {ptat}\nalterparam comp = {comp}\n" in text
        assert f"wrdata held_{name}.dat" in text
    assert text.count("dc temp 0 110 5") == 4
    assert "alterparam vdd = 1.08" in text and "alterparam vdd = 1.32" in text


def test_bench_fails_outside_signoff_without_a_corner(monkeypatch, capsys):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "not set" in capsys.readouterr().err


# THE MODEL IN ICARUS AGAINST ITS EQUATIONS

def reference_vref(p, temp_c, ptat, comp, vdd):
    """The model's equations written again here, from the parameters p."""
    kelvin = temp_c + 273.15
    ru = model.unit_resistor(kelvin, p["RU25"], p["RTC1"], p["RTC2"])
    vbe = model.base_emitter(kelvin, p["VG0"], p["VBE25"], p["ETA"])
    dvbe = model.delta_vbe(kelvin, p["DVBE_E0"], p["DVBE_E1"], p["DVBE_LEAK"], p["EA_LEAK"])
    ip = dvbe / (p["N_R0"] * ru)
    unit = ip * (1 + p["K_BASE"]) + vbe / (p["N_R1B"] * ru)
    ipt = p["K_PT"] * ip + p["IPT_LEAK"] * model.leakage(kelvin, p["EA_LEAK"])
    knee = model.softplus(p["K_QK"] * ip - p["K_SRC"] * unit, p["KNEE_SOFT"])
    weight = -p["K_NEG"] if comp < 0 else 1.0
    total = p["K_OUT"] * unit + ptat * p["K_LSB"] * ipt + weight * abs(comp) * p["K_KLSB"] * knee
    return p["N_R3"] * ru * total + p["DVREF_DVDD"] * (vdd - p["VDD_NOM"])


def test_icarus_model_follows_its_equations(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    params, _, _ = model.fit(*synthetic_runs(), 1.2)
    (tmp_path / "hemcurve_ref_params.svh").write_text(model.params_text(params))
    for ptat, comp, vdd in [(31, 4, 1.2), (0, 15, 1.08), (63, 0, 1.32), (20, -9, 1.2)]:
        curve = model.model_curve(tmp_path, ptat, comp, vdd)
        expected = [reference_vref(params, temp, ptat, comp, vdd) for temp in model.TEMPS_C]
        assert np.max(np.abs(curve - expected)) < 2e-9, (ptat, comp, vdd)


def test_icarus_model_without_its_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="iverilog"):
        model.model_curve(tmp_path, 31, 4, 1.2)
