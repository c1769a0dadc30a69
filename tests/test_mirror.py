# ----------------------------------------------------------------------------
# test_mirror.py    measurement checks of the mirror copy-error testbench
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from stimlayout import spice
from stimlayout.cascoded_mirror import CascodedMirror
from stimlayout.spice import SpiceError as BenchError, kit_models, with_models

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mirror.sp"
CASES = Path(__file__).resolve().parent / "cases"
COPY = CASES / "mirror_copy.sp"

MIRRORS = {
    "n1": "cascoded_mirror_n_w4_l4_cw4_cl1_r1_f4",
    "p1": "cascoded_mirror_p_w4_l4_cw4_cl1_r1_f4",
    "n2": "cascoded_mirror_n_w2_l2_cw2_cl1_r2_f2",
    "p2": "cascoded_mirror_p_w3_l3_cw3_cl1_r4_f2",
    "n3": "cascoded_mirror_n_w0p42_l0p5_cw0p42_cl2_r2_f2",
}
RATED_NA = {"n1": 400, "p1": 200, "n2": 200, "p2": 100, "n3": 200}
ERROR = "error_pct"

INSTANCE = re.compile(r"(?m)^(x([np]\d)([ab])(?:[ \t]+\S+){4})[ \t]+(cascoded_mirror_\w+)[ \t]*$")


def error_pct(iout, ideal):
    return 100 * abs(iout - ideal) / ideal


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def run_deck(text, folder, required=(ERROR,)):
    return spice.run(text, folder, required, name="mirror.sp")



# ----------------------------------------------------------------------------
# Deck with stand-ins in place of the mirrors
# ----------------------------------------------------------------------------

def stand_in_deck(errors, include=COPY, kind="mirror_copy"):
    """The testbench with every mirror replaced by a stand-in.

    errors[tag] = (error at the rated current, error at a tenth), as signed
    fractions of the ideal output current.
    """
    def replace(match):
        ports, tag, copy, cell = match.groups()
        mirror = CascodedMirror.from_name(cell)
        error = errors[tag][0 if copy == "a" else 1]
        return f"{ports}  {kind}_{mirror.mosfet.polarity}  gain={mirror.ratio * (1 + error):.12g}"

    body, count = INSTANCE.subn(replace, DECK.read_text())
    assert count == 2 * len(MIRRORS), f"{DECK.name} places {count} mirrors, expected two of each of {len(MIRRORS)}"
    return with_models(body, include)


def same_everywhere(rated, tenth):
    return {tag: (rated, tenth) for tag in MIRRORS}


# ----------------------------------------------------------------------------
# Deck structure
# ----------------------------------------------------------------------------

def test_deck_places_both_copies_of_every_mirror():
    placed = INSTANCE.findall(DECK.read_text())
    for tag, cell in MIRRORS.items():
        copies = sorted(copy for _, placed_tag, copy, name in placed if placed_tag == tag and name == cell)
        assert copies == ["a", "b"], f"{cell} is placed as copies {copies}"
    assert len(placed) == 2 * len(MIRRORS)


def test_deck_leaves_models_and_temperature_to_signoff():
    text = DECK.read_text().lower()
    assert not re.search(r"(?m)^\s*\.(lib|temp|include|inc)\b", text)
    assert not re.search(r"(?m)^\s*\.subckt\b", text)


def test_deck_states_rated_currents():
    text = DECK.read_text()
    for tag, rated in RATED_NA.items():
        assert re.search(rf"(?m)^\.param iin_{tag} = {rated}n$", text), f"no rated current for {tag}"
        assert re.search(rf"(?m)^\*\s+{tag}\s+{MIRRORS[tag]}\s+1:\d+\s+{rated} nA$", text), f"{tag} not in the table"


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

