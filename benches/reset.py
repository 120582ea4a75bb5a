#!/usr/bin/env python3
"""Torrix logic reset test in Icarus."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from logic import ROOT, RTL, BenchError, read_counts, run  # noqa: E402

BENCH = "benches/reset_tb.sv"
SETTINGS = 4


def parse_result(text):
    """Checks and unknown output bits printed by the testbench."""
    return read_counts(text, ("checks", "unknown_outputs"), r"^setting \d+: ", SETTINGS, "input settings")


def main():
    work = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "reset_bench"))
    os.makedirs(work, exist_ok=True)
    binary = os.path.join(work, "reset_tb")
    try:
        run(["iverilog", "-g2012", "-o", binary, BENCH, *RTL], "compiling the reset test")
        output = run(["vvp", "-n", binary], "running the reset test")
        with open(os.path.join(work, "reset_tb.log"), "w") as log:
            log.write(output)
        for line in output.splitlines():
            if line.startswith(("setting", "UNKNOWN", "unknown output bits")):
                print(line)
        checks, unknown = parse_result(output)
    except BenchError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1

    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
