# ----------------------------------------------------------------------------
# test_read_bench.py    read and margin decks on the trim schematic
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from benchutil import load_bench, made_netlist
from deckutil import parameters, statements
from stimlayout import spice, trim_sizing

ROOT = Path(__file__).resolve().parents[1]
READ = ROOT / "benches" / "read.sp"
MARGIN = ROOT / "benches" / "read_margin.sp"
WORDS = ("0000", "1111", "0101", "1010")

read_bits = load_bench("read_bits")
read_margin = load_bench("read_margin")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return made_netlist("trim", tmp_path_factory.mktemp("build"))


def corner(name):
    return next(at for at in trim_sizing.corners() if at.name == name)


def run_deck(deck, netlist, folder, at="tt", replace=()):
    """A deck at one corner as signoff lays it out: models, cells, the deck, the corner's supply last."""
    at = corner(at)
    title, body = deck.read_text().split("\n", 1)
    for old, new in replace:
        assert old in body, old
        body = body.replace(old, new)
    body = re.sub(r"(?m)^\.end$", f".param vdd = {at.vdd:g}\n.end", body)
    text = f'{title}\n{trim_sizing.header(at)}.include "{netlist}"\n{body}'
    return spice.run_log(text, folder, deck.name)


def read_figures(log):
    return read_bits.figures(read_bits.read_log(log))


@pytest.fixture(scope="module")
def read_tt(netlist, tmp_path_factory):
    return read_figures(run_deck(READ, netlist, tmp_path_factory.mktemp("read")))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("deck", [READ, MARGIN], ids=["read", "margin"])
def test_fuses_are_the_studys(deck):
    _, lengths, _ = trim_sizing.read_sizes()
    names = parameters(deck.read_text())
    assert names["l_intact"] == pytest.approx(lengths["intact_l"])
    assert names["l_blown"] == pytest.approx(lengths["blown_l"])
    device = lengths["device"]
    fuses = [line for line in statements(deck.read_text()) if line.lower().startswith("xfuse")]
    assert fuses and all(f" {device} " in f" {line} " for line in fuses)


@pytest.mark.parametrize("deck", [READ, MARGIN], ids=["read", "margin"])
def test_deck_leaves_models_and_cells_to_signoff(deck):
    text = deck.read_text()
    assert not re.search(r"(?im)^\s*\.(lib|temp|include|inc|subckt)\b", text)
    assert re.search(r"(?m)^\.options .*gmin=1e-15", text)


@pytest.mark.parametrize("deck", [READ, MARGIN], ids=["read", "margin"])
def test_strobe_and_read_time(deck):
    # VDD up in 10 us, RD pulsed after it, Q read 5 us after RD has fallen
    names = parameters(deck.read_text())
    assert names["t_ramp"] == pytest.approx(10e-6)
    assert names["t_strobe"] >= names["t_ramp"]
    assert names["t_read"] == pytest.approx(names["t_strobe"] + 2 * names["edge"] + names["w_strobe"] + 5e-6)


def test_read_deck_holds_each_word():
    text = READ.read_text()
    for word in WORDS:
        for bit in range(4):
            length = "l_blown" if word[3 - bit] == "1" else "l_intact"
            assert re.search(rf"(?m)^xfuse_{word}_{bit}\s+m{word}_{bit}\s+0\s+0\s+\S+\s+l={{{length}}}$", text)
        assert re.search(rf"(?m)^x{word}\s+vdd_{word}\s+0\s+rd\s+(f{word}_\d\s+){{4}}(q{word}_\d\s+){{4}}trim$", text)


# ----------------------------------------------------------------------------
# Read on the schematic
# ----------------------------------------------------------------------------

def test_every_word_reads_right_at_tt(read_tt):
    assert read_tt["errors"] == 0
    assert 0 < read_tt["iq_hold_ua"] < 0.1


