import numpy as np
import pytest

from measure import held
from measure.held import MeasureError, Sample
from tests.waves import track_hold_wave, write_raw


def ideal(vin, vdd=1.8):
    return vdd / 2 + (vin - 1.65) / 3


def sample(vin, vout, vdd=1.8, source="in"):
    return Sample(0.0, 0.0, source, vin, 1.65, vdd, vout)


def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 2.0, 0.0])
    assert held.crossings(t, v, 1.0, rising=True) == pytest.approx([0.5])
    assert held.crossings(t, v, 1.0, rising=False) == pytest.approx([2.5])


def test_samples_take_the_end_of_hold_and_the_connected_source():
    levels = [0.0, 0.825, 3.3, 2.0, 2.0]
    outputs = [ideal(0.0), ideal(0.825) + 0.004, ideal(3.3), ideal(0.0), ideal(1.65)]
    wave = track_hold_wave(levels, outputs, ["in", "in", "in", "gnd", "ref"])
    found = held.samples(wave)
    assert len(found) == 5
    assert [s.source for s in found] == ["in", "in", "in", "gnd", "ref"]
    assert [s.vin for s in found] == pytest.approx([0.0, 0.825, 3.3, 0.0, 1.65])
    assert found[1].vout == pytest.approx(outputs[1])
    assert found[1].t_end == pytest.approx(2e-6 - 2e-9, abs=2e-9)
    assert held.track_error_mv(found) == pytest.approx(4.0, abs=1e-6)


def test_track_error_takes_the_worst_in_either_order():
    first = [sample(0, ideal(0)), sample(0, ideal(0) + 0.004), sample(3.3, ideal(3.3) - 0.007)]
    second = [first[0], first[2], first[1]]
    assert held.track_error_mv(first) == pytest.approx(7.0)
    assert held.track_error_mv(second) == pytest.approx(7.0)


def test_track_error_fails_on_a_missing_enable():
    wave = track_hold_wave([0.0, 1.0], [ideal(0.0), ideal(1.0)])
    wave["xa.xth.en_in"][:] = 0.0
    with pytest.raises(MeasureError):
        held.track_error_mv(held.samples(wave), skip=0)


def test_samples_fail_on_a_missing_vector():
    wave = track_hold_wave([0.0, 1.0], [ideal(0.0), ideal(1.0)])
    del wave["vout_a"]
    with pytest.raises(MeasureError):
        held.samples(wave)


def settle_runs(up_first, up_later, up_slow, down_first, down_later, down_slow):
    normal = [sample(0, 0.35)] * 2 + [sample(3.3, up_first)] + [sample(3.3, 1.0)] * 4
    normal += [sample(3.3, up_later), sample(0, down_first)] + [sample(0, 0.3)] * 4 + [sample(0, down_later)]
    stretched = [sample(0, 0.35), sample(3.3, up_slow), sample(3.3, 1.0), sample(0, down_slow)]
    return normal, stretched


def test_settle_takes_the_worse_reference_and_direction():
    normal, stretched = settle_runs(1.0, 1.0003, 1.0001, 0.35, 0.35, 0.3505)
    worst, parts = held.settle_error_mv(normal, stretched)
    assert worst == pytest.approx(0.5)
    assert parts["up"] == pytest.approx((0.3, 0.1))
    assert parts["down"] == pytest.approx((0.0, 0.5))
    normal, stretched = settle_runs(1.0, 1.0, 1.0008, 0.35, 0.3502, 0.35)
    worst, _ = held.settle_error_mv(normal, stretched)
    assert worst == pytest.approx(0.8)


def timed(t_hold, vin, vout):
    return Sample(t_hold, t_hold + 0.5e-6, "in", vin, 1.65, 1.8, vout)


def test_split_leads_the_stretched_samples_with_the_last_normal_one():
    found = [timed(0.5e-6, 0, 0.35), timed(1.5e-6, 3.3, 1.45), timed(16e-6, 3.3, 1.4502),
             timed(21e-6, 0, 0.3501)]
    normal, stretched = held.split_at(found, 13.9e-6)
    assert [sample.t_hold for sample in normal] == [0.5e-6, 1.5e-6]
    assert [sample.t_hold for sample in stretched] == [1.5e-6, 16e-6, 21e-6]


def test_split_fails_with_nothing_on_one_side():
    found = [timed(0.5e-6, 0, 0.35), timed(1.5e-6, 3.3, 1.45)]
    with pytest.raises(MeasureError):
        held.split_at(found, 13.9e-6)
    with pytest.raises(MeasureError):
        held.split_at(found, 0.1e-6)


def test_settle_fails_without_a_step():
    flat = [sample(0, 0.35)] * 8
    with pytest.raises(MeasureError):
        held.settle_error_mv(flat, flat)


