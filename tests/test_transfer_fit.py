# ----------------------------------------------------------------------------
# test_transfer_fit.py    INL and gain error from the transfer waveform
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

from stimlayout import spice
from stimlayout.analysis import AnalysisError

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DECK  = ROOT / "benches" / "transfer.sp"

_spec = importlib.util.spec_from_file_location("transfer_fit", ROOT / "benches" / "transfer_fit.py")
transfer_fit = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(transfer_fit)

INL_LIMIT_UA = 2.5
IIN_UA = [10, 50, 90, 130, 170, 210, 250]

# deck timing, in seconds
FIRST, PERIOD, WRITE, EDGE, GAP, ACTIVE = 1e-6, 26e-6, 20e-6, 2e-9, 200e-9, 5.5e-6
READ_DELAY = 5e-6


def bowed(height):
    """Iout on a line of slope 0.98 with a parabolic bow of the given height at mid-range."""
    return [0.98 * x + 0.4 + height * (1 - ((x - 130) / 120) ** 2) for x in IIN_UA]


def wave_text(iout_ua, iin_ua=IIN_UA, active=ACTIVE, vdd=3.3):
    """A waveform shaped as the deck writes it, with the given currents."""
    rows = [(0.0, 0.0, 0.0, 0.0, 0.0)]
    for index, (written, read) in enumerate(zip(iin_ua, iout_ua)):
        start = FIRST + index * PERIOD
        enable = start + EDGE + WRITE + EDGE + GAP
        written, read = written * 1e-6, read * 1e-6
        rows += [
            (start, 0, 0, 0, 0),
            (start + EDGE, written, 0, vdd, 0),
            (start + EDGE + WRITE, written, 0, vdd, 0),
            (start + 2 * EDGE + WRITE, 0, 0, 0, 0),
            (enable, 0, 0, 0, 0),
            (enable + EDGE, 0, read, 0, vdd),
            (enable + EDGE + active, 0, read, 0, vdd),
            (enable + 2 * EDGE + active, 0, 0, 0, 0),
        ]
    lines = [" time i(vdac) i(vload) v(wr) v(en)"]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def figures_of(tmp_path, text):
    path = tmp_path / transfer_fit.WAVE
    path.write_text(text)
    return transfer_fit.figures(path)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_inl_of_a_made_up_set(tmp_path):
    # Iout = Iin with the 250 uA point raised by 1.4 uA. Mean Iin 130, Sxx
    # 44800, Sxy gains 1.4 * 120 = 168, so the slope is 1.00375. Mean Iout
    # 130.2 gives an offset of -0.2875. The residuals run from 0.25 at 10 uA
    # down to -0.65 at 250 uA before the 1.4 is added back, so the largest
    # is 0.75 uA, at 250 uA, and the gain error is 0.375 %.
    iout = [x + (1.4 if x == 250 else 0) for x in IIN_UA]
    result = figures_of(tmp_path, wave_text(iout))
    assert result["inl_ua"] == pytest.approx(0.75, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0.375, abs=1e-6)
    assert result["points"] == 7


# A parabolic bow over seven even points leaves an INL of 5/9 of its height.
@pytest.mark.parametrize("inl, over", [(2.51, True), (2.49, False)], ids=["past", "under"])
def test_inl_either_side_of_the_limit(tmp_path, inl, over):
    result = figures_of(tmp_path, wave_text(bowed(inl * 9 / 5)))
    assert result["inl_ua"] == pytest.approx(inl, abs=1e-6)
    assert (result["inl_ua"] > INL_LIMIT_UA) is over


def test_bow_up_and_down_alike(tmp_path):
    up = figures_of(tmp_path, wave_text(bowed(3.0)))
    down = figures_of(tmp_path, wave_text(bowed(-3.0)))
    assert up["inl_ua"] == pytest.approx(down["inl_ua"], abs=1e-6)
    assert up["gain_error_pct"] == pytest.approx(down["gain_error_pct"], abs=1e-6)
    assert up["gain_error_pct"] == pytest.approx(-2.0, abs=1e-6)


def test_currents_are_read_at_the_right_moments(tmp_path):
    # The written current near the end of the write and Iout 5 us into the
    # active phase, not the zeros around them.
    path = tmp_path / transfer_fit.WAVE
    path.write_text(wave_text(bowed(0)))
    pairs = transfer_fit.points(transfer_fit.read_wave(path))
    assert [written for written, _ in pairs] == pytest.approx(IIN_UA)
    assert [read for _, read in pairs] == pytest.approx(bowed(0))


