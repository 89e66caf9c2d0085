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
TRIM = ROOT / "benches" / "trim.py"
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402



def test_ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the trim tests cannot run"

TEMPS = np.arange(0, 111, 5, dtype=float)


def stub_vref(ptat, comp, temp, offset=37.3, bow=2e-6):
    """The closed form in the comment of tests/cases/stub_rising.spice."""
    temp = np.asarray(temp, dtype=float)
    return (0.6 + (ptat - offset) * 1e-3 + (ptat - 37) * 2e-6 * (temp - 25) - bow * (temp - 25) ** 2
            + comp * 25e-6 * np.maximum(temp - 60, 0))


def stub_variant(folder, offset, bow):
    text = (CASES / "stub_rising.spice").read_text()
    for old, new in [("-37.3)*1m", f"-{offset})*1m"), ("- 2u*(temper-25)^2", f"- {bow}*(temper-25)^2")]:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = folder / "stub_variant.spice"
    path.write_text(text)
    return path


def run_trim(folder, top, vdd="1.2", header=CASES / "stand_in_models.spice", netlist=None, extra=(), parameters=None):
    folder.mkdir(parents=True, exist_ok=True)
    home = folder / "home"
    home.mkdir(exist_ok=True)
    if netlist is None:
        netlist = folder / "cells.spice"
        netlist.write_text("")
    work = folder / "work"
    env = {
        "PATH": os.environ["PATH"],
        "HOME": str(home),
        "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
        "SIGNOFF_DIR": str(work),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": vdd,
        "SIGNOFF_TEMP": "25",
        "SIGNOFF_SEED": "",
        "HEMCURVE_TOP": str(top),
        **(parameters or {}),
    }
    work.mkdir(exist_ok=True)
    done = subprocess.run([sys.executable, str(TRIM), *extra], cwd=ROOT, env=env, capture_output=True, text=True)
    return done, work


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}


def read_curve(work):
    lines = (work / "curve.csv").read_text().splitlines()
    assert lines[0] == "temp_c,vref_v"
    return np.array([[float(field) for field in line.split(",")] for line in lines[1:]])


# END TO END ON THE STUB

def test_stub_known_answer(tmp_path):
    done, work = run_trim(tmp_path, CASES / "stub_rising.spice")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"ptat_code", "comp_sign", "comp_code", "vout25_err_mv", "tc_ppm"}

    # 37 gives -0.3 mV and 38 +0.7 mV at 25 C; at 100 C the bow is -11.25 mV, so 11 LSB of 1 mV
    assert found["ptat_code"] == 37
    assert (found["comp_sign"], found["comp_code"]) == (0, 11)
    assert found["vout25_err_mv"] == pytest.approx(0.3, abs=1e-4)

    curve = stub_vref(37, 11, TEMPS)
    expected_tc = (curve.max() - curve.min()) / (curve.mean() * 110) * 1e6
    assert expected_tc == pytest.approx(37.18, abs=0.01)
    assert found["tc_ppm"] == pytest.approx(expected_tc, abs=0.002)

    written = read_curve(work)
    assert np.array_equal(written[:, 0], TEMPS)
    assert np.max(np.abs(written[:, 1] - curve)) < 1e-8

    init = (work / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    for name in ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]:
        assert f"osdi/{name}.osdi'" in init


def test_stub_nearest_codes_above(tmp_path):
    # Both picks now round up: 38 gives +0.3 mV against -0.7 mV at 37, and at 100 C the stub
    # needs 12.79 LSB of comp.
    top = stub_variant(tmp_path, offset=37.7, bow="2.3u")
    done, work = run_trim(tmp_path, top, vdd="1.08")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert (found["ptat_code"], found["comp_sign"], found["comp_code"]) == (38, 0, 13)
    assert found["vout25_err_mv"] == pytest.approx(0.3, abs=1e-4)

    curve = stub_vref(38, 13, TEMPS, offset=37.7, bow=2.3e-6)
    assert found["tc_ppm"] == pytest.approx((curve.max() - curve.min()) / (curve.mean() * 110) * 1e6, abs=0.002)
    assert np.max(np.abs(read_curve(work)[:, 1] - curve)) < 1e-8


