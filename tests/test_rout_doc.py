# ----------------------------------------------------------------------------
# test_rout_doc.py    worked coupling budget of the output-resistance study
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

STUDY = Path(__file__).resolve().parents[1] / "doc" / "rout_study.rst"

ROUT_LIMIT_MOHM = 20
CMEM_UNITS      = 20


def worked_example(text):
    """The inputs and results of the hand calculation of the binding corner."""
    paragraph = next((line for line in text.splitlines() if line.startswith("The binding corner agrees")), None)
    if paragraph is None:
        raise ValueError("the study holds no worked coupling budget")
    pattern = (r"gives (?P<unit>[\d.]+) fF for one .*?cgg adds (?P<cgg>[\d.]+) fF.*?carries (?P<gate>[\d.]+) pF"
               r".*?1/(?P<rout>[\d,]+) MOhm\) / gm1 then gives (?P<cx>[\d.]+) aF with gm1 of (?P<gm1>[\d.]+) mS, "
               r"(?P<under>[\d.]+) % under")
    match = re.search(pattern, paragraph)
    if match is None:
        raise ValueError("the worked coupling budget cannot be read")
    return {key: float(value.replace(",", "")) for key, value in match.groupdict().items()}


def budget_row(text, corner_index):
    lines = text.splitlines()
    start = lines.index("   * - Largest Cx that holds 20 MOhm (aF)")
    return float(lines[start + 1 + corner_index].split("-")[1])


def closed_form_af(unit_ff, cgg_ff, rout_mohm, gm1_ms):
    gate = (CMEM_UNITS * unit_ff + cgg_ff) * 1e-15
    conductance = 1 / (ROUT_LIMIT_MOHM * 1e6) - 1 / (rout_mohm * 1e6)
    return gate * conductance / (gm1_ms * 1e-3) * 1e18


def test_worked_budget_follows_its_inputs():
    text = STUDY.read_text()
    found = worked_example(text)
    simulated = budget_row(text, 2)
    cx = closed_form_af(found["unit"], found["cgg"], found["rout"], found["gm1"])

    assert found["gate"] == pytest.approx((CMEM_UNITS * found["unit"] + found["cgg"]) / 1000, abs=0.005)
    assert found["cx"] == pytest.approx(cx, abs=0.05)
    assert found["under"] == pytest.approx((simulated - found["cx"]) / simulated * 100, abs=0.05)


def test_closed_form_at_one_point():
    # 1.847 pF * (5e-8 S - 1/7331e6 S) / 2.829 mS
    assert closed_form_af(90.4, 39, 7331, 2.829) == pytest.approx(32.555, abs=0.001)


def test_misprinted_budget_is_seen():
    text = STUDY.read_text()
    found = worked_example(text)
    wrong = text.replace(f"gives {found['cx']:.1f} aF", f"gives {found['cx'] - 0.2:.1f} aF")
    assert wrong != text
    cx = closed_form_af(found["unit"], found["cgg"], found["rout"], found["gm1"])
    assert worked_example(wrong)["cx"] != pytest.approx(cx, abs=0.05)


def test_missing_example_fails():
    with pytest.raises(ValueError, match="no worked"):
        worked_example("4. Results\n")
    with pytest.raises(ValueError, match="cannot be read"):
        worked_example("The binding corner agrees with a hand calculation.\n")
