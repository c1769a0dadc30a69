# ----------------------------------------------------------------------------
# test_spice.py    the batch ngspice runner
# ----------------------------------------------------------------------------

import pytest

from stimlayout import spice
from stimlayout.spice import SpiceError

DIVIDER = """divider
v1  in   0    2
r1  in   mid  1k
r2  mid  0    3k
.control
set num_threads = 1
op
let ratio = v(mid) / v(in)
echo "ratio = $&ratio"
.endc
.end
"""


def test_figure_of_a_divider(tmp_path):
    assert spice.run(DIVIDER, tmp_path, ("ratio",))["ratio"] == [pytest.approx(0.75)]


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="no figure gain"):
        spice.run(DIVIDER, tmp_path, ("gain",))


def test_error_line_fails(tmp_path):
    with pytest.raises(SpiceError, match="reported"):
        spice.run(DIVIDER.replace("v(mid)", "v(absent)"), tmp_path, ("ratio",))


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(SpiceError):
        spice.run(DIVIDER.replace("r2  mid  0    3k", "r2  mid  {3k"), tmp_path, ("ratio",))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run(DIVIDER, tmp_path, ("ratio",))


@pytest.mark.parametrize("log", ["ratio = 0.7.5", "ratio = nan-ish"])
def test_garbled_number_fails(log):
    with pytest.raises(SpiceError, match="not a number"):
        spice.figures(log)


@pytest.mark.parametrize("log", ["ratio = nan", "ratio = inf", "ratio = -inf"])
def test_undecided_number_fails(log):
    with pytest.raises(SpiceError, match="not finite"):
        spice.figures(log)


def test_figures_keep_every_value_in_order():
    assert spice.figures("a = 1\nnoise\nA = 2e-3\n b = -4 \n") == {"a": [1.0, 0.002], "b": [-4.0]}


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SpiceError, match="no kit models"):
        spice.kit_models()
