# ----------------------------------------------------------------------------
# test_loopgain_bench.py    DC loop gain of the active loop
# ----------------------------------------------------------------------------

import math
import re

import pytest

from benchutil import ROOT, corner_header, driver_netlist, load_bench, printed, two_pole_deck
from stimlayout import driver_bench, spice
from stimlayout.driver_bench import BenchError

loopgain = load_bench("loopgain")

LIMIT_DB = 80
OTA_BENCH = ROOT / "benches" / "ota.sp"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return driver_netlist(tmp_path_factory.mktemp("loopgain_netlist"))


# ----------------------------------------------------------------------------
# Ideal loop
# ----------------------------------------------------------------------------

def ideal_loop(folder, gain_db):
    """Run the bench's control block on the two-pole loop with the DC loop gain asked for."""
    deck = two_pole_deck(loopgain.AC, 10 ** (gain_db / 20))
    spice.run(deck, folder, ("done", "amp_v"), "loop.sp")
    return loopgain.gain_db(folder)


def test_two_pole_loop_at_one_hertz(tmp_path):
    # The first pole lies at 100 kHz, so at 1 Hz the loop gain is its DC
    # value A1 A2 RL / (RL + Ro) to within 1e-9 dB.
    assert ideal_loop(tmp_path, 91.3) == pytest.approx(91.3, abs=1e-3)


@pytest.mark.parametrize("gain_db, met", [(LIMIT_DB + 0.01, True), (LIMIT_DB - 0.01, False)],
                         ids=["just_over", "just_under"])
def test_row_just_over_and_just_under(tmp_path, gain_db, met):
    read = ideal_loop(tmp_path, gain_db)
    assert read == pytest.approx(gain_db, abs=1e-3)
    assert (read >= LIMIT_DB) is met


# ----------------------------------------------------------------------------
# Result files
# ----------------------------------------------------------------------------

def write_runs(folder, gain, ratio=0.5, frequencies=(1.0,)):
    """Result files whose readings give the loop gain asked for.

    The loop is an amplifier of output resistance Ro into a load RL with
    ratio = Ro / RL, as in the stability bench's test of the formula.
    """
    forward = gain * (1 + ratio)
    tv, ti = forward + ratio, (forward + 1) / ratio
    v_ota, v_load, i_load = tv / (tv + 1), -1 / (tv + 1), 1 / (1 + ti)
    rows_v = ["frequency v(probe_o) v(probe_o) v(probe_r) v(probe_r)"]
    rows_i = ["frequency i(vprobe) i(vprobe)"]
    for frequency in frequencies:
        rows_v.append(f"{frequency} {v_ota.real:.12e} {v_ota.imag:.12e} {v_load.real:.12e} {v_load.imag:.12e}")
        rows_i.append(f"{frequency} {i_load.real:.12e} {i_load.imag:.12e}")
    (folder / "voltage.txt").write_text("\n".join(rows_v) + "\n")
    (folder / "current.txt").write_text("\n".join(rows_i) + "\n")


def test_files_give_the_loop_gain(tmp_path):
    write_runs(tmp_path, complex(2e4, -50))
    assert loopgain.gain_db(tmp_path) == pytest.approx(20 * math.log10(abs(complex(2e4, -50))), abs=1e-6)


@pytest.mark.parametrize("name", ["voltage.txt", "current.txt"])
def test_missing_run_file_fails(tmp_path, name):
    write_runs(tmp_path, 1e4)
    (tmp_path / name).unlink()
    with pytest.raises(BenchError, match="cannot read"):
        loopgain.gain_db(tmp_path)


@pytest.mark.parametrize("name, edit, message", [
    ("voltage.txt", lambda text: text.replace("1.0 ", "1.0x ", 1), "not a number"),
    ("current.txt", lambda text: "\n".join(line.rsplit(" ", 1)[0] for line in text.splitlines()), "does not start"),
    ("voltage.txt", lambda text: text.splitlines()[0] + "\n", "no values"),
    ("current.txt", lambda text: text.replace("frequency", "time"), "does not start"),
    ("voltage.txt", lambda text: text.replace("v(probe_r)", "v(other)"), "no column v\\(probe_r\\)"),
    ("current.txt", lambda text: text.replace("i(vprobe)", "i(vother)"), "no column i\\(vprobe\\)"),
    ("voltage.txt", lambda text: text.replace("\n1.0 ", "\n10.0 "), "1 Hz alone"),
], ids=["number", "column_dropped", "header_only", "not_ac", "no_voltage", "no_current", "other_frequency"])
def test_garbled_run_file_fails(tmp_path, name, edit, message):
    write_runs(tmp_path, 1e4)
    path = tmp_path / name
    path.write_text(edit(path.read_text()))
    with pytest.raises(BenchError, match=message):
        loopgain.gain_db(tmp_path)


def test_two_frequencies_fail(tmp_path):
    write_runs(tmp_path, 1e4, frequencies=(1.0, 10.0))
    with pytest.raises(BenchError, match="1 Hz alone"):
        loopgain.gain_db(tmp_path)


