import shutil
import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
from datasheet_plots import MeasureError, load_samples, read_sweep, rejection_db, tc_summary  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
PNGS = ["vref_trimmed.png", "knee_current.png", "startup_1u.png", "startup_1m.png", "loop_gain.png", "psrr.png",
        "tc_histogram.png"]


def place(case, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, path)


def mismatch_run(folder, curves):
    for number, case in enumerate(curves, start=1):
        sample = folder / "spec" / "trim" / f"tt_sample_{number}"
        place(case, sample / "curve.csv")
        (sample / "command.log").write_text("ptat_code = 31\ncomp_code = 4\n")
    return folder


@pytest.fixture
def run_folders(tmp_path):
    run = tmp_path / "run" / "spec"
    for corner, case in zip(CORNERS, ["curve_5ppm.csv", "curve_12ppm.csv", "curve_25ppm.csv"]):
        place(case, run / "trim" / corner / "curve.csv")
        place("loop.dat", run / "stability" / corner / "loop.dat")
        place("psrr.dat", run / "psrr" / corner / "psrr.dat")
    for ramp in ["1u", "1m"]:
        place("startup.dat", run / "startup" / f"tt_ramp_{ramp}" / "startup.dat")
        place("oppoint.dat", run / "startup" / f"tt_ramp_{ramp}" / "oppoint.dat")
    place("knee_stand_in.csv", run / "model" / "tt" / "knee.csv")
    mismatch_run(tmp_path / "mismatch", ["curve_25ppm.csv", "curve_5ppm.csv", "curve_12ppm.csv"])
    return tmp_path


def plot(folders, *extra):
    argv = ["--run", str(folders / "run"), "--mismatch", str(folders / "mismatch"), "--out", str(folders / "out")]
    return datasheet_plots.main(argv + list(extra))


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# TC OVER THE SAMPLES

@pytest.mark.parametrize("curves, worst_sample", [
    (["curve_25ppm.csv", "curve_12ppm.csv", "curve_5ppm.csv"], "tt_sample_1"),
    (["curve_5ppm.csv", "curve_12ppm.csv", "curve_25ppm.csv"], "tt_sample_3"),
])
def test_tc_summary_known_answers_in_both_orders(tmp_path, curves, worst_sample):
    samples = load_samples(mismatch_run(tmp_path, curves))
    tcs = dict(samples["finished"])
    assert sorted(tcs.values()) == pytest.approx([5.0, 12.0, 25.0], rel=1e-6)

    summary = tc_summary(samples["finished"])
    assert summary["count"] == 3
    assert summary["worst"] == pytest.approx(25.0, rel=1e-6)
    assert summary["worst_sample"] == worst_sample
    assert summary["median"] == pytest.approx(12.0, rel=1e-6)
    assert summary["above_stretch"] == 2
    assert summary["above_limit"] == 1


@pytest.mark.parametrize("curves, above_limit", [
    (["curve_5ppm.csv", "curve_12ppm.csv", "curve_12ppm.csv"], 0),
    (["curve_25ppm.csv", "curve_5ppm.csv", "curve_25ppm.csv"], 2),
])
def test_count_above_limit(tmp_path, curves, above_limit):
    summary = tc_summary(load_samples(mismatch_run(tmp_path, curves))["finished"])
    assert summary["above_limit"] == above_limit


def test_samples_sort_by_number(tmp_path):
    curves = ["curve_5ppm.csv"] * 9 + ["curve_25ppm.csv", "curve_12ppm.csv"]
    samples = load_samples(mismatch_run(tmp_path, curves))
    assert [name for name, _ in samples["finished"]][-3:] == ["tt_sample_9", "tt_sample_10", "tt_sample_11"]
    assert tc_summary(samples["finished"])["worst_sample"] == "tt_sample_10"


def test_failed_and_unfinished_samples_are_listed(tmp_path):
    folder = mismatch_run(tmp_path, ["curve_12ppm.csv"])
    failed = folder / "spec" / "trim" / "tt_sample_2"
    failed.mkdir()
    (failed / "command.log").write_text("trim: the ptat search has outputs outside 0.5 to 0.7 V\n")
    unfinished = folder / "spec" / "trim" / "tt_sample_3"
    unfinished.mkdir()
    (unfinished / "command.log").write_text("")

    samples = load_samples(folder)
    assert [name for name, _ in samples["finished"]] == ["tt_sample_1"]
    assert samples["failed"] == [("tt_sample_2", "trim: the ptat search has outputs outside 0.5 to 0.7 V")]
    assert samples["unfinished"] == ["tt_sample_3"]


def test_finished_sample_without_curve_fails(tmp_path):
    folder = mismatch_run(tmp_path, ["curve_12ppm.csv", "curve_5ppm.csv"])
    sample = folder / "spec" / "trim" / "tt_sample_2"
    (sample / "curve.csv").unlink()
    (sample / "command.log").write_text("ptat_code = 31\ncomp_code = 4\nvout25_err_mv = 0.2\ntc_ppm = 5.0\n")
    with pytest.raises(MeasureError, match="tt_sample_2"):
        load_samples(folder)