def test_stub_negative_knee(tmp_path):
    # The bow turned over: at 100 C the stub reads 12.94 mV above its 25 C value (ptat 38 at 1.08 V and
    # offset 37.7, so 25 C is +0.3 mV), which takes 13 codes of the knee with comp_sign high.
    top = stub_variant(tmp_path, offset=37.7, bow="-2.3u")
    done, work = run_trim(tmp_path, top, vdd="1.08")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert (found["ptat_code"], found["comp_sign"], found["comp_code"]) == (38, 1, 13)

    curve = stub_vref(38, -13, TEMPS, offset=37.7, bow=-2.3e-6)
    assert found["tc_ppm"] == pytest.approx((curve.max() - curve.min()) / (curve.mean() * 110) * 1e6, abs=0.002)
    assert np.max(np.abs(read_curve(work)[:, 1] - curve)) < 1e-8


def test_curve_at_fixed_codes(tmp_path):
    done, work = run_trim(tmp_path, CASES / "stub_rising.spice", extra=["--codes", "36,-4"])
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert (found["ptat_code"], found["comp_sign"], found["comp_code"]) == (36, 1, 4)
    curve = stub_vref(36, -4, TEMPS)
    assert found["vout25_err_mv"] == pytest.approx(1.3, abs=1e-4)
    assert found["tc_ppm"] == pytest.approx((curve.max() - curve.min()) / (curve.mean() * 110) * 1e6, abs=0.002)
    assert np.max(np.abs(read_curve(work)[:, 1] - curve)) < 1e-8
    assert not (work / "ptat.dat").exists()


def test_curve_at_codes_from_signoff_parameters(tmp_path):
    parameters = {"SIGNOFF_PTAT": "36.0", "SIGNOFF_COMP": "-4.0"}
    done, work = run_trim(tmp_path, CASES / "stub_rising.spice", parameters=parameters)
    assert done.returncode == 0, done.stderr
    assert (figures(done.stdout)["comp_sign"], figures(done.stdout)["comp_code"]) == (1, 4)
    assert np.max(np.abs(read_curve(work)[:, 1] - stub_vref(36, -4, TEMPS))) < 1e-8


@pytest.mark.parametrize("parameters, says", [({"SIGNOFF_PTAT": "36"}, "neither"),
                                              ({"SIGNOFF_PTAT": "36.5", "SIGNOFF_COMP": "2"}, "whole"),
                                              ({"SIGNOFF_PTAT": "36", "SIGNOFF_COMP": "x"}, "number"),
                                              ({"SIGNOFF_PTAT": "36", "SIGNOFF_COMP": "17"}, "outside")])
def test_garbled_codes_from_signoff_parameters_fail(tmp_path, parameters, says):
    done, work = run_trim(tmp_path, CASES / "stub_rising.spice", parameters=parameters)
    assert done.returncode != 0 and says in done.stderr
    assert not (work / "curve.csv").exists()


@pytest.mark.parametrize("codes", ["36", "36,x", "64,0", "36,16", "36,-16"])
def test_curve_refuses_codes_out_of_range_or_garbled(tmp_path, codes):
    done, work = run_trim(tmp_path, CASES / "stub_rising.spice", extra=["--codes", codes])
    assert done.returncode != 0
    assert done.stdout == ""
    assert not (work / "curve.csv").exists()


def test_flat_codes_tie_low_and_temperature_reaches_every_op(tmp_path):
    # Every code gives the same output, so both picks are ties and must go to code 0, the smallest magnitude. The output
    # is the temperature itself, which shows each op ran where the search asked.
    top = tmp_path / "flat.spice"
    ports = " ".join(["vdd vss vref"] + [f"ptat_code{bit}" for bit in range(5, -1, -1)]
                     + ["comp_sign"] + [f"comp_code{bit}" for bit in range(3, -1, -1)])
    guessed = ("Rvgp vgp vss 1meg\nRna na vss 1meg\nRnb nb vss 1meg\nRibias ibias vss 1meg\nRkhold khold vss 1meg\n"
               "Rpt pt vss 1meg\nXcore vss guessed_core\nXamp vss guessed_amp\nXdac vss guessed_dac\n"
               "Xstartup vss guessed_startup\n")  # nodes that the op guess names
    top.write_text(f".subckt hemcurve_ref {ports}\nBout vref vss V = 0.5 + temper*1m\n{guessed}.ends\n")
    done, work = run_trim(tmp_path, top)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert (found["ptat_code"], found["comp_sign"], found["comp_code"]) == (0, 0, 0)
    assert found["vout25_err_mv"] == pytest.approx(75.0, abs=1e-4)
    assert found["tc_ppm"] == pytest.approx(0.110 / (0.555 * 110) * 1e6, rel=1e-6)
    assert np.max(np.abs(read_curve(work)[:, 1] - (0.5 + TEMPS * 1e-3))) < 1e-9

    ptat = np.loadtxt(work / "ptat.dat")
    comp = np.loadtxt(work / "comp.dat")
    assert np.allclose(ptat[:, 3], 0.525) and np.allclose(comp[:, 3], 0.6)


