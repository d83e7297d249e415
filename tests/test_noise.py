import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from measure import noise
from measure.noise import MeasureError
from tests.waves import write_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PAIR_1 = "m.xampt.xm1.msky130_fd_pr__nfet_01v8_lvt"
PAIR_2 = "m.xampt.xm2.msky130_fd_pr__nfet_01v8_lvt"
LOAD = "m.xampt.xm4.msky130_fd_pr__pfet_01v8_lvt"
SINK = "m.xampt.xm7c.msky130_fd_pr__nfet_01v8"
NULLING = "r.xampt.xrz.rbody"
AZ = "m.xattt.xnaz.msky130_fd_pr__nfet_01v8_lvt"
SOURCE = "rtopt"
VCM = "rcmt"
SWITCH = "m.xsw.xms.msky130_fd_pr__nfet_g5v0d10v5"


def plot(devices, total=None):
    """An integrated-noise plot as ngspice writes it: each device total followed by its parts."""
    vectors = {}
    for device, value in devices.items():
        separator = "_" if device.startswith("r") else "."
        vectors[f"onoise_total{separator}{device}"] = np.array([value])
        if device.startswith("m."):
            vectors[f"onoise_total.{device}.id"] = np.array([value * math.sqrt(0.8)])
            vectors[f"onoise_total.{device}.1overf"] = np.array([value * math.sqrt(0.2)])
        else:
            vectors[f"onoise_total_{device}_thermal"] = np.array([value])
            vectors[f"onoise_total_{device}_1overf"] = np.array([0.0])
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in devices.values()))
    vectors["onoise_total"] = np.array([total])
    vectors["inoise_total"] = np.array([total * 7])
    return vectors


TRACK = {PAIR_1: 30e-6, PAIR_2: 40e-6, LOAD: 20e-6, SINK: 10e-6, NULLING: 5e-6, AZ: 12e-6, SOURCE: 8e-6, VCM: 0.0}


def test_contributions_and_groups_have_known_values():
    total, devices = noise.contributions(plot(TRACK))
    assert total == pytest.approx(math.sqrt(30 ** 2 + 40 ** 2 + 20 ** 2 + 10 ** 2 + 5 ** 2 + 12 ** 2 + 8 ** 2) * 1e-6)
    assert sorted(devices) == sorted(TRACK)
    found = noise.groups(devices)
    assert found["input pair"] == pytest.approx(50e-6)
    assert found["mirror load"] == pytest.approx(20e-6)
    assert found["output sink"] == pytest.approx(10e-6)
    assert found["nulling resistor"] == pytest.approx(5e-6)
    assert found["S_az"] == pytest.approx(12e-6)
    assert found["top feed resistor"] == pytest.approx(8e-6)
    assert found["vcm source resistor"] == 0.0


def test_group_names_follow_the_instances():
    assert noise.group_of("m.xamph.xm5k.msky130_fd_pr__nfet_01v8") == "tail and its bias"
    assert noise.group_of("m.xamph.xm10.msky130_fd_pr__pfet_01v8") == "tail and its bias"
    assert noise.group_of("m.xamph.xm6b.msky130_fd_pr__pfet_01v8_lvt") == "second stage"
    assert noise.group_of("m.xbh.xm0.msky130_fd_pr__nfet_01v8") == "bias cell"
    assert noise.group_of("r.xbt.xrf.rbody") == "bias cell"
    assert noise.group_of("m.xatth.xpaz.msky130_fd_pr__pfet_01v8_lvt") == "S_az"
    assert noise.group_of("m.xatth.xnazb.msky130_fd_pr__nfet_01v8") == "S_az"
    assert noise.group_of("m.xatth.xsaz.xn.msky130_fd_pr__nfet_01v8") == "S_az"
    assert noise.group_of("m.xatth.xngnd.msky130_fd_pr__nfet_g5v0d10v5") == "S_gnd"
    assert noise.group_of("rtoph") == "top feed resistor"
    assert noise.group_of("rcmh") == "vcm source resistor"
    assert noise.group_of("raz") == "bench resistors"
    assert noise.group_of("m.xother.xm1.msky130_fd_pr__nfet_01v8") == "other"
    assert noise.group_of(SWITCH) == "other"


