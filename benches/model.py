#!/usr/bin/env python3
"""Torrix model bench: block coefficients at the corner, then the real-number model."""
import importlib.util
import math
import os
import re
import subprocess
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import fips  # noqa: E402
import multiplier_fit  # noqa: E402


def load_chaos_bench():
    # measure/chaos.py takes the module name chaos, so the bench is loaded under another one
    spec = importlib.util.spec_from_file_location("chaos_bench", os.path.join(ROOT, "benches", "chaos.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


chaos_bench = load_chaos_bench()

B2 = chaos_bench.B2
B3 = chaos_bench.B3
PRESET = chaos_bench.PRESET
STREAM_THRESHOLD = chaos_bench.STREAM_THRESHOLD
X_TH = chaos_bench.X_TH
UNIT_MHZ = 100.0 / (2 * math.pi)
SAMPLE_SECONDS = 100e-9
UNIT_SECONDS = 10e-9
PARENT = os.path.join(ROOT, "cells", "torrix_multiplier.sp")
MODEL_SOURCES = ["model/torrix_model.sv", "rtl/torrix_logic.sv", "rtl/torrix_hold.sv", "rtl/torrix_shiftxor.sv"]

# bits a stream, and the run length by count: 5,000 samples to valid, then room for restarts
BITS = fips.BLOCK
SAMPLE_LIMIT = 40000
M_SEL_JUDGED = 2
M_SEL_RUNS = 0
SEEDS = {"tt": 1, "slow": 2, "fast": 3}
WORKERS = 2

# noise read at 15.9 MHz, point 10 of a sweep of 10 points a decade from 1.59 MHz
NOISE_SWEEP = "dec 10 1.59155meg 159.155meg"
NOISE_POINT = 10

# processor time of each run, in seconds
CPU_SECONDS = {}


class BenchError(Exception):
    pass


def model_binary():
    folder = os.environ.get("MODEL_DIR", os.path.join(ROOT, "build", "model"))
    path = os.path.join(folder if os.path.isabs(folder) else os.path.join(ROOT, folder), "Vtorrix_model")
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}; build it with make model")
    built = os.path.getmtime(path)
    stale = [name for name in MODEL_SOURCES if os.path.getmtime(os.path.join(ROOT, name)) > built]
    if stale:
        raise BenchError(f"{path} is older than {', '.join(stale)}; rebuild it with make model")
    return path


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment {missing}")
    return dict(os.environ)


def corner_seed(env):
    corner = env.get("SIGNOFF_CORNER", "tt")
    return SEEDS.get(corner, zlib.crc32(corner.encode()) % 100000 + 10)


def run_waited(command, folder, name, log, errors):
    with open(log, "w") as handle, open(errors, "w") as error_handle:
        process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=error_handle)
        _, status, usage = os.wait4(process.pid, 0)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    return os.waitstatus_to_exitcode(status)


# decks
def block_deck(bench, env, control=None, extra=""):
    """A committed block deck with the corner's models and cells, its own .control replaced if asked."""
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include") and line.split()[-1].endswith("cells/torrix_multiplier.sp"):
            line = f".include {PARENT}"
        body.append(line)
    text = "\n".join(body)
    if control is not None:
        start = text.index(".control")
        end = text.index(".endc") + len(".endc")
        text = text[:start] + extra + "\n" + control.strip() + text[end:]
    return "\n".join([lines[0], f".include {os.path.abspath(env['SIGNOFF_HEADER'])}",
                      f".include {os.path.abspath(env['SIGNOFF_NETLIST'])}", text]) + "\n"


def run_ngspice(deck, folder, name):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    print(f"model: running {name}", file=sys.stderr, flush=True)
    log = os.path.join(folder, f"{name}.log")
    errors = os.path.join(folder, f"{name}.err")
    # stderr apart, because its notes can land inside an echo line on stdout
    if run_waited(["ngspice", "-b", path], folder, name, log, errors) != 0:
        raise BenchError(f"ngspice failed on {name}, see {log} and {errors}")
    with open(log) as handle:
        return handle.read()


