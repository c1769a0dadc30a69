# ----------------------------------------------------------------------------
# test_quiescent_bench.py    supply current of the quiescent bench
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from stimlayout import spice

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DECK  = ROOT / "benches" / "quiescent.sp"

IQ_LIMIT_UA = 2.0
IBIAS_UA = 0.1
PHASES = ("setup", "active", "hold")
CURRENTS = ("low", "high")


def deck_with(base, write, enable, include=CASES / "driver_supply.spice"):
    title, body = DECK.read_text().split("\n", 1)
    overrides = f".param supply_base = {base}u\n.param supply_write = {write}u\n.param supply_enable = {enable}u\n"
    body = re.sub(r"(?m)^\.end$", lambda match: overrides + ".end", body)
    return f'{title}\n.include "{include}"\n{body}'


def run(tmp_path, base, write, enable):
    names = [f"iq_{phase}_{current}_ua" for phase in PHASES for current in CURRENTS]
    return spice.run(deck_with(base, write, enable), tmp_path, ("iq_ua", *names), "quiescent.sp")


def test_each_phase_against_hand_values(tmp_path):
    # The bias current comes from the driver's own supply branch, so each
    # phase reads the VDD pin plus 0.1 uA: setup 1 + 0.5 + 0.1, active
    # 1 + 0.25 + 0.1 and hold 1 + 0.1.
    figures = run(tmp_path, 1.0, 0.5, 0.25)
    expected = {"setup": 1.6, "active": 1.35, "hold": 1.1}
    for phase, value in expected.items():
        for current in CURRENTS:
            assert figures[f"iq_{phase}_{current}_ua"] == [pytest.approx(value, abs=2e-3)]
    assert sorted(figures["iq_ua"]) == pytest.approx(sorted([*expected.values()] * 2), abs=2e-3)


@pytest.mark.parametrize("write, enable, worst", [(0.8, 0.3, "setup"), (0.3, 0.8, "active")],
                         ids=["setup_worse", "active_worse"])
def test_largest_phase_in_both_orders(tmp_path, write, enable, worst):
    figures = run(tmp_path, 1.0, write, enable)
    assert max(figures["iq_ua"]) == pytest.approx(figures[f"iq_{worst}_high_ua"][0])
    assert max(figures["iq_ua"]) == pytest.approx(1.0 + 0.8 + IBIAS_UA, abs=2e-3)


@pytest.mark.parametrize("write, over", [(0.92, True), (0.88, False)], ids=["past", "under"])
def test_limit(tmp_path, write, over):
    figures = run(tmp_path, 1.0, write, 0.0)
    assert (max(figures["iq_ua"]) > IQ_LIMIT_UA) is over


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(deck_with(1.0, 0.5, 0.25, include=tmp_path / "absent.spice"), tmp_path, ("iq_ua",), "quiescent.sp")


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "driver_supply.spice").read_text().replace("bsupply  VDD    VSS  I =", "bsupply  VDD    VSS  I"))
    with pytest.raises(spice.SpiceError):
        spice.run(deck_with(1.0, 0.5, 0.25, include=garbled), tmp_path, ("iq_ua",), "quiescent.sp")


def test_deck_feeds_the_line_and_gates_the_dac():
    text = DECK.read_text()
    assert re.search(r"(?m)^cline\s+iin\s+0\s+0\.5p$", text)
    assert re.search(r"(?m)^ibias\s+vdd_x\s+ibias\s", text)
    assert not re.search(r"(?im)^\s*\.(lib|temp|include|inc)\b", text)