def test_groups_do_not_depend_on_order():
    forward = {PAIR_1: 3e-6, PAIR_2: 4e-6, SINK: 1e-6}
    backward = dict(reversed(list(forward.items())))
    assert noise.groups(forward) == pytest.approx(noise.groups(backward))
    assert noise.groups(backward)["input pair"] == pytest.approx(5e-6)
    _, first = noise.contributions(plot(forward))
    _, second = noise.contributions(dict(reversed(list(plot(forward).items()))))
    assert first == second


def test_a_total_off_by_two_fails_the_sum():
    with pytest.raises(MeasureError):
        noise.contributions(plot(TRACK, total=2 * math.sqrt(sum(v ** 2 for v in TRACK.values()))))
    with pytest.raises(MeasureError):
        noise.contributions(plot(TRACK, total=0.5 * math.sqrt(sum(v ** 2 for v in TRACK.values()))))
    tight = math.sqrt(sum(v ** 2 for v in TRACK.values()))
    noise.contributions(plot(TRACK, total=tight * 1.0004))
    with pytest.raises(MeasureError):
        noise.contributions(plot(TRACK, total=tight * 1.0006))


def test_nan_negative_and_missing_contributions_fail():
    vectors = plot(TRACK)
    vectors[f"onoise_total.{PAIR_1}"] = np.array([np.nan])
    with pytest.raises(MeasureError):
        noise.contributions(vectors)

    vectors = plot(TRACK)
    vectors[f"onoise_total.{LOAD}"] = np.array([-20e-6])
    with pytest.raises(MeasureError):
        noise.contributions(vectors)

    vectors = plot(TRACK)
    del vectors[f"onoise_total.{PAIR_2}"]
    with pytest.raises(MeasureError):
        noise.contributions(vectors)

    vectors = {name: value for name, value in plot(TRACK).items() if PAIR_2 not in name}
    with pytest.raises(MeasureError):
        noise.contributions(vectors)

    with pytest.raises(MeasureError):
        noise.contributions({"onoise_total": np.array([1e-4])})
    with pytest.raises(MeasureError):
        noise.contributions({name: value for name, value in plot(TRACK).items() if name != "onoise_total"})


def test_input_referral_factors():
    terms = noise.input_referred(100e-6, 40e-6)
    assert terms["track_uv"] == pytest.approx(300.0)
    assert terms["hold_uv"] == pytest.approx(120.0)
    assert terms["vn_in_uv"] == pytest.approx(math.sqrt(300 ** 2 + 120 ** 2))
    swapped = noise.input_referred(40e-6, 100e-6)
    assert swapped["track_uv"] == pytest.approx(120.0)
    assert swapped["vn_in_uv"] == pytest.approx(terms["vn_in_uv"])


POINT = {"temp_k": 378.15, "ron": 350.0, "cs": 0.88e-12, "cf": 2.64e-12, "cpa": 27e-15,
         "rfeed_track": 1350.0, "rfeed_hold": 450.0, "cint": 2.64e-12}


def hold_plot(scale):
    return {name.replace("xampt", "xamph").replace("xattt", "xatth"): scale * value for name, value in TRACK.items()}


