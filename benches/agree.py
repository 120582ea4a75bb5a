#!/usr/bin/env python3
"""Torrix agreement bench: x1 line of the model against the transistors."""
import importlib.util
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import chaos  # noqa: E402
import multiplier_fit  # noqa: E402
import spectrum  # noqa: E402


def load_module(name, path):
    module_spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


# load the chaos bench under its own name, because measure/chaos.py already holds "chaos"
chaos_bench = load_module("chaos_bench", os.path.join(ROOT, "benches", "chaos.py"))
model = load_module("model", os.path.join(ROOT, "benches", "model.py"))

# one round of trials, three at a time, and at most two codes run for 10 us, to keep within 40 processor-minutes
SEARCH_ROUNDS = 1
WORKERS = 3

# Both spectra use Hann-weighted segments of 96 samples at 100 ns (9.6 us, 0.104 MHz resolution),
# starting 0.5 us after release. Run A gives one segment, the model's longer run is averaged over many.
SETTLE_SAMPLES = 5
SEGMENT = 96
MODEL_SAMPLES = 20000
MODEL_SEED = 1
ACTIVE_STREAMS = 4
ATTEMPTS = 2


def transistor_states(run, k, b3, start):
    """x1 to x3 in units at the 100 ns instants of the spectrum, from the differential state voltages."""
    first = start + SETTLE_SAMPLES * spectrum.SAMPLE_TIME
    states = []
    for index in (1, 2, 3):
        volts = run[f"x{index}p"] - run[f"x{index}n"]
        units = volts * k / chaos_bench.B2
        if index == 1:
            units = units + (chaos_bench.B3 - b3) / chaos_bench.B2
        states.append(spectrum.resample(run["time"], units, first, SEGMENT))
    return states


class NoFigure(Exception):
    pass


def model_states(path):
    trace = spectrum.load_model_trace(path)
    first, last = spectrum.released_stretch(trace, SETTLE_SAMPLES)
    if last - first < SEGMENT:
        raise NoFigure(f"the model's longest stretch without a preset holds {max(last - first, 0)} samples "
                       f"after settling, and the spectrum needs {SEGMENT}")
    return [trace[name][first:last] for name in ("x1", "x2", "x3")]


def verdict(result):
    """Why the transistor run does not count as chaotic throughout, or None when it does."""
    if result["active_streams"] < ACTIVE_STREAMS:
        ones = ", ".join(str(result[f"ones_{name}"]) for name in chaos.STREAMS)
        return (f"{result['active_streams']} of {ACTIVE_STREAMS} streams active (kicked-twin separation "
                f"{result['kick_separation']:.3f} of the x1 swing, 0.3 needed; ones in 100 bits {ones})")
    if result["restarts"] > 0:
        return f"the hold preset the states {result['restarts']} times after release"
    if result["rail_margin_mv"] < 1e3 * chaos.RAIL_MARGIN:
        return f"a state came within {result['rail_margin_mv']:.1f} mV of a rail"
    return None


def held_codes(folder, vdd, k, b3, predicted):
    """Codes that held their trial, nearest the chaotic swing first, read back from the trial runs."""
    trial = chaos_bench.TRIAL_US * 1e-6
    outcomes = {}
    for offset in chaos_bench.SEARCH_OFFSETS:
        code = round(predicted + offset, 2)
        if abs(code) <= chaos_bench.FINE_MAX:
            name = f"search_0_{code:+.2f}".replace(".", "p")
            outcomes[code] = chaos_bench.trial_outcome(os.path.join(folder, f"{name}.dat"), vdd, trial, k, b3)
    held = [code for code, (kept, _, _) in outcomes.items() if kept >= trial]
    return sorted(held, key=lambda code: (abs(outcomes[code][2] - chaos_bench.CHAOTIC_SWING), code))


def attempt(env, folder, k, b3, vcm, trim, code, release, suffix):
    """Runs A and C at one code, and the states of A with the reason it fails, if it does."""
    vdd = float(env["SIGNOFF_VDD"])

    # stop each run at its escape, which fails the test anyway and spares the rest of the run
    decks = chaos_bench.run_decks(env, k, b3, vcm, trim, code, release, names="ac", stop_on_escape=True)
    names = {name: f"run_{name}{suffix}" for name in decks}
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda name: chaos_bench.run_ngspice(
            decks[name].replace(f"run_{name}.dat", f"{names[name]}.dat"), folder, names[name]), decks))
    for name in "ac":
        print(f"{names[name]}_seconds = {chaos_bench.CPU_SECONDS[names[name]]:.4g}")
    run_a, run_c = [chaos.load_run(os.path.join(folder, f"{names[name]}.dat")) for name in "ac"]
    for name, run, length in (("A", run_a, chaos_bench.RUN_AFTER_US), ("C", run_c, chaos_bench.KICKED_AFTER_US)):
        if run["time"][-1] < (release + length - 0.01) * 1e-6:
            escape = chaos.escape_time(run, vdd, chaos.release_time(run, vdd))
            if escape is None:
                raise chaos_bench.BenchError(f"run {name} at code {code:+.2f} ended early without an escape")
            return None, f"run {name} escaped {1e6 * escape:.2f} us after release"

    # run B is not simulated, so A stands in for it and only the figures of A and C are read
    result = chaos.figures([run_a, run_a, run_c], vdd, chaos_bench.KICK_AFTER_US * 1e-6, 3e-6, 2e-6, 100, 50e-9)
    for name in ("active_streams", "kick_separation", "rail_margin_mv", "x1_swing_mv", "x1_peak_mhz", "restarts"):
        print(f"{name} = {result[name]:.6g}")
    return transistor_states(run_a, k, b3, chaos.release_time(run_a, vdd)), verdict(result)


