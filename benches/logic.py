#!/usr/bin/env python3
"""Torrix logic bench: the model's raw streams through torrix_logic in Icarus."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/torrix_logic.sv", "rtl/torrix_hold.sv", "rtl/torrix_shiftxor.sv"]
BENCH = "benches/logic_tb.sv"

# model run: fixed seed, the design leak and state noise, so that the hold finds a chaotic orbit
MODEL_SETTINGS = {"seed": 7, "eps": 0.012, "noise": 0.0008, "samples": 20000}
PHASE_SAMPLES = 3000
PHASES = 5


class BenchError(Exception):
    pass


def read_counts(text, names, marker, expected, what):
    """Counts that a testbench prints as 'name = N', after checking that it ran every step."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"the testbench printed {len(values)} '{name}' lines")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"unparsed {name} value '{values[0]}'")
        found[name] = int(values[0])
    steps = len(re.findall(marker, text, re.MULTILINE))
    if steps != expected:
        raise BenchError(f"the testbench ran {steps} of {expected} {what}")
    if found["checks"] == 0:
        raise BenchError("the testbench made no check")
    return tuple(found[name] for name in names)


def parse_result(text):
    """Checks and failures printed by the testbench."""
    return read_counts(text, ("checks", "failures"), r"^phase: ", PHASES, "phases")


def count_bits(path):
    """Lines of the model's bits file, each four 0/1 characters."""
    if not os.path.isfile(path):
        raise BenchError(f"the model wrote no bits file {path}")
    count = 0
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not re.fullmatch(r"[01]{4}", line.strip()):
                raise BenchError(f"unparsed line {number} in {path}: '{line.strip()}'")
            count += 1
    return count


def run(command, what, **options):
    print(f"{what}: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **options)
    if done.returncode != 0:
        sys.stderr.write(done.stdout[-4000:] + done.stderr[-4000:])
        raise BenchError(f"{what} failed with exit code {done.returncode}")
    return done.stdout


def main():
    work = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic_bench"))
    os.makedirs(work, exist_ok=True)
    model_dir = os.path.join(work, "model")
    bits = os.path.join(work, "bits.txt")
    try:
        # Build the model in the run folder
        run(["make", "-f", "model/model.mk", "model", f"MODEL_DIR={model_dir}", "MODEL_JOBS=1"],
            "building the model")

        # Run the model for its raw streams
        arguments = [f"+{name}={value}" for name, value in MODEL_SETTINGS.items()]
        output = run([os.path.join(model_dir, "Vtorrix_model"), *arguments, f"+bits={bits}",
                      f"+trace={os.path.join(work, 'trace.txt')}"], "running the model")
        for line in output.splitlines():
            if line.startswith(("valid_samples", "first_valid")):
                print(f"model {line}")
        samples = count_bits(bits)
        print(f"model wrote {samples} samples", flush=True)

        # Compile and run the testbench
        binary = os.path.join(work, "logic_tb")
        run(["iverilog", "-g2012", "-o", binary, BENCH, *RTL], "compiling the testbench")
        output = run(["vvp", "-n", binary, f"+bits={bits}", f"+samples={PHASE_SAMPLES}"],
                     "running the testbench")
        with open(os.path.join(work, "logic_tb.log"), "w") as log:
            log.write(output)
        for line in output.splitlines():
            if line.startswith(("phase:", "FAIL", "bits_read", "samples_used")):
                print(line)
        checks, failures = parse_result(output)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    # Run below the whole-circuit benches, whose longest run sets the sign-off's time; this one
    # then fills the cores that they leave idle.
    os.nice(10)
    sys.exit(main())
