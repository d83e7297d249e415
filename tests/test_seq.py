import pytest

from measure import seq
from measure.seq import SeqError


def test_case_line_gives_its_events_and_a_default_end():
    text = "# comment\n\nsecond_edge 1  test+@4.25 test-@8 vin=0.4@0 rst_n-@9.75 rst_n+@11.3  # note\n"
    cases = seq.parse_cases(text)
    assert len(cases) == 1
    case = cases[0]
    assert (case.name, case.sequences) == ("second_edge", 1)
    assert case.events == [(4.25, "test", 1.0), (8.0, "test", 0.0), (0.0, "vin", 0.4), (9.75, "rst_n", 0.0),
                           (11.3, "rst_n", 1.0)]
    assert case.end == pytest.approx(11.3 + seq.TAIL_PERIODS)


def test_stimulus_starts_in_reset_and_runs_in_time_order():
    case = seq.parse_cases("pulse 1 test-@5.25 test+@4.25 end@20\n")[0]
    assert seq.stimulus(case).split("\n") == [
        "0.0100 rst_n 0", "1.3000 rst_n 1", "4.2500 test 1", "5.2500 test 0", "20.0000 end 0", ""]


@pytest.mark.parametrize("text", [
    "",
    "# only a comment\n",
    "no_count test+@4\n",
    "count_not_a_number x test+@4\n",
    "bad_event 1 test*@4\n",
    "bad_signal 1 clk+@4\n",
    "early_end 1 test+@4 end@3\n",
    "twice 0\ntwice 1\n",
])
def test_garbled_case_files_fail(text):
    with pytest.raises(SeqError):
        seq.parse_cases(text)


def test_project_cases_parse():
    with open(seq.CASES) as handle:
        cases = seq.parse_cases(handle.read())
    assert len(cases) >= 20
    assert any(case.sequences == 2 for case in cases)


def test_case_log_gives_its_counts():
    text = "FAIL x at 8.998 periods: valid 0\ncase x: 111 checks, 5 failed, 0 sequences\n"
    assert seq.read_case_log(text, "x") == (111, 5, 0)


@pytest.mark.parametrize("text", [
    "",
    "case x: 111 checks, 5 failed\n",
    "case y: 111 checks, 0 failed, 1 sequences\n",
    "case x: 1 checks, 0 failed, 1 sequences\ncase x: 1 checks, 0 failed, 1 sequences\n",
])
def test_garbled_case_logs_fail(text):
    with pytest.raises(SeqError):
        seq.read_case_log(text, "x")


def test_reset_log_gives_its_counts():
    assert seq.read_reset_log("FAIL reset at 0.011 periods\nreset: 77 checkpoints, 3 unknown outputs\n") == (77, 3)


@pytest.mark.parametrize("text", ["", "reset: 0 checkpoints, 0 unknown outputs\n", "reset: 77 checkpoints\n"])
def test_garbled_reset_logs_fail(text):
    with pytest.raises(SeqError):
        seq.read_reset_log(text)


def test_missing_model_fails(tmp_path, capsys):
    assert seq.main(["--model", str(tmp_path / "none.sv"), "--out", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out


# the bench against the select latches of cgen, which are open only while p2 is high

def case_lines(*names):
    with open(seq.CASES) as handle:
        lines = [line for line in handle if line.split()[:1] and line.split()[0] in names]
    assert len(lines) == len(names)
    return "".join(lines)


def run_cases(tmp_path, capsys, names, model=seq.MODEL):
    cases = tmp_path / "seq.cases"
    cases.write_text(case_lines(*names))
    assert seq.main(["--model", str(model), "--cases", str(cases), "--out", str(tmp_path / "out")]) == 0
    return capsys.readouterr().out


def test_latch_cases_pass_with_the_model(tmp_path, capsys):
    output = run_cases(tmp_path, capsys, ["reset_before_p2_opens", "reset_before_p2_closes"])
    assert "failures = 0" in output.split("\n")


@pytest.mark.parametrize("condition, case, message", [
    ("!clk", "reset_before_p2_closes", "not the input line"),
    ("!clk", "reset_before_p2_opens", "1.000 ns after the falling clk, outside p2"),
    ("p2 && !clk", "reset_before_p2_closes", "not the input line"),
    ("p2 || !clk", "reset_before_p2_opens", "1.000 ns after the falling clk, outside p2"),
])
def test_latch_open_at_other_times_fails(tmp_path, capsys, condition, case, message):
    with open(seq.MODEL) as handle:
        text = handle.read()
    assert text.count("always_latch if (p2) begin") == 1
    model = tmp_path / "track_hold.sv"
    model.write_text(text.replace("always_latch if (p2) begin", f"always_latch if ({condition}) begin"))
    output = run_cases(tmp_path, capsys, [case], model)
    assert f"FAIL {case}" in output and message in output
    assert "failures = 0" not in output.split("\n")
