import math
import os
import shutil

import numpy as np
import pytest

from measure import model
from measure.model import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# on-resistance

def test_ron_from_known_drop():
    assert model.ron_from_drops(0.001, 0.009, 20e-6) == pytest.approx(400.0)


def test_ron_from_reversed_drop_fails():
    with pytest.raises(ModelError):
        model.ron_from_drops(0.009, 0.001, 20e-6)


def test_ron_table_in_level_order():
    lines = [f"drop at {level} V: 1e-9 {(300 + 10 * index) * 20e-6}" for index, level in
             enumerate(model.RON_LEVELS)]
    table = model.ron_table("\n".join(reversed(lines)))
    assert table == pytest.approx([300 + 10 * index for index in range(7)])


def test_ron_table_missing_level_fails():
    lines = [f"drop at {level} V: 0 0.008" for level in model.RON_LEVELS[:-1]]
    with pytest.raises(ModelError, match="3.3 V"):
        model.ron_table("\n".join(lines))


def test_ron_table_garbled_line_fails():
    lines = [f"drop at {level} V: 0 0.008" for level in model.RON_LEVELS]
    lines[2] = "drop at 1.1 V: 0 nan-ish"
    with pytest.raises(ModelError):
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

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_follows_its_line(tmp_path):
    parameters = {"A0": 1e9, "NOISE_RMS": 0.0, "OFFSET": 2e-3}
    levels = model.model_levels(str(tmp_path), ROOT, parameters, 1.8)
    ideal = [0.9 + 2e-3 + (level - 1.65) / 3 for level in model.LEVELS]
    assert levels == pytest.approx(ideal, abs=20e-6)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_gain_falls_with_a0(tmp_path):
    parameters = {"A0": 100.0, "CP": 0.1e-12, "NOISE_RMS": 0.0, "OFFSET": 0.0}
    levels = model.model_levels(str(tmp_path), ROOT, parameters, 1.8)
    beta = 3.0 / (1.0 + 3.0 + 0.1)
    gain = (1 / 3) / (1 + 1 / (100.0 * beta))
    assert levels[-1] - levels[0] == pytest.approx(3.3 * gain, abs=20e-6)