# TEMPERATURE IN THE CONTROL SCRIPT

def test_reset_restores_the_deck_temperature(tmp_path):
    deck = tmp_path / "temper.sp"
    deck.write_text("""* temper across reset
.param unused=1
Bt t 0 V = temper + unused*0
Rt t 0 1k
.control
option temp=100
op
echo "first $&v(t)"
alterparam unused = 2
reset
op
echo "after_reset $&v(t)"
option temp=100
op
echo "set_again $&v(t)"
.endc
.end
""")
    (tmp_path / "home").mkdir()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "HOME": str(tmp_path / "home")})
    found = dict(re.findall(r"(?m)^(first|after_reset|set_again) (\S+)", done.stdout))
    assert float(found["first"]) == pytest.approx(100)
    assert float(found["after_reset"]) == pytest.approx(27)
    assert float(found["set_again"]) == pytest.approx(100)



# NGSPICE BEHAVIOUR THAT THE MISMATCH BENCH AND THE GUESS RELY ON

def run_deck(tmp_path, text):
    deck = tmp_path / "probe.sp"
    deck.write_text(text)
    (tmp_path / "home").mkdir(exist_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "HOME": str(tmp_path / "home")})
    return done.stdout + done.stderr


SINGULAR = """* no DC path at node a
.param drive=1
I1 0 a {drive}
C1 a 0 1n
Rb b 0 1k
Vb b 0 1
.control
%s
alterparam drive = 2
reset
op
.endc
.end
"""


def test_the_transient_fallback_runs_by_default(tmp_path):
    log = run_deck(tmp_path, SINGULAR % "")
    assert "source stepping failed" in log and "Transient op started" in log


def test_the_transient_fallback_stays_off_across_reset(tmp_path):
    log = run_deck(tmp_path, SINGULAR % "optran 1 1 1 0 10u 0")
    assert "source stepping failed" in log and "Transient op" not in log
    assert "could not be simulated" in log


def test_the_deck_temperature_reaches_the_control_script(tmp_path):
    log = run_deck(tmp_path, "* temp variable\n.temp 0\nR1 a 0 1k\nV1 a 0 1\n.control\necho \"deck_temp $temp\"\n.endc\n.end\n")
    assert re.search(r"(?m)^deck_temp 0$", log)


def test_the_mismatch_bench_guesses_at_its_own_corner_without_the_fallback():
    lines = [line.strip() for line in (ROOT / "benches" / "mismatch.spice").read_text().splitlines()]
    first_op = lines.index("op")
    assert lines.index("optran 1 1 1 0 10u 0") < first_op
    assert lines.index("alterparam guess_temp = $temp") < lines.index("reset") < first_op
    assert lines.index(".param guess_process={(1-sg13g2_lv_pmos_toxo)/0.04}") > lines.index(".include op_guess.spice")


@pytest.mark.parametrize("value, error", [("0.3", False), ("{level}", True)])
def test_a_nodeset_on_a_missing_node(tmp_path, value, error):
    log = run_deck(tmp_path, f"""* nodeset on a node that the netlist lacks
.param level=0.3
.subckt cell a
R1 a 0 1k
.ends
V1 a 0 1
X1 a cell
.nodeset v(x1.missing)={value}
.control
op
echo "done $&v(a)"
.endc
.end
""")
    assert "Nodeset on non-existent node - x1.missing" in log
    assert bool(re.search(r"(?m)^\s*Error: \.nodeset syntax error", log)) == error


# FAILURES

def test_ngspice_error_fails(tmp_path):
    top = tmp_path / "broken.spice"
    top.write_text((CASES / "stub_rising.spice").read_text().replace("Rout out vref 100", "Xout out vref no_such_cell"))
    done, work = run_trim(tmp_path, top)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "trim:" in done.stderr
    assert not (work / "curve.csv").exists()


def test_missing_model_header_fails(tmp_path):
    done, _ = run_trim(tmp_path, CASES / "stub_rising.spice", header=tmp_path / "absent.spice")
    assert done.returncode != 0
    assert done.stdout == ""


