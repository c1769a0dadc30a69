# ----------------------------------------------------------------------------
# test_pattern_bench.py    four channels written in turn on one line
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from deckutil import csparams, element, parameters, pulses, pwl, statements, with_stand_in
from stimlayout import spice

ROOT     = Path(__file__).resolve().parents[1]
CASES    = Path(__file__).resolve().parent / "cases"
DECK     = ROOT / "benches" / "pattern.sp"
STAND_IN = CASES / "driver_ideal.spice"

CHANNELS = (1, 2, 3, 4)
WRITTEN_UA = (250, 10, 130, 60)
LIMIT_PCT = 1.0
TURN = 100e-9
WRITE = 20e-6
READ = 5e-6
CORNER_VDD = (3.135, 3.3, 3.465)

# Twins see the same write, so the stand-in's own error cancels to within
# Newton's reltol.
ERROR_TOL_PCT = 0.002


def planted(shared=None, alone=None):
    """Instance lines of the deck with gains set on the stand-in, as {channel: gain}."""
    replace = []
    for side, gains in (("shared", shared or {}), ("alone", alone or {})):
        for channel, gain in gains.items():
            line = element(DECK.read_text(), f"x{side}_ch{channel}")
            replace.append((line, f"{line} gain={gain}"))
    return replace


def figures(tmp_path, shared=None, alone=None, include=STAND_IN):
    text = with_stand_in(DECK, include, replace=planted(shared, alone))
    names = ("errors", *(f"pattern_ch{channel}_pct" for channel in CHANNELS))
    return spice.run(text, tmp_path, names, "pattern.sp")


def error_pct(found, channel):
    (value,) = found[f"pattern_ch{channel}_pct"]
    return value


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", CORNER_VDD)
def test_shared_dac_writes_the_pattern_in_turn(vdd):
    text = DECK.read_text()
    names = parameters(text, vdd=vdd)
    nodes, dac = pwl(text, "idac_shared", names)
    assert nodes == ("0", "line")
    writes = pulses(dac)
    assert [pulse[4] for pulse in writes] == pytest.approx([current * 1e-6 for current in WRITTEN_UA], rel=1e-9)

    strobes = [pulses(pwl(text, f"vwr{channel}", names)[1]) for channel in CHANNELS]
    assert all(len(strobe) == 1 for strobe in strobes)
    strobes = [strobe[0] for strobe in strobes]
    for write, strobe in zip(writes, strobes):
        assert write[:4] == pytest.approx(strobe[:4], rel=1e-9)
        assert strobe[4] == vdd
        assert strobe[2] - strobe[1] >= WRITE * (1 - 1e-9)
    for before, after in zip(strobes, strobes[1:]):
        assert after[0] - before[3] >= TURN * (1 - 1e-9)

    _, enable = pwl(text, "ven", names)
    assert enable[1][0] > strobes[-1][3]
    assert enable[-1] == (pytest.approx(enable[1][0] + names["edge"]), vdd)
    assert csparams(text, names)["t_read_at"] == pytest.approx(enable[1][0] + READ, rel=1e-9)


def test_each_twin_is_written_alone_with_its_channel():
    text = DECK.read_text()
    names = parameters(text)
    _, dac = pwl(text, "idac_shared", names)
    for channel, write in zip(CHANNELS, pulses(dac)):
        nodes, alone = pwl(text, f"idac_alone_ch{channel}", names)
        assert nodes == ("0", f"line_ch{channel}")
        assert pulses(alone) == [pytest.approx(write, rel=1e-9)]
        assert element(text, f"cline_alone_ch{channel}").split()[1:] == [f"line_ch{channel}", "0", "0.5p"]


def test_instances_share_one_line_and_one_enable():
    text = DECK.read_text()
    assert element(text, "cline_shared").split()[1:] == ["line", "0", "0.5p"]
    for channel in CHANNELS:
        for side, line in (("shared", "line"), ("alone", f"line_ch{channel}")):
            tag = f"{side}_ch{channel}"
            driver = element(text, f"x{tag}").split()
            assert driver[1:] == ["vdd", "0", line, "vin", f"ibias_{tag}", f"wr{channel}", "en", f"out_{tag}", "driver"]
            assert element(text, f"ibias_{tag}").split()[1:] == ["vdd", f"ibias_{tag}", "{ibias}"]
            assert element(text, f"vload_{tag}").split()[1:] == ["vdd", f"load_{tag}", "0"]
            assert element(text, f"rload_{tag}").split()[1:] == [f"load_{tag}", f"out_{tag}", "10k"]
    lines = [line.split()[3] for line in statements(text) if line.lower().endswith(" driver")]
    assert lines.count("line") == 4 and len(lines) == 8


