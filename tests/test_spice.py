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


# ----------------------------------------------------------------------------
# Count limits
# ----------------------------------------------------------------------------

# An RC step whose points are counted, and sources into a resistor that
# cancel its current, so that there is no operating point, or no solution
# once a control voltage has ramped up.
STEP = """rc step
v1  in   0    pulse(0 1 1u 10n 10n 5u 10u)
r1  in   out  1k
c1  out  0    1n
.control
tran 20n 4u
let count = length(time)
echo "points = $&count"
.endc
.end
"""

NO_OPERATING_POINT = """no operating point
r1  a  0  1
b1  0  a  i = v(a) + 1 + 0.5*sin(v(a))
.control
op
echo "done = 1"
.endc
.end
"""

NO_SOLUTION_IN_TIME = """no solution in time
vramp  c  0  pwl(0 0 1u 0 2u 1)
r1     a  0  1
b1     0  a  i = v(a) + v(c)*(1 + 0.5*sin(v(a))) - 0.5*(1 - v(c))*v(a)
.control
tran 10n 3u
echo "done = 1"
.endc
.end
"""


def test_run_is_bounded_by_counts(tmp_path):
    spice.run(DIVIDER, tmp_path, ("ratio",))
    text = (tmp_path / "bench.sp").read_text()
    assert f"itl1={spice.ITL1} itl2={spice.ITL2} itl4={spice.ITL4}" in text
    assert f"stop after {spice.POINTS}" in text
    assert "set num_threads = 1" in text


def test_points_just_under_the_limit_pass_and_at_it_fail(tmp_path):
    points = int(spice.run(STEP, tmp_path / "free", ("points",))["points"][0])
    assert 50 < points < spice.POINTS
    assert spice.run(STEP, tmp_path / "under", ("points",), points=points + 1)["points"] == [points]
    with pytest.raises(SpiceError, match=f"limit of {points} points in one analysis"):
        spice.run(STEP, tmp_path / "at", ("points",), points=points)


def test_operating_point_past_its_iterations_fails(tmp_path):
    with pytest.raises(SpiceError, match=rf"operating-point limits \(itl1 = {spice.ITL1}"):
        spice.run(NO_OPERATING_POINT, tmp_path, ("done",))


def test_transient_past_its_iterations_fails(tmp_path):
    with pytest.raises(SpiceError, match=f"least time step, with itl4 = {spice.ITL4} iterations"):
        spice.run(NO_SOLUTION_IN_TIME, tmp_path, ("done",))


@pytest.mark.parametrize("log, limit", [
    ("1 : condition met: stop  after 40\ntran simulation interrupted\n", "limit of 40 points"),
    ("Error: The operating point could not be simulated successfully.\nop simulation(s) aborted\n", "itl1"),
    ("doAnalyses: TRAN:  Timestep too small; time = 2e-06\ntran simulation(s) aborted\n", "itl4"),
])
def test_limit_read_from_the_log(log, limit):
    assert limit in spice.limit_reached(log)


@pytest.mark.parametrize("log", ["", "Warning: Dynamic gmin stepping failed\nNote: gmin stepping completed\n",
                                 "doAnalyses: TRAN:  Timestep too small\n"])
def test_no_limit_in_a_clean_log(log):
    assert spice.limit_reached(log) is None


# ----------------------------------------------------------------------------
# Post command main
# ----------------------------------------------------------------------------

def test_post_main_prints_each_figure(tmp_path, capsys):
    assert spice.post_main("bench", lambda folder: {"a": 1.5, "b": 2e-7}, ValueError, [str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["a = 1.5", "b = 2e-07"]


def test_post_main_reads_the_signoff_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = []
    assert spice.post_main("bench", lambda folder: seen.append(folder) or {}, ValueError, []) == 0
    assert seen == [tmp_path]


def test_post_main_fails_on_its_error(capsys):
    def measure(folder):
        raise ValueError("no run.log")
    assert spice.post_main("bench", measure, ValueError, ["."]) == 1
    assert capsys.readouterr().err == "bench: no run.log\n"