def test_copies_run_at_rated_current_and_a_tenth(tmp_path):
    figures = run_deck(stand_in_deck(same_everywhere(0, 0)), tmp_path,
                       [f"iout_{point}_na_{tag}" for tag in MIRRORS for point in ("rated", "tenth")])
    for tag, cell in MIRRORS.items():
        ratio = CascodedMirror.from_name(cell).ratio
        assert figures[f"iout_rated_na_{tag}"] == [pytest.approx(ratio * RATED_NA[tag], rel=1e-6)]
        assert figures[f"iout_tenth_na_{tag}"] == [pytest.approx(ratio * RATED_NA[tag] / 10, rel=1e-6)]


def test_outputs_held_one_volt_from_the_rail(tmp_path):
    # A 1 Mohm load from IOUT to the rail carries exactly 1000 nA at 1.0 V
    figures = run_deck(stand_in_deck(same_everywhere(0, 0), kind="mirror_load"), tmp_path,
                       [f"iout_{point}_na_{tag}" for tag in MIRRORS for point in ("rated", "tenth")])
    for tag in MIRRORS:
        for point in ("rated", "tenth"):
            assert figures[f"iout_{point}_na_{tag}"] == [pytest.approx(1000, rel=1e-6)]


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def test_exact_copy_reads_zero(tmp_path):
    figures = run_deck(stand_in_deck(same_everywhere(0, 0)), tmp_path)
    assert len(figures[ERROR]) == len(MIRRORS)
    assert all(0 <= value < 1e-4 for value in figures[ERROR])


@pytest.mark.parametrize("error, over", [(0.0102, True), (-0.0102, True), (0.0098, False), (-0.0098, False)],
                         ids=["high_past", "low_past", "high_under", "low_under"])
def test_limit(tmp_path, error, over):
    figures = run_deck(stand_in_deck(same_everywhere(error, error)), tmp_path)
    assert len(figures[ERROR]) == len(MIRRORS)
    for value in figures[ERROR]:
        assert (value > 1) is over
        assert value == pytest.approx(100 * abs(error), rel=1e-4)


def test_high_and_low_output_read_alike(tmp_path):
    high = run_deck(stand_in_deck(same_everywhere(0.006, 0.006)), tmp_path / "high")
    low = run_deck(stand_in_deck(same_everywhere(-0.006, -0.006)), tmp_path / "low")
    assert high[ERROR] == [pytest.approx(value, rel=1e-4) for value in low[ERROR]]
    assert all(value == pytest.approx(0.6, rel=1e-4) for value in high[ERROR])


@pytest.mark.parametrize("rated, tenth", [(0.003, -0.007), (-0.007, 0.003), (0.0095, 0.0105), (0.0105, -0.0095)],
                         ids=["tenth_worse", "rated_worse", "tenth_past", "rated_past"])
def test_larger_point_is_picked(tmp_path, rated, tenth):
    figures = run_deck(stand_in_deck(same_everywhere(rated, tenth)), tmp_path)
    worst = 100 * max(abs(rated), abs(tenth))
    assert figures[ERROR] == [pytest.approx(worst, rel=1e-4)] * len(MIRRORS)
    assert all(value > 1 for value in figures[ERROR]) is (worst > 1)


def test_each_mirror_reports_its_own_error(tmp_path):
    errors = {"n1": (0.002, -0.004), "p1": (-0.012, 0.001), "n2": (0.0, 0.009),
              "p2": (0.0005, -0.0003), "n3": (-0.006, 0.011)}
    names = [f"error_{point}_pct_{tag}" for tag in MIRRORS for point in ("rated", "tenth")]
    figures = run_deck(stand_in_deck(errors), tmp_path, (ERROR, *names))
    for tag, (rated, tenth) in errors.items():
        assert figures[f"error_rated_pct_{tag}"] == [pytest.approx(100 * abs(rated), rel=1e-4, abs=1e-6)]
        assert figures[f"error_tenth_pct_{tag}"] == [pytest.approx(100 * abs(tenth), rel=1e-4, abs=1e-6)]
    expected = [pytest.approx(100 * max(abs(value) for value in errors[tag]), rel=1e-4) for tag in MIRRORS]
    assert figures[ERROR] == expected