def test_no_samples_fails(tmp_path):
    (tmp_path / "spec" / "trim" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no tt_sample_N"):
        load_samples(tmp_path)


# SUPPLY REJECTION

def test_rejection_known_answers():
    freq, vref = read_sweep(CASES / "psrr.dat")
    assert freq[[0, -1]].tolist() == [1.0, 1e8]
    # 1e-4 V out for 1 V in is 80 dB; 1e-3 - 1e-3j has a magnitude of 1.414e-3, so 56.99 dB.
    assert rejection_db(vref)[[0, 2]] == pytest.approx([80.0, 56.9897], abs=1e-4)


def test_rejection_rejects_a_zero():
    with pytest.raises(MeasureError):
        rejection_db([1e-4, 0j])


# WHOLE RUN

def test_full_run_writes_every_plot(run_folders, capsys):
    assert plot(run_folders) == 0
    for name in PNGS:
        path = run_folders / "out" / name
        assert path.stat().st_size > 0, name
        assert png_size(path) == (600, 400), name

    stdout = capsys.readouterr().out
    assert str(run_folders / "run" / "spec" / "stability") in stdout
    assert "3 samples finished, 0 failed, 0 unfinished" in stdout
    assert "worst 25.00 ppm/C (tt_sample_1), median 12.00 ppm/C" in stdout
    assert "above 10 ppm/C: 2, above 20 ppm/C: 1" in stdout


@pytest.mark.parametrize("missing", [
    "run/spec/trim/slow/curve.csv",
    "run/spec/stability/fast/loop.dat",
    "run/spec/psrr/tt/psrr.dat",
    "run/spec/startup/tt_ramp_1m/startup.dat",
    "run/spec/startup/tt_ramp_1u/oppoint.dat",
    "run/spec/model/tt/knee.csv",
])
def test_missing_file_fails(run_folders, capsys, missing):
    (run_folders / missing).unlink()
    assert plot(run_folders) == 1
    assert f"{run_folders / missing} is missing" in capsys.readouterr().err
    assert not (run_folders / "out").exists()


def test_missing_mismatch_folder_fails(run_folders, capsys):
    shutil.rmtree(run_folders / "mismatch")
    assert plot(run_folders) == 1
    assert "make trim-mismatch" in capsys.readouterr().err
    assert not (run_folders / "out").exists()


@pytest.mark.parametrize("target", [
    "run/spec/trim/tt/curve.csv",
    "mismatch/spec/trim/tt_sample_2/curve.csv",
])
def test_garbled_curve_fails(run_folders, capsys, target):
    place("curve_garbled.csv", run_folders / target)
    assert plot(run_folders) == 1
    assert f"{run_folders / target} must hold 2 columns" in capsys.readouterr().err
    assert not (run_folders / "out").exists()


@pytest.mark.parametrize("spoil", ["text", "columns", "falling frequency"])
def test_garbled_sweep_fails(run_folders, capsys, spoil):
    path = run_folders / "run" / "spec" / "psrr" / "slow" / "psrr.dat"
    lines = path.read_text().splitlines()
    if spoil == "text":
        lines.insert(2, "frequency v(vref)")
    elif spoil == "columns":
        lines = [" ".join(line.split()[:2]) for line in lines]
    else:
        lines = lines[::-1]
    path.write_text("\n".join(lines) + "\n")
    assert plot(run_folders) == 1
    assert str(path) in capsys.readouterr().err
    assert not (run_folders / "out").exists()


def test_knee_left_out_on_request(run_folders, capsys):
    (run_folders / "run" / "spec" / "model" / "tt" / "knee.csv").unlink()
    assert plot(run_folders, "--no-knee") == 0
    assert "knee_current.png left out (--no-knee)" in capsys.readouterr().out
    assert not (run_folders / "out" / "knee_current.png").exists()
    assert (run_folders / "out" / "vref_trimmed.png").stat().st_size > 0


def test_histogram_left_out_on_request(run_folders, capsys):
    shutil.rmtree(run_folders / "mismatch")
    assert plot(run_folders) == 1
    assert "tc_histogram.png" in capsys.readouterr().err
    assert plot(run_folders, "--no-histogram") == 0
    assert "tc_histogram.png left out (--no-histogram)" in capsys.readouterr().out
    assert not (run_folders / "out" / "tc_histogram.png").exists()
    assert (run_folders / "out" / "startup_1u.png").stat().st_size > 0


def test_bench_run_takes_one_bench_elsewhere(run_folders, capsys):
    other = run_folders / "other"
    (other / "spec").mkdir(parents=True)
    shutil.move(run_folders / "run" / "spec" / "psrr", other / "spec" / "psrr")
    assert plot(run_folders) == 1
    capsys.readouterr()
    assert plot(run_folders, "--bench-run", f"psrr={other}") == 0
    assert f"{other / 'spec' / 'psrr'}/{{tt,slow,fast}}/psrr.dat" in capsys.readouterr().out
