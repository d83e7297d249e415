import math
import os
import re

import numpy as np
import pytest

from measure import model
from measure.model import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# on-resistance

def ron_lines(values):
    return [f"{model.ron_label(level)} = {value}" for level, value in zip(model.RON_LEVELS, values)]


def test_ron_labels_as_the_bench_prints_them():
    assert [model.ron_label(level) for level in model.RON_LEVELS] == [
        "ron_0", "ron_0p55", "ron_1p1", "ron_1p65", "ron_2p2", "ron_2p75", "ron_3p3"]


def test_ron_table_in_level_order():
    values = [300 + 10 * index for index in range(7)]
    text = "\n".join(ron_lines(values)[::-1] + ["ron_3p47 = 900", "ron_max = 900"])
    assert model.ron_table(text) == pytest.approx(values)


def test_ron_table_missing_level_fails():
    with pytest.raises(ModelError, match="ron_3p3"):
        model.ron_table("\n".join(ron_lines([400] * 6)))


def test_ron_table_garbled_line_fails():
    lines = ron_lines([400] * 7)
    lines[2] = "ron_1p1 = nan-ish"
    with pytest.raises(ModelError):
        model.ron_table("\n".join(lines))


@pytest.mark.parametrize("bad", [0.0, -400.0])
def test_ron_table_without_positive_value_fails(bad):
    lines = ron_lines([400] * 7)
    lines[4] = f"ron_2p2 = {bad}"
    with pytest.raises(ModelError, match="2.2 V"):
        model.ron_table("\n".join(lines))


# printed figures

def test_figures_read():
    assert model.figures("x\namp_a0 = 4150\nloop_ugf_hz = 6e6\n", ("amp_a0", "loop_ugf_hz")) == {
        "amp_a0": 4150, "loop_ugf_hz": 6e6}


@pytest.mark.parametrize("text", ["amp_a0 = 4150\n", "amp_a0 = 4150\nloop_ugf_hz = oops\n",
                                  "amp_a0 = 4150\nloop_ugf_hz = nan\n"])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(ModelError):
        model.figures(text, ("amp_a0", "loop_ugf_hz"))


# slew

def ramp(rate, start=1e-6, height=0.55):
    t = np.linspace(0, 2e-6, 20001)
    v = 0.9 + np.clip((t - start) * rate, 0, height)
    return t, v


def test_slew_of_a_ramp():
    t, v = ramp(5e6)
    assert model.slew_rate(t, v, 0.5e-6, 2e-6) == pytest.approx(5e6, rel=1e-3)


def test_slew_of_a_falling_ramp():
    t, v = ramp(-4e6, height=-0.55)
    v = 0.9 + np.clip((t - 1e-6) * -4e6, -0.55, 0)
    assert model.slew_rate(t, v, 0.5e-6, 2e-6) == pytest.approx(4e6, rel=1e-3)


def test_slew_without_a_move_fails():
    t = np.linspace(0, 2e-6, 101)
    with pytest.raises(ModelError):
        model.slew_rate(t, np.full_like(t, 0.9), 0, 2e-6)


@pytest.mark.parametrize("rates, expected", [({"up": 3e6, "down": 5e6}, (3e6, "up")),
                                             ({"up": 5e6, "down": 3e6}, (3e6, "down"))])
def test_slowest_slew_in_both_orders(rates, expected):
    assert model.slowest(rates) == expected


# agreement at the five levels

def test_settled_levels_keep_the_last_sample():
    pairs = [(0.0, 0.35), (0.0, 0.36)] + [(level, level) for level in model.LEVELS[1:]]
    assert model.settled_levels(pairs) == [0.36, 0.825, 1.65, 2.475, 3.3]


def test_settled_levels_missing_level_fails():
    with pytest.raises(ModelError, match="2.475"):
        model.settled_levels([(level, 1.0) for level in (0.0, 0.825, 1.65, 3.3)])