def test_read_current_against_the_closed_form(read_tt):
    # I = (VDD - latch drop) / R for an intact and a blown fuse at tt
    curves = trim_sizing.read_curves()["tt"]
    latch, lengths, _ = trim_sizing.read_sizes()
    reference = curves.resistance(lengths["reference_l"], lengths["units"])
    for figure, key in (("intact_ua", "intact_l"), ("blown_ua", "blown_l")):
        closed = trim_sizing.read_currents(curves, latch, curves.resistance(lengths[key]), reference)["fuse_a"]
        assert read_tt[figure] == pytest.approx(closed * 1e6, rel=0.2), figure


def test_latch_read_from_the_wrong_state(netlist, tmp_path):
    # VDD is up from the start and every latch holds the wrong word until RD
    states = []
    for word in WORDS:
        for bit in range(4):
            blown = word[3 - bit] == "1"
            fuse, reference = (0, 3.3) if blown else (3.3, 0)
            states.append(f"v(x{word}.a{bit})={fuse} v(x{word}.b{bit})={reference}")
    replace = [*((f"vdd_{word}  vdd_{word}  0  pwl(0 0 {{t_ramp}} {{vdd}})", f"vdd_{word}  vdd_{word}  0  {{vdd}}")
                 for word in WORDS),
               (".tran 50n {t_stop}", ".ic " + " ".join(states) + "\n.tran 50n {t_stop} uic")]
    before = ("meas tran rail find", "meas tran early find v(q1111_0) at=11e-6\necho \"early $&early\"\n"
                                     "meas tran rail find")
    log = run_deck(READ, netlist, tmp_path, replace=[*replace, before])
    assert float(re.search(r"(?m)^early (\S+)$", log)[1]) < 1.0
    assert read_figures(log)["errors"] == 0


def test_hold_current_against_an_operating_point(netlist, read_tt, tmp_path):
    # The same cells held in their words by .nodeset, with RD low, at DC
    states = []
    for word in WORDS:
        for bit in range(4):
            blown = word[3 - bit] == "1"
            fuse, reference = (3.3, 0) if blown else (0, 3.3)
            states.append(f"v(x{word}.a{bit})={fuse} v(x{word}.b{bit})={reference}")
    deck = tmp_path / "hold.sp"
    text = READ.read_text()
    text = re.sub(r"pwl\(0 0 \{t_ramp\} \{vdd\}\)", "{vdd}", text)
    text = text.replace("pwl(0 0 {t_strobe} 0", "0 pwl(0 0 {t_strobe} 0").split(".tran", 1)[0]
    text += ".nodeset " + " ".join(states) + "\n.control\nset num_threads = 1\nop\n"
    text += "".join(f"let held = -i(vdd_{word})\necho \"op_hold {word} $&held\"\n" for word in WORDS)
    text += ".endc\n.end\n"
    deck.write_text(text)
    log = run_deck(deck, netlist, tmp_path / "run")
    held = max(float(value) for value in re.findall(r"(?m)^op_hold \d+ (\S+)$", log))
    assert read_tt["iq_hold_ua"] == pytest.approx(held * 1e6, rel=0.2)


# ----------------------------------------------------------------------------
# Margin on the schematic
# ----------------------------------------------------------------------------

def test_margin_at_tt_against_the_reference(netlist, tmp_path):
    # The latch is drawn alike on both sides, so at tt it trips within a few
    # per cent of the reference, and the fuse's length there gives about the
    # reference's resistance.
    log = run_deck(MARGIN, netlist, tmp_path)
    figure = read_margin.figures(read_margin.read_log(log))["margin_ratio"]
    assert 1.0 <= figure < 1.03
    curves = trim_sizing.read_curves()["tt"]
    _, lengths, _ = trim_sizing.read_sizes()
    reference = curves.resistance(lengths["reference_l"], lengths["units"])
    for length in trim_sizing.trip_lengths(log).values():
        assert curves.resistance(length) == pytest.approx(reference, rel=0.03)