# ----------------------------------------------------------------------------
# Broken waveforms
# ----------------------------------------------------------------------------

def test_missing_waveform_fails(tmp_path, capsys):
    assert transfer_fit.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_case_file_fails():
    with pytest.raises(transfer_fit.WaveError, match="line 3"):
        transfer_fit.figures(CASES / "driver_transfer_garbled.wave")


@pytest.mark.parametrize("garble, message", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("i(vload)", "i(vout)"), "no column"),
    (lambda text: text.replace("3.3000000000e+00", "3.3O00000000e+00", 1), "not a number"),
    (lambda text: text.replace("3.3000000000e+00", "nan", 1), "not finite"),
    (lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[3:2:-1] + text.splitlines()[1:]), "do not rise"),
    (lambda text: "\n".join(text.splitlines()[:34]) + "\n", "4 writes were read"),
], ids=["empty", "column", "word", "nan", "order", "short"])
def test_garbled_waveform_fails(tmp_path, capsys, garble, message):
    (tmp_path / transfer_fit.WAVE).write_text(garble(wave_text(IIN_UA)))
    with pytest.raises((transfer_fit.WaveError, AnalysisError), match=message):
        transfer_fit.figures(tmp_path / transfer_fit.WAVE)
    assert transfer_fit.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# The active phase measured at half of v(en) lasts the flat top plus one
# edge, and its end lies half an edge past the flat top.
@pytest.mark.parametrize("spare, reads", [(-1e-9, False), (1e-9, True)], ids=["under", "over"])
def test_active_phase_either_side_of_the_read_delay(tmp_path, spare, reads):
    active = READ_DELAY + spare - EDGE
    path = tmp_path / transfer_fit.WAVE
    path.write_text(wave_text(bowed(0), active=active))
    if reads:
        # 1 ns over reads the last point of the flat top
        pairs = transfer_fit.points(transfer_fit.read_wave(path))
        assert [read for _, read in pairs] == pytest.approx(bowed(0), rel=1e-6)
    else:
        with pytest.raises(transfer_fit.WaveError, match="ends before the read"):
            transfer_fit.points(transfer_fit.read_wave(path))


@pytest.mark.parametrize("count", [6, 7])
def test_writes_either_side_of_the_least_count(tmp_path, count):
    # Iout = 0.98 Iin + 0.4 uA, so the line is exact
    iin = [10 + 40 * index for index in range(count)]
    text = wave_text([0.98 * x + 0.4 for x in iin], iin_ua=iin)
    if count < 7:
        with pytest.raises(transfer_fit.WaveError, match=f"{count} writes were read, at least 7"):
            figures_of(tmp_path, text)
    else:
        result = figures_of(tmp_path, text)
        assert result["points"] == 7
        assert result["inl_ua"] == pytest.approx(0.0, abs=1e-6)
        assert result["gain_error_pct"] == pytest.approx(-2.0, abs=1e-6)


def test_phase_that_never_rises_fails(tmp_path):
    lines = wave_text(IIN_UA).splitlines()
    flat = [lines[0]] + [" ".join(line.split()[:4] + ["0.0000000000e+00"]) for line in lines[1:]]
    with pytest.raises(transfer_fit.WaveError, match="never rises"):
        figures_of(tmp_path, "\n".join(flat) + "\n")


def test_phase_that_never_ends_fails(tmp_path):
    # the last row, where the last active phase falls, is cut
    lines = wave_text(IIN_UA).splitlines()
    with pytest.raises(transfer_fit.WaveError, match="never ends"):
        figures_of(tmp_path, "\n".join(lines[:-1]) + "\n")


@pytest.mark.parametrize("rows, message", [(1, "fewer than two time points"), (2, None)])
def test_time_points_either_side_of_two(tmp_path, rows, message):
    lines = wave_text(IIN_UA).splitlines()
    path = tmp_path / transfer_fit.WAVE
    path.write_text("\n".join(lines[:1 + rows]) + "\n")
    if message:
        with pytest.raises(transfer_fit.WaveError, match=message):
            transfer_fit.read_wave(path)
    else:
        assert len(transfer_fit.read_wave(path)["time"]) == 2


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:3] + [lines[2]] + lines[3:], "do not rise"),
    (lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:], "line 4 has 4 values for 5 columns"),
    (lambda lines: lines[:3] + [lines[3] + " 0"] + lines[4:], "line 4 has 6 values for 5 columns"),
    (lambda lines: [lines[0] + " v(en)"] + [line + " 0" for line in lines[1:]], "repeats the column v\\(en\\)"),
    (lambda lines: [lines[0] + " i(vload)"] + [line + " " + line.split()[2] for line in lines[1:]],
     "repeats the column i\\(vload\\)"),
], ids=["repeated_time", "short_row", "long_row", "repeated_enable", "repeated_load"])
def test_garbled_row_fails(tmp_path, garble, message):
    lines = wave_text(IIN_UA).splitlines()
    with pytest.raises(transfer_fit.WaveError, match=message):
        figures_of(tmp_path, "\n".join(garble(lines)) + "\n")


