#!/usr/bin/env python3
"""Reset test: the back end's output bits left unknown by reset, counted in Icarus."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from palpump.waveform import MeasurementError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INSTANTS = ("asserted", "held", "released", "running")
LOOK = re.compile(r"^look (\w+) ([01xz]+)$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")
OUTPUTS = re.compile(r"^outputs = (\d+)$")


def parse_log(text):
    """Unknown output bits over every instant, checked against the bits of each look line."""
    lines = text.splitlines()
    if "reset_tb done" not in lines:
        raise MeasurementError("the reset test did not reach its end")
    width, reported, looks = None, None, {}
    for line in lines:
        if match := LOOK.match(line):
            looks[match.group(1)] = match.group(2)
        elif match := UNKNOWN.match(line):
            reported = int(match.group(1))
        elif match := OUTPUTS.match(line):
            width = int(match.group(1))
        elif line.startswith(("look", "unknown_outputs", "outputs")):
            raise MeasurementError(f"garbled line '{line}'")
    missing = [name for name in INSTANTS if name not in looks]
    if missing or reported is None or width is None:
        raise MeasurementError(f"the reset test left out {', '.join(missing) or 'its counts'}")
    if any(len(bits) != width for bits in looks.values()):
        raise MeasurementError("a look line has the wrong number of bits")
    unknown = sum(any(looks[name][bit] in "xz" for name in INSTANTS) for bit in range(width))
    if unknown != reported:
        raise MeasurementError(f"the test counts {reported} unknown bits, its look lines {unknown}")
    return {"unknown_outputs": unknown, "outputs": width}


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    rtl = os.path.join(ROOT, "rtl")
    sources = sorted(os.path.join(rtl, name) for name in os.listdir(rtl) if name.endswith(".sv"))
    try:
        for command, log in ((["iverilog", "-g2012", "-o", "reset.vvp", "-s", "reset_tb",
                               os.path.join(ROOT, "benches", "reset_tb.sv")] + sources, "reset_build.log"),
                             (["vvp", "-n", "reset.vvp"], "reset.log")):
            with open(os.path.join(folder, log), "w") as handle:
                result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise MeasurementError(f"{command[0]} exited with {result.returncode}, see {log}")
        with open(os.path.join(folder, "reset.log")) as handle:
            figures = parse_log(handle.read())
    except (MeasurementError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
