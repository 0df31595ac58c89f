"""The sampler deck's per-cycle pw code steps."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sampler as sb  # noqa: E402


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def steps(deck):
    """(bit, before, after) of every code alteration, in deck order."""
    return [(int(k), float(a), float(b)) for k, a, b in
            re.findall(r"alter @vpw(\d)\[pulse\] = \[ (\S+) (\S+) \$&change", deck)]


def test_fixed_code_has_no_steps(corner, tmp_path):
    deck = sb.main_deck(tmp_path, 0.85, 0.6, sb.NEAR_TARGETS, 12)
    assert "VPW2 pw2 0 1.8\n" in deck and "VPW0 pw0 0 0.0\n" in deck
    assert not steps(deck)


def test_code_steps_where_the_code_changes(corner, tmp_path):
    deck = sb.main_deck(tmp_path, 0.85, 0.6, sb.TARGETS[:4], [12, 12, 9, 12])
    # code 12 is 1100 and code 9 is 1001, both steps alter all four bits
    assert "VPW3 pw3 0 PULSE(1.8 1.8" in deck and "VPW0 pw0 0 PULSE(0.0 0.0" in deck
    found = steps(deck)
    assert found[:4] == [(0, 0.0, 1.8), (1, 0.0, 0.0), (2, 1.8, 0.0), (3, 1.8, 1.8)]
    assert found[4:] == [(0, 1.8, 0.0), (1, 0.0, 0.0), (2, 0.0, 1.8), (3, 1.8, 1.8)]
    # each step comes after the pause of the cycle before it and ahead of the next edge's placement
    first_step = deck.index("let change")
    assert deck.count("let pause", 0, first_step) == 2
    assert deck.count("alter @vref", 0, first_step) == 2


def test_a_code_for_every_target(corner, tmp_path):
    with pytest.raises(ValueError):
        sb.main_deck(tmp_path, 0.85, 0.6, sb.NEAR_TARGETS, [12, 9])