def figures_of(text):
    """Every 'name = number' line, in order, as a dict of lists."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found.setdefault(match.group(1), []).append(value)
    return found


def take(found, name, count, run):
    values = found.get(name, [])
    if len(values) != count or not all(np.isfinite(values)):
        raise BenchError(f"{run} printed {name} {len(values)} times ({values}), expected {count} finite values")
    return values if count > 1 else values[0]


NOISE_INTEGRATOR = f"""
.control
set num_threads=1
* quiet source resistors, so that the input-referred noise is the integrator's own with its loads
alter rs1p resistance=1m
alter rs1n resistance=1m
noise v(o1p,o1n) vac {NOISE_SWEEP}
setplot noise1
let density = inoise_spectrum[{NOISE_POINT}]
let frequency_mhz = 1e-6*frequency[{NOISE_POINT}]
echo "noise_frequency_mhz = $&frequency_mhz"
echo "integrator_noise_v = $&density"
.endc
"""

# the differential output current (ip - in)/2 as a voltage, for .noise
NOISE_MULTIPLIER_PROBE = """
* output current probe for the noise run
Hnoisep noisep 0 Voutp 0.5
Hnoisen noisen 0 Voutn 0.5
"""

NOISE_MULTIPLIER = f"""
.control
set num_threads=1
* quiet source resistors, and x1 at 50 mV as in the small-signal run, x2 and the trim at zero
alter r1p resistance=1m
alter r1n resistance=1m
alter r2p resistance=1m
alter r2n resistance=1m
alter @vd1[dc]=0.05
alter @vd2[acmag]=1
noise v(noisep,noisen) vd2 {NOISE_SWEEP}
setplot noise1
let density = onoise_spectrum[{NOISE_POINT}]
echo "multiplier_noise_a = $&density"
.endc
"""


def state_noise(density, rate):
    """rms state change over one sample from a white rate noise of the given one-sided density in units."""
    return rate / UNIT_SECONDS * math.sqrt(density ** 2 / 2 * SAMPLE_SECONDS)


def signed_zero(folder, k, b3, gm):
    """Mean multiplier output at x2 = 0 over the x1 range, after the bench's trim, in units."""
    data = multiplier_fit.load(os.path.join(folder, "multiplier.txt"), 4)
    vu = B2 / k
    x1 = data[:, 0] / vu
    rows = np.isclose(data[:, 1], 0.0, atol=1e-9) & (x1 >= multiplier_fit.X1_RANGE[0]) & (x1 <= multiplier_fit.X1_RANGE[1])
    if rows.sum() < 5:
        raise BenchError("too few zero-input points of the multiplier inside the x1 range")
    return float(np.mean(data[rows, 3]) / (gm * vu))


