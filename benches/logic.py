#!/usr/bin/env python3
"""Logic bench: the back-end RTL around the real-number model of the core, self-checking in Icarus."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from palpump.waveform import MeasurementError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# MODEL SETTINGS
# Unequal stage gains, set through the follower gain at a fixed pump factor, and comparator thresholds
# moved well inside the redundancy. Everything else the ideal pipeline leaves out is pinned to zero, so
# a later default of the model cannot move the bench's figures.
PINNED = {
    "sha_gain": 0.89, "sha_a2": 0, "sha_a3": 0, "sha_noise": 0,
    "stage_settled": 1, "stage_vref": 0.30, "stage_offset": 0, "stage_memory": 0,
    "stage_nl2": 0, "stage_nl3": 0, "stage_noise": 0, "flash_noise": 0, "model_seed": 1,
}
PUMP = 2.20
GAINS = [1.80, 1.74, 1.86, 1.78, 1.82, 1.76, 1.84, 1.79, 1.81]
THRESHOLDS = {"stage2_high": 0.095, "stage4_low": -0.050, "stage6_high": 0.055, "stage7_low": -0.095}

CASES = (
    "reset_state",
    "calibration_40",
    "change_instant",
    "dc_40_valid",
    "dc_40_error",
    "dc_40_monotonic",
    "full_scale_40",
    "stream_40_valid",
    "stream_40_error",
    "mode_change",
    "calibration_10",
    "dc_10_valid",
    "dc_10_error",
    "dc_10_monotonic",
    "stream_10_valid",
    "stream_10_error",
    "reset_during_calibration",
)

CHECK = re.compile(r"^check (\w+) ([01]) (.*)$")
WEIGHT = re.compile(r"^weight ([01]) ([1-9]) (\S+) (\S+)$")
DC = re.compile(r"^dc ([01]) (\S+) (\d+) (\S+) ([01])$")
FAILURES = re.compile(r"^failures = (\d+)$")
DONE = "logic_tb done"


def plusargs():
    """The model's plusargs for the bench's stages."""
    args = [f"+{name}={value}" for name, value in PINNED.items()] + [f"+stage_u={PUMP}"]
    for stage, gain in enumerate(GAINS, start=1):
        args.append(f"+stage{stage}_asf={gain * (PUMP - 1) / PUMP:.6f}")
    args += [f"+{name}={value}" for name, value in THRESHOLDS.items()]
    return args


def number(text, line):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"not a number in '{line}'") from error
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasurementError(f"not a finite number in '{line}'")
    return value


def parse_log(text, cases=CASES):
    """Failures, checks and the worst weight and code errors from the testbench's output.

    Every case must have reported at least once and the testbench must have reached its end, with its own
    failure count equal to the failed checks.
    """
    lines = text.splitlines()
    if DONE not in lines:
        raise MeasurementError("the testbench did not reach its end")
    seen, failed, checks = set(), 0, 0
    weights, code_error = {}, None
    reported = None
    for line in lines:
        if line.startswith("check "):
            match = CHECK.match(line)
            if not match:
                raise MeasurementError(f"garbled check line '{line}'")
            seen.add(match.group(1))
            checks += 1
            failed += match.group(2) == "0"
        elif line.startswith("weight "):
            match = WEIGHT.match(line)
            if not match:
                raise MeasurementError(f"garbled weight line '{line}'")
            found, ideal = number(match.group(3), line), number(match.group(4), line)
            if found <= 0 or ideal <= 0:
                raise MeasurementError(f"weight not positive in '{line}'")
            weights.setdefault(match.group(1), {})[int(match.group(2))] = (found, ideal)
        elif line.startswith("dc "):
            match = DC.match(line)
            if not match:
                raise MeasurementError(f"garbled dc line '{line}'")
            error = abs(number(match.group(3), line) - number(match.group(4), line))
            code_error = error if code_error is None else max(code_error, error)
        elif line.startswith("failures"):
            match = FAILURES.match(line)
            if not match:
                raise MeasurementError(f"garbled failure count '{line}'")
            reported = int(match.group(1))
    missing = [case for case in cases if case not in seen]
    if missing:
        raise MeasurementError(f"no check reported for {', '.join(missing)}")
    if not weights or code_error is None:
        raise MeasurementError("no weight or no code was reported")
    if reported != failed:
        raise MeasurementError(f"the testbench counts {reported} failures, its checks {failed}")
    first, scaled = weight_errors(weights)
    return {
        "failures": failed,
        "cases": len(seen),
        "checks": checks,
        "first_weight_error_max_pct": first,
        "weight_error_max_steps": scaled,
        "code_error_max_lsb": code_error,
    }


def weight_errors(banks):
    """Worst error of w1 in percent, and worst error of the other weights in flash steps once each bank
    is scaled by its ideal w1 over its found w1.

    banks[bank][stage] = (found, ideal) for the nine stages of each bank reported.
    """
    first, scaled = 0.0, 0.0
    for bank, stages in banks.items():
        if sorted(stages) != list(range(1, 10)):
            raise MeasurementError(f"bank {bank} lacks a stage")
        ratio = stages[1][0] / stages[1][1]
        first = max(first, 100 * abs(ratio - 1))
        for stage in range(2, 10):
            found, ideal = stages[stage]
            scaled = max(scaled, abs(found / ratio - ideal))
    return first, scaled


def run(command, folder, log):
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, log)) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}: {text[-2000:]}")
    return text


def sources():
    model = os.path.join(ROOT, "model")
    if not os.path.isfile(os.path.join(model, "palpump_model.sv")):
        raise MeasurementError("model/palpump_model.sv is missing")
    rtl = os.path.join(ROOT, "rtl")
    return (sorted(os.path.join(model, name) for name in os.listdir(model) if name.endswith(".sv"))
            + sorted(os.path.join(rtl, name) for name in os.listdir(rtl) if name.endswith(".sv")))


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run(["iverilog", "-g2012", "-o", "logic.vvp", "-s", "logic_tb",
             os.path.join(ROOT, "benches", "logic_tb.sv")] + sources(), folder, "logic_build.log")
        text = run(["vvp", "-n", "logic.vvp"] + plusargs(), folder, "logic.log")
        figures = parse_log(text)
    except (MeasurementError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
