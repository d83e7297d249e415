"""Sequencer benches in Icarus around the real-number model, and the reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field

CASES = "tests/cases/seq.cases"
RTL = "rtl/seq.sv"
MODEL = "model/track_hold.sv"
BENCH = "benches/seq_tb.sv"
RESET_BENCH = "benches/seq_reset_tb.sv"

# every case starts in reset, released early in the track of period 1
POWER_ON = [(0.01, "rst_n", 0.0), (1.3, "rst_n", 1.0)]
TAIL_PERIODS = 10.0

EVENT = re.compile(r"(test|rst_n)([+-])@(\d+(?:\.\d*)?)|(vin)=(\d+(?:\.\d*)?)@(\d+(?:\.\d*)?)|end@(\d+(?:\.\d*)?)")
CASE_SUMMARY = re.compile(r"case (\S+): (\d+) checks, (\d+) failed, (\d+) sequences")
RESET_SUMMARY = re.compile(r"reset: (\d+) checkpoints, (\d+) unknown outputs")
HELD_ERROR = re.compile(r"case \S+: largest held error ([\d.]+) mV against ([\d.]+) mV")


class SeqError(Exception):
    pass


@dataclass
class Case:
    name: str
    sequences: int
    events: list = field(default_factory=list)
    end: float = 0.0


def parse_cases(text):
    """Cases of a case file: a name, the complete sequences expected, then events in clk periods."""
    cases = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        if len(line) < 2 or not re.fullmatch(r"[A-Za-z_]\w*", line[0]) or not line[1].isdigit():
            raise SeqError(f"line {number}: expected a name and a count of sequences: {raw.strip()}")
        case = Case(line[0], int(line[1]))
        end = None
        for token in line[2:]:
            match = EVENT.fullmatch(token)
            if not match:
                raise SeqError(f"line {number}: cannot read event {token!r}")
            if match[1]:
                case.events.append((float(match[3]), match[1], 1.0 if match[2] == "+" else 0.0))
            elif match[4]:
                case.events.append((float(match[6]), "vin", float(match[5])))
            else:
                end = float(match[7])
        last = max([time for time, _, _ in case.events + POWER_ON])
        case.end = end if end is not None else last + TAIL_PERIODS
        if case.end <= last:
            raise SeqError(f"line {number}: case {case.name} ends before its last event")
        if case.name in [other.name for other in cases]:
            raise SeqError(f"line {number}: case {case.name} is given twice")
        cases.append(case)
    if not cases:
        raise SeqError("no case found")
    return cases


def stimulus(case):
    """The lines 'period signal value' that seq_tb reads, in time order, with the power-on reset."""
    events = sorted(POWER_ON + case.events, key=lambda event: event[0])
    lines = [f"{time:.4f} {signal} {value:g}" for time, signal, value in events]
    return "\n".join(lines + [f"{case.end:.4f} end 0", ""])


def read_case_log(text, name):
    """(checks, failed, sequences) from the summary line of one run of seq_tb."""
    found = [match for match in map(CASE_SUMMARY.fullmatch, text.split("\n")) if match]
    if len(found) != 1 or found[0][1] != name:
        raise SeqError(f"case {name}: no single summary line in the bench output")
    return int(found[0][2]), int(found[0][3]), int(found[0][4])


def read_reset_log(text):
    """(checkpoints, unknown outputs) from the summary line of seq_reset_tb."""
    found = [match for match in map(RESET_SUMMARY.fullmatch, text.split("\n")) if match]
    if len(found) != 1 or int(found[0][1]) == 0:
        raise SeqError("reset test: no single summary line with checkpoints in the bench output")
    return int(found[0][1]), int(found[0][2])


def simulate(command, log):
    done = subprocess.run(command, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().split("\n")[-5:]
        raise SeqError(f"{os.path.basename(command[0])} stopped with status {done.returncode}: " + " / ".join(tail))
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=MODEL)
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--cases", default=CASES)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/seq"))
    options = parser.parse_args(argv)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise SeqError(f"{tool} is not on PATH")
        for path in (options.model, options.rtl, options.cases, BENCH, RESET_BENCH):
            if not os.path.isfile(path):
                raise SeqError(f"{path} is missing")
        with open(options.cases) as handle:
            cases = parse_cases(handle.read())
        os.makedirs(options.out, exist_ok=True)

        # compile both benches
        bench = os.path.join(options.out, "seq_tb.vvp")
        reset_bench = os.path.join(options.out, "seq_reset_tb.vvp")
        simulate(["iverilog", "-g2012", "-o", bench, BENCH, options.rtl, options.model],
                 os.path.join(options.out, "compile.log"))
        simulate(["iverilog", "-g2012", "-o", reset_bench, RESET_BENCH, options.rtl],
                 os.path.join(options.out, "compile_reset.log"))

        # cases around the model
        failures = 0
        worst = (0.0, "", 0.0)
        for case in cases:
            stim = os.path.join(options.out, f"{case.name}.stim")
            with open(stim, "w") as handle:
                handle.write(stimulus(case))
            text = simulate(["vvp", "-n", bench, f"+stim={stim}", f"+case={case.name}",
                             f"+sequences={case.sequences}"], os.path.join(options.out, f"{case.name}.log"))
            checks, failed, sequences = read_case_log(text, case.name)
            for line in text.split("\n"):
                if line.startswith(("FAIL", "note")):
                    print(f"  {line}")
                if (match := HELD_ERROR.fullmatch(line)) and float(match[1]) >= worst[0]:
                    worst = (float(match[1]), case.name, float(match[2]))
            print(f"case {case.name}: {checks} checks, {failed} failed, {sequences} of {case.sequences} sequences")
            failures += failed

        print(f"largest held error {worst[0]:.3f} mV in case {worst[1]}, against {worst[2]:.1f} mV")

        # reset test
        text = simulate(["vvp", "-n", reset_bench], os.path.join(options.out, "reset.log"))
        checkpoints, unknown = read_reset_log(text)
        for line in text.split("\n"):
            if line.startswith("FAIL"):
                print(f"  {line}")
        print(f"reset test: {checkpoints} checkpoints of 4 outputs, {unknown} unknown")
    except (SeqError, OSError) as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