def test_empty_header_fails_on_the_load_capacitor(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    done, _ = run_trim(tmp_path, CASES / "stub_rising.spice", header=empty)
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_environment_fails(tmp_path):
    done = subprocess.run([sys.executable, str(TRIM)], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "HOME": str(tmp_path)})
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def write_data(folder, ptat_vref, comp_vref, sweep_vref, picks, ptat_codes=None):
    folder.mkdir(parents=True, exist_ok=True)

    def table(name, keys, values):
        rows = [f" {key:.8e}  {key:.8e}  {key:.8e}  {value:.8e} " for key, value in zip(keys, values)]
        (folder / name).write_text("\n".join(rows) + "\n")

    table("ptat.dat", trim.PTAT_CODES if ptat_codes is None else ptat_codes, ptat_vref)
    table("comp.dat", trim.COMP_CODES, comp_vref)
    # The curve comes as two sweeps out of 25 C, one up and one down, as sweep_lines writes them.
    points = dict(zip(trim.SWEEP_TEMPS_C, sweep_vref))
    for name, temps in [("sweep_hot.dat", [temp for temp in trim.SWEEP_TEMPS_C if temp >= 25]),
                        ("sweep_cold.dat", [temp for temp in reversed(trim.SWEEP_TEMPS_C) if temp <= 25])]:
        rows = [f" {temp:.8e}  {points[temp]:.8e} " for temp in temps]
        (folder / name).write_text("\n".join(rows) + "\n")
    (folder / "picks.dat").write_text("".join(f" {pick:.8e}  {pick:.8e} \n" for pick in picks))


def good_data():
    ptat = stub_vref(np.arange(64), 8, 25)
    comp = stub_vref(37, np.array(trim.COMP_CODES), 100)
    sweep = stub_vref(37, 11, TEMPS)
    return ptat, comp, sweep


def test_evaluate_known_answer(tmp_path):
    ptat, comp, sweep = good_data()
    write_data(tmp_path, ptat, comp, sweep, [37, 11])
    result = trim.evaluate(tmp_path)
    assert (result["ptat_code"], result["comp"]) == (37, 11)
    assert result["v25"] == pytest.approx(0.5997, abs=1e-9)


@pytest.mark.parametrize("picks", [[38, 11], [37, 12], [36, 11], [37, 10], [37, -11]])
def test_evaluate_rejects_a_pick_that_disagrees(tmp_path, picks):
    write_data(tmp_path, *good_data(), picks)
    with pytest.raises(trim.TrimError, match="picked"):
        trim.evaluate(tmp_path)


def test_evaluate_rejects_a_sweep_at_other_codes(tmp_path):
    ptat, comp, _ = good_data()
    write_data(tmp_path, ptat, comp, stub_vref(37, 12, TEMPS), [37, 11])
    with pytest.raises(trim.TrimError, match="sweep"):
        trim.evaluate(tmp_path)


def test_evaluate_rejects_a_missing_point(tmp_path):
    codes = list(trim.PTAT_CODES)
    codes[20] = -1
    write_data(tmp_path, *good_data(), [37, 11], ptat_codes=codes)
    with pytest.raises(trim.TrimError, match="20"):
        trim.evaluate(tmp_path)


def test_evaluate_joins_the_two_sweeps_in_order(tmp_path):
    ptat, comp, sweep = good_data()
    write_data(tmp_path, ptat, comp, sweep, [37, 11])
    assert trim.evaluate(tmp_path)["sweep_vref"] == pytest.approx(sweep, abs=1e-8)


def test_evaluate_rejects_sweeps_that_disagree_at_25_c(tmp_path):
    write_data(tmp_path, *good_data(), [37, 11])
    cold = tmp_path / "sweep_cold.dat"
    lines = cold.read_text().splitlines()
    cold.write_text("\n".join([" 2.50000000e+01  6.01000000e-01 "] + lines[1:]) + "\n")
    with pytest.raises(trim.TrimError, match="differ at 25 C"):
        trim.evaluate(tmp_path)


@pytest.mark.parametrize("side", ["sweep_hot.dat", "sweep_cold.dat"])
@pytest.mark.parametrize("spoil", ["nan", "short", "missing", "text", "picks"])
def test_evaluate_rejects_bad_files(tmp_path, spoil, side):
    write_data(tmp_path, *good_data(), [37, 11])
    sweep = tmp_path / side
    lines = sweep.read_text().splitlines()
    if spoil == "nan":
        sweep.write_text("\n".join(lines[:3] + [" 2.5e+01  nan"] + lines[4:]))
    elif spoil == "short":
        sweep.write_text("\n".join(lines[:-1]))
    elif spoil == "missing":
        sweep.unlink()
    elif spoil == "text":
        sweep.write_text("\n".join(lines[:3] + ["Error: no such vector"] + lines[3:]))
    elif spoil == "picks":
        (tmp_path / "picks.dat").write_text(" 3.7e+01  3.7e+01 \n")
    with pytest.raises(trim.TrimError):
        trim.evaluate(tmp_path)


