import json
import re
import subprocess
from pathlib import Path
from xml.etree import ElementTree

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = "case"
PITCH = 200.0

# IHP SG13G2 LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)

WIDE_RULES = {"M1_wide_space", "M1_wide_space_10um", "Mn_wide_space", "Mn_wide_space_10um", "TM2_wide_space"}
LATCHUP_RULES = {"LU_b_contacted_tie"}

# The drawing runs in KLayout's own Python, since the klayout module may be missing from the test environment.
DRAW = """
import json
import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(top_name)
for layer, datatype, x1, y1, x2, y2 in json.load(open(boxes)):
    top.shapes(layout.layer(layer, datatype)).insert(pya.DBox(x1, y1, x2, y2))
layout.write(gds)
"""


def draw(folder, boxes):
    script, listing, gds = folder / "draw.py", folder / "boxes.json", folder / "case.gds"
    script.write_text(DRAW)
    listing.write_text(json.dumps([[*layer, *corners] for layer, *corners in boxes]))
    subprocess.run(["klayout", "-b", "-r", script, "-rd", f"boxes={listing}", "-rd", f"gds={gds}", "-rd", f"top_name={TOP}"],
                   check=True, capture_output=True, timeout=120)
    assert gds.is_file()
    return gds


def run_deck(deck, gds, report):
    # The same variables as signoff passes to an own deck.
    values = {"input": gds, "report": report, "top_cell": TOP, "topcell": TOP, "thr": 1, "threads": 1}
    argv = ["klayout", "-b", "-r", ROOT / "rules" / deck]
    for key, value in values.items():
        argv += ["-rd", f"{key}={value}"]
    return subprocess.run(argv, capture_output=True, text=True, timeout=300)