def test_positive_feedback_fails(tmp_path):
    write_runs(tmp_path, -1e4)
    with pytest.raises(BenchError, match="not negative"):
        loopgain.gain_db(tmp_path)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def results(low, high):
    return {
        "10ua": {"gain_db": low, "gate_v": 0.78, "amp_v": 1.04, "iout_ua": 10.0},
        "250ua": {"gain_db": high, "gate_v": 1.0, "amp_v": 1.3, "iout_ua": 249.5},
    }


@pytest.mark.parametrize("low, high", [(79.99, 92.8), (91.6, 80.01)], ids=["low_current_lower", "high_current_lower"])
def test_both_currents_are_printed_in_both_orders(low, high):
    lines = loopgain.report(results(low, high))
    gains = [float(line.split("=")[1]) for line in lines if line.startswith("gain_db =")]
    assert gains == [low, high]
    # signoff judges every value printed under gain_db, so the lower binds
    assert min(gains) == min(low, high)
    figures = printed(lines)
    assert figures["loop_gain_10ua_db"] == low
    assert figures["loop_gain_250ua_db"] == high


# ----------------------------------------------------------------------------
# Loop gain against the OTA's own gain and M2's follower gain
# ----------------------------------------------------------------------------

def op_control(m1, m2):
    """Control block that prints the operating point of M1 and M2 and the OTA output."""
    lines = []
    for role, path in (("m1", m1), ("m2", m2)):
        for quantity in ("gm", "gds", "gmbs"):
            lines += [f"let value = {path}[{quantity}]", f'echo "{role}_{quantity} = $&value"']
    return "\n".join([".control", "set num_threads = 1", "op", *lines, "let level = v(probe_r)",
                      'echo "amp_v = $&level"', ".endc", ".end", ""])


def ota_alone_deck(header, netlist, vdd, output):
    """The OTA alone of the OTA bench, its output held at a set voltage at DC, read at 1 Hz."""
    text = OTA_BENCH.read_text()
    title = text.split("\n", 1)[0]
    section = re.search(r"(?ms)^\* -+\n\* OTA alone\n\* -+\n(.*?)^\* -+\n", text)
    assert section, "benches/ota.sp has no section OTA alone"
    parameters = re.findall(r"(?m)^\.param .*$", text)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *parameters,
                      f".param vdd = {vdd:g}", f".param vout_o = {output:.6g}", section[1],
                      ".control", "set num_threads = 1", "option gmin = 1e-15", "ac lin 1 1 1",
                      "let gain = db(v(out_o))", 'echo "ota_gain_db = $&gain"', ".endc", ".end", ""])


def test_loop_gain_is_the_ota_gain_times_the_follower_gain(netlist, tmp_path, monkeypatch):
    # At DC the OTA output amp reaches M2's gate through the closed
    # transmission gate, which carries no current, and M2 follows as a source
    # follower into vd, where M1 (gate held) is the only load. With RL from
    # OUT to VDD, the current of M2 is
    #   i2 = gm2 (vg - vd) - gmbs2 vd + gds2 (vout - vd),  vout = -RL i2,
    # and i2 = gds1 vd, so
    #   beta = vd / vg = gm2 / (gm2 + gmbs2 + gds2 + gds1 (1 + gds2 RL)).
    # vd returns to the OTA's inverting input, so the loop gain is A beta,
    # with A the OTA's open-loop gain with its output at the voltage of amp.
    vdd = 3.3
    header = corner_header(tmp_path, "tt")
    monkeypatch.setattr(loopgain, "CURRENTS", {"10ua": 10e-6})
    bench = loopgain.run_corner(netlist, header, tmp_path / "bench", vdd)["10ua"]

    paths = {"header": header, "netlist": tmp_path / "bench" / "probed.spice"}
    m1, m2 = (f"@m.xdut.{name}.msky130_fd_pr__nfet_g5v0d10v5" for name in ("xm1", "xm2"))
    deck = driver_bench.probe_active_deck(paths, vdd, 10e-6, bench["gate_v"], op_control(m1, m2))
    op = {name: values[0] for name, values in spice.run(deck, tmp_path / "op", ("amp_v",), "op.sp").items()}
    assert op["amp_v"] == pytest.approx(bench["amp_v"], abs=1e-4)
    beta = op["m2_gm"] / (op["m2_gm"] + op["m2_gmbs"] + op["m2_gds"] + op["m1_gds"] * (1 + op["m2_gds"] * 10e3))

    ota = spice.run(ota_alone_deck(header, netlist, vdd, op["amp_v"]), tmp_path / "ota", ("ota_gain_db",), "ota.sp")
    estimate_db = ota["ota_gain_db"][0] + 20 * math.log10(beta)
    print(f"tt, 10 uA: loop gain {bench['gain_db']:.2f} dB, OTA gain {ota['ota_gain_db'][0]:.2f} dB at "
          f"{op['amp_v']:.3f} V, beta {beta:.4f}, estimate {estimate_db:.2f} dB")
    assert 0.6 < beta < 0.95
    assert bench["gain_db"] == pytest.approx(estimate_db, abs=1.0)
    assert bench["iout_ua"] == pytest.approx(10, rel=0.01)

