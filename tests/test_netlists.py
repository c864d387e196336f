import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted([*ROOT.glob("cells/*.spice"), *ROOT.glob("benches/*.sp")])


def instances(text):
    for line in text.splitlines():
        if re.match(r"\s*[xX]\S*\s", line):
            yield line


def test_there_are_decks():
    assert DECKS


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_no_multiplier_on_instances(deck):
    for line in instances(deck.read_text()):
        assert not re.search(r"\bm\s*=", line, re.I), f"{deck.name}: {line.strip()}"
