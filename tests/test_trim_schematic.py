# ----------------------------------------------------------------------------
# test_trim_schematic.py    generated trim schematic, symbol and netlist
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from benchutil import made_netlist, make_netlist
from stimblocks import trim
from stimlayout import trim_sizing

ROOT = Path(__file__).resolve().parents[1]
PORTS = "VDD VSS RD F0 F1 F2 F3 Q0 Q1 Q2 Q3"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return made_netlist("trim", tmp_path_factory.mktemp("build")).read_text()


def devices(text):
    joined = re.sub(r"\n\+", " ", text)
    body = joined.split(".subckt", 1)[1].split("\n", 1)[1].split(".ends", 1)[0]
    return [line for line in body.splitlines() if line.strip() and not line.startswith("*")]


# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------

def test_committed_schematic_is_generated():
    assert trim.SCHEMATIC.read_text() == trim.schematic_text()


def test_committed_symbol_is_generated():
    assert trim.SYMBOL.read_text() == trim.symbol_file_text()
    assert "spice_primitive" not in trim.SYMBOL.read_text()


def test_garbled_sizes_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(trim_sizing.SIZES.read_text().replace("[device.MC]", "[device.MCX]"))
    with pytest.raises(trim.TrimSchematicError, match="MC"):
        trim.schematic_text(path)
    with pytest.raises(trim.TrimSchematicError):
        trim.schematic_text(tmp_path / "absent.toml")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_subcircuit_and_ports(netlist):
    assert re.findall(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", netlist) == [("trim", PORTS)]


def test_only_kit_devices(netlist):
    lines = devices(netlist)
    mos = [line for line in lines if re.match(r"(?i)x\w+\s+(\S+\s+){4}sky130_fd_pr__[np]fet_g5v0d10v5\s", line)]
    resistors = [line for line in lines if re.match(r"(?i)x\w+\s+(\S+\s+){3}sky130_fd_pr__res_high_po_1p41\s", line)]
    assert len(mos) + len(resistors) == len(lines)

    # per bit: two precharge switches, the cross-coupled pair of each type,
    # two inverters, two capacitors and the two end dummies of the NMOS
    # pair; and the RD inverter
    assert len(mos) == 4 * 14 + 2
    assert len(resistors) == 4 * 2


def test_sizes_reach_the_netlist(netlist):
    latch, lengths, parts = trim_sizing.read_sizes()
    joined = re.sub(r"\n\+", " ", netlist)
    pair = re.search(r"(?im)^XMNA0 a0 b0 F0 VSS \S+ L=(\S+) W=(\S+) ", joined)
    assert (float(pair[1]), float(pair[2])) == (latch.pair_l, latch.pair_w)
    switch = re.search(r"(?im)^XMPCB2 b2 rdb VDD VDD \S+ L=(\S+) W=(\S+) ", joined)
    assert (float(switch[1]), float(switch[2])) == (latch.precharge_l, latch.precharge_w)
    reference = re.findall(r"(?im)^XRREF3_\d (.*) sky130_fd_pr__res_high_po_1p41 L=(\S+) ", joined)
    assert [float(length) for _, length in reference] == [lengths["reference_l"]] * 2
    assert {frozenset(nets.split()) for nets, _ in reference} == {frozenset({"s3", "r3_1", "VSS"}),
                                                                  frozenset({"r3_1", "VSS"})}


def test_latch_is_cross_coupled_on_fuse_and_reference(netlist):
    joined = re.sub(r"\n\+", " ", netlist)
    for bit in range(4):
        assert re.search(rf"(?m)^XMNA{bit} a{bit} b{bit} F{bit} VSS ", joined)
        assert re.search(rf"(?m)^XMNB{bit} b{bit} a{bit} s{bit} VSS ", joined)
        assert re.search(rf"(?m)^XMPA{bit} a{bit} b{bit} VDD VDD ", joined)
        assert re.search(rf"(?m)^XMPB{bit} b{bit} a{bit} VDD VDD ", joined)
        assert re.search(rf"(?m)^XMQP{bit} Q{bit} b{bit} VDD VDD ", joined)
        assert re.search(rf"(?m)^XMQN{bit} Q{bit} b{bit} VSS VSS ", joined)


def test_end_dummies_sit_on_the_pairs_sources(netlist):
    latch, _, _ = trim_sizing.read_sizes()
    joined = re.sub(r"\n\+", " ", netlist)
    for bit in range(4):
        for side, source in (("A", f"F{bit}"), ("B", f"s{bit}")):
            dummy = re.search(rf"(?m)^XMDUM{side}{bit} {source} VSS VSS VSS \S+ L=(\S+) W=(\S+) nf=1 ", joined)
            assert dummy, f"MDUM{side}{bit}"
            assert (float(dummy[1]), float(dummy[2])) == (latch.pair_l, latch.pair_w / trim.PAIR_FINGERS)


# ----------------------------------------------------------------------------
# Make rule
# ----------------------------------------------------------------------------

def project_copy(folder):
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    shutil.copytree(ROOT / "xschem", folder / "xschem")
    return folder / "xschem" / "trim.sch"


def test_make_rule_fails_on_a_broken_schematic(tmp_path):
    schematic = project_copy(tmp_path)
    schematic.write_text(schematic.read_text().replace("sky130_fd_pr/res_high_po_1p41.sym", "nokit/res.sym"))

    # a second run must not take a partial netlist for an up-to-date one
    for _ in range(2):
        done = make_netlist("trim", "build", tmp_path)
        assert done.returncode != 0
        assert "no whole netlist of xschem/trim.sch" in done.stderr
        assert not (tmp_path / "build" / "spice" / "trim.spice").exists()