def block_coefficients(env, folder):
    """Model settings (plusarg name to value) from the block benches at the corner of env."""
    os.makedirs(folder, exist_ok=True)
    decks = {
        "integrator": block_deck("integrator", env),
        "integrator_noise": block_deck("integrator", env, NOISE_INTEGRATOR),
        "multiplier": block_deck("multiplier", env),
        "multiplier_noise": block_deck("multiplier", env, NOISE_MULTIPLIER, NOISE_MULTIPLIER_PROBE),
        "dac": block_deck("dac", env),
    }
    with ThreadPoolExecutor(WORKERS) as pool:
        logs = dict(zip(decks, pool.map(lambda name: run_ngspice(decks[name], folder, name), decks)))

    # fit the multiplier as its own bench does
    fit_log = os.path.join(folder, "multiplier_fit.log")
    status = run_waited([sys.executable, os.path.join(ROOT, "measure", "multiplier_fit.py"), "multiplier"],
                        folder, "multiplier_fit", fit_log, os.path.join(folder, "multiplier_fit.err"))
    if status != 0:
        raise BenchError(f"the multiplier fit failed, see {fit_log}")
    with open(fit_log) as handle:
        fit = figures_of(handle.read())

    integrator = figures_of(logs["integrator"])
    unity = take(integrator, "unity_mhz", 4, "integrator")
    phase = take(integrator, "excess_phase_deg", 4, "integrator")
    leak = take(integrator, "leak", 4, "integrator")
    a2 = take(integrator, "a2_ratio", 1, "integrator")
    multiplier = figures_of(logs["multiplier"])
    phase_x1 = take(multiplier, "phase_x1_deg", 1, "multiplier")
    phase_x2 = take(multiplier, "phase_x2_deg", 1, "multiplier")
    k = take(fit, "slope_per_v", 1, "multiplier fit")
    b3 = take(fit, "offset", 1, "multiplier fit")
    b1 = take(fit, "b1", 1, "multiplier fit")
    gm = 1e-6 * take(fit, "gm_us", 1, "multiplier fit")
    trim_lsb = take(fit, "trim_step_units", 1, "multiplier fit")
    lsb_na = take(figures_of(logs["dac"]), "lsb_na", 1, "dac")
    frequency = take(figures_of(logs["integrator_noise"]), "noise_frequency_mhz", 1, "integrator noise")
    if abs(frequency - UNIT_MHZ) > 0.01:
        raise BenchError(f"the noise runs read {frequency} MHz instead of {UNIT_MHZ:.4f}")
    integrator_noise = take(figures_of(logs["integrator_noise"]), "integrator_noise_v", 1, "integrator noise")
    multiplier_noise = take(figures_of(logs["multiplier_noise"]), "multiplier_noise_a", 1, "multiplier noise")

    vu = B2 / k
    unit_current = gm * vu
    rate = [value / UNIT_MHZ for value in unity]
    # x1 voltages follow the tanh offset, as every transistor bench's do
    shift = (b3 - B3) / B2
    settings = {"a1": 1.0, "a2": a2, "b1": b1, "b2": B2, "b3": b3}
    for index in range(4):
        settings[f"rate{index + 1}"] = rate[index]
        settings[f"eps{index + 1}"] = leak[index]
        settings[f"phase{index + 1}"] = phase[index]
    settings["phase_x1"] = phase_x1
    settings["phase_x2"] = phase_x2
    settings["zero_out"] = signed_zero(folder, k, b3, gm)
    settings["lsb"] = 1e-9 * lsb_na / unit_current
    settings["trim_lsb"] = trim_lsb
    for index in range(3):
        settings[f"noise{index + 1}"] = state_noise(integrator_noise / vu, rate[index])
    settings["noise4"] = math.hypot(state_noise(integrator_noise / vu, rate[3]),
                                    state_noise(multiplier_noise / unit_current, rate[3]))
    settings["x_th"] = X_TH + shift
    settings["x1_ref"] = STREAM_THRESHOLD[0] + shift
    settings["x2_ref"] = STREAM_THRESHOLD[1]
    settings["x3_ref"] = STREAM_THRESHOLD[2]
    settings["x4_ref"] = STREAM_THRESHOLD[3]
    settings["p1"] = PRESET[0] + shift
    settings["vu_mv"] = 1000 * vu
    settings["integrator_noise_nv"] = 1e9 * integrator_noise
    settings["multiplier_noise_pa"] = 1e12 * multiplier_noise
    return settings


# settings that describe the blocks but are no model input
REPORT_ONLY = ("vu_mv", "integrator_noise_nv", "multiplier_noise_pa")


def write_coefficients(settings, path):
    with open(path, "w") as handle:
        handle.write("# Torrix model coefficients, one name and value a line\n")
        for name, value in settings.items():
            if name not in REPORT_ONLY:
                handle.write(f"{name} {value:.10g}\n")


