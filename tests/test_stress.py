import numpy as np
import pytest

from measure import stress
from measure.netlist import Device, NetlistError, flatten, read_subcircuits
from measure.stress import StressError

T = np.linspace(0, 10e-9, 1001)


def pulse(start, width, height, base=1.0):
    return np.where((T >= start) & (T < start + width), height, base)


def test_short_spike_is_not_held_and_plateau_is():
    spike_then_plateau = np.maximum(pulse(2e-9, 0.5e-9, 2.5), pulse(6e-9, 2e-9, 2.1))
    plateau_then_spike = np.maximum(pulse(1e-9, 2e-9, 2.1), pulse(6e-9, 0.5e-9, 2.5))
    assert stress.held_for(T, spike_then_plateau) == pytest.approx(2.1)
    assert stress.held_for(T, plateau_then_spike) == pytest.approx(2.1)
    taller_plateau = np.maximum(pulse(2e-9, 0.5e-9, 2.2), pulse(6e-9, 2e-9, 2.4))
    assert stress.held_for(T, taller_plateau) == pytest.approx(2.4)


def test_window_edge_is_one_nanosecond():
    assert stress.held_for(T, pulse(3e-9, 1.05e-9, 2.3)) == pytest.approx(2.3)
    assert stress.held_for(T, pulse(3e-9, 0.9e-9, 2.3)) == pytest.approx(1.0)


def test_too_short_a_run_fails():
    with pytest.raises(StressError):
        stress.held_for(T[:50], np.ones(50))


def wave_of(**nets):
    wave = {"time": T}
    for name, value in nets.items():
        wave[name] = np.full_like(T, value) if np.isscalar(value) else value
    return wave


def devices(first_gate, second_gate):
    return [Device("x1", "sky130_fd_pr__nfet_g5v0d10v5", ["d1", first_gate, "0", "0"]),
            Device("x2", "sky130_fd_pr__nfet_g5v0d10v5", ["d2", second_gate, "0", "0"]),
            Device("x3", "sky130_fd_pr__pfet_01v8", ["p", "0", "vdd", "vdd"])]


def test_judge_picks_the_worst_device_in_either_order():
    wave = wave_of(d1=0.0, d2=0.0, g1=5.2, g2=4.1, p=0.0, vdd=1.8)
    worst, _ = stress.judge(devices("g1", "g2"), wave)
    assert worst["v5_max_v"][0] == pytest.approx(5.2)
    assert worst["v5_max_v"][1].startswith("x1")
    worst, _ = stress.judge(devices("g2", "g1"), wave)
    assert worst["v5_max_v"][0] == pytest.approx(5.2)
    assert worst["v5_max_v"][1].startswith("x2")


def test_judge_holds_thin_devices_to_the_window_and_prints_the_peak():
    wave = wave_of(d1=0.0, d2=0.0, g1=1.0, g2=1.0, vdd=1.8, p=-pulse(2e-9, 0.5e-9, 0.5, base=0.0))
    worst, _ = stress.judge(devices("g1", "g2"), wave)
    assert worst["v18_peak_v"][0] == pytest.approx(2.3)
    assert worst["v18_max_v"][0] == pytest.approx(1.8)


def test_junction_polarity_of_nmos_and_pmos():
    nmos = [Device("xn", "sky130_fd_pr__nfet_g5v0d10v5", ["d", "g", "s", "pw"]),
            Device("xp", "sky130_fd_pr__pfet_01v8", ["0", "0", "0", "vdd"])]
    worst, _ = stress.judge(nmos, wave_of(d=1.0, g=0.0, s=0.5, pw=0.9, vdd=1.8))
    assert worst["junction_fwd_v"][0] == pytest.approx(0.4)
    assert worst["junction_fwd_v"][1] == "xn sb"
    worst, _ = stress.judge(nmos, wave_of(d=1.0, g=0.0, s=1.0, pw=0.9, vdd=1.8))
    assert worst["junction_fwd_v"][0] == pytest.approx(-0.1)
    pmos = [Device("xn", "sky130_fd_pr__nfet_01v8", ["0", "0", "0", "0"]),
            Device("xp", "sky130_fd_pr__pfet_g5v0d10v5", ["d", "g", "s", "nw"])]
    worst, _ = stress.judge(pmos, wave_of(d=2.1, g=0.0, s=1.5, nw=1.8))
    assert worst["junction_fwd_v"][0] == pytest.approx(0.3)
    assert worst["junction_fwd_v"][1] == "xp db"


def test_diode_forward_is_anode_over_cathode():
    parts = devices("g1", "g2") + [Device("xd", "sky130_fd_pr__model__parasitic__diode_pw2dn", ["a", "c"])]
    worst, _ = stress.judge(parts, wave_of(d1=0, d2=0, g1=0, g2=0, p=0, vdd=1.8, a=0.45, c=0.1))
    assert worst["junction_fwd_v"][0] == pytest.approx(0.35)


def test_judge_fails_on_a_missing_net():
    with pytest.raises(StressError):
        stress.judge(devices("g1", "g3"), wave_of(d1=0.0, d2=0.0, g1=1.0, p=0.0, vdd=1.8))


