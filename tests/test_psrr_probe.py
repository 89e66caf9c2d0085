import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import psrr_probe  # noqa: E402
import trim  # noqa: E402


def log_text(skip=None, garble=None):
    lines = ["Doing analysis at TEMP = 25.000000"]
    for number, frequency in enumerate(psrr_probe.FREQUENCIES):
        for index, name in enumerate(psrr_probe.PROBES):
            if (name, frequency) == skip:
                continue
            value = "nan-ish" if (name, frequency) == garble else f"{-10.0 * index - number:.1f}"
            lines.append(f"{name}_at_{frequency} = {value}")
    return "\n".join(lines) + "\n"


def test_known_values_land_on_their_node_and_frequency():
    table = psrr_probe.parse(log_text())
    assert table["vdd", "1k"] == 0.0
    assert table["na", "1k"] == -20.0  # third probe
    assert table["na", "100meg"] == -24.0  # fifth frequency
    assert table["vref", "178k"] == -10.0 * (len(psrr_probe.PROBES) - 1) - 1


@pytest.mark.parametrize("spoil", ["skip", "garble"])
def test_a_missing_or_garbled_value_fails(spoil):
    point = ("nb", "10meg")
    text = log_text(skip=point) if spoil == "skip" else log_text(garble=point)
    with pytest.raises(trim.TrimError, match="missing" if spoil == "skip" else "unparsed"):
        psrr_probe.parse(text)


def test_the_deck_probes_every_node_at_every_frequency(tmp_path):
    deck = psrr_probe.deck(tmp_path, 1.08, 0)
    assert deck.count("ac lin 1 ") == len(psrr_probe.FREQUENCIES)
    assert deck.count("echo \"") == len(psrr_probe.FREQUENCIES) * len(psrr_probe.PROBES) + 1
    assert "option temp=0" in deck and ".param vdd=1.08" in deck
