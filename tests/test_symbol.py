# ----------------------------------------------------------------------------
# test_symbol.py    xschem netlists generated symbols in port order
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import pytest

from stimlayout.symbol import symbol_text

# The placed file and the cell are named differently on purpose, so the
# last word of the call is seen to come from the cell name.
CASES     = pathlib.Path(__file__).parent / "cases"
SCHEMATIC = CASES / "symbol_place.sch"
PLACED    = "matched_pair_test.sym"
CELL      = "matched_pair_n_w2_l0p5_f4_abba_d1_ss"

PORT_LISTS = {
    "split_sources":  [(pin, "inout") for pin in ("DA", "DB", "GA", "GB", "SA", "SB", "VDD")],
    "shared_source":  [(pin, "inout") for pin in ("DA", "DB", "GA", "GB", "S", "VSS")],
    "mixed":          [("IN", "in"), ("EN", "in"), ("OUT", "out"), ("VDD", "inout"), ("VSS", "inout")],
}

BAD_PORT_LISTS = {
    "empty":          [],
    "duplicate":      [("DA", "inout"), ("DB", "inout"), ("DA", "inout")],
    "duplicate_case": [("VDD", "inout"), ("vdd", "inout")],
    "direction":      [("DA", "bidir")],
    "pin_name":       [("D A", "inout")],
}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def rcfile():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit xschemrc cannot be found"
    path = pathlib.Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "xschem" / "xschemrc"
    assert path.is_file(), f"no kit xschemrc at {path}"
    return path


def pin_centres(text):
    centres = {}
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text):
        x0, y0, x1, y1 = map(float, match.group(1, 2, 3, 4))
        centres[match.group(5)] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return centres


def port_nets(text):
    """Net name of every iopin of the schematic, by position."""
    nets = {}
    for match in re.finditer(r"(?m)^C \{devices/iopin\.sym\} (\S+) (\S+) \S+ \S+ \{.*\blab=(\w+)", text):
        nets[(float(match.group(1)), float(match.group(2)))] = match.group(3)
    return nets


def netlist(run, symbol):
    """Netlist symbol_place.sch in run against the given symbol text."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"

    library = run / "symbols"
    library.mkdir()
    (library / PLACED).write_text(symbol)

    # A fresh HOME keeps the user's ~/.xschem out of the run.
    home = run / "home"
    (home / ".xschem").mkdir(parents=True)
    scratch = run / "scratch"
    scratch.mkdir()
    out = run / "netlist"
    out.mkdir()

    # xschem keeps only the last --tcl option, so the settings go in one.
    # Runs started in the same second draw the same /tmp/xschem_* names and
    # can crash, so every run gets its own XSCHEM_TMP_DIR. The kit xschemrc
    # also binds TCP port 2022 for bespice, which is of no use here.
    settings = "; ".join([
        "set undo_type memory",
        "set bespice_listen_port {}",
        f"set XSCHEM_TMP_DIR {{{scratch}}}",
        f"append XSCHEM_LIBRARY_PATH {{:{library}}}",
    ])
    command = [
        xschem, "--rcfile", str(rcfile()), "-n", "-s", "-q", "-x", "-r",
        "--tcl", settings,
        "-o", str(out), "-N", "symbol_place.spice", str(SCHEMATIC),
    ]
    done = subprocess.run(command, cwd=run, env=dict(os.environ, HOME=str(home)), capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    log = f"{' '.join(command)}\nexit {done.returncode}\n{done.stdout}{done.stderr}"
    (run / "xschem.log").write_text(log)

    path = out / "symbol_place.spice"
    if done.returncode != 0 or not path.is_file():
        pytest.fail(f"xschem wrote no clean netlist of {SCHEMATIC.name}:\n{log}")
    return path.read_text()


# ----------------------------------------------------------------------------
# Port order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", PORT_LISTS)
def test_netlist_follows_port_order(case, tmp_path):
    pins = PORT_LISTS[case]
    symbol = symbol_text(CELL, pins)

    centres = pin_centres(symbol)
    nets = port_nets(SCHEMATIC.read_text())
    missing = [pin for pin, _ in pins if centres.get(pin) not in nets]
    assert not missing, f"pins {missing} of the symbol meet no iopin of {SCHEMATIC.name}"
    expected = [nets[centres[pin]] for pin, _ in pins]
    assert len(set(expected)) == len(expected), f"two pins share one iopin: {expected}"

    text = netlist(tmp_path, symbol)
    calls = [line.split() for line in text.splitlines() if line.split()[:1] == ["x1"]]
    assert len(calls) == 1, f"expected one call of x1 in the netlist:\n{text}"
    assert calls[0] == ["x1", *expected, CELL], (
        f"ports {[pin for pin, _ in pins]} were netlisted as {calls[0]}, expected {['x1', *expected, CELL]}")


def test_pin_numbers_follow_port_order():
    pins = PORT_LISTS["split_sources"]
    numbered = re.findall(r"(?m)^B 5 .*\{name=(\w+) dir=\w+ sim_pinnumber=(\d+)\}$", symbol_text(CELL, pins))
    assert numbered == [(pin, str(index)) for index, (pin, _) in enumerate(pins, start=1)]


# ----------------------------------------------------------------------------
# Rejected port lists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", BAD_PORT_LISTS)
def test_bad_port_list_is_rejected(case):
    with pytest.raises(ValueError):
        symbol_text(CELL, BAD_PORT_LISTS[case])


@pytest.mark.parametrize("name", ["", "matched pair", "cell{1}"])
def test_bad_cell_name_is_rejected(name):
    with pytest.raises(ValueError):
        symbol_text(name, PORT_LISTS["shared_source"])