# PLOT

def test_plot_curve(tmp_path):
    import matplotlib  # noqa: F401  a missing plot library fails here
    done, work = run_trim(tmp_path, CASES / "stub_rising.spice")
    assert done.returncode == 0, done.stderr
    png = tmp_path / "curve.png"
    plotted = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_curve.py"), str(work / "curve.csv"), str(png)],
                             capture_output=True, text=True,
                             env={"PATH": os.environ["PATH"], "HOME": str(tmp_path / "home"),
                                  "MPLCONFIGDIR": str(tmp_path / "mpl")})
    assert plotted.returncode == 0, plotted.stderr
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")) == (600, 400)


# STAND-ALONE CORNERS

@pytest.mark.parametrize("corner, sections", [
    ("tt", ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]),
    ("ss", ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]),
    ("ff", ["mos_ff", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"]),
])
def test_corner_header(corner, sections):
    lines = trim.corner_header(corner).splitlines()
    files = ["cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib"]
    assert [line.split()[2] for line in lines] == sections
    assert [Path(line.split()[1]).name for line in lines] == files
    for line in lines:
        path = Path(line.split()[1])
        if path.exists():
            assert re.search(rf"(?im)^\.lib\s+{line.split()[2]}\s*$", path.read_text())



# GUESS AT THE MODEL CORNER

@pytest.mark.parametrize("corner, process", [("tt", 0), ("ss", -1), ("ff", 1)])
def test_the_guess_follows_the_corner_header(corner, process):
    assert trim.header_process(trim.corner_header(corner)) == process


@pytest.mark.parametrize("line, process", [
    (".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch", -1),
    (".LIB cornerMOSlv.lib mos_ff_stat", 1),
    (".lib /kit/models/cornerMOSlv.lib mos_sf", 0),
    ("* .lib cornerMOSlv.lib mos_ss", 0),
    (".lib /kit/models/cornerMOShv.lib mos_ss", 0),
])
def test_the_guess_reads_the_thin_oxide_corner(line, process):
    assert trim.header_process(f".include stand_in.spice\n{line}\n") == process


def test_a_header_without_a_mos_corner_gets_the_typical_guess():
    assert trim.header_process((CASES / "stand_in_models.spice").read_text()) == 0


@pytest.mark.parametrize("text, says", [
    (".lib a/cornerMOSlv.lib mos_ss\n.lib a/cornerMOSlv.lib mos_ff\n", "mos_ff, mos_ss"),
    (".lib a/cornerMOSlv.lib mos_xx\n", "unknown MOS corner mos_xx"),
])
def test_a_garbled_header_fails(text, says):
    with pytest.raises(trim.TrimError, match=says):
        trim.header_process(text)


def test_the_deck_sets_the_guess_after_the_supply():
    lines = trim.trim_deck(Path("/h"), Path("/n"), Path("/t"), Path("/harness"), 1.08, -1).splitlines()
    assert lines.index(".param guess_process=-1") == lines.index(".param vdd=1.08") + 1
    curve = trim.curve_deck(Path("/h"), Path("/n"), Path("/t"), Path("/harness"), 1.32, 36, 6, 1).splitlines()
    assert ".param guess_process=1" in curve


def test_an_unreadable_header_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="cannot read the model header"):
        trim.read_header(tmp_path / "missing.spice")


# RETRIED OPERATING POINTS
def test_an_op_outside_the_range_is_tried_from_a_warmer_guess_then_from_25_c():
    lines = trim.op_lines(100)
    assert lines[:3] == ["  reset", "  option temp=100", "  op"]
    assert lines[3] == "  if v(vref) < 0.5 | v(vref) > 0.7"
    assert lines.index("    alterparam guess_temp = 105") < lines.index("    alterparam guess_temp = 25")
    assert lines[-2:] == ["    alterparam guess_temp = 100", "  end"]
    assert lines.count("  op") == 1 and lines.count("    op") == 2


def test_an_op_at_25_c_is_tried_once_more():
    lines = trim.op_lines(25)
    assert lines.count("    op") == 1 and "    alterparam guess_temp = 30" in lines


def test_the_search_retries_every_op():
    deck = trim.trim_deck(Path("/h"), Path("/n"), Path("/t"), Path("/harness"), 1.2)
    codes = len(trim.COMP_CODES)
    assert deck.count("retried an op at 25 C") == 1 and deck.count("retried an op at 100 C") == 2 * codes
    assert deck.count("\n  op\n") == 1 + 2 * codes and deck.count("\nop\n") == codes
