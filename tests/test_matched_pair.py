# ----------------------------------------------------------------------------
# test_matched_pair.py    parameters, names and views of the matched pair
# ----------------------------------------------------------------------------

import pathlib
import re

import pytest

from stimlayout import ParameterError, library, magic
from stimlayout.__main__ import main
from stimlayout.matched_pair import MatchedPair

ROOT = pathlib.Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Rejected parameter sets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, parameter, rule", [
    ({"w": 0.415}, "w", "under the kit's least width"),
    ({"w": 0.3}, "w", "under the kit's least width"),
    ({"l": 0.495}, "l", "under the kit's least length"),
    ({"l": 0.15}, "l", "under the kit's least length"),
    ({"fingers": 3}, "fingers", "odd"),
    ({"fingers": 6}, "fingers", "multiple of 4"),
    ({"pattern": "ABAB", "fingers": 5}, "fingers", "odd"),
    ({"w": 0}, "w", "must be positive"),
    ({"w": -2}, "w", "must be positive"),
    ({"l": -0.5}, "l", "must be positive"),
    ({"fingers": 0}, "fingers", "must be positive"),
    ({"fingers": -4}, "fingers", "must be positive"),
    ({"dummies": -1}, "dummies", "under the least"),
    ({"w": "2u"}, "w", "not a number"),
    ({"l": None}, "l", "not a number"),
    ({"w": float("nan")}, "w", "not a finite number"),
    ({"fingers": 4.5}, "fingers", "not a whole number"),
    ({"fingers": "4"}, "fingers", "not a whole number"),
    ({"w": 2.001}, "w", "off the 5 nm grid"),
    ({"device": "nokit"}, "device", "not one of"),
    ({"pattern": "AABB"}, "pattern", "not one of"),
    ({"shared_source": "yes"}, "shared_source", "not true or false"),
])
def test_rejected(change, parameter, rule):
    with pytest.raises(ParameterError) as caught:
        MatchedPair(**change)
    assert caught.value.parameter == parameter
    assert rule in caught.value.rule
    assert parameter in str(caught.value)


@pytest.mark.parametrize("change", [
    {"w": 0.42}, {"l": 0.5}, {"fingers": 8}, {"pattern": "ABAB", "fingers": 2},
    {"dummies": 0}, {"device": "pfet_g5v0d10v5"}, {"shared_source": False},
])
def test_accepted_at_the_limit(change):
    MatchedPair(**change)


def test_bad_cell_writes_nothing(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('[library]\ncells = ["matched_pair_n_w2_l0p5_f4_abba_d1_ss",'
                      ' "matched_pair_n_w0p3_l0p5_f4_abba_d1_ss"]\n')
    out = tmp_path / "build"
    assert main(["build", str(config), "--out", str(out)]) == 1
    assert not out.exists() or not any(out.rglob("*.*"))


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pair", [
    MatchedPair(),
    MatchedPair("pfet_g5v0d10v5", 4, 2, 4, "ABBA", 1, True),
    MatchedPair("nfet_g5v0d10v5", 1, 1, 4, "ABAB", 2, False),
    MatchedPair("pfet_g5v0d10v5", 0.42, 0.5, 2, "ABAB", 0, True),
    MatchedPair("nfet_g5v0d10v5", 5.5, 0.5, 8, "ABBA", 3, True),
])
def test_name_round_trip(pair):
    assert MatchedPair.from_name(pair.name) == pair
    assert library.primitive(pair.name) == pair


@pytest.mark.parametrize("name", [
    "matched_pair_x_w2_l0p5_f4_abba_d1_ss",
    "matched_pair_n_w2_l0p5_f4_abba_d1",
    "matched_pair_n_w2p0_l0p5_f4_abba_d1_ss",
    "matched_pair_n_w2_l0p5_f3_abba_d1_ss",
    "nokit_pair",
])
def test_bad_names(name):
    with pytest.raises(ValueError):
        library.primitive(name)


# ----------------------------------------------------------------------------
# Schematic netlist
# ----------------------------------------------------------------------------

def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def test_netlist_counts_and_ports():
    pair = MatchedPair("nfet_g5v0d10v5", 1, 1, 4, "ABAB", 2, False)
    text = pair.netlist()
    assert f".subckt {pair.name} DA DB GA GB SA SB VSS" in text
    rows = devices(text)
    assert sum(row[1:4] == ["DA", "GA", "SA"] for row in rows) == 4
    assert sum(row[1:4] == ["DB", "GB", "SB"] for row in rows) == 4
    dummies = [row for row in rows if row[0].startswith("XD")]
    assert len(dummies) == 4
    # ABAB ends on B, so the right-hand inner dummy sits on SB
    assert {row[1] for row in dummies} == {"SA", "SB", "VSS"}
    assert all(re.search(r"w=1 l=1$", " ".join(row)) for row in rows)
    assert "m=" not in text


def test_pmos_rail():
    pair = MatchedPair("pfet_g5v0d10v5", 4, 2, 4, "ABBA", 1, True)
    assert pair.ports == ["DA", "DB", "GA", "GB", "S", "VDD"]
    assert all(row[4] == "VDD" and row[5] == "sky130_fd_pr__pfet_g5v0d10v5" for row in devices(pair.netlist()))


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------

def test_magic_error_fails(tmp_path):
    with pytest.raises(magic.MagicError):
        magic.run("box values 0 0 1 1\nnot_a_magic_command 1 2", tmp_path)


def test_tcl_check_rejects(tmp_path):
    script = library.generator_script("matched_pair", "fingers 3 cell odd", tmp_path / "odd.gds")
    with pytest.raises(magic.MagicError, match="fingers 3"):
        magic.run(script, tmp_path)
    assert not (tmp_path / "odd.gds").exists()
