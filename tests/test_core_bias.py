import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

from core_bias import REFERENCE, TAPS, base_balance, parse, probe  # noqa: E402
from measure import MeasureError  # noqa: E402


def log_text(base_na, base_nb, collector):
    lines = ["Doing analysis at TEMP = 110.000000", "v(vref) = 6.1e-01"]
    for device in TAPS["na"]:
        lines += [f"{probe(device, 'ib')} = {base_na}", f"{probe(device, 'ic')} = 1e-07"]
    for device in TAPS["nb"]:
        lines += [f"{probe(device, 'ib')} = {base_nb}", f"{probe(device, 'ic')} = 0"]
    for device in REFERENCE:
        lines += [f"{probe(device, 'ib')} = 1e-10", f"{probe(device, 'ic')} = {collector}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("base_na, base_nb", [(5e-10, 4e-10), (4e-10, 5e-10)])
def test_totals_keep_their_sides(base_na, base_nb):
    on_na, on_nb, q1 = base_balance(parse(log_text(base_na, base_nb, 1.25e-7)))
    # 6 Qt and 6 Qk units on na, 12 balance units on nb, 24 Q1 units
    assert on_na == pytest.approx(12 * base_na)
    assert on_nb == pytest.approx(12 * base_nb)
    assert q1 == pytest.approx(24 * 1.25e-7)


def test_missing_value_fails():
    text = log_text(5e-10, 4e-10, 1e-7).replace(f"{probe('xqk_2', 'ib')} = 5e-10\n", "")
    with pytest.raises(MeasureError):
        base_balance(parse(text))


def test_garbled_value_fails():
    text = log_text(5e-10, 4e-10, 1e-7).replace(f"{probe('xqbal_0', 'ib')} = 4e-10", f"{probe('xqbal_0', 'ib')} = nope")
    with pytest.raises(MeasureError):
        base_balance(parse(text))