NETLIST = """* two levels
.subckt leaf a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
XC1 a inner sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
.subckt top in out vss
Xleft in mid vss leaf
Xright mid out 0 leaf
.ends
"""


def test_flatten_names_nets_as_ngspice_does():
    found = flatten(read_subcircuits([NETLIST]), "top", ["vin", "vout", "0"], "xa")
    names = {device.path: device.nets for device in found}
    assert names["xa.xleft.xm1"] == ["vin", "xa.mid", "0", "0"]
    assert names["xa.xright.xc1"] == ["xa.mid", "xa.xright.inner"]
    assert len(found) == 4


def test_flatten_fails_on_unknown_or_broken_netlists():
    with pytest.raises(NetlistError):
        flatten(read_subcircuits([NETLIST.replace("Xright mid out 0 leaf", "Xright mid out 0 leef")]),
                "top", ["a", "b", "0"])
    with pytest.raises(NetlistError):
        read_subcircuits([NETLIST.replace(".ends\n.subckt top", ".subckt top")])
    with pytest.raises(NetlistError):
        flatten(read_subcircuits([NETLIST]), "top", ["a", "b"])


def test_main_fails_without_the_sign_off_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress.main(["--supply", "1.98", "--case", "steady0"]) == 2


def test_flatten_keeps_plain_diode_elements_as_junctions():
    text = ".subckt wrap a c\nDj a c card area = {area} pj = 4\n.ends\n.subckt top p n\nXw p n wrap\n.ends\n"
    found = flatten(read_subcircuits([text]), "top", ["pw", "in"], "xb")
    assert [(device.path, device.kind, device.nets) for device in found] == [("xb.xw.dj", "diode", ["pw", "in"])]


def test_judging_starts_at_the_given_time():
    early = wave_of(d1=0.0, d2=0.0, g1=np.where(T < 4e-9, 5.6, 3.0), g2=np.where(T < 4e-9, 2.0, 4.2),
                    p=0.0, vdd=1.8)
    worst, _ = stress.judge(devices("g1", "g2"), early, start=4e-9)
    assert worst["v5_max_v"][0] == pytest.approx(4.2)
    assert worst["v5_max_v"][1].startswith("x2")
    worst, _ = stress.judge(devices("g1", "g2"), early)
    assert worst["v5_max_v"][0] == pytest.approx(5.6)
    assert worst["v5_max_v"][1].startswith("x1")


def test_judging_after_the_end_of_the_run_fails():
    with pytest.raises(StressError):
        stress.judge(devices("g1", "g2"), wave_of(d1=0.0, d2=0.0, g1=1.0, g2=1.0, p=0.0, vdd=1.8), start=20e-9)


STEP_CELLS = """.subckt sw a b pw vss
XN a vss b pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XP b vss a b sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""
STEP_DECK = """Step test
.subckt wrap a b vss
Xsw a b pw vss sw
Dwell pw a card area = 1 pj = 1
.ends
Vin in 0 1
Xone in out 0 wrap
.control
foreach level 0 1
  tran 1n 10n
  write step{$level}.raw
end
.endc
.end
"""


def write_step_folder(folder, forwards):
    """A run folder with one raw file a case, the p-well of case k held forwards[k] above a."""
    from tests.waves import write_raw
    (folder / "cells.spice").write_text(STEP_CELLS)
    (folder / "run.sp").write_text(STEP_DECK)
    for index, forward in enumerate(forwards):
        write_raw(folder / f"step{index}.raw", {"time": T, "in": np.full_like(T, 1.0),
                                                "out": np.full_like(T, 1.2), "xone.pw": np.full_like(T, 1.0 + forward),
                                                "vdd": np.full_like(T, 1.8)})


@pytest.mark.parametrize("forwards, worst_file", [([0.12, 0.25], "step1.raw"), ([0.25, 0.12], "step0.raw")])
def test_step_post_picks_the_worst_case_in_either_order(tmp_path, capsys, forwards, worst_file):
    write_step_folder(tmp_path, forwards)
    stress.step_post(str(tmp_path))
    printed = capsys.readouterr().out
    assert "junction_fwd_v = 0.2500" in printed
    assert worst_file in printed.splitlines()[-2]


def test_step_post_reads_the_deck_devices_only_outside_control():
    devices = stress.deck_devices([STEP_CELLS, STEP_DECK])
    assert sorted(device.path for device in devices) == ["xone.dwell", "xone.xsw.xn", "xone.xsw.xp"]
    assert [device.nets for device in devices if device.path == "xone.dwell"] == [["xone.pw", "in"]]


def test_step_post_fails_without_raw_files_or_nets(tmp_path):
    (tmp_path / "cells.spice").write_text(STEP_CELLS)
    (tmp_path / "run.sp").write_text(STEP_DECK)
    with pytest.raises(StressError):
        stress.step_post(str(tmp_path))
    from tests.waves import write_raw
    write_raw(tmp_path / "step0.raw", {"time": T, "in": np.full_like(T, 1.0)})
    with pytest.raises(StressError):
        stress.step_post(str(tmp_path))