def test_inl_removes_gain_and_offset_and_keeps_the_bow():
    x = np.linspace(0, 3.3, 33)
    bow = 0.002 * np.sin(np.pi * x / 3.3)
    found = [sample(v, 0.01 + 1.01 * ideal(v + b)) for v, b in zip(x, bow)]
    # the output is scaled by 1.01, so the input-referred bow grows by that factor
    assert held.inl_mv(found) == pytest.approx(2.0 * 1.01, rel=1e-3)


def test_inl_fails_on_too_few_levels():
    with pytest.raises(MeasureError):
        held.inl_mv([sample(0, ideal(0))] * 10)


def test_offset_and_gain_signs():
    found = [sample(v, 0.9 + 0.003 + (v - 1.65) / 3 * 1.006) for v in (0.0, 1.65, 3.3)]
    offset, gain = held.offset_gain(found)
    assert offset == pytest.approx(9.0)
    assert gain == pytest.approx(0.6)
    found = [sample(v, 0.9 - 0.003 + (v - 1.65) / 3 * 0.994) for v in (3.3, 1.65, 0.0)]
    offset, gain = held.offset_gain(found)
    assert offset == pytest.approx(-9.0)
    assert gain == pytest.approx(-0.6)


def test_injection_is_the_held_step_at_the_reference_level():
    found = [sample(v, 0.9 + (v - 1.65) / 3) for v in (0.0, 1.65, 3.3)]
    found[1].vout_track = 0.9 - 0.002
    assert held.injection_mv(found) == pytest.approx(6.0)
    found[1].vout_track = 0.9 + 0.004
    assert held.injection_mv(found) == pytest.approx(-12.0)


def test_injection_fails_without_a_reference_sample_or_track_value():
    found = [sample(v, 0.9 + (v - 1.65) / 3) for v in (0.0, 3.3)]
    with pytest.raises(MeasureError):
        held.injection_mv(found)
    with pytest.raises(MeasureError):
        held.injection_mv([sample(1.65, 0.9)])


def test_samples_keep_the_output_at_the_end_of_track():
    wave = track_hold_wave([1.65, 1.65], [0.95, 0.95])
    found = held.samples(wave)
    assert found[0].vout_track == pytest.approx(0.9)
    assert found[0].vout == pytest.approx(0.95)


def test_startup_counts_cycles_to_settle():
    target = ideal(3.3)
    values = [0.2, 0.9, target + 0.0005] + [target] * 9
    assert held.startup_cycles([sample(3.3, v) for v in values]) == 3
    values = [target] * 12
    assert held.startup_cycles([sample(3.3, v) for v in values]) == 1
    values = [target] * 11 + [target + 0.002]
    assert held.startup_cycles([sample(3.3, v) for v in values]) == 12


def test_startup_off_the_line_counts_periods_plus_one():
    values = [0.1] * 12
    assert held.startup_cycles([sample(3.3, v) for v in values]) == 13
    found = [sample(3.3, ideal(3.3))] * 11 + [sample(float("nan"), ideal(3.3), source="?")]
    assert held.startup_cycles(found) == 13


def test_startup_fails_on_too_few_samples():
    with pytest.raises(MeasureError):
        held.startup_cycles([sample(3.3, ideal(3.3))] * 5)


def test_power_is_supply_times_mean_current():
    t = np.linspace(0, 6e-6, 6001)
    current = np.where((t * 1e6) % 1 < 0.5, -2e-4, -1e-4)
    wave = {"time": t, "vdd": np.full_like(t, 1.8), "i(vdd)": current}
    assert held.mean_power_mw(wave, 1e-6, 6e-6) == pytest.approx(0.27, rel=1e-3)
    with pytest.raises(MeasureError):
        held.mean_power_mw(wave, 1e-6, 7e-6)


def test_main_reads_the_run_folder(tmp_path, capsys):
    levels = [0.0, 0.0, 0.825, 1.65, 2.475, 3.3]
    outputs = [ideal(v) for v in levels]
    outputs[3] += 0.012
    write_raw(tmp_path / "wave.raw", track_hold_wave(levels, outputs))
    assert held.main(["held", "track", str(tmp_path)]) == 0
    assert "err_mv = 12.0000" in capsys.readouterr().out


def test_main_settle_one_skips_a_first_period_and_splits_the_run(tmp_path, capsys):
    # 1 MS/s up to 14 us, then the stretched part, which the measure takes from its hold times alone
    levels = [0.0, 0.0] + [3.3] * 6 + [0.0] * 6 + [3.3] * 5 + [0.0] * 5
    sources = ["none"] + ["in"] * (len(levels) - 1)
    outputs = [ideal(v) for v in levels]
    outputs[2] += 0.0003
    outputs[8] -= 0.0002
    write_raw(tmp_path / "wave.raw", track_hold_wave(levels, outputs, sources))
    assert held.main(["held", "settle_one", str(tmp_path)]) == 0
    assert "err_mv = 0.3000" in capsys.readouterr().out