# 0 to 1 over the first microsecond and 1 to 3 over the second
@pytest.mark.parametrize("at, expected", [(-1e-12, None), (0.0, 0.0), (1.5e-6, 2.0), (2e-6, 3.0),
                                          (2e-6 + 1e-12, None)],
                         ids=["before", "first", "between", "last", "after"])
def test_sample_either_side_of_the_waveform(at, expected):
    time, values = [0.0, 1e-6, 2e-6], [0.0, 1.0, 3.0]
    if expected is None:
        with pytest.raises(transfer_fit.WaveError, match="outside the waveform"):
            transfer_fit.sample(time, values, at)
    else:
        assert transfer_fit.sample(time, values, at) == pytest.approx(expected)


def test_active_phase_shorter_than_the_read_fails(tmp_path):
    with pytest.raises(transfer_fit.WaveError, match="ends before the read"):
        figures_of(tmp_path, wave_text(IIN_UA, active=4e-6))


def test_write_without_active_phase_fails(tmp_path):
    text = wave_text(IIN_UA)
    lines = text.splitlines()
    # drop the last active phase
    with pytest.raises(transfer_fit.WaveError, match="no active phase"):
        figures_of(tmp_path, "\n".join(lines[:-4]) + "\n")


def test_write_whose_active_phase_is_missing_fails(tmp_path):
    # The third active phase is cut out, so its write must not borrow the
    # active phase of the fourth.
    lines = wave_text(IIN_UA).splitlines()
    third = 1 + 2 * 8 + 4
    with pytest.raises(transfer_fit.WaveError, match="no active phase"):
        figures_of(tmp_path, "\n".join(lines[:third] + lines[third + 4:]) + "\n")


def test_main_prints_the_figures(tmp_path, capsys):
    (tmp_path / transfer_fit.WAVE).write_text(wave_text(bowed(1.8)))
    assert transfer_fit.main([str(tmp_path)]) == 0
    printed = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in capsys.readouterr().out.splitlines())
    assert float(printed["inl_ua"]) == pytest.approx(1.0, rel=1e-5)
    assert float(printed["gain_error_pct"]) == pytest.approx(-2.0, rel=1e-5)


# ----------------------------------------------------------------------------
# Deck with an ideal copier in place of the driver
# ----------------------------------------------------------------------------

def deck_with(copier_gain, bow_ua):
    title, body = DECK.read_text().split("\n", 1)
    overrides = f".param copy_gain = {copier_gain}\n.param copy_bow = {bow_ua}\n"
    body = re.sub(r"(?m)^\.end$", lambda match: overrides + ".end", body)
    return f'{title}\n.include "{CASES / "driver_copier.spice"}"\n{body}'


def test_deck_and_fit_against_an_ideal_copier(tmp_path):
    # A copier of gain 0.97 with a bow of 1.8 uA at mid-range: the fit must
    # give a gain error of -3 % and an INL of 5/9 of 1.8 uA.
    spice.run(deck_with(0.97, 1.8), tmp_path, (), "transfer.sp")
    result = transfer_fit.figures(tmp_path / transfer_fit.WAVE)
    assert result["points"] == 7
    assert result["inl_ua"] == pytest.approx(1.0, abs=0.02)
    assert result["gain_error_pct"] == pytest.approx(-3.0, abs=0.02)


def test_deck_takes_skew_and_edge():
    text = DECK.read_text()
    assert re.search(r"(?m)^\.param dac_skew_ns\s*=\s*0$", text)
    assert re.search(r"(?m)^\.param wr_fall_ns\s*=\s*\d", text)
    assert "{dac_skew_ns}" in text and "{wr_fall_ns}" in text
    assert not re.search(r"(?im)^\s*\.(lib|temp|include|inc)\b", text)
    assert re.search(r"(?m)^cline\s+iin\s+0\s+0\.5p$", text)
