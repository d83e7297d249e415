import os

import numpy as np
import pytest

from measure import absmax
from measure.held import MeasureError, Sample
from tests.waves import write_raw
from tools import absmax_table


def held_sample(t_hold, vin, error_mv, source="in"):
    ideal = 0.99 + (vin - 1.65) / 3
    return Sample(t_hold, t_hold + 0.5e-6, source, vin, 1.65, 1.98, ideal + error_mv / 1e3)


def test_line_error_takes_the_worst_sample_after_the_start_in_either_order():
    found = [held_sample(0.5e-6, 3.7, 40.0), held_sample(2.5e-6, 3.7, 3.0), held_sample(3.5e-6, 3.7, -5.0)]
    error, used = absmax.line_error_mv(found, 2e-6)
    assert error == pytest.approx(5.0)
    assert len(used) == 2
    error, _ = absmax.line_error_mv([found[0], found[2], found[1]], 2e-6)
    assert error == pytest.approx(5.0)
    found[2] = held_sample(3.5e-6, 3.7, -1.0)
    assert absmax.line_error_mv(found, 2e-6)[0] == pytest.approx(3.0)


def test_line_error_fails_without_an_input_sample():
    with pytest.raises(MeasureError):
        absmax.line_error_mv([held_sample(0.5e-6, -0.1, 1.0)], 2e-6)
    with pytest.raises(MeasureError):
        absmax.line_error_mv([held_sample(2.5e-6, -0.1, 1.0, source="?")], 2e-6)


def test_a_run_that_ends_early_has_stopped():
    assert absmax.stopped_at(np.array([0.0, 2e-6, absmax.STOP])) is None
    assert absmax.stopped_at(np.array([0.0, 1e-9, 12.07e-9])) == pytest.approx(12.07e-9)


def test_the_reason_for_stopping_is_the_timestep_line():
    log = "\n".join([
        "Warning: xa.xth.xin.xddn: IKR too small - model effect disabled!",
        'doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-21: trouble with node "x"',
        "Error: incomplete or empty netlist",
    ])
    assert absmax.first_error(log).startswith("doAnalyses: TRAN:  Timestep too small")
    assert absmax.first_error("Note: fine\nError: no such model") == "Error: no such model"
    assert absmax.first_error("Note: fine") == "no error line in the log"


def test_the_deck_holds_the_level_and_saves_the_held_vectors(tmp_path):
    deck = tmp_path / "absmax.sp"
    absmax.write_deck(deck, "header.spice", "cells.spice", "/root", 1.98, -0.05, ["xa.xth.xin.pw", "vdd"])
    text = deck.read_text()
    assert ".option num_threads=1" in text
    assert "Vin vsrc_a 0 dc -0.05" in text
    assert "Vdd vdd 0 1.98" in text
    saved = " ".join(line for line in text.splitlines() if line.startswith("save "))
    for name in absmax.HELD_VECTORS + ["xa.xth.xin.pw"]:
        assert f" {name}" in saved
    assert saved.count(" vdd") == 1


def fake_netlist(monkeypatch):
    monkeypatch.setattr(absmax.stress, "leaf_cells", lambda root, netlist: ["* no cells"])
    monkeypatch.setattr(absmax.stress, "fixture_devices", lambda root, texts: [])
    monkeypatch.setattr(absmax.stress, "needed_nets", lambda devices: [])


def fake_ngspice(monkeypatch, stop, write=True, code=0, log="doAnalyses: TRAN:  Timestep too small"):
    def run(command, cwd, stdout, stderr):
        stdout.write(log.encode() if "b" in getattr(stdout, "mode", "") else log)
        if write:
            t = np.linspace(0, stop, 50)
            write_raw(os.path.join(cwd, "wave.raw"), {"time": t, "vdd": np.full_like(t, 1.98)})

        class Done:
            returncode = code
        return Done()
    monkeypatch.setattr(absmax.subprocess, "run", run)


def test_a_stopped_or_failed_run_raises(tmp_path, monkeypatch):
    fake_netlist(monkeypatch)
    fake_ngspice(monkeypatch, 12e-9)
    with pytest.raises(absmax.AbsmaxError, match="stopped at 12.000 ns"):
        absmax.run(-0.3, 1.98, str(tmp_path), "h", "n", str(tmp_path))
    os.remove(tmp_path / "wave.raw")
    fake_ngspice(monkeypatch, 0, write=False, code=1)
    with pytest.raises(absmax.AbsmaxError, match="no waveform"):
        absmax.run(-0.3, 1.98, str(tmp_path), "h", "n", str(tmp_path))
    fake_ngspice(monkeypatch, absmax.STOP, code=1, log="Error: singular matrix")
    with pytest.raises(absmax.AbsmaxError, match="exit 1"):
        absmax.run(-0.3, 1.98, str(tmp_path), "h", "n", str(tmp_path))


