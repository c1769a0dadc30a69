# ----------------------------------------------------------------------------
# test_mim_array.py    MIM array parameters, views and ratio testbench
# ----------------------------------------------------------------------------

import dataclasses
import re

import pytest

from benchutil import CASES, ERROR, ROOT, RatioBench, ratio_error_pct
from stimlayout import ParameterError, library, magic, spice
from stimlayout.__main__ import main
from stimlayout.mim_array import MimArray, palindrome
from stimlayout.spice import kit_models, with_models

DECK = ROOT / "benches" / "mim.sp"
GROUPS = CASES / "mim_groups.sp"

# tag: (cell, first group, second group)
COMPARISONS = {
    "m1": ("mim_array_w11_l11_g8x2_r2_c5", "A", "B"),
    "m2": ("mim_array_w8_l8_g16x2_r2_c9", "A", "B"),
    "m3b": ("mim_array_w5_l5_g4x4x4_r2_c6", "A", "B"),
    "m3c": ("mim_array_w5_l5_g4x4x4_r2_c6", "A", "C"),
    "m4": ("mim_array_w11_l11_g16x48_r8_c8", "A", "B"),
}
COPIES = ("ta", "tb", "ba", "bb")

INSTANCE = re.compile(r"(?m)^x(m\d[bc]?)(t[ab]|b[ab])((?:[ \t]+\S+)+?)[ \t]+(mim_array_\w+)[ \t]*$")


# ----------------------------------------------------------------------------
# Rejected parameter sets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, parameter, rule", [
    ({"w": 1.995}, "w", "under the kit's least MIM side"),
    ({"l": 1.5}, "l", "under the kit's least MIM side"),
    ({"w": 30.01}, "w", "over the kit's largest MIM side"),
    ({"w": 0}, "w", "must be positive"),
    ({"l": -11}, "l", "must be positive"),
    ({"w": "11u"}, "w", "not a number"),
    ({"l": None}, "l", "not a number"),
    ({"w": float("inf")}, "w", "not a finite number"),
    ({"w": 11.005}, "w", "off the 10 nm grid"),
    ({"rows": 0}, "rows", "must be positive"),
    ({"cols": -5}, "cols", "must be positive"),
    ({"rows": 2.5}, "rows", "not a whole number"),
    ({"cols": "5"}, "cols", "not a whole number"),
    ({"groups": (8, 0)}, "groups", "must be positive"),
    ({"groups": (8, -2)}, "groups", "must be positive"),
    ({"groups": (8, "2")}, "groups", "not a whole number"),
    ({"groups": "8x2"}, "groups", "not a list of unit counts"),
    ({"groups": (10,)}, "groups", "2 to 6"),
    ({"groups": (6, 2)}, "groups", "do not fill"),
    ({"groups": (7, 3)}, "groups", "cannot be placed in common centroid in 2 rows"),
    ({"groups": (6, 6), "cols": 6}, "groups", "cannot be placed in common centroid in 2 rows by 6 columns"),
    ({"groups": (3, 3), "rows": 1, "cols": 6}, "groups", "cannot be placed in common centroid"),
    ({"quiet": "C"}, "quiet", "not empty or the letter of one of the groups A, B"),
    ({"quiet": "a"}, "quiet", "not empty or the letter"),
    ({"quiet": "AB"}, "quiet", "not empty or the letter"),
    ({"quiet": 1}, "quiet", "not empty or the letter"),
    ({"quiet": None}, "quiet", "not empty or the letter"),
])
def test_rejected(change, parameter, rule):
    with pytest.raises(ParameterError) as caught:
        MimArray(**change)
    assert caught.value.parameter == parameter
    assert rule in caught.value.rule
    assert parameter in str(caught.value)


@pytest.mark.parametrize("change", [
    {"w": 2, "l": 2}, {"w": 30, "l": 30}, {"groups": (4, 2, 4), "rows": 2, "cols": 5},
    {"groups": (3, 2), "rows": 1, "cols": 5}, {"groups": (2, 8)},
    {"quiet": "B"}, {"groups": (4, 4, 4), "cols": 6, "quiet": "C"},
])
def test_accepted_at_the_limit(change):
    MimArray(**change)