def write_bench(folder, track=TRACK, hold=None, slow=None, point=None):
    hold = hold or hold_plot(2)
    slow = slow or {name: (value if "az" in name else 0.1 * value) for name, value in hold.items()}
    point = point or POINT
    write_raw(folder / "noise_op.raw", {name: np.array([value]) for name, value in point.items()})
    write_raw(folder / "noise_track.raw", plot(track))
    write_raw(folder / "noise_hold.raw", plot(hold))
    write_raw(folder / "noise_hold_lf.raw", plot(slow))


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_main_prints_the_terms(tmp_path, capsys):
    write_bench(tmp_path)
    assert noise.main(["noise", "bench", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    found = figures(output)
    track = math.sqrt(sum(v ** 2 for v in TRACK.values()))
    assert found["track_uv"] == pytest.approx(1e6 * track * 3, rel=1e-5)
    assert found["hold_uv"] == pytest.approx(1e6 * 2 * track * 3, rel=1e-5)
    assert found["vn_in_uv"] == pytest.approx(1e6 * track * 3 * math.sqrt(5), rel=1e-5)
    assert found["hold_saz_below_1k_uv"] == pytest.approx(3 * 24.0, rel=1e-5)
    assert "kt_cs_uv" not in found
    assert "track input pair: 50 uV" in output
    assert "hold input pair: 100 uV" in output
    assert "top-plate part of the track term 24 uV" in output


def test_other_devices_are_named(tmp_path, capsys):
    track = dict(TRACK)
    track["m.xattt.xbody.msky130_fd_pr__nfet_01v8"] = 6e-6
    write_bench(tmp_path, track=track)
    assert noise.main(["noise", "bench", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "track other: 6 uV" in output
    assert "track other, m.xattt.xbody.msky130_fd_pr__nfet_01v8: 6 uV" in output


def test_the_isolated_instances_must_give_nothing(tmp_path, capsys):
    track = dict(TRACK)
    track[SWITCH] = 0.0
    write_bench(tmp_path, track=track)
    assert noise.main(["noise", "bench", str(tmp_path)]) == 0
    capsys.readouterr()
    track[SWITCH] = 1e-6
    write_bench(tmp_path, track=track)
    assert noise.main(["noise", "bench", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("damage", ["missing", "missing_slow", "garbled", "nan", "no_ron", "negative_cs",
                                    "feed_not_set", "hold_feed_not_set", "cf_not_set", "slow_above_all"])
def test_main_fails_without_a_figure(tmp_path, capsys, damage):
    write_bench(tmp_path)
    point = dict(POINT)
    if damage == "missing":
        os.remove(tmp_path / "noise_hold.raw")
    elif damage == "missing_slow":
        os.remove(tmp_path / "noise_hold_lf.raw")
    elif damage == "garbled":
        (tmp_path / "noise_track.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    elif damage == "nan":
        vectors = plot(TRACK)
        vectors[f"onoise_total.{AZ}"] = np.array([np.nan])
        write_raw(tmp_path / "noise_track.raw", vectors)
    elif damage == "no_ron":
        del point["ron"]
        write_bench(tmp_path, point=point)
    elif damage == "negative_cs":
        point["cs"] = -0.88e-12
        write_bench(tmp_path, point=point)
    elif damage == "feed_not_set":
        point["rfeed_track"] = 1000.0
        write_bench(tmp_path, point=point)
    elif damage == "hold_feed_not_set":
        point["rfeed_hold"] = 1350.0
        write_bench(tmp_path, point=point)
    elif damage == "cf_not_set":
        point["cint"] = 3e-12
        write_bench(tmp_path, point=point)
    elif damage == "slow_above_all":
        write_bench(tmp_path, slow=hold_plot(2.5))
    assert noise.main(["noise", "bench", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}


CHARGE_POINT = {"temp_k": 378.15, "cs_element": 1e-12, "cf_element": 1e-12, "cpa_element": 0.5e-12,
                "cpm_element": 0.5e-12, "cs": 1e-12, "cf": 1e-12, "cpa": 0.5e-12, "cint": 1e-12}


def write_method(folder, rc_uv, charge_uv, point=CHARGE_POINT):
    write_raw(folder / "rc_op.raw", {"temp_k": np.array([378.15]), "cap": np.array([1e-12])})
    write_raw(folder / "noise_rc.raw", plot({"r1": rc_uv * 1e-6}))
    write_raw(folder / "charge_op.raw", {name: np.array([value]) for name, value in point.items()})
    write_raw(folder / "noise_charge.raw", plot({"raz": 0.8 * charge_uv * 1e-6, "rlt": 0.6 * charge_uv * 1e-6}))


def test_method_figures_have_known_answers(tmp_path, capsys):
    kt_c = 1e6 * math.sqrt(1.380649e-23 * 378.15 / 1e-12)
    charge = 1e6 * math.sqrt(1.380649e-23 * 378.15 * 3e-12) / 1e-12
    write_method(tmp_path, kt_c, charge)
    assert noise.main(["noise", "rc", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["rc_expected_uv"] == pytest.approx(kt_c, rel=1e-5)
    assert found["charge_expected_uv"] == pytest.approx(charge, rel=1e-5)
    assert found["rc_err_pct"] < 0.01
    assert found["charge_err_pct"] < 0.01

    write_method(tmp_path, kt_c, 2 * charge)
    assert noise.main(["noise", "rc", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["charge_err_pct"] == pytest.approx(100, rel=1e-4)
    write_method(tmp_path, kt_c / 2, charge / 2)
    assert noise.main(["noise", "rc", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["rc_err_pct"] == pytest.approx(50, rel=1e-4)
    assert found["charge_err_pct"] == pytest.approx(50, rel=1e-4)


def test_method_fails_on_a_missing_or_unapplied_value(tmp_path, capsys):
    write_method(tmp_path, 72.0, 125.0, point={**CHARGE_POINT, "cint": 3e-12})
    assert noise.main(["noise", "rc", str(tmp_path)]) == 1
    write_method(tmp_path, 72.0, 125.0, point={k: v for k, v in CHARGE_POINT.items() if k != "cpm_element"})
    assert noise.main(["noise", "rc", str(tmp_path)]) == 1
    write_method(tmp_path, 72.0, 125.0)
    os.remove(tmp_path / "noise_charge.raw")
    assert noise.main(["noise", "rc", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_rc_mode_fails_on_a_missing_run(tmp_path, capsys):
    assert noise.main(["noise", "rc", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}


def deck_lines(name, start, end):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        text = handle.read()
    return text[text.index(start):text.index(end)]


def test_method_deck_forms_the_charge_as_the_noise_bench_does():
    for start, end in [("* frozen charge, referred to the output", "\n\n"),
                       ("* vx capacitances at 100 kHz", "\n\nalterparam")]:
        bench = deck_lines("noise.sp", start, "\n.endc")
        method = deck_lines("noise_rc.sp", start, "\n.endc")
        assert bench[:bench.index(end)] == method[:method.index(end)]


def run_method(tmp_path, edit=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with open(os.path.join(ROOT, "benches", "noise_rc.sp")) as handle:
        deck = handle.read()
    if edit:
        assert edit[0] in deck
        deck = deck.replace(*edit)
    (tmp_path / "rc.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)


def test_ngspice_method_gives_kt_over_c(tmp_path, capsys):
    run_method(tmp_path)
    assert noise.main(["noise", "rc", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    expected = 1e6 * math.sqrt(1.380649e-23 * 300.15 / 1e-12)
    assert found["rc_expected_uv"] == pytest.approx(expected, rel=1e-4)
    assert found["rc_uv"] == pytest.approx(expected, rel=0.02)
    assert found["rc_err_pct"] < 2
    charge = 1e6 * math.sqrt(1.380649e-23 * 300.15 * 3e-12) / 1e-12
    assert found["charge_expected_uv"] == pytest.approx(charge, rel=1e-4)
    assert found["charge_err_pct"] < 2


@pytest.mark.parametrize("edit", [("Fqt 0 qgt", "Fqt qgt 0"),
                                  ("- cs*v(topt)", "+ cs*v(topt)"),
                                  ("- cf*v(voutt))", "+ cf*v(voutt))"),
                                  ("Fqt 0 qgt Vsmt 1", "Fqt 0 qgt Vsmt 2")])
def test_ngspice_method_catches_a_wrong_combination(tmp_path, capsys, edit):
    run_method(tmp_path, edit)
    assert noise.main(["noise", "rc", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["charge_err_pct"] > 15