def test_main_fails_on_a_stopped_run_or_missing_settings(tmp_path, monkeypatch, capsys):
    fake_netlist(monkeypatch)
    fake_ngspice(monkeypatch, 12e-9)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.98"), ("SIGNOFF_VIN", "-0.3"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    assert absmax.main([]) == 1
    captured = capsys.readouterr()
    assert "corner tt, input -0.3 V, supply 1.98 V" in captured.out
    assert "stopped at 12.000 ns" in captured.err
    monkeypatch.delenv("SIGNOFF_VIN")
    assert absmax.main([]) == 2
    monkeypatch.setenv("SIGNOFF_VIN", "minus")
    assert absmax.main([]) == 2


COMPLETE = """corner ff_hot, input -0.1 V, supply 1.98 V
209 5 V MOS, 174 1.8 V MOS, 7 diodes, judged from 2e-06 s
  v5_max_v: 3.4560 at xa.xth.xin.xcore.x7 gb
  v18_max_v: 1.9800 at xa.xth.xcgen.xnd_in dg
  v18_peak_v: 2.1224 at xa.xth.xin.xctl.xb2p gs
  junction_fwd_v: 0.3247 at xa.xth.xin.xcore.x0 sb
junction_fwd_v = 0.3247
v5_max_v = 3.4560
v18_max_v = 1.9800
err_mv = 3.3302
"""
STOPPED = """corner tt, input -0.3 V, supply 1.98 V
absmax: the run stopped at 12.071 ns of 4010 ns: doAnalyses: TRAN:  Timestep too small; time = 1.20714e-08, \
timestep = 1.25e-21: trouble with node "vclk#branch"
"""
BOUNDS = {"junction_fwd_v": 0.3, "v5_max_v": 5.5, "v18_max_v": 1.98, "err_mv": 25}


def test_table_names_each_broken_rule_and_the_stop():
    run = absmax_table.read_log(COMPLETE)
    assert run["corner"] == "ff_hot" and run["level"] == -0.1
    assert run["figures"]["junction_fwd_v"] == pytest.approx(0.3247)
    assert absmax_table.verdict(run, BOUNDS) == "junction over 0.3 (xa.xth.xin.xcore.x0 sb)"
    assert absmax_table.verdict(run, dict(BOUNDS, junction_fwd_v=0.33)) == "within every rule"
    assert absmax_table.verdict(run, dict(BOUNDS, junction_fwd_v=0.33, v5_max_v=3.4)) == \
        "5 V pair over 3.4 (xa.xth.xin.xcore.x7 gb)"
    assert absmax_table.verdict(run, dict(BOUNDS, err_mv=3)) == \
        "junction over 0.3 (xa.xth.xin.xcore.x0 sb), held error over 3"
    stopped = absmax_table.read_log(STOPPED)
    assert stopped["figures"] == {}
    assert absmax_table.verdict(stopped, BOUNDS) == "stops at 12.071 ns, timestep too small at vclk#branch"
    text = absmax_table.table([stopped, run], BOUNDS)
    assert text.count("   * - ") == 3
    assert "     - 0.3247" in text


def test_table_fails_on_a_garbled_log_or_missing_limit(tmp_path):
    with pytest.raises(absmax_table.TableError):
        absmax_table.read_log(COMPLETE.split("\n", 1)[1])
    with pytest.raises(absmax_table.TableError):
        absmax_table.read_log(COMPLETE.replace("err_mv = 3.3302\n", ""))
    config = tmp_path / "absmax.toml"
    config.write_text('[[spec]]\nname = "junction"\nfigure = "absmax.junction_fwd_v"\nmax = 0.3\n')
    with pytest.raises(absmax_table.TableError):
        absmax_table.limits(config)
    assert absmax_table.main(["absmax_table", str(tmp_path)]) == 1


def test_table_reads_the_limits_of_the_configuration():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    bounds = absmax_table.limits(absmax_table.pathlib.Path(root) / "absmax" / "absmax.toml")
    assert bounds == BOUNDS
