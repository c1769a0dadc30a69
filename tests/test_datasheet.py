# ----------------------------------------------------------------------------
# test_datasheet.py    worst figures and tables of the datasheet tool
# ----------------------------------------------------------------------------

import os
import statistics

import pytest

from benchutil import ROOT, load_bench

datasheet = load_bench("datasheet")

CORNERS = ["tt", "ss_hot", "ff_cold"]
HEADER = "row,where,value,unit,netlist\n"


def figures(folder, name, lines):
    path = folder / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


# ----------------------------------------------------------------------------
# Worst figure of a row
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 2.5], [2.5, 1.0]])
def test_upper_bound_takes_the_greatest(values):
    assert datasheet.worst({"name": "inl", "max": 2.5}, values) == 2.5


@pytest.mark.parametrize("values", [[90.0, 79.9], [79.9, 90.0]])
def test_lower_bound_takes_the_least(values):
    assert datasheet.worst({"name": "gain", "min": 80}, values) == 79.9


@pytest.mark.parametrize("values", [[-9.4, 2.0], [2.0, -9.4]])
def test_band_takes_the_value_farthest_from_its_centre(values):
    assert datasheet.worst({"name": "gain_error", "min": -3, "max": 3}, values) == -9.4


@pytest.mark.parametrize("values", [[0.3, 1.2], [1.2, 0.3]])
def test_row_without_a_bound_gives_least_and_greatest(values):
    assert datasheet.worst({"name": "wr_coupling"}, values) == (0.3, 1.2)


def test_sigma_row_is_the_sample_deviation():
    values = [1.0, 2.0, 4.0]
    # mean 7/3, squares 16/9 + 1/9 + 25/9 = 42/9, over n - 1 = 2 gives 7/3
    figure = datasheet.worst({"name": "ota_offset_mismatch", "statistic": "sigma"}, values)
    assert figure == pytest.approx((7 / 3) ** 0.5, rel=1e-12)
    assert figure == pytest.approx(statistics.stdev(values))


def test_sigma_of_one_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="two values"):
        datasheet.worst({"name": "s", "statistic": "sigma"}, [1.0])


def test_row_without_values_fails():
    with pytest.raises(datasheet.DatasheetError, match="no value"):
        datasheet.worst({"name": "inl", "max": 2.5}, [])


@pytest.mark.parametrize("row, figure, verdict", [
    ({"max": 2.5}, 2.5, True),
    ({"max": 2.5}, 2.5001, False),
    ({"min": 80}, 80.0, True),
    ({"min": 80}, 79.999, False),
    ({"min": -3, "max": 3}, -3.001, False),
    ({"min": -3, "max": 3}, 3.001, False),
    ({}, (1.0, 2.0), None),
])
def test_verdict_at_and_just_past_each_bound(row, figure, verdict):
    assert datasheet.meets(row, figure) is verdict


# ----------------------------------------------------------------------------
# Figure files
# ----------------------------------------------------------------------------

def test_values_are_grouped_by_row_and_corner(tmp_path):
    path = figures(tmp_path, "a.csv", ["inl,tt,0.2,uA,layout", "inl,tt,0.3,uA,layout",
                                       "inl_mismatch,tt sample 4,0.4,uA,layout",
                                       "inl_dac_skew,ff_cold dac_skew_ns=-10 wr_fall_ns=1,1.4,uA,layout"])
    values = datasheet.read_values(path, CORNERS)
    assert values == {("inl", "tt"): [0.2, 0.3], ("inl_mismatch", "tt"): [0.4],
                      ("inl_dac_skew", "ff_cold"): [1.4]}


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no figure file"):
        datasheet.read_values(tmp_path / "none.csv", CORNERS)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no figure file"):
        datasheet.read_folder(tmp_path, CORNERS)


