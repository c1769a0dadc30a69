# ----------------------------------------------------------------------------
# test_read_margin.py    least current ratio that the trim cell reads right
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from benchutil import load_bench

CASES = Path(__file__).resolve().parent / "cases"
BASE = CASES / "read_margin.txt"
REFERENCE_A = 340e-6
LOW, HIGH = "8.05411E-11", "3.3"

read_margin = load_bench("read_margin")


def log(points):
    """A margin log of runs given as (ratio, [Q of each bit]), the reference current fixed."""
    lines = []
    for run, (ratio, levels) in enumerate(points, start=1):
        current = ratio * REFERENCE_A
        lines += [f"margin_supply {run} {4 * (current + REFERENCE_A):.9g}", f"margin_vdd {run} 3.3"]
        lines += [f"margin_fuse {run} {bit} {12.53 / ratio:.6g} {q} {current:.9g}" for bit, q in enumerate(levels)]
    return "\n".join(lines) + "\n"


def cell(ratio, trip):
    """All four bits low above trip, high below."""
    return ratio, [LOW if ratio > trip else HIGH] * 4


def figure(text):
    return read_margin.figures(read_margin.read_log(text))["margin_ratio"]


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def test_base_case():
    # reads low down to 1.005 and high up to 0.999, so 1.005 is needed
    assert figure(BASE.read_text()) == pytest.approx(1.005, rel=1e-4)


@pytest.mark.parametrize("trip, expected", [(0.97, 1 / 0.96), (1.03, 1.04)], ids=["blown_side", "intact_side"])
def test_larger_side_in_both_orders(trip, expected):
    ratios = (1.8, 1.04, 1.02, 0.98, 0.96, 0.45)
    text = log([cell(ratio, trip) for ratio in ratios])
    assert figure(text) == pytest.approx(expected, rel=1e-4)


def test_one_bit_that_disagrees_limits_the_figure():
    # at 1.02 bit 3 reads high, so the intact side needs 1.04
    points = [cell(ratio, 1.0) for ratio in (1.8, 1.04, 1.02, 0.98, 0.45)]
    points[2] = (1.02, [LOW, LOW, LOW, HIGH])
    assert figure(log(points)) == pytest.approx(1.04, rel=1e-4)


def test_mid_supply_reads_right_on_neither_side():
    points = [cell(ratio, 1.0) for ratio in (1.8, 1.04, 1.02, 0.98, 0.96, 0.45)]
    points[3] = (0.98, [HIGH, "1.65", HIGH, HIGH])
    assert figure(log(points)) == pytest.approx(1 / 0.96, rel=1e-4)


def test_reads_out_of_order_are_not_skipped():
    # a high read above low ones stops the intact side there
    points = [cell(ratio, 1.0) for ratio in (1.8, 1.3, 1.1, 1.02, 0.98, 0.45)]
    points[2] = (1.1, [HIGH] * 4)
    assert figure(log(points)) == pytest.approx(1.3, rel=1e-4)


def test_reference_is_the_supply_less_the_fuses():
    # With 1 % more supply current the reference at the ratio of 0.999 grows
    # by 0.01 (0.999 + 1), so that read now stands at 0.999 / 1.01999 and
    # the blown side sets the figure.
    supply = re.compile(r"(?m)^margin_supply (\d+) (\S+)$")
    raised = supply.sub(lambda match: f"margin_supply {match[1]} {float(match[2]) * 1.01:.9g}", BASE.read_text())
    assert figure(raised) == pytest.approx(1.01999 / 0.999, rel=1e-4)


# ----------------------------------------------------------------------------
# Reads that give no figure
# ----------------------------------------------------------------------------

def test_largest_ratio_not_intact_fails():
    points = [cell(ratio, 1.0) for ratio in (1.8, 1.02, 0.98, 0.45)]
    points[0] = (1.8, [LOW, LOW, HIGH, LOW])
    with pytest.raises(read_margin.MarginError, match="largest current ratio"):
        figure(log(points))


def test_smallest_ratio_not_blown_fails():
    points = [cell(ratio, 1.0) for ratio in (1.8, 1.02, 0.98, 0.45)]
    points[-1] = (0.45, [HIGH, "1.65", HIGH, HIGH])
    with pytest.raises(read_margin.MarginError, match="smallest current ratio"):
        figure(log(points))


def test_fuses_of_unequal_length_fail():
    text = BASE.read_text()
    line = re.compile(r"(?m)^margin_fuse 4 2 (\S+) ")
    with pytest.raises(read_margin.MarginError, match="lengths"):
        figure(line.sub(lambda match: f"margin_fuse 4 2 {float(match[1]) + 0.1:.6g} ", text))


def test_too_few_runs_fail():
    with pytest.raises(read_margin.MarginError, match="at least 3"):
        figure(log([cell(1.8, 1.0), cell(0.45, 1.0)]))


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"(?m)^margin_supply 3 \S+\n", "", "no vdd or supply|no supply"),
    (r"(?m)^margin_vdd 5 \S+\n", "", "no vdd"),
    (r"(?m)^margin_fuse 6 1 .*\n", "", "3 fuses"),
    (r"(?m)^margin_vdd 2 3.3$", "margin_vdd 2 3.3V", "not a number"),
    (r"(?m)^margin_fuse 2 0 (\S+) (\S+) (\S+)$", r"margin_fuse 2 0 \1 \2", "fields"),
    (r"(?m)^margin_fuse 2 0 ", "margin_fuse 2 4 ", "no bit"),
    (r"(?m)^margin_fuse 2 0 ", "margin_fuse two 0 ", "no run"),
    (r"(?m)^(margin_vdd 2 3.3)$", r"\1\n\1", "repeats"),
    (r"(?m)^(margin_vdd 2 3.3)$", r"\1\nmargin_rail 2 3.3", "no known kind"),
    (r"(?m)^margin_vdd 2 3.3$", "margin_vdd 2 inf", "not finite"),
], ids=["supply", "vdd", "fuse", "unit", "short", "bit", "run", "repeated", "kind", "infinite"])
def test_missing_or_garbled_log_fails(pattern, replacement, message):
    text = BASE.read_text()
    assert re.search(pattern, text)
    with pytest.raises(read_margin.MarginError, match=message):
        figure(re.sub(pattern, replacement, text, count=1))


def test_main_prints_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(BASE.read_text())
    assert read_margin.main([str(tmp_path)]) == 0
    assert re.search(r"(?m)^margin_ratio = 1\.005$", capsys.readouterr().out)


def test_main_fails_without_log(tmp_path, capsys):
    assert read_margin.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
