import os
import pathlib

import numpy as np
import pytest

from measure import stress
from measure.netlist import Device, NetlistError, flatten, read_subcircuits
from measure.stress import StressError

T = np.linspace(0, 10e-9, 1001)
ROOT = pathlib.Path(__file__).resolve().parent.parent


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


# raw 1.8 V peak against the kit inverters

INVERTER = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def chain_wave(overshoot, **macro):
    """Clock chain nets at the rails, with the last judged output overshooting vdd by `overshoot`."""
    nets = {f"chain{stage}": 0.0 if stage % 2 else 1.98 for stage in range(stress.CHAIN_STAGES + 1)}
    last = f"chain{stress.CHAIN_STAGES}"
    nets[last] = nets[last] + pulse(5e-9, 0.1e-9, overshoot, base=0.0)
    return wave_of(vdd=1.98, **nets, **macro)


def test_chain_is_judged_on_its_own_stages_only():
    chain = stress.chain_devices(INVERTER)
    assert len(chain) == 2 * stress.CHAIN_STAGES
    assert all(device.kind == "mos18" for device in chain)
    assert not any("load" in device.path for device in chain)
    value, where = stress.chain_peak(chain, chain_wave(0.15), 0.0)
    assert value == pytest.approx(2.13)
    assert where == f"xchain{stress.CHAIN_STAGES}.x0 ds"


def test_chain_devices_do_not_count_in_the_macro_figures():
    wave = chain_wave(0.3, d1=0.0, d2=0.0, g1=1.0, g2=1.0, p=0.0)
    worst, counted = stress.judge(devices("g1", "g2"), wave)
    assert worst["v18_peak_v"][0] == pytest.approx(1.98)
    assert counted["mos18"] == 1


@pytest.mark.parametrize("macro, chain, excess", [(2.15, 2.13, 0.02), (2.10, 2.13, -0.03)])
def test_excess_is_the_macro_peak_less_the_chain_peak(macro, chain, excess):
    difference, case, _, _ = stress.peak_excess([("steady0", (macro, "xa.m1 gs"), (chain, "xchain4.x0 ds"))])
    assert difference == pytest.approx(excess)
    assert case == "steady0"


@pytest.mark.parametrize("order", [1, -1])
def test_excess_picks_the_worst_case_in_either_order(order):
    # the higher macro peak is not the worst case: its own run has a higher inverter peak
    peaks = [("sar", (2.16, "xa.m1 gs"), (2.158, "xchain4.x0 ds")),
             ("steady0", (2.14, "xa.m2 gs"), (2.12, "xchain4.x0 ds"))][::order]
    difference, case, macro, chain = stress.peak_excess(peaks)
    assert difference == pytest.approx(0.02)
    assert case == "steady0"
    assert macro == (2.14, "xa.m2 gs")


def test_excess_without_runs_fails():
    with pytest.raises(StressError):
        stress.peak_excess([])


def test_run_without_the_chain_nets_fails():
    chain = stress.chain_devices(INVERTER)
    with pytest.raises(StressError):
        stress.chain_peak(chain, wave_of(vdd=1.98, chain0=0.0, chain1=1.98), 0.0)


def test_chain_takes_the_clock_through_the_fixture_resistance():
    fixture = (ROOT / "benches" / "fixture.spice").read_text().lower().split("\n")
    clock = {tuple(line.split()) for line in fixture if line.startswith("rclk ")}
    assert clock == {("rclk", "clksrc", "clk", str(stress.CLOCK_RESISTANCE))}
    lines = stress.chain_lines()
    assert lines[0] == f"Rchain clk_a chain0 {stress.CLOCK_RESISTANCE}"
    assert lines[-1].startswith(f"Xchain_load chain{stress.CHAIN_STAGES} ")
    assert len(lines) == stress.CHAIN_STAGES + 2


def test_kit_cell_reads_one_subcircuit_and_fails_without_it(tmp_path):
    library = tmp_path / stress.KIT_CELLS
    library.parent.mkdir(parents=True)
    library.write_text(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 a b c d e\n.ends\n\n"
                       + INVERTER + "\n.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n")
    text = stress.kit_cell(str(tmp_path))
    assert text.startswith(".subckt sky130_fd_sc_hd__inv_1 ")
    assert text.count(".ends") == 1 and "X1 VPWR" in text
    library.write_text(INVERTER.replace(".ends\n", ""))
    with pytest.raises(StressError):
        stress.kit_cell(str(tmp_path))
    with pytest.raises(StressError):
        stress.kit_cell(str(tmp_path / "nokit"))
    with pytest.raises(StressError):
        stress.kit_cell(None)


# p-well follow

FOLLOW_T = np.arange(0, 8.05e-6, 1e-9)


