# ----------------------------------------------------------------------------
# test_sheet.py    xschem sheet writer of the schematic generators
# ----------------------------------------------------------------------------

import re

import pytest

from stimlayout import sheet


def labels(lines):
    return [(float(x), float(y), net) for x, y, net in
            re.findall(r"lab_pin\.sym\} (\S+) (\S+) .*lab=(\w+)\}", "\n".join(lines))]


@pytest.mark.parametrize("model, body, drain_y", [("nfet_g5v0d10v5", "VSS", -30), ("pfet_g5v0d10v5", "VDD", 30)])
def test_transistor_labels_each_pin_with_its_body_on_the_rail(model, body, drain_y):
    page = sheet.Sheet()
    page.transistor("M1", 100, 200, model, "d", "g", "s", 0.84, 0.5, 2)
    assert f"model={model}" in page.lines[-5] and "W=0.84 L=0.5 nf=2" in page.lines[-5]
    found = labels(page.lines)
    assert (120.0, 200.0 + drain_y, "d") in found and (80.0, 200.0, "g") in found
    assert (120.0, 200.0 - drain_y, "s") in found and (120.0, 200.0, body) in found


def test_unknown_pin_fails():
    with pytest.raises(KeyError):
        sheet.Sheet().place(sheet.MIM, 0, 0, "name=C1", {"c2": "top"}, sheet.MIM_PINS)
