# ----------------------------------------------------------------------------
# test_resistor_array.py    resistor array parameters, views and ratio testbench
# ----------------------------------------------------------------------------

import re

import pytest

from benchutil import CASES, ERROR, ROOT, RatioBench, ratio_error_pct
from stimlayout import ParameterError, library, magic, spice
from stimlayout.__main__ import main
from stimlayout.resistor_array import ResistorArray
from stimlayout.spice import kit_models, with_models

DECK = ROOT / "benches" / "resarray.sp"
GROUPS = CASES / "resarray_groups.sp"

ARRAYS = {
    "r1": "resistor_array_high_po_w1p41_l2p05_g4x2_d2",
    "r2": "resistor_array_xhigh_po_w0p69_l4_g2x4_d1",
    "r3": "resistor_array_generic_po_w1_l8_g3x2_d2",
}

INSTANCE = re.compile(r"(?m)^x(r\d)((?:[ \t]+\S+){5})[ \t]+(resistor_array_\w+)[ \t]*$")


# ----------------------------------------------------------------------------
# Rejected parameter sets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, parameter, rule", [
    ({"unit": "nokit"}, "unit", "not one of"),
    ({"unit": "res_high_po", "w": 1.0}, "w", "not one of the kit's res_high_po widths"),
    ({"unit": "res_xhigh_po", "w": 0.3}, "w", "under the kit's least width"),
    ({"unit": "res_generic_po", "w": 0.325, "l": 8}, "w", "under the kit's least width"),
    ({"unit": "res_generic_po", "w": 1, "l": 1.6}, "l", "under the kit's least length"),
    ({"l": 0.495}, "l", "under the kit's least length"),
    ({"w": 0}, "w", "must be positive"),
    ({"l": -2}, "l", "must be positive"),
    ({"l": "2u"}, "l", "not a number"),
    ({"w": None}, "w", "not a number"),
    ({"l": float("nan")}, "l", "not a finite number"),
    ({"l": 2.055}, "l", "off the 10 nm grid"),
    ({"groups": (4, 0)}, "groups", "must be positive"),
    ({"groups": (4, -2)}, "groups", "must be positive"),
    ({"groups": (4, 2.5)}, "groups", "not a whole number"),
    ({"groups": "4x2"}, "groups", "not a list of unit counts"),
    ({"groups": (4,)}, "groups", "2 to 6"),
    ({"groups": (3, 1)}, "groups", "cannot be interdigitated about a common centroid"),
    ({"groups": (40, 30)}, "groups", "over the most"),
    ({"dummies": 0}, "dummies", "must be positive"),
    ({"dummies": 5}, "dummies", "over the most"),
    ({"dummies": "2"}, "dummies", "not a whole number"),
])
def test_rejected(change, parameter, rule):
    with pytest.raises(ParameterError) as caught:
        ResistorArray(**change)
    assert caught.value.parameter == parameter
    assert rule in caught.value.rule
    assert parameter in str(caught.value)


@pytest.mark.parametrize("change", [
    {"l": 0.5}, {"unit": "res_xhigh_po", "w": 0.35}, {"unit": "res_generic_po", "w": 0.33, "l": 1.65},
    {"groups": (3, 2)}, {"groups": (1, 2, 2)}, {"dummies": 4},
])
def test_accepted_at_the_limit(change):
    ResistorArray(**change)


def test_bad_cell_writes_nothing(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('[library]\ncells = ["resistor_array_high_po_w1p41_l2p05_g4x2_d2",'
                      ' "resistor_array_nokit_w1p41_l2p05_g4x2_d2"]\n')
    out = tmp_path / "build"
    assert main(["build", str(config), "--out", str(out)]) == 1
    assert not out.exists() or not any(out.rglob("*.*"))


def test_tcl_check_rejects(tmp_path):
    script = library.generator_script("resistor_array", "device nokit cell unknown", tmp_path / "unknown.gds")
    with pytest.raises(magic.MagicError, match="nokit"):
        magic.run(script, tmp_path)
    assert not (tmp_path / "unknown.gds").exists()


# ----------------------------------------------------------------------------
# Names, placement and netlist
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(ARRAYS.values()))
def test_name_round_trip(cell):
    array = ResistorArray.from_name(cell)
    assert array.name == cell
    assert library.primitive(cell) == array


@pytest.mark.parametrize("name", [
    "resistor_array_nokit_w1p41_l2p05_g4x2_d2",
    "resistor_array_high_po_w1p41_l2p05_g4_d2",
    "resistor_array_high_po_w1p410_l2p05_g4x2_d2",
    "resistor_array_high_po_w1p41_l2p05_g3x1_d2",
])
def test_bad_names(name):
    with pytest.raises(ValueError):
        library.primitive(name)


def test_netlist_chains_groups_and_ties_dummies():
    array = ResistorArray.from_name(ARRAYS["r1"])
    text = array.netlist()
    assert f".subckt {array.name} A1 A2 B1 B2 VSS" in text
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    chain_a = [row[1:3] for row in rows if row[0].startswith("XRA")]
    assert chain_a == [["A1", "NA1"], ["NA1", "NA2"], ["NA2", "NA3"], ["NA3", "A2"]]
    assert [row[1:3] for row in rows if row[0].startswith("XRB")] == [["B1", "NB1"], ["NB1", "B2"]]
    dummies = [row for row in rows if row[0].startswith("XRD")]
    assert len(dummies) == 2 * array.dummies and all(row[1:4] == ["VSS"] * 3 for row in dummies)
    assert all(row[4:] == ["sky130_fd_pr__res_high_po_1p41", "l=2.05"] for row in rows)
    assert array.pattern == "ABAABA"
    assert "m=" not in text