@pytest.mark.parametrize("text, message", [
    ("row,value\ninl,0.2\n", "header"),
    (HEADER + "inl,tt,0.2,uA\n", "fields"),
    (HEADER + "inl,tt,abc,uA,layout\n", "not a number"),
    (HEADER + "inl,tt,nan,uA,layout\n", "not a finite number"),
    (HEADER + "inl,nokit,0.2,uA,layout\n", "names no corner"),
    (HEADER + "inl,,0.2,uA,layout\n", "names no corner"),
    ("", "header"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path, CORNERS)


# ----------------------------------------------------------------------------
# Table and configuration
# ----------------------------------------------------------------------------

def test_table_puts_schematic_beside_extraction_and_judges_the_extraction():
    rows = [{"name": "gain", "min": 80, "unit": "dB"}, {"name": "inl", "max": 2.5, "unit": "uA"}]
    schematic = {("gain", "tt"): [90.7], ("inl", "tt"): [0.1]}
    layout = {("gain", "tt"): [91.0, 79.5], ("inl", "tt"): [0.3]}
    lines = datasheet.table(["tt"], rows, schematic, layout, "test run").splitlines()
    gain = lines.index("   * - gain")
    assert lines[gain + 1:gain + 6] == ["     - at least 80", "     - dB", "     - 90.7", "     - 79.5", "     - missed"]
    inl = lines.index("   * - inl")
    assert lines[inl + 5] == "     - met"
    assert "test run" in lines[0]


def test_row_without_extracted_values_is_not_measured():
    rows = [{"name": "model", "max": 2, "unit": "%"}]
    lines = datasheet.table(["tt"], rows, {}, {}, "run").splitlines()
    assert lines[-1] == "     - not measured"


def test_driver_configuration_is_read():
    corners, rows, benches = datasheet.configuration(ROOT / "signoff" / "driver.toml")
    assert corners == CORNERS
    assert {"inl", "rout", "gain", "out_coupling"} <= {row["name"] for row in rows}
    assert "transfer" in benches


def test_unreadable_configuration_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("name = \n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.configuration(path)


# ----------------------------------------------------------------------------
# Schematic runs, with a stand-in for signoff on PATH
# ----------------------------------------------------------------------------

def fake_signoff(folder, body):
    tool = folder / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(0o755)
    return tool.parent


def project(folder):
    (folder / "signoff").mkdir()
    (folder / "signoff" / "demo.toml").write_text(
        '[[corner]]\nname = "tt"\n[[spec]]\nname = "gain"\nfigure = "loop.gain_db"\nmin = 80\n'
        '[[bench]]\nname = "loop"\n')


WRITES = ('mkdir -p build/signoff/demo.sim.$3/spec\n'
          'printf "row,where,value,unit,netlist\\ngain,tt,79,dB,schematic\\n" > build/signoff/demo.sim.$3/spec/values.csv\n'
          'echo "row gain, missed on the schematic"\necho "Not a sign-off."\nexit 1\n')


def test_run_keeps_the_figures_of_a_bench_with_a_missed_row(tmp_path, monkeypatch):
    project(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", f"{fake_signoff(tmp_path, WRITES)}:{os.environ['PATH']}")
    datasheet.run_benches("signoff/demo.toml", tmp_path / "out")
    assert (tmp_path / "out" / "loop.csv").read_text().splitlines()[1] == "gain,tt,79,dB,schematic"


def test_run_that_writes_no_figures_fails(tmp_path, monkeypatch):
    project(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", f"{fake_signoff(tmp_path, 'echo crashed; exit 2')}:{os.environ['PATH']}")
    with pytest.raises(datasheet.DatasheetError, match="did not finish"):
        datasheet.run_benches("signoff/demo.toml", tmp_path / "out")


def test_sigma_taken_by_signoff_is_read_as_printed(tmp_path):
    path = tmp_path / "ota_cell.csv"
    path.write_text('row,where,value,unit,netlist\nota_offset_mismatch,"tt, sigma of 30 samples",5.71,mV,layout\n')
    values = datasheet.read_values(path, ["tt", "ss_hot", "ff_cold"])
    assert values == {("ota_offset_mismatch", "tt"): [5.71]}
    assert datasheet.worst({"name": "ota_offset_mismatch", "statistic": "sigma"}, values[("ota_offset_mismatch", "tt")]) == 5.71


def test_sigma_taken_by_signoff_beside_samples_fails():
    values = [datasheet.Sigma(5.71), 1.0, 2.0]
    with pytest.raises(datasheet.DatasheetError, match="mixes"):
        datasheet.worst({"name": "s", "statistic": "sigma"}, values)


def test_sigma_taken_by_signoff_on_a_bounded_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="mixes"):
        datasheet.worst({"name": "s", "max": 1.0}, [datasheet.Sigma(0.5)])


@pytest.mark.parametrize("where", ["tt, sigma of thirty samples", "nokit, sigma of 30 samples"])
def test_garbled_sigma_place_fails(tmp_path, where):
    path = tmp_path / "ota_cell.csv"
    path.write_text(f'row,where,value,unit,netlist\nota_offset_mismatch,"{where}",5.71,mV,layout\n')
    with pytest.raises(datasheet.DatasheetError, match="names no corner"):
        datasheet.read_values(path, ["tt", "ss_hot", "ff_cold"])


def test_bounding_box_stands_at_every_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\narea,the bounding box of driver,100023,um2,layout\n")
    values = datasheet.read_values(path, ["tt", "ss_hot", "ff_cold"])
    assert values == {("area", corner): [100023.0] for corner in ("tt", "ss_hot", "ff_cold")}


def test_bounding_box_of_two_words_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\narea,the bounding box of the driver,100023,um2,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="names no corner"):
        datasheet.read_values(path, ["tt", "ss_hot", "ff_cold"])