def run_transistors(env, folder):
    """Calibration, reading of K, one round of trials, then runs A and C at the best held codes in turn."""
    chaos_bench.SEARCH_ROUNDS = SEARCH_ROUNDS
    chaos_bench.SEARCH_RUNS = WORKERS
    vdd = float(env["SIGNOFF_VDD"])
    k, b3, vcm = chaos_bench.calibrate(env, folder)
    print(f"tanh_slope_per_v = {k:.5g}")
    print(f"vu_mv = {1000 * chaos_bench.B2 / k:.5g}")
    prediction = chaos_bench.read_forcing(env, folder, k, b3, vcm)
    print(f"predicted_trim = {prediction['trim']}")
    print(f"predicted_fine = {prediction['fine']:.5g}")
    release = chaos_bench.release_time(folder, chaos_bench.settings(env, 0, 0.0))
    trim = prediction["trim"]
    code, kept = chaos_bench.search(env, folder, k, b3, vcm, trim, prediction["fine"], release)
    print(f"found_trim = {trim}")
    if kept < chaos_bench.TRIAL_US * 1e-6:
        return None, f"no fine code held its {chaos_bench.TRIAL_US} us trial (longest {1e6 * kept:.2f} us)"

    # a trial of 1.5 us cannot tell a chaotic transient from chaos, so the next held code gets a turn
    codes = [code] + [other for other in held_codes(folder, vdd, k, b3, prediction["fine"]) if other != code]
    reasons = []
    for index, code in enumerate(codes[:ATTEMPTS]):
        print(f"used_fine = {code:.5g}")
        states, failure = attempt(env, folder, k, b3, vcm, trim, code, release, "" if index == 0 else f"_{index + 1}")
        if failure is None:
            return states, None
        print(f"agree: code {code:+.2f}: {failure}", file=sys.stderr, flush=True)
        reasons.append(f"at code {code:+.2f} {failure}")
    return None, "; ".join(reasons)


def write_spectra(path, transistor, model):
    with open(path, "w") as handle:
        handle.write("transistor_mhz transistor_power model_mhz model_power\n")
        for row in zip(transistor[0], transistor[1], model[0], model[1]):
            handle.write(" ".join(f"{value:.6g}" for value in (1e-6 * row[0], row[1], 1e-6 * row[2], row[3])) + "\n")


def main():
    try:
        env = chaos_bench.environment()
        if not os.path.isfile(chaos_bench.LOGIC):
            raise chaos_bench.BenchError(f"missing {chaos_bench.LOGIC}; build it with make logic")
        folder = env["SIGNOFF_DIR"]

        # run the model first, because it costs a few minutes against the transistors' twenty,
        # and the transistors are not run when the model gives no spectrum
        settings = model.block_coefficients(env, folder)
        trace, _ = model.run_model(settings, folder, "agree_model", MODEL_SAMPLES, MODEL_SEED)
        model_line = spectrum.line_spectrum(*model_states(trace), SEGMENT)
        print(f"model_peak_mhz = {1e-6 * model_line[2]:.5g}")

        states, failure = run_transistors(env, folder)
        seconds = sum(chaos_bench.CPU_SECONDS.values())
        print(f"transistor_seconds = {seconds:.4g}")
        usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        print(f"bench_seconds = {sum(item.ru_utime + item.ru_stime for item in usage):.4g}")
        if failure is not None:
            raise NoFigure(f"the transistor run is not chaotic throughout: {failure}")

        transistor_line = spectrum.line_spectrum(*states, SEGMENT)
        print(f"transistor_peak_mhz = {1e-6 * transistor_line[2]:.5g}")
        write_spectra(os.path.join(folder, "spectra.txt"), transistor_line, model_line)
        error = spectrum.peak_error_pct(model_line[2], transistor_line[2])
    except NoFigure as reason:
        print(f"agree: no figure, because {reason}", file=sys.stderr)
        return 0
    except (chaos_bench.BenchError, model.BenchError, chaos.MeasureError, multiplier_fit.FitError,
            spectrum.SpectrumError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    print(f"peak_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    # Run below the whole-circuit benches, whose longest run sets the sign-off's time; this one
    # then fills the cores that they leave idle.
    os.nice(10)
    sys.exit(main())
