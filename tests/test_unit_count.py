import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "unit_count_schematic.spice"
EXTRACTED = CASES / "unit_count_layout.spice"


def count(schematic, extracted):
    argv = [sys.executable, ROOT / "scripts" / "unit_count.py", "--schematic", schematic, "--extracted", extracted]
    result = subprocess.run(argv, capture_output=True, text=True, timeout=60)
    rows = {line.split()[1]: line.split() for line in result.stdout.splitlines() if line.startswith(("string", "group"))}
    return result, rows


def both(row):
    """The schematic's and the extracted netlist's count on one printed row."""
    return row[6], row[8]


def variant(tmp_path, old, new):
    text = EXTRACTED.read_text()
    assert old in text
    path = tmp_path / "variant.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def test_extracted_form_agrees():
    result, rows = count(SCHEMATIC, EXTRACTED)
    assert result.returncode == 0, result.stdout + result.stderr
    assert both(rows["R1b"]) == ("4", "4")
    assert both(rows["R0"]) == ("3", "3")
    assert both(rows["Q2"]) == ("2", "2")
    assert "rppd 0 and 2, npn13G2 0 and 1" in result.stdout


def test_schematic_against_itself():
    result, rows = count(SCHEMATIC, SCHEMATIC)
    assert result.returncode == 0
    assert set(rows) == {"R0", "R1a", "R1b", "R3", "Q1", "Q2", "Qt", "Qk", "balance"}


def test_missing_unit_differs():
    result, rows = count(SCHEMATIC, CASES / "unit_count_missing_unit.spice")
    assert result.returncode == 1
    assert both(rows["R1b"]) == ("4", "3") and rows["R1b"][-1] == "DIFFERS"
    assert [name for name, row in rows.items() if row[-1] == "DIFFERS"] == ["R1b"]


def test_bridged_unit_differs(tmp_path):
    # X4 bridged by metal: its two ends join, R0 splits and the unit becomes a dummy.
    text = EXTRACTED.read_text().replace("net_8_n0_43", "net_4_20")
    path = tmp_path / "bridged.spice"
    path.write_text(text)
    result, rows = count(SCHEMATIC, path)
    assert result.returncode == 1
    assert both(rows["R0"]) == ("3", "0")
    assert "rppd 0 and 3" in result.stdout


def test_second_hbt_group_member_moved(tmp_path):
    result, rows = count(SCHEMATIC, variant(tmp_path, "Xq2_1 ne ne vss", "Xq2_1 ne na vss"))
    assert result.returncode == 1
    assert both(rows["Q2"]) == ("2", "1")
    assert rows["-"][1:5] == ["-", "ne", "na", "vss"]


def test_unit_of_another_length_differs(tmp_path):
    result, rows = count(SCHEMATIC, variant(tmp_path, "X10 vref net_24_20 vss rppd l=20u", "X10 vref net_24_20 vss rppd l=10u"))
    assert result.returncode == 1
    assert both(rows["R3"]) == ("2", "2") and rows["R3"][-1] == "DIFFERS"


def test_multiplied_hbt_fails(tmp_path):
    result, _ = count(SCHEMATIC, variant(tmp_path, "Xqk_0 kn na vss vss npn13g2 nx=1", "Xqk_0 kn na vss vss npn13g2 nx=2"))
    assert result.returncode == 2
    assert "nx=2" in result.stderr


@pytest.mark.parametrize("line", ["Q7 na na vss npn13G2", "X20 na vss vss rpd l=20u w=1u", "R5 na vss 2k", "X21 na rppd w=1u"])
def test_unknown_device_fails(tmp_path, line):
    result, _ = count(SCHEMATIC, variant(tmp_path, ".ends hc_core", f"{line}\n.ends hc_core"))
    assert result.returncode == 2
    assert "Traceback" not in result.stderr


def test_garbled_fails():
    result, _ = count(SCHEMATIC, CASES / "unit_count_garbled.spice")
    assert result.returncode == 2
    assert "unit_count_garbled.spice:14" in result.stderr


def test_missing_file_fails(tmp_path):
    result, _ = count(SCHEMATIC, tmp_path / "absent.spice")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_missing_cell_fails(tmp_path):
    result, _ = count(SCHEMATIC, variant(tmp_path, ".subckt hc_core", ".subckt hc_other"))
    assert result.returncode == 2
