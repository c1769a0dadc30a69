# ----------------------------------------------------------------------------
# test_deck_options.py    solver options of the held-current decks
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from deckutil import options

BENCHES = Path(__file__).resolve().parents[1] / "benches"


@pytest.mark.parametrize("deck", ["compliance.sp", "pattern.sp"])
def test_options_keep_the_floating_gate(deck):
    text = (BENCHES / deck).read_text()
    found = options(text)
    assert float(found["gmin"]) <= 1e-15
    assert float(found["reltol"]) <= 1e-5
    assert re.search(r"(?m)^set num_threads = 1$", text)


@pytest.mark.parametrize("deck", ["compliance.sp", "pattern.sp"])
def test_deck_leaves_models_and_temperature_to_signoff(deck):
    text = (BENCHES / deck).read_text().lower()
    assert not re.search(r"(?m)^\s*\.(lib|temp|include|inc)\b", text)
    assert not re.search(r"(?m)^\s*\.subckt\b", text)