def run_cases(deck, cases, folder):
    """Draw every case in one layout, PITCH apart along x, run the deck once and sort its markers by case."""
    names = list(cases)
    boxes = [(layer, x1 + at * PITCH, y1, x2 + at * PITCH, y2) for at, name in enumerate(names) for layer, x1, y1, x2, y2 in cases[name]]
    report = folder / "report.lyrdb"
    result = run_deck(deck, draw(folder, boxes), report)
    assert result.returncode == 0, result.stdout + result.stderr
    root = ElementTree.parse(report).getroot()
    assert root.findtext("top-cell") == TOP
    rules = {category.findtext("name") for category in root.iterfind("categories/category")}
    found = {name: {} for name in names}
    for item in root.iterfind("items/item"):
        text = " ".join(value.text for value in item.iterfind("values/value"))
        xs, ys = zip(*[(float(x), float(y)) for x, y in re.findall(r"(-?[\d.]+),(-?[\d.]+)", text)])
        at = round(min(xs) // PITCH)
        box = (min(xs) - at * PITCH, min(ys), max(xs) - at * PITCH, max(ys))
        found[names[at]].setdefault(item.findtext("category").strip("'\""), []).append(box)
    return rules, found


def counts(markers):
    return {rule: len(boxes) for rule, boxes in markers.items()}


# WIDE-LINE SPACING
def pair(layer, width_left, width_right, gap, run):
    return [(layer, 0, 0, width_left, run), (layer, width_left + gap, 0, width_left + gap + width_right, run)]


WIDE_CASES = {
    "two wide Metal1 lines": (pair(METAL1, 1, 1, 0.2, 12), {"M1_wide_space": 1}),
    "narrow beside wide": (pair(METAL1, 1, 0.2, 0.2, 12), {"M1_wide_space": 1}),
    "legal pair": (pair(METAL1, 1, 1, 0.22, 12), {}),
    "run of exactly 1 um": (pair(METAL1, 1, 1, 0.2, 1), {}),
    "lines of exactly 0.3 um": (pair(METAL1, 0.3, 0.3, 0.2, 12), {}),
    "wide Metal2 at 0.23 um": (pair(METAL2, 0.5, 0.5, 0.23, 12), {"Mn_wide_space": 1}),
    "wide Metal2 at 0.24 um": (pair(METAL2, 0.5, 0.5, 0.24, 12), {}),
    "11 um Metal2 lines at 0.3 um": (pair(METAL2, 11, 11, 0.3, 12), {"Mn_wide_space_10um": 1}),
    "wide Metal5 at 0.23 um": (pair(METAL5, 0.5, 0.5, 0.23, 12), {"Mn_wide_space": 1}),
    "11 um Metal1 lines at 0.5 um": (pair(METAL1, 11, 11, 0.5, 12), {"M1_wide_space_10um": 1}),
    "6 um TopMetal2 lines at 4 um": (pair(TOPMETAL2, 6, 6, 4, 60), {"TM2_wide_space": 1}),
    "6 um TopMetal2 lines at 4 um over 50 um": (pair(TOPMETAL2, 6, 6, 4, 50), {}),
}


@pytest.fixture(scope="module")
def wide(tmp_path_factory):
    return run_cases("wide_metal.drc", {name: boxes for name, (boxes, _) in WIDE_CASES.items()}, tmp_path_factory.mktemp("wide"))


def test_wide_metal_rules(wide):
    assert wide[0] == WIDE_RULES


@pytest.mark.parametrize("name", WIDE_CASES)
def test_wide_metal(wide, name):
    assert counts(wide[1][name]) == WIDE_CASES[name][1]


def test_wide_metal_marks_the_facing_edges(wide):
    assert wide[1]["two wide Metal1 lines"]["M1_wide_space"] == [pytest.approx((1.0, 0.0, 1.2, 12.0))]


# LATCH-UP
def nmos(x, y):
    return [(ACTIV, x, y, x + 2, y + 1), (GATPOLY, x + 0.8, y - 0.2, x + 1.2, y + 1.2)]


def tie(x, y, metal=True):
    boxes = [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1), (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]
    if metal:
        boxes.append((METAL1, x + 0.3, y + 0.3, x + 0.7, y + 0.7))
    return boxes


def ring(x, y):
    # The npn13G2 PCell's outer ring: pSD Activ, 0.5 um wide, no contact.
    outer, hole = (x, y, x + 6.3, y + 6.7), (x + 0.5, y + 0.5, x + 5.8, y + 6.2)
    sides = [(ACTIV, outer[0], outer[1], outer[2], hole[1]), (ACTIV, outer[0], hole[3], outer[2], outer[3]),
             (ACTIV, outer[0], outer[1], hole[0], outer[3]), (ACTIV, hole[2], outer[1], outer[2], outer[3])]
    return sides + [(PSD, x - 0.2, y - 0.2, x + 6.5, y + 6.9), (METAL1, x, y, x + 6.3, y + 0.5)]


LATCHUP_CASES = {
    "nmos beside an uncontacted ring": (ring(0, 0) + nmos(9, 3), {"LU_b_contacted_tie": 1}),
    "long diffusion tied at one end": (tie(-2, 0) + [(ACTIV, 0, 0, 50, 1)], {"LU_b_contacted_tie": 1}),
    "tied nmos": (ring(0, 0) + nmos(9, 3) + tie(12, 3), {}),
    "contact without metal": (nmos(0, 0) + tie(3, 0, metal=False), {"LU_b_contacted_tie": 1}),
    "n diffusion in nwell": ([(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2)], {}),
}


@pytest.fixture(scope="module")
def latchup(tmp_path_factory):
    return run_cases("latchup.drc", {name: boxes for name, (boxes, _) in LATCHUP_CASES.items()}, tmp_path_factory.mktemp("latchup"))


def test_latchup_rules(latchup):
    assert latchup[0] == LATCHUP_RULES


@pytest.mark.parametrize("name", LATCHUP_CASES)
def test_latchup(latchup, name):
    assert counts(latchup[1][name]) == LATCHUP_CASES[name][1]


def test_whole_nmos_is_marked(latchup):
    assert latchup[1]["nmos beside an uncontacted ring"]["LU_b_contacted_tie"] == [pytest.approx((9.0, 3.0, 11.0, 4.0))]


def test_far_end_is_marked_from_20um(latchup):
    assert latchup[1]["long diffusion tied at one end"]["LU_b_contacted_tie"] == [pytest.approx((19.0, 0.0, 50.0, 1.0), abs=0.002)]


# MISSING INPUT
@pytest.mark.parametrize("deck", ["wide_metal.drc", "latchup.drc"])
def test_missing_layout_fails(tmp_path, deck):
    report = tmp_path / "report.lyrdb"
    result = run_deck(deck, tmp_path / "absent.gds", report)
    assert result.returncode != 0
    assert not report.exists()


# RUNNER
import sys  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
import own_drc  # noqa: E402


def run_runner(folder, boxes):
    gds = draw(folder, boxes)
    done = subprocess.run([sys.executable, ROOT / "scripts" / "own_drc.py", gds, "--top", TOP, "--out", folder / "out"],
                          capture_output=True, text=True, timeout=600)
    return done.returncode, done.stdout + done.stderr


def test_runner_passes_a_clean_layout(tmp_path):
    code, text = run_runner(tmp_path, pair(METAL1, 1, 1, 0.22, 12) + nmos(5, 0) + tie(8, 0))
    assert code == 0, text
    assert "own_drc: 0 markers in case" in text


def test_runner_fails_on_a_marker(tmp_path):
    code, text = run_runner(tmp_path, pair(METAL1, 1, 1, 0.2, 12) + nmos(5, 0) + tie(8, 0))
    assert code == 1
    assert "own/wide_metal/M1_wide_space: 1 markers" in text


def test_runner_fails_without_a_layout(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "scripts" / "own_drc.py", tmp_path / "none.gds"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no layout" in done.stderr


def test_report_reader_refuses_garbled_and_foreign_reports(tmp_path):
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><categories>")
    with pytest.raises(own_drc.OwnDrcError):
        own_drc.read_report(garbled, TOP)
    foreign = tmp_path / "foreign.lyrdb"
    foreign.write_text("<report-database><top-cell>other</top-cell><categories><category><name>x</name></category>"
                       "</categories><items/></report-database>")
    with pytest.raises(own_drc.OwnDrcError, match="not 'case'"):
        own_drc.read_report(foreign, TOP)
    empty = tmp_path / "empty.lyrdb"
    empty.write_text("<report-database><top-cell>case</top-cell><categories/><items/></report-database>")
    with pytest.raises(own_drc.OwnDrcError, match="no rule category"):
        own_drc.read_report(empty, TOP)