def run_model(settings, folder, name, samples, seed):
    """Runs the model on the settings; returns the trace file and the figures that it printed."""
    os.makedirs(folder, exist_ok=True)
    coefficients = os.path.join(folder, f"{name}.coefficients")
    write_coefficients(settings, coefficients)
    trace = os.path.join(folder, f"{name}.trace")
    command = [model_binary(), f"+coefficients={coefficients}", f"+samples={samples}", f"+seed={seed}",
               f"+trace={trace}", f"+bits={os.path.join(folder, name + '.bits')}",
               f"+white={os.path.join(folder, name + '.white')}"]
    print(f"model: running the model, {name}", file=sys.stderr, flush=True)
    log = os.path.join(folder, f"{name}.log")
    if run_waited(command, folder, name, log, os.path.join(folder, f"{name}.err")) != 0:
        raise BenchError(f"the model failed on {name}, see {log}")
    with open(log) as handle:
        text = handle.read()
    if "$finish" not in text:
        raise BenchError(f"the model did not finish {name}, see {log}")
    return trace, {key: values[-1] for key, values in figures_of(text).items()}


def stream_figures(folder, judged, runs):
    """FIPS figures of each stream, or the reason that a stream has none."""
    results = []
    for stream in range(4):
        row = {}
        try:
            white = fips.read_bits(os.path.join(folder, f"{judged}.white"), stream)
            raw = fips.read_bits(os.path.join(folder, f"{judged}.bits"), stream)
            row["n1"] = fips.monobit(white)
            row["poker"] = fips.poker(white)
            row["raw_bias_pct"] = 100 * abs(raw.mean() - 0.5)
        except ValueError as error:
            row["reason"] = f"stream {stream + 1} of the m = 8 run: {error}"
        try:
            row["runs_m2_misses"] = fips.runs_misses(fips.read_bits(os.path.join(folder, f"{runs}.white"), stream))
        except ValueError as error:
            row.setdefault("reason", "")
            row["reason"] += f" stream {stream + 1} of the m = 2 run: {error}"
        results.append(row)
    return results


def main():
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        model_binary()
        settings = block_coefficients(env, folder)
        for name, value in settings.items():
            print(f"{name} = {value:.6g}")

        # the judged run at m = 8 and the runs-test run at m = 2 share seed and orbit
        seed = corner_seed(env)
        runs = {"model_m8": M_SEL_JUDGED, "model_m2": M_SEL_RUNS}

        def one(name):
            chosen = dict(settings, m_sel=runs[name], stop_after_valid=BITS)
            return run_model(chosen, folder, name, SAMPLE_LIMIT, seed)
        with ThreadPoolExecutor(WORKERS) as pool:
            printed = dict(zip(runs, pool.map(one, runs)))
        figures = printed["model_m8"][1]
        print(f"seed = {seed}")
        print(f"sample_limit = {SAMPLE_LIMIT}")
        if "first_valid" not in figures or "valid_samples" not in figures:
            raise BenchError("the model printed no first_valid or valid_samples")
        if figures["first_valid"] > 0:
            print(f"time_to_valid_samples = {figures['first_valid']:.0f}")
        print(f"valid_samples = {figures['valid_samples']:.0f}")
        for name in ("trim_done", "first_trial", "mean_tanh"):
            if name in figures:
                print(f"{name} = {figures[name]:.6g}")

        for stream, row in enumerate(stream_figures(folder, "model_m8", "model_m2"), start=1):
            if "reason" in row:
                print(f"model: no figure for {row['reason'].strip()} within {SAMPLE_LIMIT} samples",
                      file=sys.stderr)
            for name in ("n1", "poker", "raw_bias_pct", "runs_m2_misses"):
                if name in row:
                    print(f"{name} = {row[name]:.6g}")
            print(f"model: stream {stream} done", file=sys.stderr)
    except (BenchError, multiplier_fit.FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        total = sum(CPU_SECONDS.values())
        print("model: processor seconds " + ", ".join(f"{name} {value:.1f}" for name, value in CPU_SECONDS.items())
              + f", total {total:.1f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    # Run below the whole-circuit benches, whose longest run sets the sign-off's time; this one
    # then fills the cores that they leave idle.
    os.nice(10)
    sys.exit(main())
