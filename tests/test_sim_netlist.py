import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from sim_netlist import PrepareError, capacitance_total, prepare  # noqa: E402

SMALL = """.subckt core na ne vss
X1 na na vss vss npn13g2 nx=1
X2 ne ne vss vss npn13g2 nx=1
X3 na ne vss rppd l=20u w=1u b=0
X4 vss vss vss vss npn13g2 nx=1
X5 vss vss vss rppd l=20u w=1u b=0
X6 vss vss ne vss npn13g2 nx=1
C1 na vss 2e-15
C2 ne vss 3.5e-15
C3 ne piece 1e-16
Rfloat0 piece 0 1e15
.ends core
"""


def test_every_hbt_line_gets_selft_and_nothing_else_changes():
    text, hbts, floating, dummies, total = prepare(SMALL)
    lines = text.splitlines()
    assert hbts == 3
    assert floating == 1
    assert dummies == 2
    assert "Rfloat0 piece 0 1e9" in lines
    assert [line for line in lines if "npn13g2" in line] == ["X1 na na vss vss npn13g2 nx=1 selft=0",
                                                               "X2 ne ne vss vss npn13g2 nx=1 selft=0",
                                                               "X6 vss vss ne vss npn13g2 nx=1 selft=0"]
    kept = [line for line in SMALL.splitlines()
            if "npn13g2" not in line and not line.startswith(("Rfloat", "X5"))]
    assert [line for line in lines if "npn13g2" not in line and not line.startswith("Rfloat")] == kept
    assert total == pytest.approx(5.6e-15)


def test_the_extracted_case_keeps_its_capacitance():
    source = (CASES / "unit_count_layout.spice").read_text()
    text, hbts, _, dummies, total = prepare(source)
    hbt_lines = [line for line in source.splitlines() if line.startswith("X") and "npn13g2" in line.lower()]
    assert hbts == len([line for line in hbt_lines if line.split()[1:5] != ["vss"] * 4]) == 6
    assert dummies == 3
    assert total == capacitance_total(source.splitlines())


@pytest.mark.parametrize("text, message", [
    (".subckt core na vss\nX3 na vss vss rppd l=20u w=1u b=0\n.ends\n", "no npn13G2"),
    (".subckt core na vss\nX1 na na vss vss npn13g2 nx=1 selft=1\n.ends\n", "already sets selft"),
    (".subckt core na vss\nX1 na na vss vss npn13g2\n+ nx=1\n.ends\n", "continues"),
    (".subckt core na vss\nX1 na na vss vss npn13g2 nx=1\nC1 na vss 2f\n.ends\n", "plain number"),
    (".subckt core na vss\nX1 na na vss vss npn13g2 nx=1\nRfloat0 piece vss 1e15\n.ends\n", "unknown form"),
    (".subckt core na vss\nX1 na na vss vss npn13g2 nx=1\nX2 na\n.ends\n", "instance line of unknown form"),
    (".subckt core na vss\nX1 na na vss vss npn13g2 nx=1 w=1u 2u\n.ends\n", "instance line of unknown form"),
])
def test_refuses_what_it_cannot_edit_safely(text, message):
    with pytest.raises(PrepareError, match=message):
        prepare(text)


def test_missing_source_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "scripts" / "sim_netlist.py", tmp_path / "none.spice",
                           tmp_path / "out.spice"], capture_output=True, text=True)
    assert done.returncode == 1
    assert not (tmp_path / "out.spice").exists()