def test_generic_unit_has_no_body():
    array = ResistorArray.from_name(ARRAYS["r3"])
    rows = [line.split() for line in array.netlist().splitlines() if line.startswith("X")]
    assert all(row[3:] == ["sky130_fd_pr__res_generic_po", "w=1", "l=8"] for row in rows)


# ----------------------------------------------------------------------------
# Testbench, with group resistors in place of the arrays
# ----------------------------------------------------------------------------

class TestBench(RatioBench):
    # r1 places its larger group first and r2 second
    deck    = DECK
    groups  = GROUPS
    garbled = CASES / "resarray_garbled.sp"
    probe   = ("v({$tag}_b)", "v({$tag}_absent)")
    unit    = 1000
    zero    = 1e-6
    rel     = 1e-4
    orders  = ("r1", "r2")

    def tags(self):
        return list(ARRAYS)

    def counts(self, tag):
        return ResistorArray.from_name(ARRAYS[tag]).groups

    def values(self, first, second):
        return first, second

    def stand_in_deck(self, values, include=None):
        """The testbench with every array replaced by two resistors, values[tag] = (Ra, Rb) in ohm."""
        def replace(match):
            tag, nodes, _ = match.groups()
            first, second = values[tag]
            return f"x{tag}{nodes}  resarray_groups  ra={first} rb={second}"

        body, count = INSTANCE.subn(replace, DECK.read_text())
        assert count == len(ARRAYS), f"{DECK.name} places {count} arrays, expected {len(ARRAYS)}"
        return with_models(body, include or GROUPS)

    def test_deck_places_every_array_once(self):
        placed = INSTANCE.findall(DECK.read_text())
        assert sorted(tag for tag, _, _ in placed) == sorted(ARRAYS)
        for tag, nodes, cell in placed:
            assert cell == ARRAYS[tag]
            assert nodes.split() == [f"{tag}_a", "0", f"{tag}_b", "0", "0"]

    def test_deck_forces_the_current_it_divides_by(self):
        text = DECK.read_text()
        for tag in ARRAYS:
            source = re.search(rf"(?m)^\.param i_{tag} = (\d+)u$", text)
            divisor = re.search(rf"(?m)^let i_{tag} = (\d+)e-6$", text)
            assert source and divisor and source[1] == divisor[1], f"{tag} forces one current and divides by another"
            assert re.search(rf"(?m)^ir{tag[1:]}_a\s+vdd\s+{tag}_a\s+{{i_{tag}}}$", text)
            assert re.search(rf"(?m)^ir{tag[1:]}_b\s+vdd\s+{tag}_b\s+{{i_{tag}}}$", text)

    def test_each_array_reports_its_own_values(self, tmp_path):
        values = {"r1": (3012, 1500), "r2": (25000, 50000), "r3": (2400, 1590)}
        names = [f"r_{group}_ohm_{tag}" for tag in ARRAYS for group in "ab"]
        figures = self.run_deck(self.stand_in_deck(values), tmp_path, (ERROR, *names))
        for tag, (first, second) in values.items():
            assert figures[f"r_a_ohm_{tag}"] == [pytest.approx(first, rel=1e-6)]
            assert figures[f"r_b_ohm_{tag}"] == [pytest.approx(second, rel=1e-6)]
        expected = [pytest.approx(ratio_error_pct(*values[tag], self.drawn_ratio(tag)), rel=1e-4) for tag in ARRAYS]
        assert figures[ERROR] == expected


# ----------------------------------------------------------------------------
# Hand calculation on the schematic
# ----------------------------------------------------------------------------

def model_number(text, pattern, source):
    match = re.search(pattern, text)
    assert match, f"no {pattern} in {source}"
    return float(match[1])


def test_group_resistance_matches_sheet_and_contact(tmp_path):
    """Group A of r1 on its schematic, against the kit's res_high_po parameters at tt."""
    netlist = tmp_path / "arrays.spice"
    netlist.write_text("\n".join(ResistorArray.from_name(cell).netlist() for cell in ARRAYS.values()))
    figures = spice.run(with_models(DECK.read_text(), netlist), tmp_path / "bench", (ERROR, "r_a_ohm_r1"), DECK.name)

    continuous = kit_models().parent / "continuous"
    nominal = continuous / "parameters_res_nom.spice"
    sheet_ohm = model_number(nominal.read_text(), r"sw_sky130_fd_pr__res_high_po_rs = \{([0-9.]+)", nominal)
    models = continuous / "models_resistors.spice"
    text = models.read_text()
    body = text[text.index(".subckt  sky130_fd_pr__res_high_po "):]
    body = body[:body.index(".ends")]
    head_ohm = model_number(body, r"rhead_ps = ([0-9.]+)", models)
    width_bias = model_number(body, r"rbody_dw = \{(-?[0-9.]+)", models)
    length_bias = model_number(body, r"leff = \{l\+([0-9.]+)\}", models)
    head_width_bias = model_number(body, r"w = \{weff\+([0-9.]+)\}", models)

    # The body is sheet resistance times its squares, and each unit has one
    # head, the contact resistance, one um long and a little wider.
    array = ResistorArray.from_name(ARRAYS["r1"])
    width = array.w + width_bias
    unit = sheet_ohm * (array.l + length_bias) / width + head_ohm / (width + head_width_bias)
    expected = array.groups[0] * unit

    assert 2800 < expected < 3200
    assert figures["r_a_ohm_r1"] == [pytest.approx(expected, rel=0.05)]
    # and the schematic holds the drawn ratio
    assert all(value < 0.01 for value in figures[ERROR])