def test_main_fails_on_a_missing_or_garbled_run(tmp_path):
    assert held.main(["held", "track", str(tmp_path)]) == 1
    (tmp_path / "wave.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    assert held.main(["held", "track", str(tmp_path)]) == 1


SEQUENCE_SOURCES = ["in", "in", "in", "gnd", "ref", "in", "in", "in"]
SEQUENCE_LEVELS = [0.0, 0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]


def sequence_wave(valid, test_at=1.2e-6, sources=SEQUENCE_SOURCES):
    outputs = [ideal({"in": v, "gnd": 0.0, "ref": 1.65}[s]) for v, s in zip(SEQUENCE_LEVELS, sources)]
    return track_hold_wave(SEQUENCE_LEVELS, outputs, sources, valid=valid, test_at=test_at)


def test_valid_is_judged_at_every_rising_clk():
    wave = sequence_wave([0, 0, 0, 1, 1, 1, 0, 0])
    checks = held.valid_at_rises(wave, held.samples(wave))
    assert [rise for rise, _, _ in checks] == pytest.approx([k * 1e-6 for k in range(1, 9)], abs=1e-9)
    assert [expected for _, expected, _ in checks] == [False, False, False, True, True, True, False, False]
    assert held.valid_errors(checks) == 0


@pytest.mark.parametrize("valid", [[0, 0, 1, 1, 1, 1, 0, 0], [0, 0, 0, 1, 1, 1, 1, 0],
                                   [0, 0, 0, 1, 0, 1, 0, 0], [0, 0, 0, 0, 1, 1, 0, 0]])
def test_valid_counts_one_error_early_late_or_missing(valid):
    wave = sequence_wave(valid)
    assert held.valid_errors(held.valid_at_rises(wave, held.samples(wave))) == 1


def test_valid_stuck_high_counts_every_other_edge():
    wave = sequence_wave([1] * 8)
    assert held.valid_errors(held.valid_at_rises(wave, held.samples(wave))) == 5


def test_sequence_needs_ground_reference_input_in_a_row():
    assert held.sequence_indices([sample(0, 0.35, source=s) for s in ["gnd", "ref", "in"]]) == [[0, 1, 2]]
    assert held.sequence_indices([sample(0, 0.35, source=s) for s in ["ref", "gnd", "in"]]) == []
    assert held.sequence_indices([sample(0, 0.35, source=s) for s in ["gnd", "ref", "?"]]) == []


def test_valid_fails_without_a_sequence_for_each_test_edge():
    wave = sequence_wave([0] * 8, sources=["in"] * 8)
    with pytest.raises(MeasureError):
        held.valid_at_rises(wave, held.samples(wave))
    wave = sequence_wave([0, 0, 0, 1, 1, 1, 0, 0], test_at=None)
    with pytest.raises(MeasureError):
        held.valid_at_rises(wave, held.samples(wave))


def test_valid_fails_on_a_missing_vector():
    wave = sequence_wave([0, 0, 0, 1, 1, 1, 0, 0])
    del wave["valid_a"]
    with pytest.raises(MeasureError):
        held.valid_at_rises(wave, held.samples(wave))


def test_main_prints_valid_errors(tmp_path, capsys):
    write_raw(tmp_path / "wave.raw", sequence_wave([0, 0, 0, 1, 1, 0, 0, 0]))
    assert held.main(["held", "track", str(tmp_path)]) == 0
    assert "valid_errors = 1" in capsys.readouterr().out


def test_samples_read_the_enables_inside_the_sampler():
    wave = sequence_wave([0, 0, 0, 1, 1, 1, 0, 0])
    for name in ("in", "gnd", "ref"):
        wave[f"xa.xsampler.xth.en_{name}"] = wave.pop(f"xa.xth.en_{name}")
    assert [s.source for s in held.samples(wave)] == SEQUENCE_SOURCES


PERIOD = 1e-6
PULSE = 10e-9


def input_current_wave(changes, charges, leaks, stop, step=1e-9, vdd=1.8):
    """The input levels of `changes` (time, level), each applied until the next. Every track starts with a
    10 ns pulse that carries charges[level] into the input, every hold with one that returns half of it,
    and leaks[level] flows throughout. A level change draws a 1 mA, 10 ns spike, as the filter charges."""
    t = np.arange(0, stop + step / 2, step)
    phase = (t % PERIOD) / PERIOD
    vsrc = np.zeros_like(t)
    for time, level in changes:
        vsrc[t >= time - step / 2] = level
    charge = np.array([charges[level] for level in vsrc])
    flow = np.array([leaks[level] for level in vsrc])
    flow += np.where(phase < PULSE / PERIOD - 1e-9, charge / PULSE, 0.0)
    flow -= np.where((phase >= 0.5) & (phase < 0.5 + PULSE / PERIOD - 1e-9), charge / 2 / PULSE, 0.0)
    for time, _ in changes[1:]:
        flow += np.where((t >= time - step / 2) & (t < time + PULSE - step / 2), 1e-3, 0.0)
    clk = np.where(phase < 0.5, vdd, 0.0)
    return {"time": t, "vdd": np.full_like(t, vdd), "clk_a": clk, "vsrc_a": vsrc,
            "vref_a": np.full_like(t, 1.65), "i(vsense)": flow, "xa.xth.en_in": clk.copy(),
            "xa.xth.en_gnd": np.zeros_like(t), "xa.xth.en_ref": vdd - clk}


BENCH_CHANGES = [(0.0, 0.0), (3.75e-6, 1.65), (5.75e-6, 3.3), (7.75e-6, 3.47)]


def bench_wave(charges, leaks, changes=BENCH_CHANGES, stop=9.75e-6):
    return input_current_wave(changes, charges, leaks, stop)


def test_input_current_averages_whole_periods_and_the_end_of_hold():
    # 1 pF from 1.65 V plus 1.5 pF from ground, half of it returned at hold entry
    charges = {level: 1e-12 * (level - 1.65) + 1.5e-12 * level for level in (0.0, 1.65, 3.3, 3.47)}
    leaks = {0.0: -1e-9, 1.65: 0.5e-9, 3.3: 2e-9, 3.47: 3e-9}
    found = held.input_currents(bench_wave(charges, leaks))
    assert [item.level for item in found] == [0.0, 1.65, 3.3, 3.47]
    for item in found:
        assert item.average == pytest.approx(charges[item.level] / 2 / PERIOD + leaks[item.level], abs=1e-11)
        assert item.hold == pytest.approx(leaks[item.level], abs=1e-13)
    assert found[1].start == pytest.approx(4.75e-6, abs=2e-9)
    average, hold = held.worst_input_current(found)
    assert average == pytest.approx(charges[3.47] / 2 / PERIOD + 3e-9, abs=1e-11)
    assert hold == pytest.approx(3e-9, abs=1e-13)


def test_input_current_takes_the_largest_magnitude_in_either_order():
    first = [held.InputCurrent(0.0, 0, -5e-6, 2e-9), held.InputCurrent(3.3, 0, 3e-6, -4e-9)]
    assert held.worst_input_current(first) == pytest.approx((5e-6, 4e-9))
    assert held.worst_input_current(first[::-1]) == pytest.approx((5e-6, 4e-9))
    second = [held.InputCurrent(0.0, 0, -2e-6, -7e-9), held.InputCurrent(3.3, 0, 6e-6, 1e-9)]
    assert held.worst_input_current(second) == pytest.approx((6e-6, 7e-9))
    assert held.worst_input_current(second[::-1]) == pytest.approx((6e-6, 7e-9))


def test_input_current_needs_the_level_through_the_period_before():
    charges = {level: 1e-12 for level in (0.0, 1.65, 3.3, 3.47)}
    leaks = {level: 0.0 for level in charges}
    short = [(0.0, 0.0), (3.75e-6, 1.65), (4.75e-6, 3.3), (7.75e-6, 3.47)]
    with pytest.raises(MeasureError):
        held.input_currents(bench_wave(charges, leaks, short))


def test_input_current_fails_on_a_missing_vector_level_or_enable():
    charges = {level: 1e-12 for level in (0.0, 1.65, 3.3, 3.47)}
    leaks = {level: 0.0 for level in charges}
    wave = bench_wave(charges, leaks)
    del wave["i(vsense)"]
    with pytest.raises(MeasureError):
        held.input_currents(wave)
    with pytest.raises(MeasureError):
        held.input_currents(bench_wave(charges, leaks), levels=(0.0, 2.0))
    wave = bench_wave(charges, leaks)
    wave["xa.xth.en_in"][:] = 0.0
    with pytest.raises(MeasureError):
        held.input_currents(wave)
    with pytest.raises(MeasureError):
        held.worst_input_current([])


def test_main_prints_the_input_current(tmp_path, capsys):
    charges = {0.0: -2e-12, 1.65: 1e-12, 3.3: 4e-12, 3.47: 6e-12}
    leaks = {0.0: -2e-9, 1.65: 0.0, 3.3: 1e-9, 3.47: 1.5e-9}
    write_raw(tmp_path / "wave.raw", bench_wave(charges, leaks))
    assert held.main(["held", "input", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "iin_avg_ua = 3.00150" in out
    assert "iin_hold_na = 2.0000" in out
    assert held.main(["held", "input", str(tmp_path / "none")]) == 1