def follow_wave(offsets, vdd=1.62, drop=None):
    """Input switch on in track, reference switch in hold. Each p-well sits offsets[period] above the
    lower of its terminals, and `drop` adds 0.2 V in the first 300 ns of every on-phase."""
    phase = FOLLOW_T % stress.PERIOD
    period = (FOLLOW_T // stress.PERIOD).astype(int)
    track = phase < 0.5e-6
    level = np.select([FOLLOW_T < 3.75e-6, FOLLOW_T < 5.75e-6], [0.0, 1.65], 3.47)
    offset = np.array([offsets.get(int(index), 0.0) for index in period])
    early = (phase % 0.5e-6) < 300e-9 if drop else np.zeros_like(track)
    offset = offset + np.where(early, 0.2, 0.0)
    top = np.where(track, level + 0.01, 1.65)
    return {"time": FOLLOW_T, "xa.xth.en_in": np.where(track, vdd, 0.0), "xa.xth.en_ref": np.where(track, 0.0, vdd),
            "xa.xth.vin_filt": level, "xa.vref": np.full_like(FOLLOW_T, 1.65), "xa.xth.top": top,
            "xa.xth.xin.pw": np.minimum(level, top) + offset, "xa.xth.xref.pw": np.minimum(1.65, top) - offset}


def test_switches_of_the_macro():
    found = {part.name: part for part in stress.switches(str(ROOT))}
    assert found["xin"] == stress.Switch("xin", "xa.xth.en_in", "xa.xth.vin_filt", "xa.xth.top", "xa.xth.xin.pw")
    assert found["xref"] == stress.Switch("xref", "xa.xth.en_ref", "xa.vref", "xa.xth.top", "xa.xth.xref.pw")


@pytest.mark.parametrize("offsets, level, period", [({3: 0.02, 7: 0.045}, 3.47, 7), ({3: 0.045, 7: 0.02}, 0.0, 3)])
def test_follow_picks_the_worst_level_in_either_order(offsets, level, period):
    parts = stress.switches(str(ROOT))
    results = stress.follow(follow_wave(offsets), parts, stress.CASES["levels"].follow, 1.62)
    for value, name, found_level, time in results:
        assert value == pytest.approx(0.045)
        assert found_level == level
        on = 0.4e-6 if name == "xin" else 0.9e-6
        assert period * 1e-6 + on - 2e-9 <= time <= period * 1e-6 + on + 0.1e-6


def test_follow_judges_the_second_period_and_the_end_of_each_phase_only():
    parts = stress.switches(str(ROOT))
    results = stress.follow(follow_wave({2: 0.3, 4: 0.3, 5: 0.01}, drop=True), parts,
                            stress.CASES["levels"].follow, 1.62)
    assert [round(value, 6) for value, _, _, _ in results] == [0.01, 0.01]


def test_follow_fails_on_a_missing_well_or_a_switch_that_stays_off():
    parts = stress.switches(str(ROOT))
    wave = follow_wave({})
    del wave["xa.xth.xref.pw"]
    with pytest.raises(StressError):
        stress.follow(wave, parts, stress.CASES["levels"].follow, 1.62)
    wave = follow_wave({})
    wave["xa.xth.en_in"] = np.where(FOLLOW_T < 5e-6, wave["xa.xth.en_in"], 0.0)
    with pytest.raises(StressError):
        stress.follow(wave, parts, stress.CASES["levels"].follow, 1.62)


@pytest.mark.parametrize("case", ["steady0", "sequence"])
def test_only_a_deck_with_the_chain_carries_and_saves_it(tmp_path, case):
    chain = stress.chain_devices(INVERTER)
    deck = tmp_path / "deck.sp"
    stress.write_deck(str(deck), "header.spice", "cells.spice", str(ROOT), 1.98, case,
                      stress.needed_nets(chain), chain=True)
    lines = deck.read_text().splitlines()
    for line in stress.chain_lines():
        assert line in lines
    saved = {word for line in lines if line.startswith("save ") for word in line.split()[1:]}
    assert {f"chain{stage}" for stage in range(stress.CHAIN_STAGES + 1)} <= saved
    assert "trtol=1" in lines[1]
    stress.write_deck(str(deck), "header.spice", "cells.spice", str(ROOT), 1.98, case, ["vdd"])
    lines = deck.read_text().splitlines()
    assert not any("chain" in line for line in lines)
    assert "trtol" not in lines[1] and "klu" in lines[1]


def test_held_level_is_the_worst_in_either_order_of_devices():
    first = [Device("x1", "sky130_fd_pr__nfet_01v8", ["d1", "0", "0", "0"]),
             Device("x2", "sky130_fd_pr__nfet_01v8", ["d2", "0", "0", "0"])]
    # x1 peaks higher for a moment, x2 holds higher
    wave = wave_of(d1=np.maximum(pulse(2e-9, 0.5e-9, 2.6, base=1.0), pulse(6e-9, 2e-9, 2.1, base=1.0)),
                   d2=pulse(3e-9, 3e-9, 2.3, base=1.0))
    for devices in (first, first[::-1]):
        worst, _ = stress.judge(devices, wave, required=("mos18",))
        assert worst["v18_max_v"][0] == pytest.approx(2.3)
        assert worst["v18_max_v"][1].startswith("x2")
        assert worst["v18_peak_v"][0] == pytest.approx(2.6)
        assert worst["v18_peak_v"][1].startswith("x1")


# the sampler with its sequencer

SEQ_T = np.arange(0, 10.6e-6, 1e-9)


def sequence_wave(high_at):
    """clk high in the first half of each period, valid high through the periods before the rising edges
    at high_at (us)."""
    clock = np.where(SEQ_T % 1e-6 < 0.5e-6, 1.98, 0.0)
    valid = np.zeros_like(SEQ_T)
    for edge in high_at:
        valid[(SEQ_T > (edge - 1) * 1e-6 + 0.6e-6) & (SEQ_T < edge * 1e-6 + 0.5e-6)] = 1.98
    return {"time": SEQ_T, "clk_a": clock, "valid_a": valid}


def test_sequence_counts_valid_at_rising_clk_only():
    assert stress.sequence_samples(sequence_wave([8, 9, 10]), 1.98) == 3
    assert stress.sequence_samples(sequence_wave([8]), 1.98) == 1
    wave = sequence_wave([8, 9, 10])
    wave["valid_a"] = np.where((SEQ_T > 3.1e-6) & (SEQ_T < 3.9e-6), 1.98, 0.0)
    assert stress.sequence_samples(wave, 1.98) == 0


@pytest.mark.parametrize("edges", [[8, 9], [7, 8, 9, 10], []])
def test_sequence_check_fails_unless_one_sequence_ran(edges):
    stress.check_sequence(sequence_wave([8, 9, 10]), 1.98)
    with pytest.raises(StressError):
        stress.check_sequence(sequence_wave(edges), 1.98)


def test_sequence_check_fails_without_valid():
    wave = sequence_wave([8, 9, 10])
    del wave["valid_a"]
    with pytest.raises(StressError):
        stress.check_sequence(wave, 1.98)


def kit_library(tmp_path, names):
    library = tmp_path / stress.KIT_CELLS
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text("".join(f".subckt {name} A VGND VNB VPB VPWR X\nX0 X A VGND VNB sky130_fd_pr__nfet_01v8 "
                               f"w=1 l=0.15\n.ends\n" for name in names))
    return str(tmp_path)


def test_seq_cells_are_the_netlist_cells_and_the_driver(tmp_path):
    placed = {words[-1] for words in (line.split() for line in (ROOT / "cells" / "seq.spice").read_text().lower()
                                      .splitlines()) if words and words[-1].startswith("sky130_fd_sc_hd__")}
    pdk = kit_library(tmp_path, sorted(placed | {stress.DRIVER_CELL}))
    texts = stress.seq_cells(str(ROOT), pdk)
    names = {text.split()[1].lower() for text in texts}
    assert names == placed | {stress.DRIVER_CELL}
    pdk = kit_library(tmp_path / "short", sorted(placed))
    with pytest.raises(StressError):
        stress.seq_cells(str(ROOT), pdk)


def test_sampler_devices_reach_the_sequencer_and_track_hold():
    texts = stress.leaf_cells(str(ROOT), str(ROOT / "cells" / "bsw_core.spice"))
    kit = stress.seq_cells(str(ROOT), os.environ["PDK_ROOT"])
    devices = stress.fixture_devices(str(ROOT), texts + kit, sampler=True)
    paths = {device.path for device in devices}
    assert any(path.startswith("xa.xsampler.xseq.x_") for path in paths)
    assert any(path.startswith("xa.xsampler.xth.xin.xcore.") for path in paths)
    assert not any(".xseq." in device.path for device in stress.fixture_devices(str(ROOT), texts))


def test_sequence_deck_buffers_its_inputs_and_saves_clk_and_valid(tmp_path):
    deck = tmp_path / "deck.sp"
    stress.write_deck(str(deck), "header.spice", "cells.spice", str(ROOT), 1.98, "sequence", ["vdd"])
    lines = deck.read_text().splitlines()
    assert f"Xa {' '.join(stress.SAMPLER_PORTS)} sampler_bench rsrc=1k cload=1f" in lines
    for net in ("clk", "rst", "test"):
        assert f"X{net}_buffer {net}_drive 0 0 vdd vdd {net}_a {stress.DRIVER_CELL}" in lines
    saved = {word for line in lines if line.startswith("save ") for word in line.split()[1:]}
    assert {"clk_a", "valid_a", "vdd", "time"} <= saved
    assert any(line.startswith(".option") and "klu" in line for line in lines)
