# ----------------------------------------------------------------------------
# test_analysis.py    line fit, INL and phase margin
# ----------------------------------------------------------------------------

import cmath
import math

import pytest

from stimlayout.analysis import AnalysisError, fit_line, phase_margin, transfer_figures, worst

INL_LIMIT_UA = 2.5
IIN_UA = [10, 50, 90, 130, 170, 210, 250]


def bowed(height):
    """Outputs on a line of slope 0.98 with a parabolic bow of the given height at mid-range."""
    centre, half = 130.0, 120.0
    return [0.98 * x + 0.4 + height * (1 - ((x - centre) / half) ** 2) for x in IIN_UA]


# ----------------------------------------------------------------------------
# Line fit and INL
# ----------------------------------------------------------------------------

def test_inl_of_a_made_up_set():
    # Points 0, 10, 20 and 30 on y = x, with the third raised by 1.2.
    # Mean x 15, mean y 15.3, Sxx 500, Sxy 229.5 + 26.5 + 29.5 + 220.5 = 506,
    # so the slope is 1.012 and the offset 15.3 - 15.18 = 0.12. The residuals
    # are -0.12, -0.24, 0.84 and -0.48, so the INL is 0.84.
    figures = transfer_figures([0, 10, 20, 30], [0, 10, 21.2, 30])
    assert fit_line([0, 10, 20, 30], [0, 10, 21.2, 30]) == pytest.approx((1.012, 0.12))
    assert figures["inl"] == pytest.approx(0.84)
    assert figures["gain_error_pct"] == pytest.approx(1.2)


# A parabolic bow over seven even points leaves an INL of 5/9 of its height:
# the bow is 0, 5/9, 8/9, 1, 8/9, 5/9, 0 times the height, its mean 5/9, and
# the fit takes out only the mean, since the bow is symmetric.
@pytest.mark.parametrize("height, over", [(2.51 * 9 / 5, True), (2.49 * 9 / 5, False)])
def test_inl_either_side_of_the_limit(height, over):
    inl = transfer_figures(IIN_UA, bowed(height))["inl"]
    assert (inl > INL_LIMIT_UA) is over


def test_inl_scales_with_the_bow():
    assert transfer_figures(IIN_UA, bowed(4.0))["inl"] == pytest.approx(4.0 * 5 / 9, rel=1e-9)


def test_bow_up_and_down_alike():
    up = transfer_figures(IIN_UA, bowed(3.0))
    down = transfer_figures(IIN_UA, bowed(-3.0))
    assert up["inl"] == pytest.approx(down["inl"])