# ----------------------------------------------------------------------------
# Broken netlists
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    deck = stand_in_deck(same_everywhere(0, 0), include=tmp_path / "absent" / "mirror_copy.sp")
    with pytest.raises(BenchError, match="ngspice"):
        run_deck(deck, tmp_path)


def test_garbled_netlist_fails(tmp_path):
    deck = stand_in_deck(same_everywhere(0, 0), include=CASES / "mirror_garbled.sp")
    with pytest.raises(BenchError, match="ngspice"):
        run_deck(deck, tmp_path)


def test_runner_rejects_errors_after_clean_exit(tmp_path):
    deck = stand_in_deck(same_everywhere(0, 0)).replace("i(vo_{$tag}a)", "i(vo_{$tag}absent)")
    with pytest.raises(BenchError, match="reported"):
        run_deck(deck, tmp_path)


def test_runner_rejects_missing_figure(tmp_path):
    deck = stand_in_deck(same_everywhere(0, 0)).replace(f'"{ERROR} =', '"error =')
    with pytest.raises(BenchError, match="no figure"):
        run_deck(deck, tmp_path)


# ----------------------------------------------------------------------------
# Cross-check against a plain DC sweep
# ----------------------------------------------------------------------------

# The testbench's bias for one mirror, written out again apart from the deck.
# NMOS outputs are held at 1.0 V and PMOS outputs at vdd - 1.0 V, and a sweep
# of that hold over one point gives the output current.
PLAIN = {
    "n": """plain dc run of one NMOS mirror
.lib "{models}" tt
.include "{netlist}"
.temp 27
vsupply  vdd  0    3.3
iin      vdd  ref  {current}n
ibias    vdd  vc   {current}n
xbias    vc   vc   0  0  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=8
vhold    out  0    1.0
xmirror  ref  out  vc  0  {cell}
.dc vhold 1.0 1.0 0.1
.control
set num_threads = 1
run
let iout_na = -i(vhold) * 1e9
echo "iout_na = $&iout_na"
.endc
.end
""",
    "p": """plain dc run of one PMOS mirror
.lib "{models}" tt
.include "{netlist}"
.temp 27
vsupply  vdd  0    3.3
iin      ref  0    {current}n
ibias    vc   0    {current}n
xbias    vc   vc   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=8
vhold    out  0    2.3
xmirror  ref  out  vc  vdd  {cell}
.dc vhold 2.3 2.3 0.1
.control
set num_threads = 1
run
let iout_na = i(vhold) * 1e9
echo "iout_na = $&iout_na"
.endc
.end
""",
}


@pytest.mark.parametrize("tag", ["n1", "p2"])
def test_bench_agrees_with_plain_dc(tmp_path, tag):
    netlist = tmp_path / "mirrors.spice"
    netlist.write_text("\n".join(CascodedMirror.from_name(cell).netlist() for cell in MIRRORS.values()))
    bench = run_deck(with_models(DECK.read_text(), netlist), tmp_path / "bench", (ERROR, f"iout_rated_na_{tag}"))

    cell = MIRRORS[tag]
    mirror = CascodedMirror.from_name(cell)
    plain_deck = PLAIN[mirror.mosfet.polarity].format(models=kit_models(), netlist=netlist, current=RATED_NA[tag], cell=cell)
    plain = run_deck(plain_deck, tmp_path / "plain", ("iout_na",))

    assert bench[f"iout_rated_na_{tag}"] == [pytest.approx(plain["iout_na"][0], rel=1e-3)]
    # and the schematic copies within the limit at the typical corner
    assert len(bench[ERROR]) == len(MIRRORS)
    assert all(0 <= value < 1 for value in bench[ERROR])
