import shutil
import subprocess

import numpy as np
import pytest

from measure.raw import RawError, read_raw
from tests.waves import write_raw


def test_reads_names_and_values(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", {"time": t, "out": 2 * t, "i(vdd)": -t})
    wave = read_raw(tmp_path / "a.raw")
    assert sorted(wave) == ["i(vdd)", "out", "time"]
    assert wave["out"][-1] == pytest.approx(2e-6)


def test_fails_on_short_data_and_wrong_counts(tmp_path):
    t = np.linspace(0, 1, 5)
    write_raw(tmp_path / "short.raw", {"time": t, "out": t}, points=6)
    with pytest.raises(RawError):
        read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "count.raw", {"time": t, "out": t}, declared=3)
    with pytest.raises(RawError):
        read_raw(tmp_path / "count.raw")
    with pytest.raises(RawError):
        read_raw(tmp_path / "none.raw")


def test_fails_on_nan(tmp_path):
    t = np.linspace(0, 1, 5)
    write_raw(tmp_path / "nan.raw", {"time": t, "out": np.where(t > 0.5, np.nan, t)})
    with pytest.raises(RawError):
        read_raw(tmp_path / "nan.raw")


def test_reads_an_ngspice_rc_charge(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "rc.sp"
    deck.write_text("rc charge\nV1 a 0 pwl(0 0 1p 1)\nR1 a b 1k\nC1 b 0 1p\n"
                    ".control\ntran 1p 5n\nwrite rc.raw v(b) i(v1)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    wave = read_raw(tmp_path / "rc.raw")
    assert np.interp(1e-9, wave["time"], wave["b"]) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(1e-9, wave["time"], wave["i(v1)"]) == pytest.approx(-np.exp(-1) * 1e-3, rel=0.03)