@pytest.mark.parametrize("first, second", [([1.0, 1.0020], [1.0005, 1.0]), ([1.0005, 1.0], [1.0, 1.0020])])
def test_agreement_worst_in_both_orders(first, second):
    assert model.agreement_mv(first, second) == pytest.approx(2.0)


def test_agreement_of_unequal_lists_fails():
    with pytest.raises(ModelError):
        model.agreement_mv([1.0, 1.0], [1.0])


# SNDR

def sine(noise_rms=0.0, third=0.0, samples=4096, cycles=1003, amplitude=0.5, seed=3):
    n = np.arange(samples)
    phase = 2 * np.pi * cycles * n / samples + 0.3
    values = 0.9 + amplitude * np.sin(phase) + third * np.sin(3 * phase)
    return values + np.random.default_rng(seed).normal(0, noise_rms, samples)


def test_sndr_of_a_sine_with_known_noise():
    found = model.sndr(sine(noise_rms=100e-6), 1003)
    expected = 20 * math.log10(0.5 / math.sqrt(2) / 100e-6)
    assert found["sndr_db"] == pytest.approx(expected, abs=0.2)
    assert found["noise_v"] == pytest.approx(100e-6, rel=0.03)
    assert found["signal_v"] == pytest.approx(0.5 / math.sqrt(2), rel=1e-4)


def test_sndr_of_a_sine_with_known_third_harmonic():
    found = model.sndr(sine(third=0.5e-3), 1003)
    assert found["thd_db"] == pytest.approx(-60.0, abs=0.01)
    assert found["sndr_db"] == pytest.approx(60.0, abs=0.01)
    assert found["distortion_v"] == pytest.approx(0.5e-3 / math.sqrt(2), rel=1e-4)


def test_sndr_needs_coherent_cycles():
    with pytest.raises(ModelError):
        model.sndr(sine(cycles=1024), 1024)


def test_sndr_of_a_sample_that_is_not_finite_fails():
    values = sine(noise_rms=1e-4)
    values[7] = np.nan
    with pytest.raises(ModelError):
        model.sndr(values, 1003)


# model output

def test_model_samples_garbled_fails():
    with pytest.raises(ModelError):
        model.model_samples("sample 0.1 0.3\nsample 0.2 x\n")


def test_model_samples_none_fails():
    with pytest.raises(ModelError):
        model.model_samples("nothing here\n")


# the model in Icarus

def test_model_follows_its_line(tmp_path):
    parameters = {"A0": 1e9, "NOISE_RMS": 0.0, "OFFSET": 2e-3}
    levels = model.model_levels(str(tmp_path), ROOT, parameters, 1.8)
    ideal = [0.9 + 2e-3 + (level - 1.65) / 3 for level in model.LEVELS]
    assert levels == pytest.approx(ideal, abs=20e-6)


def test_model_gain_falls_with_a0(tmp_path):
    parameters = {"A0": 100.0, "CP": 0.1e-12, "NOISE_RMS": 0.0, "OFFSET": 0.0}
    levels = model.model_levels(str(tmp_path), ROOT, parameters, 1.8)
    beta = 3.0 / (1.0 + 3.0 + 0.1)
    gain = (1 / 3) / (1 + 1 / (100.0 * beta))
    assert levels[-1] - levels[0] == pytest.approx(3.3 * gain, abs=20e-6)


def test_shipped_levels_sit_on_the_files_offset(tmp_path):
    with open(os.path.join(ROOT, "model", "track_hold.sv")) as handle:
        offset = float(re.search(r"parameter real OFFSET = (\S+),", handle.read()).group(1))
    levels = model.shipped_levels(str(tmp_path), ROOT, 1.8)
    # vin = vref at the middle level puts nothing on Cs, so the held output is vcm + OFFSET, noise off
    assert levels[2] == pytest.approx(0.9 + offset, abs=20e-6)
    assert levels[4] - levels[0] == pytest.approx(1.1, abs=5e-3)


