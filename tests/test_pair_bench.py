# ----------------------------------------------------------------------------
# test_pair_bench.py    measurement checks of the pair symmetry testbench
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from stimlayout import spice
from stimlayout.spice import SpiceError as BenchError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pair.sp"
CASES = Path(__file__).resolve().parent / "cases"
CAPS = CASES / "pair_caps.sp"

PAIRS = {
    "n1": "matched_pair_n_w2_l0p5_f4_abba_d1_ss",
    "p1": "matched_pair_p_w4_l2_f4_abba_d1_ss",
    "n2": "matched_pair_n_w1_l1_f4_abab_d2_ds",
    "p2": "matched_pair_p_w2_l0p5_f2_abab_d1_ss",
}
IMBALANCE = "cap_imbalance_pct"

INSTANCE = re.compile(r"(?im)^(x\S+(?:[ \t]+\S+)+?)[ \t]+(matched_pair_\w+)[ \t]*$")


def imbalance_pct(c_da, c_db):
    return 200 * abs(c_da - c_db) / (c_da + c_db)


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def run_deck(text, folder, required=(IMBALANCE,)):
    return spice.run(text, folder, required, name="pair.sp")


# ----------------------------------------------------------------------------
# Deck with capacitors in place of the pairs
# ----------------------------------------------------------------------------

def stand_in(cell, c_da, c_db):
    ports = "ds" if cell.endswith("_ds") else "ss"
    return f"pair_caps_{ports} cda={c_da}f cdb={c_db}f"


def capacitor_deck(capacitors, include=CAPS):
    """The testbench with each pair replaced by capacitors, capacitors[tag] = (DA fF, DB fF)."""
    cells = {cell: capacitors[tag] for tag, cell in PAIRS.items()}

    def replace(match):
        return f"{match[1]} {stand_in(match[2], *cells[match[2]])}"

    title, body = DECK.read_text().split("\n", 1)
    body, count = INSTANCE.subn(replace, body)
    assert count == 2 * len(PAIRS), f"{DECK.name} places {count} pairs, expected two of each of {len(PAIRS)}"
    return f'{title}\n.include "{include}"\n{body}'


def same_everywhere(c_da, c_db):
    return {tag: (c_da, c_db) for tag in PAIRS}


# ----------------------------------------------------------------------------
# Deck structure
# ----------------------------------------------------------------------------

def test_deck_places_both_copies_of_every_pair():
    placed = INSTANCE.findall(DECK.read_text())
    for cell in PAIRS.values():
        lines = [nodes for nodes, name in placed if name == cell]
        ports = 7 if cell.endswith("_ds") else 6
        assert len(lines) == 2, f"{cell} is placed {len(lines)} times"
        assert all(len(nodes.split()) == ports + 1 for nodes in lines), f"{cell} takes {ports} ports"


def test_deck_leaves_models_and_temperature_to_signoff():
    text = DECK.read_text().lower()
    assert not re.search(r"(?m)^\s*\.(lib|temp|include|inc)\b", text)
    assert not re.search(r"(?m)^\s*\.subckt\b", text)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def test_equal_capacitors_read_balanced(tmp_path):
    figures = run_deck(capacitor_deck(same_everywhere(10, 10)), tmp_path)
    assert len(figures[IMBALANCE]) == len(PAIRS)
    assert all(value < 0.1 for value in figures[IMBALANCE])


def test_capacitors_2p1_percent_apart_exceed_limit(tmp_path):
    figures = run_deck(capacitor_deck(same_everywhere(10, 10.21)), tmp_path)
    assert len(figures[IMBALANCE]) == len(PAIRS)
    assert all(value > 2 for value in figures[IMBALANCE])


def test_figure_equals_known_imbalance(tmp_path):
    expected = imbalance_pct(10, 10.21)
    figures = run_deck(capacitor_deck(same_everywhere(10, 10.21)), tmp_path)
    for value in figures[IMBALANCE]:
        assert value == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("c_da, c_db", [(10.5, 10), (10, 10.5)], ids=["da_larger", "db_larger"])
def test_larger_side_does_not_matter(tmp_path, c_da, c_db):
    figures = run_deck(capacitor_deck(same_everywhere(c_da, c_db)), tmp_path)
    for value in figures[IMBALANCE]:
        assert value == pytest.approx(imbalance_pct(10, 10.5), rel=0.01)


def test_each_pair_reports_its_own_capacitances(tmp_path):
    capacitors = {"n1": (10, 10.21), "p1": (40, 39), "n2": (5, 5), "p2": (2.5, 2.6)}
    names = [f"c_{side}_ff_{tag}" for tag in PAIRS for side in ("da", "db")]
    figures = run_deck(capacitor_deck(capacitors), tmp_path, (IMBALANCE, *names))
    for tag, (c_da, c_db) in capacitors.items():
        assert figures[f"c_da_ff_{tag}"] == [pytest.approx(c_da, rel=0.01)]
        assert figures[f"c_db_ff_{tag}"] == [pytest.approx(c_db, rel=0.01)]
    expected = [pytest.approx(imbalance_pct(*capacitors[tag]), rel=0.01, abs=1e-6) for tag in PAIRS]
    assert figures[IMBALANCE] == expected


# ----------------------------------------------------------------------------
# Broken netlists
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    deck = capacitor_deck(same_everywhere(10, 10), include=tmp_path / "absent" / "pair_caps.sp")
    with pytest.raises(BenchError, match="ngspice"):
        run_deck(deck, tmp_path)


def test_garbled_netlist_fails(tmp_path):
    deck = capacitor_deck(same_everywhere(10, 10), include=CASES / "pair_garbled.sp")
    with pytest.raises(BenchError, match="ngspice"):
        run_deck(deck, tmp_path)


# ----------------------------------------------------------------------------
# Runner checks
# ----------------------------------------------------------------------------

def test_runner_rejects_errors_after_clean_exit(tmp_path):
    deck = capacitor_deck(same_everywhere(10, 10)).replace("i(v{$pair}_da)", "i(v{$pair}_absent)")
    with pytest.raises(BenchError, match="reported"):
        run_deck(deck, tmp_path)


def test_runner_rejects_missing_figure(tmp_path):
    deck = capacitor_deck(same_everywhere(10, 10)).replace(f'"{IMBALANCE} =', '"imbalance =')
    with pytest.raises(BenchError, match="no figure"):
        run_deck(deck, tmp_path)
