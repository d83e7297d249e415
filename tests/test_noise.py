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


TRACK = {PAIR_1: 30e-6, PAIR_2: 40e-6, LOAD: 20e-6, SINK: 10e-6, NULLING: 5e-6, AZ: 12e-6, SOURCE: 0.0}


def test_contributions_and_groups_have_known_values():
    total, devices = noise.contributions(plot(TRACK))
    assert total == pytest.approx(math.sqrt(30 ** 2 + 40 ** 2 + 20 ** 2 + 10 ** 2 + 5 ** 2 + 12 ** 2) * 1e-6)
    assert sorted(devices) == sorted(TRACK)
    found = noise.groups(devices)
    assert found["input pair"] == pytest.approx(50e-6)
    assert found["mirror load"] == pytest.approx(20e-6)
    assert found["output sink"] == pytest.approx(10e-6)
    assert found["nulling resistor"] == pytest.approx(5e-6)
    assert found["S_az"] == pytest.approx(12e-6)
    assert found["source resistors"] == 0.0


def test_group_names_follow_the_instances():
    assert noise.group_of("m.xamph.xm5k.msky130_fd_pr__nfet_01v8") == "tail and its bias"
    assert noise.group_of("m.xamph.xm10.msky130_fd_pr__pfet_01v8") == "tail and its bias"
    assert noise.group_of("m.xamph.xm6b.msky130_fd_pr__pfet_01v8_lvt") == "second stage"
    assert noise.group_of("m.xbh.xm0.msky130_fd_pr__nfet_01v8") == "bias cell"
    assert noise.group_of("r.xbt.xrf.rbody") == "bias cell"
    assert noise.group_of("m.xatth.xpaz.msky130_fd_pr__pfet_01v8_lvt") == "S_az"
    assert noise.group_of("m.xatth.xngnd.msky130_fd_pr__nfet_g5v0d10v5") == "S_gnd"
    assert noise.group_of("rcmh") == "source resistors"
    assert noise.group_of("m.xother.xm1.msky130_fd_pr__nfet_01v8") == "other"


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
    assert noise.vx_gain(1e-12, 3e-12, 0.0) == pytest.approx(4.0)
    assert noise.vx_gain(1e-12, 3e-12, 0.2e-12) == pytest.approx(4.2)
    terms = noise.input_referred(100e-6, 100e-6, 300.0, 1e-12, 3e-12, 0.0)
    assert terms["track_uv"] == pytest.approx(400.0)
    assert terms["hold_uv"] == pytest.approx(300.0)
    assert terms["kt_cs_uv"] == pytest.approx(64.36, abs=0.01)
    assert terms["vn_in_uv"] == pytest.approx(math.sqrt(400 ** 2 + 300 ** 2 + 64.36 ** 2), abs=0.01)


def write_bench(folder, track=TRACK, hold=None, point=None):
    hold = hold or {name.replace("xampt", "xamph").replace("xattt", "xatth"): 2 * value
                    for name, value in TRACK.items()}
    point = point or {"temp_k": 378.15, "cs": 1e-12, "cf": 3e-12, "cp": 0.15e-12}
    write_raw(folder / "noise_op.raw", {name: np.array([value]) for name, value in point.items()})
    write_raw(folder / "noise_track.raw", plot(track))
    write_raw(folder / "noise_hold.raw", plot(hold))


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_main_prints_the_terms(tmp_path, capsys):
    write_bench(tmp_path)
    assert noise.main(["noise", "bench", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    found = figures(output)
    track = math.sqrt(sum(v ** 2 for v in TRACK.values()))
    assert found["track_uv"] == pytest.approx(1e6 * track * 3 * (1 + 1.15 / 3), rel=1e-5)
    assert found["hold_uv"] == pytest.approx(1e6 * 2 * track * 3, rel=1e-5)
    assert found["kt_cs_uv"] == pytest.approx(72.26, abs=0.01)
    assert "track input pair: 50 uV" in output
    assert "hold input pair: 100 uV" in output


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "no_cp", "negative_cs"])
def test_main_fails_without_a_figure(tmp_path, capsys, damage):
    write_bench(tmp_path)
    if damage == "missing":
        os.remove(tmp_path / "noise_hold.raw")
    elif damage == "garbled":
        (tmp_path / "noise_track.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    elif damage == "nan":
        vectors = plot(TRACK)
        vectors[f"onoise_total.{AZ}"] = np.array([np.nan])
        write_raw(tmp_path / "noise_track.raw", vectors)
    elif damage == "no_cp":
        write_raw(tmp_path / "noise_op.raw", {"temp_k": np.array([378.15]), "cs": np.array([1e-12]),
                                              "cf": np.array([3e-12])})
    elif damage == "negative_cs":
        write_bench(tmp_path, point={"temp_k": 378.15, "cs": -1e-12, "cf": 3e-12, "cp": 0.15e-12})
    assert noise.main(["noise", "bench", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_rc_mode_fails_on_a_missing_run(tmp_path, capsys):
    assert noise.main(["noise", "rc", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_ngspice_rc_gives_kt_over_c(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(os.path.join(ROOT, "benches", "noise_rc.sp"), tmp_path / "rc.sp")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    assert noise.main(["noise", "rc", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    expected = 1e6 * math.sqrt(1.380649e-23 * 300.15 / 1e-12)
    assert found["rc_expected_uv"] == pytest.approx(expected, rel=1e-4)
    assert found["rc_uv"] == pytest.approx(expected, rel=0.02)
    assert found["rc_err_pct"] < 2