def test_stored_nets_start_from_zero():
    found = set()
    for line in statements(DECK.read_text()):
        if line.lower().startswith(".ic"):
            found |= set(re.findall(r"v\((\w+\.\w+)\)=0\b", line))
    assert found == {f"x{side}_ch{channel}.{net}" for side in ("shared", "alone") for channel in CHANNELS
                     for net in ("gate", "mem", "cact")}


# ----------------------------------------------------------------------------
# Figures on the ideal stand-in
# ----------------------------------------------------------------------------

def test_ideal_channels_match_their_twins(tmp_path):
    found = figures(tmp_path)
    assert found["errors"] == [0]
    for channel, written in zip(CHANNELS, WRITTEN_UA):
        assert found[f"pattern_ch{channel}_ua"] == [pytest.approx(written, rel=2e-3)]
        assert found[f"alone_ch{channel}_ua"] == [pytest.approx(written, rel=2e-3)]
        assert abs(error_pct(found, channel)) < ERROR_TOL_PCT


@pytest.mark.parametrize("channel", CHANNELS)
def test_error_is_traced_to_its_channel(tmp_path, channel):
    found = figures(tmp_path, shared={channel: 1.03})
    assert found["errors"] == [1]
    for other in CHANNELS:
        expected = 3.0 if other == channel else 0.0
        assert error_pct(found, other) == pytest.approx(expected, abs=ERROR_TOL_PCT)


@pytest.mark.parametrize("side, gain, expected, counted", [
    ("shared", 1.0102, 1.02, True),
    ("shared", 1.0098, 0.98, False),
    ("shared", 0.9898, -1.02, True),
    ("shared", 0.9902, -0.98, False),
    ("alone", 1.0102, 100 * (1 / 1.0102 - 1), True),
    ("alone", 1.0098, 100 * (1 / 1.0098 - 1), False),
], ids=["shared_high_past", "shared_high_under", "shared_low_past", "shared_low_under", "twin_high_past",
        "twin_high_under"])
def test_limit(tmp_path, side, gain, expected, counted):
    found = figures(tmp_path, **{side: {3: gain}})
    assert error_pct(found, 3) == pytest.approx(expected, abs=ERROR_TOL_PCT)
    assert found["errors"] == [1 if counted else 0]


def test_errors_count_the_channels_past_the_limit(tmp_path):
    found = figures(tmp_path, shared={1: 1.03, 2: 0.97, 3: 1.005}, alone={4: 1.015})
    assert [error_pct(found, channel) for channel in CHANNELS] == pytest.approx(
        [3.0, -3.0, 0.5, 100 * (1 / 1.015 - 1)], abs=ERROR_TOL_PCT)
    assert found["errors"] == [3]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        figures(tmp_path, include=tmp_path / "absent.spice")


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(STAND_IN.read_text().replace("bout    OUT    VSS  I =", "bout    OUT    VSS  I"))
    with pytest.raises(spice.SpiceError):
        figures(tmp_path, include=garbled)


def test_failed_reading_fails_without_a_count(tmp_path):
    # The last twin's meter is renamed, so that channel cannot be read. The
    # run must fail, and neither that channel nor the count may be printed.
    meter = element(DECK.read_text(), "vload_alone_ch4")
    text = with_stand_in(DECK, STAND_IN, replace=[(meter, meter.replace("vload_alone_ch4", "vmeter_alone_ch4"))])
    with pytest.raises(spice.SpiceError, match="reported"):
        spice.run(text, tmp_path, ("errors",), "pattern.sp")
    log = (tmp_path / "pattern.log").read_text()
    assert len(re.findall(r"(?m)^pattern_ch[123]_pct = \S", log)) == 3
    assert not re.search(r"(?m)^pattern_ch4_pct = \S", log)
    assert not re.search(r"(?m)^errors = \S", log)
