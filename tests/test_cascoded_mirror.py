# ----------------------------------------------------------------------------
# test_cascoded_mirror.py    parameters, names and views of the mirror
# ----------------------------------------------------------------------------

import pathlib

import pytest

from stimlayout import ParameterError, library, magic
from stimlayout.__main__ import main
from stimlayout.cascoded_mirror import CascodedMirror

ROOT = pathlib.Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Rejected parameter sets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, parameter, rule", [
    ({"ratio": 0}, "ratio", "must be positive"),
    ({"ratio": -2}, "ratio", "must be positive"),
    ({"ratio": 1.5}, "ratio", "not a whole number"),
    ({"ratio": "2"}, "ratio", "not a whole number"),
    ({"ratio": None}, "ratio", "not a whole number"),
    ({"fingers": 3}, "fingers", "odd"),
    ({"fingers": 6}, "fingers", "cannot be shared out evenly"),
    ({"ratio": 3, "fingers": 2}, "fingers", "cannot be shared out evenly"),
    ({"fingers": 0}, "fingers", "must be positive"),
    ({"w": 0.415}, "w", "under the kit's least width"),
    ({"l": 0.495}, "l", "under the kit's least length"),
    ({"cascode_w": 0.3}, "cascode_w", "under the kit's least width"),
    ({"cascode_l": 0.2}, "cascode_l", "under the kit's least length"),
    ({"w": 0}, "w", "must be positive"),
    ({"l": -1}, "l", "must be positive"),
    ({"w": "4u"}, "w", "not a number"),
    ({"cascode_l": float("nan")}, "cascode_l", "not a finite number"),
    ({"w": 4.001}, "w", "off the 5 nm grid"),
    ({"device": "nokit"}, "device", "not one of"),
])
def test_rejected(change, parameter, rule):
    with pytest.raises(ParameterError) as caught:
        CascodedMirror(**change)
    assert caught.value.parameter == parameter
    assert rule in caught.value.rule
    assert parameter in str(caught.value)


@pytest.mark.parametrize("change", [
    {"w": 0.42, "l": 0.5, "cascode_w": 0.42, "cascode_l": 0.5},
    {"ratio": 2, "fingers": 2},
    {"ratio": 3, "fingers": 4},
    {"ratio": 1, "fingers": 8},
    {"device": "pfet_g5v0d10v5"},
])
def test_accepted_at_the_limit(change):
    CascodedMirror(**change)


def test_bad_cell_writes_nothing(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('[library]\ncells = ["cascoded_mirror_n_w4_l4_cw4_cl1_r1_f4",'
                      ' "cascoded_mirror_n_w4_l4_cw4_cl1_r3_f2"]\n')
    out = tmp_path / "build"
    assert main(["build", str(config), "--out", str(out)]) == 1
    assert not out.exists() or not any(out.rglob("*.*"))


def test_tcl_check_rejects(tmp_path):
    script = library.generator_script("cascoded_mirror", "ratio 0 cell zero", tmp_path / "zero.gds")
    with pytest.raises(magic.MagicError, match="ratio"):
        magic.run(script, tmp_path)
    assert not (tmp_path / "zero.gds").exists()


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mirror", [
    CascodedMirror(),
    CascodedMirror("pfet_g5v0d10v5", 4, 4, 4, 1, 1, 4),
    CascodedMirror("nfet_g5v0d10v5", 2, 2, 2, 1, 2, 2),
    CascodedMirror("pfet_g5v0d10v5", 3, 3, 3, 1, 4, 2),
    CascodedMirror("nfet_g5v0d10v5", 0.42, 0.5, 0.42, 2, 2, 2),
])
def test_name_round_trip(mirror):
    assert CascodedMirror.from_name(mirror.name) == mirror
    assert library.primitive(mirror.name) == mirror


@pytest.mark.parametrize("name", [
    "cascoded_mirror_x_w4_l4_cw4_cl1_r1_f4",
    "cascoded_mirror_n_w4_l4_cw4_cl1_r1",
    "cascoded_mirror_n_w4p0_l4_cw4_cl1_r1_f4",
    "cascoded_mirror_n_w4_l4_cw4_cl1_r0_f4",
])
def test_bad_names(name):
    with pytest.raises(ValueError):
        library.primitive(name)


# ----------------------------------------------------------------------------
# Row plan
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, fingers, units", [
    (1, 4, "ORRO"),
    (1, 8, "ORROORRO"),
    (2, 2, "ORO"),
    (4, 2, "OOROO"),
    (3, 4, "OOORROOO"),
])
def test_units_are_symmetric(ratio, fingers, units):
    mirror = CascodedMirror(ratio=ratio, fingers=fingers)
    assert mirror.units == units
    assert units == units[::-1]
    assert units.count("R") * 2 == fingers
    assert units.count("O") * 2 == ratio * fingers


# ----------------------------------------------------------------------------
# Schematic netlist
# ----------------------------------------------------------------------------

def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def test_netlist_counts_and_ports():
    mirror = CascodedMirror("nfet_g5v0d10v5", 2, 2, 2, 1, 2, 2)
    text = mirror.netlist()
    assert f".subckt {mirror.name} IREF IOUT VCASC VSS" in text
    rows = devices(text)
    assert sum(row[1:4] == ["XR", "IREF", "VSS"] for row in rows) == 2
    assert sum(row[1:4] == ["XO", "IREF", "VSS"] for row in rows) == 4
    assert sum(row[1:4] == ["IREF", "VCASC", "XR"] for row in rows) == 2
    assert sum(row[1:4] == ["IOUT", "VCASC", "XO"] for row in rows) == 4
    assert sum(row[0].startswith("XD") for row in rows) == 4
    assert all(row[4] == "VSS" for row in rows)
    assert "m=" not in text


def test_pmos_rail():
    mirror = CascodedMirror("pfet_g5v0d10v5", 4, 4, 4, 1, 1, 4)
    assert mirror.ports == ["IREF", "IOUT", "VCASC", "VDD"]
    assert all(row[4] == "VDD" and row[5] == "sky130_fd_pr__pfet_g5v0d10v5" for row in devices(mirror.netlist()))