def test_bad_cell_writes_nothing(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('[library]\ncells = ["mim_array_w11_l11_g8x2_r2_c5", "mim_array_w1p5_l11_g8x2_r2_c5"]\n')
    out = tmp_path / "build"
    assert main(["build", str(config), "--out", str(out)]) == 1
    assert not out.exists() or not any(out.rglob("*.*"))


def test_tcl_check_rejects(tmp_path):
    script = library.generator_script("mim_array", "groups {6 4} rows 2 cols 5 pattern AABAA cell lopsided",
                                      tmp_path / "lopsided.gds")
    with pytest.raises(magic.MagicError, match="common centroid"):
        magic.run(script, tmp_path)
    assert not (tmp_path / "lopsided.gds").exists()


@pytest.mark.parametrize("quiet", ["C", "AB"])
def test_tcl_check_rejects_a_quiet_letter_outside_the_groups(tmp_path, quiet):
    script = library.generator_script("mim_array", f"groups {{8 2}} rows 2 cols 5 pattern AABAA quiet {quiet} cell loud",
                                      tmp_path / "loud.gds")
    with pytest.raises(magic.MagicError, match="quiet"):
        magic.run(script, tmp_path)
    assert not (tmp_path / "loud.gds").exists()


# ----------------------------------------------------------------------------
# Names and placement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted({cell for cell, _, _ in COMPARISONS.values()} |
                                        {"mim_array_w2_l2_g4x4x4_r2_c6", "mim_array_w7p07_l7p07_g20x10x5_r5_c7_qa"}))
def test_name_round_trip(cell):
    array = MimArray.from_name(cell)
    assert array.name == cell
    assert library.primitive(cell) == array


@pytest.mark.parametrize("name", [
    "mim_array_w11_l11_g8_r2_c5",
    "mim_array_w11p0_l11_g8x2_r2_c5",
    "mim_array_w11_l11_g8x2_r2",
    "mim_array_w1p5_l11_g8x2_r2_c5",
    "mim_array_w11_l11_g8x2_r2_c5_qc",
    "mim_array_w11_l11_g8x2_r2_c5_qA",
    "mim_array_w11_l11_g8x2_r2_c5_q",
])
def test_bad_names(name):
    with pytest.raises(ValueError):
        library.primitive(name)


@pytest.mark.parametrize("counts", [(4, 1), (1, 4), (2, 2, 2), (3, 2), (6, 2, 1), (1, 8)])
def test_every_group_shares_the_centre(counts):
    pattern = palindrome(list(counts))
    assert pattern == pattern[::-1]
    centre = (len(pattern) - 1) / 2
    for letter, count in zip("ABCDEF", counts):
        places = [index for index, found in enumerate(pattern) if found == letter]
        assert len(places) == count
        assert sum(places) / count == pytest.approx(centre)