# the switch bench on a switch of known on-resistance

# The drift current sets a drop that grows through the measured track, which only an idle drop taken at the
# same instant cancels.
STUB_SWITCH = """* switch whose on-resistance follows a known function of its input, with fixed drive and boost
.subckt bsw in out en ck vdd vss
Xcore in out en bt vdd vss stub_core
.ends
.subckt stub_core in out en bt vdd vss
Bsw in out I = u(v(en) - 0.9) * (v(in) - v(out)) / ({ron})
Roff in out 1e12
Idrift out in PWL(0 0 7.5u 0 7.98u 2u)
Bg g in V = 1.44 + 0.1 * v(in)
Rbb bb vss 1k
Vboost bt bb 1.7
.ends
"""

# on-resistance as a function of the input v, and of the level (the 20 uA drops 20 mV across the 1 kOhm source)
RON_SHAPES = {
    "rising": ("400 + 100 * v(in)", lambda v: 400 + 100 * v),
    "falling": ("800 - 100 * v(in)", lambda v: 800 - 100 * v),
    "peak_between_row_levels": ("800 - 100 * abs(v(in) - 2.73)", lambda v: 800 - 100 * abs(v - 2.73)),
}
BENCH_LEVELS = (0.0, 0.55, 1.1, 1.65, 2.2, 2.75, 3.3, 3.47)
ROW_LEVELS = (0.0, 1.65, 3.3, 3.47)


def switch_bench(folder, ron="400 + 100 * v(in)", edit=lambda text: text):
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n")
    cells = folder / "stub.spice"
    cells.write_text(STUB_SWITCH.replace("{ron}", ron))
    text = edit(model.compose("benches/bsw_ron.sp", str(header), str(cells), ROOT))
    return model.run_deck(str(folder), "bsw_ron", text)


@pytest.mark.parametrize("shape", RON_SHAPES)
def test_switch_bench_on_a_known_switch(tmp_path, shape):
    expression, function = RON_SHAPES[shape]
    output = switch_bench(tmp_path, expression)
    names = [model.ron_label(level) for level in BENCH_LEVELS]
    found = model.figures(output, names + ["ron_max", "drive_3p47", "drive_min", "boost_v", "boost_change_mv"])
    expected = {name: function(level - 0.02) for name, level in zip(names, BENCH_LEVELS)}
    for name in names:
        assert found[name] == pytest.approx(expected[name], abs=0.5), name
    assert found["ron_max"] == pytest.approx(max(function(level - 0.02) for level in ROW_LEVELS), abs=0.5)
    assert found["drive_3p47"] == pytest.approx(1.44 + 0.1 * 3.45, abs=1e-3)
    assert found["drive_min"] == pytest.approx(1.44 - 0.1 * 0.02, abs=1e-4)
    assert found["boost_v"] == pytest.approx(1.7, abs=1e-3)
    assert found["boost_change_mv"] == pytest.approx(0.0, abs=0.01)
    table = [expected[model.ron_label(level)] for level in model.RON_LEVELS]
    assert model.ron_table(output) == pytest.approx(table, abs=0.5)


# broken copies of the deck: a measure past the data, a run cut short, a drop of the wrong sign
@pytest.mark.parametrize("old, new, said", [
    ("find boost at=7.499u", "find boost at=9u", "a measure found no point at 0 v"),
    ("tran 1n 7.98u", "tran 1n 7.8u", "the run at 0 v stopped at 7.8e-06 s"),
    ("Itest out 0 ", "Itest 0 out ", None),
])
def test_switch_bench_fails_on_a_broken_copy(tmp_path, old, new, said):
    def edit(text):
        assert old in text
        return text.replace(old, new)
    with pytest.raises(ModelError, match="ngspice failed"):
        switch_bench(tmp_path, edit=edit)
    log = (tmp_path / "bsw_ron.log").read_text()
    if said is not None:
        assert said in log.lower()
    assert "ron_max =" not in log