def test_straight_line():
    figures = transfer_figures(IIN_UA, [1.02 * x - 0.3 for x in IIN_UA])
    assert figures["inl"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(2.0)


# Residuals of 2c, -3c and c at the second, third and fifth of five even
# inputs sum to zero and are orthogonal to the inputs, so the fit keeps the
# line under them and the INL is 3|c|. With c > 0 the greatest signed
# residual is 2c, and either listing puts a smaller residual first.
@pytest.mark.parametrize("step", [0.2, -0.2], ids=["negative_widest", "positive_widest"])
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_inl_of_unequal_residuals_of_opposite_sign(step, order):
    iin = [10, 50, 90, 130, 170]
    residuals = [0, 2 * step, -3 * step, 0, step]
    iout = [0.98 * x + 0.4 + r for x, r in zip(iin, residuals)]
    figures = transfer_figures(iin[::order], iout[::order])
    assert figures["inl"] == pytest.approx(3 * abs(step), rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(-2.0, rel=1e-9)


def test_three_distinct_inputs_are_enough():
    # points on y = 2x + 1, with 10 uA given twice
    assert fit_line([10, 10, 20, 30], [21, 21, 41, 61]) == pytest.approx((2.0, 1.0))


@pytest.mark.parametrize("iin, iout", [
    ([], []),
    ([10, 20], [10, 20]),
    ([10, 10, 10, 20], [1, 2, 3, 4]),
    ([10, 20, 30], [10, 20]),
    ([10, 20, "nan"], [10, 20, 30]),
    ([10, 20, 30], [10, None, 30]),
    ([10, 20, 30], [10, "garbled", 30]),
])
def test_bad_transfer_data(iin, iout):
    with pytest.raises(AnalysisError):
        transfer_figures(iin, iout)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def two_pole(gain, pole1, pole2, frequencies):
    return [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequencies]


def log_space(start, stop, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


@pytest.mark.parametrize("gain, pole1, pole2", [(1e4, 10.0, 1e6), (3e3, 100.0, 2e5), (1e5, 1.0, 5e4)])
def test_two_pole_closed_form(gain, pole1, pole2):
    frequencies = log_space(0.1, 1e9)
    result = phase_margin(frequencies, two_pole(gain, pole1, pole2, frequencies))

    # |T| = 1 solved for f exactly, then the phase of both poles there
    a = 1 / pole1 ** 2 + 1 / pole2 ** 2
    b = 1 / (pole1 * pole2) ** 2
    x = (-a + math.sqrt(a * a + 4 * b * (gain ** 2 - 1))) / (2 * b)
    unity = math.sqrt(x)
    closed = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    assert result["pm_deg"] == pytest.approx(closed, abs=1.0)
    assert result["unity_hz"] == pytest.approx(unity, rel=0.05)


def test_crossing_between_two_points_is_interpolated():
    # |T| falls from 2 to 0.5 over one decade at a constant phase of -120 degrees
    frequencies = [1e5, 1e6]
    gains = [2 * cmath.exp(-2j * math.pi / 3), 0.5 * cmath.exp(-2j * math.pi / 3)]
    result = phase_margin(frequencies, gains)
    assert result["pm_deg"] == pytest.approx(60.0)
    assert result["unity_hz"] == pytest.approx(10 ** 5.5)


def test_phase_is_interpolated_too():
    frequencies = [1e5, 1e6]
    gains = [2 * cmath.exp(-1j * math.radians(100)), 0.5 * cmath.exp(-1j * math.radians(140))]
    assert phase_margin(frequencies, gains)["pm_deg"] == pytest.approx(60.0)


def test_phase_past_minus_180_unwraps():
    frequencies = log_space(1.0, 1e8)
    gains = [1e3 / (1 + 1j * f / 10) ** 3 for f in frequencies]
    assert phase_margin(frequencies, gains)["pm_deg"] < 0


def dipping(margins, frequencies=(1e2, 1e3, 1e4, 1e5, 1e6, 1e7)):
    """A loop gain that falls through unity, rises again and falls once more.

    |T| steps between 2 and 0.5 over each odd decade, with the phase held so
    that each crossing has the margin given, in order down, up, down.
    """
    magnitudes = (2, 0.5, 0.5, 2, 2, 0.5)
    phases = [margin - 180 for margin in margins for _ in range(2)]
    return list(frequencies), [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]


# |T| goes from 2 to 0.5 or back over one decade at a constant phase, so each
# crossing lies at the middle of its decade on a log scale and its margin is
# 180 degrees plus that phase.
@pytest.mark.parametrize("margins, least, unity", [
    ((60, 80, 30), 30, 10 ** 6.5),
    ((30, 80, 60), 30, 10 ** 2.5),
    ((60, 40, 70), 40, 10 ** 4.5),
], ids=["last_worse", "first_worse", "rise_worse"])
def test_least_margin_of_several_crossings(margins, least, unity):
    result = phase_margin(*dipping(margins))
    assert result["pm_deg"] == pytest.approx(least)
    assert result["unity_hz"] == pytest.approx(unity)


@pytest.mark.parametrize("last, ends_above", [(1.01, True), (1.0, False), (0.99, False)],
                         ids=["past", "equal", "inside"])
def test_loop_gain_that_ends_above_unity_fails(last, ends_above):
    frequencies = [1e3, 1e4, 1e5]
    gains = [2 * cmath.exp(-2j * math.pi / 3), 0.5 * cmath.exp(-2j * math.pi / 3), last]
    if ends_above:
        with pytest.raises(AnalysisError, match="rises above unity again"):
            phase_margin(frequencies, gains)
    else:
        assert phase_margin(frequencies, gains)["pm_deg"] == pytest.approx(60.0)


@pytest.mark.parametrize("first, crosses", [(1.0, False), (1.0001, True)], ids=["equal", "inside"])
def test_first_gain_at_unity(first, crosses):
    frequencies = [1e3, 1e4]
    gains = [first * cmath.exp(-2j * math.pi / 3), 0.5 * cmath.exp(-2j * math.pi / 3)]
    if crosses:
        assert phase_margin(frequencies, gains)["pm_deg"] == pytest.approx(60.0)
    else:
        with pytest.raises(AnalysisError, match="no unity crossing"):
            phase_margin(frequencies, gains)


def test_no_crossing_is_an_error():
    frequencies = log_space(1.0, 1e6)
    with pytest.raises(AnalysisError, match="stays above unity"):
        phase_margin(frequencies, [1e3 / (1 + 1j * f / 1e8) for f in frequencies])


def test_no_gain_is_an_error():
    frequencies = log_space(1.0, 1e6)
    with pytest.raises(AnalysisError, match="no unity crossing"):
        phase_margin(frequencies, [0.5 for _ in frequencies])


@pytest.mark.parametrize("frequencies, gains", [
    ([1.0], [10.0]),
    ([1.0, 2.0], [10.0]),
    ([2.0, 1.0], [10.0, 0.1]),
    ([1.0, "x"], [10.0, 0.1]),
    ([1.0, 2.0], [10.0, complex("nan")]),
    ([1.0, 1.0], [10.0, 0.1]),
    ([1.0, 2.0], [10.0, 0.1, 0.01]),
    ([1.0, 2.0, 3.0], [10.0, 0, 0.1]),
])
def test_bad_loop_data(frequencies, gains):
    with pytest.raises(AnalysisError):
        phase_margin(frequencies, gains)


@pytest.mark.parametrize("order", [("setup", "active"), ("active", "setup")])
def test_worse_of_two_loops_in_both_orders(order):
    margins = {"setup": 52.0, "active": 47.5}
    picked = worst({name: margins[name] for name in order})
    assert picked == ("active", 47.5)
    assert worst({name: margins[name] for name in order}, "greatest") == ("setup", 52.0)


def test_worst_of_nothing_is_an_error():
    with pytest.raises(AnalysisError):
        worst({})


@pytest.mark.parametrize("order", [("ss", "tt"), ("tt", "ss")])
def test_tie_gives_the_same_pick_in_both_orders(order):
    assert worst({name: 47.5 for name in order}) == ("ss", 47.5)


@pytest.mark.parametrize("values, key", [
    ({"setup": 52.0, "active": 47.5}, "worst"),
    ({"setup": 52.0, "active": float("nan")}, "least"),
    ({"setup": float("nan"), "active": 47.5}, "greatest"),
    ({"setup": 52.0, "active": "47.5"}, "least"),
    ({"setup": 52.0, "active": None}, "least"),
    ({"setup": 52.0, "active": True}, "least"),
])
def test_garbled_pick_fails(values, key):
    with pytest.raises(AnalysisError):
        worst(values, key)
