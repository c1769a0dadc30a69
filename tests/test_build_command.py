# ----------------------------------------------------------------------------
# test_build_command.py    configurations the build command refuses
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from stimlayout import library
from stimlayout.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
RING = "ptap_ring_w10_h5_r0p5_VSS"
PAIR = "matched_pair_n_w2_l0p5_f4_abba_d1_ss"

BAD_CONFIGS = {
    "number_in_cells": (f'[library]\ncells = ["{RING}", 42]\n', "[library] cells entry 2 (42) is not a cell name"),
    "cell_without_name": (f'[library]\ncells = ["{RING}"]\n\n[[cell]]\nparasitics = "rc"\n',
                          "[[cell]] table 1 has no name"),
    "cell_named_by_number": (f'[library]\ncells = ["{RING}"]\n\n[[cell]]\nname = 7\n',
                             "[[cell]] table 1 has the name 7, which is not a cell name"),
    "cells_not_a_list": (f'[library]\ncells = "{RING}"\n\n[[cell]]\nname = "{RING}"\n',
                         "[library] cells is not a list of cell names"),
    "bad_cell_name": (f'[library]\ncells = ["{RING}", "ptap_ring_w10_h5_r0p2_VSS"]\n', "ptap_ring_w10_h5_r0p2_VSS"),
}


def stale_views(out, name):
    """Views of name as an earlier build would have left them."""
    paths = library.views(name, out)
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("from an earlier build\n")
    return paths


def stimlayout(*arguments):
    return subprocess.run([sys.executable, "-m", "stimlayout", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


# ----------------------------------------------------------------------------
# Refused configurations
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", BAD_CONFIGS)
def test_refused_in_one_line(case, tmp_path):
    text, line = BAD_CONFIGS[case]
    config = tmp_path / "bad.toml"
    config.write_text(text)
    done = stimlayout("build", config, "--out", tmp_path / "build")
    assert done.returncode == 1
    assert "Traceback" not in done.stderr
    assert len(done.stderr.splitlines()) == 1
    assert line in done.stderr and str(config) in done.stderr


@pytest.mark.parametrize("case", BAD_CONFIGS)
def test_refusal_removes_views_of_every_listed_cell(case, tmp_path):
    text, _ = BAD_CONFIGS[case]
    bad = tmp_path / "bad.toml"
    bad.write_text(text)
    good = tmp_path / "good.toml"
    good.write_text(f'[library]\ncells = ["{PAIR}"]\n')
    out = tmp_path / "build"
    listed = [*stale_views(out, RING).values(), *stale_views(out, PAIR).values()]
    unlisted = stale_views(out, "nwell_ring_w10_h5_r0p5_VDD").values()

    assert main(["build", str(good), str(bad), "--out", str(out)]) == 1
    assert not [path for path in listed if path.exists()]
    assert all(path.exists() for path in unlisted)


@pytest.mark.parametrize("case", ["number_in_cells", "cell_without_name"])
def test_ring_check_refuses_in_one_line(case, tmp_path, capsys):
    text, line = BAD_CONFIGS[case]
    config = tmp_path / "bad.toml"
    config.write_text(text)
    assert main(["check-rings", str(config), "--out", str(tmp_path / "build")]) == 1
    assert capsys.readouterr().err.splitlines() == [f"stimlayout: {config}: {line}"]


def test_unreadable_config_is_refused(tmp_path, capsys):
    config = tmp_path / "garbled.toml"
    config.write_text("[library\ncells = [\n")
    assert main(["build", str(config), str(tmp_path / "absent.toml"), "--out", str(tmp_path / "build")]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 2
    assert str(config) in lines[0] and "absent.toml" in lines[1]


def test_path_in_a_name_removes_nothing_outside(tmp_path):
    outside = tmp_path / "keep.gds"
    outside.write_text("not a view\n")
    config = tmp_path / "bad.toml"
    config.write_text('[library]\ncells = ["../../keep"]\n')
    out = tmp_path / "build"
    (out / "gds").mkdir(parents=True)
    assert main(["build", str(config), "--out", str(out)]) == 1
    assert outside.exists()


# ----------------------------------------------------------------------------
# Makefile
# ----------------------------------------------------------------------------

def test_make_hands_its_kit_defaults_to_commands():
    environment = {name: value for name, value in os.environ.items() if name not in ("PDK_ROOT", "PDK")}
    done = subprocess.run(["make", "-s", "--eval", "kit-probe: ; @printenv PDK_ROOT PDK", "kit-probe"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["/opt/pdk", "sky130A"]
