# ----------------------------------------------------------------------------
# test_read_bits.py    wrong-bit count and currents of the read bench
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from benchutil import load_bench

CASES = Path(__file__).resolve().parent / "cases"
RIGHT = CASES / "read_right.txt"
WORDS = ("0000", "1111", "0101", "1010")

read_bits = load_bench("read_bits")


def with_q(word, bit, value, text=None):
    """The right log with one Q set to value."""
    text = RIGHT.read_text() if text is None else text
    line = re.compile(rf"(?m)^read_q {word} {bit} \S+$")
    assert line.search(text)
    return line.sub(f"read_q {word} {bit} {value}", text)


def errors(text):
    return read_bits.figures(read_bits.read_log(text))["errors"]


def run_main(folder, text):
    (folder / "run.log").write_text(text)
    return read_bits.main([str(folder)])


# ----------------------------------------------------------------------------
# Count
# ----------------------------------------------------------------------------

def test_words_read_right():
    assert errors(RIGHT.read_text()) == 0


@pytest.mark.parametrize("word", WORDS)
@pytest.mark.parametrize("bit", range(4))
def test_one_bit_wrong_in_each_position(word, bit):
    # bit k of a word written Q3 first is its character 3 - k
    blown = word[3 - bit] == "1"
    assert errors(with_q(word, bit, "0" if blown else "3.3")) == 1


def test_every_wrong_bit_is_counted():
    text = RIGHT.read_text()
    for word in ("0101", "1010"):
        for bit in range(4):
            text = with_q(word, bit, "0" if word[3 - bit] == "1" else "3.3", text)
    assert errors(text) == 8


@pytest.mark.parametrize("word, bit", [("1111", 2), ("0000", 1)])
def test_mid_supply_counts_as_wrong(word, bit):
    assert errors(with_q(word, bit, "1.65")) == 1


@pytest.mark.parametrize("value, wrong", [(2.2 + 1e-3, False), (2.2 - 1e-3, True)], ids=["past", "short"])
def test_high_threshold(value, wrong):
    # a blown bit must read above 2/3 of 3.3 V
    assert errors(with_q("1111", 0, f"{value:.6g}")) == int(wrong)


@pytest.mark.parametrize("value, wrong", [(1.1 - 1e-3, False), (1.1 + 1e-3, True)], ids=["past", "short"])
def test_low_threshold(value, wrong):
    # an intact bit must read below 1/3 of 3.3 V
    assert errors(with_q("0000", 3, f"{value:.6g}")) == int(wrong)


def test_thresholds_follow_the_supply():
    # 2.0 V is high at 2.9 V, but not at 3.3 V
    text = with_q("1111", 0, "2.0")
    assert errors(text) == 1
    assert errors(text.replace("read_vdd 3.3", "read_vdd 2.9")) == 0


# ----------------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(5e-11, 2e-10), (2e-10, 5e-11)])
def test_worst_hold_in_both_orders(first, second):
    text = re.sub(r"(?m)^read_hold 0101 \S+$", f"read_hold 0101 {first:g}", RIGHT.read_text())
    text = re.sub(r"(?m)^read_hold 1010 \S+$", f"read_hold 1010 {second:g}", text)
    result = read_bits.figures(read_bits.read_log(text))
    assert result["iq_hold_ua"] == pytest.approx(2e-4)


def test_read_currents_and_ratios():
    # 0000: 3.6 mA less four fuses of 0.6 mA leaves four references of 0.3 mA;
    # 1111: 2.0 mA less four of 0.15 mA leaves 0.35 mA each
    result = read_bits.figures(read_bits.read_log(RIGHT.read_text()))
    assert result["intact_ua"] == pytest.approx(600)
    assert result["blown_ua"] == pytest.approx(150)
    assert result["reference_ua"] == pytest.approx(300)
    assert result["ratio_intact"] == pytest.approx(2.0)
    assert result["ratio_blown"] == pytest.approx(0.35 / 0.15)
    assert result["read_supply_ma"] == pytest.approx(3.6)


def test_ratio_takes_the_weakest_fuse():
    text = re.sub(r"(?m)^read_fuse 0000 2 \S+$", "read_fuse 0000 2 0.00045", RIGHT.read_text())
    text = re.sub(r"(?m)^read_supply 0000 \S+$", "read_supply 0000 0.00345", text)
    assert read_bits.figures(read_bits.read_log(text))["ratio_intact"] == pytest.approx(0.45 / 0.3)


# ----------------------------------------------------------------------------
# Missing and garbled output
# ----------------------------------------------------------------------------

def test_missing_q_fails():
    text = re.sub(r"(?m)^read_q 0101 2 \S+\n", "", RIGHT.read_text())
    with pytest.raises(read_bits.ReadError, match="no read_q for 0101 2"):
        read_bits.read_log(text)


def test_missing_supply_voltage_fails():
    with pytest.raises(read_bits.ReadError, match="read_vdd"):
        read_bits.read_log(RIGHT.read_text().replace("read_vdd 3.3\n", ""))


@pytest.mark.parametrize("old, new", [
    ("read_q 1010 1 3.3", "read_q 1010 1 3.3V"),
    ("read_q 1010 1 3.3", "read_q 1010 1 nan"),
    ("read_q 1010 1 3.3", "read_q 1010 1"),
    ("read_q 1010 1 3.3", "read_q 1010 7 3.3"),
    ("read_q 1010 1 3.3", "read_q 1011 1 3.3"),
    ("read_hold 1111 4e-11", "read_hold 1111 4e-11\nread_hold 1111 5e-11"),
    ("read_vdd 3.3", "read_vdd 3.3\nread_level 3.3"),
], ids=["unit", "nan", "short", "bit", "word", "repeated", "kind"])
def test_garbled_line_fails(old, new):
    text = RIGHT.read_text()
    assert old in text
    with pytest.raises(read_bits.ReadError):
        read_bits.read_log(text.replace(old, new, 1))


def test_no_supply_at_the_read_fails():
    with pytest.raises(read_bits.ReadError, match="supply"):
        errors(RIGHT.read_text().replace("read_vdd 3.3", "read_vdd 0"))


def test_main_prints_figures(tmp_path, capsys):
    assert run_main(tmp_path, RIGHT.read_text()) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert printed["errors"] == "0"
    assert float(printed["iq_hold_ua"]) == pytest.approx(4.3e-5)


def test_main_fails_without_log(tmp_path, capsys):
    assert read_bits.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_fails_on_garbled_log(tmp_path, capsys):
    assert run_main(tmp_path, RIGHT.read_text().replace("read_q 0000 0 8.05411E-11", "read_q 0000 0 low")) == 1
    assert "not a number" in capsys.readouterr().err