def test_netlist_counts_units_and_dummy_ring():
    array = MimArray(11, 11, (8, 2), 2, 5)
    text = array.netlist()
    assert f".subckt {array.name} TA BA TB BB DUMMY" in text
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert sum(row[1:3] == ["TA", "BA"] for row in rows) == 8
    assert sum(row[1:3] == ["TB", "BB"] for row in rows) == 2
    # a ring one unit wide around 2 x 5 units
    assert sum(row[1:3] == ["DUMMY", "DUMMY"] for row in rows) == 4 * 7 - 2 * 5
    assert all(row[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=11", "l=11"] for row in rows)
    assert "m=" not in text


# ----------------------------------------------------------------------------
# Quiet top plate, on a flat extraction with every coupling capacitor
# ----------------------------------------------------------------------------

# The quiet plate's bound, and the least coupling that the plain drawing of
# the same array shows between the same plates, in aF
QUIET_AF = 5.0
PLAIN_AF = 50.0

EXTRACT = """\
gds read {gds}
load {cell}
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o {cell}.spice
"""

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


def extracted(array, folder):
    """(couplings in aF by pair of nets, units by pair of plates) of one array's flat extraction."""
    paths = library.build(array, folder)
    magic.run(EXTRACT.format(gds=paths["gds"].resolve(), cell=array.name), folder / "extract")
    text = (folder / "extract" / f"{array.name}.spice").read_text()
    couplings = {}
    for first, second, value in re.findall(r"(?m)^C\d+ (\S+) (\S+) ([0-9.e+-]+[afp]?)\s*$", text):
        number = float(value.rstrip("afp")) * SCALE.get(value[-1], 1.0)
        pair = frozenset((first, second))
        couplings[pair] = couplings.get(pair, 0.0) + number * 1e18
    units = {}
    for top, bottom in re.findall(r"(?m)^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 ", text):
        units[(top, bottom)] = units.get((top, bottom), 0) + 1
    return couplings, units


@pytest.mark.parametrize("quiet", ["A", "C"])
def test_quiet_top_plate_is_kept_from_the_other_top_plates(tmp_path, quiet):
    plain = MimArray(5, 5, (4, 4, 4), 2, 6)
    kept = dataclasses.replace(plain, quiet=quiet)
    loud, _ = extracted(plain, tmp_path / "plain")
    couplings, units = extracted(kept, tmp_path / "quiet")

    others = [f"T{letter}" for letter in plain.letters if letter != quiet]
    for other in others:
        assert loud[frozenset((f"T{quiet}", other))] > PLAIN_AF, f"T{quiet} to {other} in the plain drawing"
    for pair, value in couplings.items():
        if f"T{quiet}" in pair and not pair & {f"B{quiet}", "DUMMY", "VSUBS"}:
            assert value < QUIET_AF, f"{' to '.join(sorted(pair))}"
    assert couplings[frozenset(others)] > PLAIN_AF / 2

    # every unit on its own plates, the ring on DUMMY
    assert units == {**{(f"T{letter}", f"B{letter}"): size for letter, size in zip(plain.letters, plain.groups)},
                     ("DUMMY", "DUMMY"): plain.dummies}


# ----------------------------------------------------------------------------
# Testbench, with group capacitors in place of the arrays
# ----------------------------------------------------------------------------

class TestBench(RatioBench):
    # m1 places its larger group first and m4 second
    deck    = DECK
    groups  = GROUPS
    garbled = CASES / "mim_garbled.sp"
    probe   = ("i(v{$tag}_tb)", "i(v{$tag}_absent)")
    unit    = 100
    zero    = 1e-3
    rel     = 1e-3
    orders  = ("m1", "m4")

    def tags(self):
        return list(COMPARISONS)

    def counts(self, tag):
        cell, first, second = COMPARISONS[tag]
        array = MimArray.from_name(cell)
        return array.groups[array.letters.index(first)], array.groups[array.letters.index(second)]

    def values(self, first, second, top=1e-6, bottom=1e-6):
        return first, second, top, bottom

    def stand_in_deck(self, values, include=None):
        """The testbench with every array replaced by group capacitors.

        values[tag] = (C first, C second, top parasitic, bottom parasitic) in fF.
        The parasitics are put on the second group, so its top and bottom
        readings differ from each other.
        """
        def replace(match):
            tag, _, nodes, cell = match.groups()
            array = MimArray.from_name(cell)
            first, second, top, bottom = values[tag]
            _, one, two = COMPARISONS[tag]
            sizes = {letter.lower(): 1000.0 for letter in array.letters}
            sizes[one.lower()] = first
            sizes[two.lower()] = second
            parameters = [f"c{letter}={size}f" for letter, size in sizes.items()]
            parameters += [f"pt{letter}=1e-6f pb{letter}=1e-6f" for letter in sizes]
            parameters += [f"pt{two.lower()}={top}f pb{two.lower()}={bottom}f"]
            return f"{match[0].split()[0]}{nodes}  mim_groups_{len(array.letters)}  {' '.join(parameters)}"

        body, count = INSTANCE.subn(replace, DECK.read_text())
        assert count == len(COPIES) * len(COMPARISONS), f"{DECK.name} places {count} arrays"
        return with_models(body, include or GROUPS)

    def test_deck_drives_each_plate_of_both_groups(self):
        placed = INSTANCE.findall(DECK.read_text())
        for tag, (cell, first, second) in COMPARISONS.items():
            ports = MimArray.from_name(cell).ports
            copies = {copy: nodes.split() for found, copy, nodes, name in placed if found == tag and name == cell}
            assert sorted(copies) == sorted(COPIES), f"{tag} places {sorted(copies)}"
            for copy, nodes in copies.items():
                assert len(nodes) == len(ports), f"{tag}{copy} takes {len(ports)} ports"
                plate = "T" if copy[0] == "t" else "B"
                letter = first if copy[1] == "a" else second
                driven = [port for port, node in zip(ports, nodes) if node != "mid"]
                assert driven == [f"{plate}{letter}"], f"{tag}{copy} drives {driven}"
                assert nodes[ports.index(f"{plate}{letter}")] == f"{tag}_{copy}"

    @pytest.mark.parametrize("top, bottom", [(0.3, 0.1), (0.1, 0.3)], ids=["top_worse", "bottom_worse"])
    def test_larger_plate_error_is_picked(self, tmp_path, top, bottom):
        values = {tag: self.values(100 * self.drawn_ratio(tag), 100, top, bottom) for tag in COMPARISONS}
        figures = self.run_deck(self.stand_in_deck(values), tmp_path)
        worse = ratio_error_pct(100, 100 + max(top, bottom), 1)
        assert figures[ERROR] == [pytest.approx(worse, rel=1e-3)] * len(COMPARISONS)

    def test_each_comparison_reports_its_own_values(self, tmp_path):
        values = {"m1": (800, 200, 1e-6, 1e-6), "m2": (1608, 100, 1e-6, 1e-6), "m3b": (50, 50.1, 1e-6, 1e-6),
                  "m3c": (50, 50, 0.2, 1e-6), "m4": (100, 301, 1e-6, 0.5)}
        names = [f"c_{plate}_{group}_ff_{tag}" for tag in COMPARISONS for plate in ("top", "bottom") for group in "ab"]
        figures = self.run_deck(self.stand_in_deck(values), tmp_path, (ERROR, *names))
        expected = []
        for tag, (first, second, top, bottom) in values.items():
            assert figures[f"c_top_a_ff_{tag}"] == [pytest.approx(first, rel=1e-3)]
            assert figures[f"c_top_b_ff_{tag}"] == [pytest.approx(second + top, rel=1e-3)]
            assert figures[f"c_bottom_b_ff_{tag}"] == [pytest.approx(second + bottom, rel=1e-3)]
            drawn = self.drawn_ratio(tag)
            errors = [ratio_error_pct(first, second + parasitic, drawn) for parasitic in (top, bottom)]
            expected.append(pytest.approx(max(errors), rel=1e-3, abs=1e-6))
        assert figures[ERROR] == expected


# ----------------------------------------------------------------------------
# Hand calculation on the schematic
# ----------------------------------------------------------------------------

def kit_parameter(path, name):
    match = re.search(rf"(?m)^\+?\s*{name}\s*=\s*([-+0-9.eE]+)", path.read_text())
    assert match, f"no {name} in {path}"
    return float(match[1])


def test_group_capacitance_matches_area_and_fringe(tmp_path):
    """Group A of m1 on its schematic, against the kit's area and fringe capacitance at tt."""
    netlist = tmp_path / "arrays.spice"
    cells = sorted({cell for cell, _, _ in COMPARISONS.values()})
    netlist.write_text("\n".join(MimArray.from_name(cell).netlist() for cell in cells))
    figures = spice.run(with_models(DECK.read_text(), netlist), tmp_path / "bench", (ERROR, "c_top_a_ff_m1"), DECK.name)

    lin = kit_models().parent / "rescap" / "res_typical__cap_typical__lin.spice"
    area_f_um2 = kit_parameter(lin, "camimc")
    fringe_f_um = kit_parameter(lin, "cpmimc")
    array = MimArray.from_name(COMPARISONS["m1"][0])
    unit = area_f_um2 * array.w * array.l + fringe_f_um * 2 * (array.w + array.l)
    expected_ff = array.groups[0] * unit * 1e15

    assert 1900 < expected_ff < 2100
    assert figures["c_top_a_ff_m1"] == [pytest.approx(expected_ff, rel=0.05)]
    # and the schematic holds the drawn ratio
    assert all(value < 0.01 for value in figures[ERROR])


# ----------------------------------------------------------------------------
# Deck of the 2 um array
# ----------------------------------------------------------------------------

def analysis(deck):
    """The control block of a deck, with its comparison tags and unit counts left out."""
    block = deck.read_text().split(".control", 1)[1]
    block = re.sub(r"(?m)^let n[ab]_\w+ = \d+\n", "", block)
    return re.sub(r"(?m)^foreach tag .*$", "foreach tag", block)


def test_small_deck_measures_as_the_main_deck():
    small = DECK.with_name("mim_small.sp")
    assert analysis(small) == analysis(DECK)
    assert set(re.findall(r"mim_array_\w+", small.read_text())) == {"mim_array_w2_l2_g4x4x4_r2_c6"}
