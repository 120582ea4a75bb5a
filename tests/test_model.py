"""Real-number model of the oscillator and its amplitude hold, run under Verilator."""

import importlib.util
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL_DIR = ROOT / os.environ.get("MODEL_DIR", "build/model")
BINARY = MODEL_DIR / "Vtorrix_model"
BAND = (-0.131, -0.105)
PRESET = (0.116, -0.038, -0.144, 0.011)
KICK = 0.0025          # 1 mV on x1 at V_u = 0.4 V
TWIN_X1 = PRESET[0] + KICK
LSB = 7.34e-5
TRIM_LSB = 0.0112
VALID_LIMIT = 5000     # samples from rst to valid, 500 us
CHAOTIC = 0.01         # largest Lyapunov exponent per unit that counts as chaotic
BLOCK = 500            # samples in one Lyapunov block
WORKERS = 2
COLUMNS = ("sample", "x1", "x2", "x3", "x4", "q", "sign", "code", "preset", "valid",
           "trim_sign", "trim", "preset4", "trim_phase", "growth")


@pytest.fixture(scope="module", autouse=True)
def model_binary():
    print("building the model")
    subprocess.run(["make", "-f", "model/model.mk", "model", f"MODEL_DIR={MODEL_DIR}"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    assert BINARY.exists()


def run(tmp_path, name, **settings):
    """Runs the model and returns its trace columns and printed figures."""
    trace = tmp_path / f"{name}.trace"
    bits = tmp_path / f"{name}.bits"
    args = [str(BINARY), f"+trace={trace}", f"+bits={bits}"]
    args += [f"+{key}={value}" for key, value in settings.items()]
    print("running", " ".join(args[3:]), flush=True)
    done = subprocess.run(args, capture_output=True, text=True, check=True, timeout=600)
    figures = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if value:
            figures[key.strip()] = value.strip()
    data = np.loadtxt(trace)
    return {column: data[:, i] for i, column in enumerate(COLUMNS)}, figures


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ideal coefficients, written through the same file as the model bench's
IDEAL = {"a1": 1.0, "a2": 0.52, "b1": 2.0, "b2": 2.5, "b3": 0.55,
         **{f"rate{n}": 1.0 for n in range(1, 5)}, **{f"eps{n}": 0.0 for n in range(1, 5)},
         **{f"phase{n}": 0.0 for n in range(1, 5)}, **{f"noise{n}": 0.0 for n in range(1, 5)},
         "phase_x1": 0.0, "phase_x2": 0.0, "zero_out": 0.0, "lsb": LSB, "trim_lsb": TRIM_LSB,
         "x_th": 0.45, "x1_ref": 0.07, "x2_ref": -0.03, "x3_ref": 0.0, "x4_ref": 0.045, "p1": PRESET[0]}


@pytest.fixture(scope="module")
def ideal_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("coefficients") / "ideal.coefficients"
    load_bench().write_coefficients(IDEAL, path)
    print(f"ideal coefficients in {path}")
    return path


def jacobian(x1, coefficients=None):
    args = [str(BINARY), f"+jacobian={x1}", "+trace=/dev/null", "+bits=/dev/null"]
    if coefficients is not None:
        args.append(f"+coefficients={coefficients}")
    done = subprocess.run(args, capture_output=True, text=True, check=True)
    matrix = np.zeros((4, 4))
    count = 0
    for line in done.stdout.splitlines():
        if line.startswith("jacobian"):
            _, row, column, _, value = line.split()
            matrix[int(row), int(column)] = float(value)
            count += 1
    assert count == 16
    return matrix


def separation_time(first, second, start, swing_fraction):
    """Samples from start until |x1 difference| first exceeds a fraction of the x1 swing."""
    swing = np.ptp(first["x1"][start:])
    gap = np.abs(first["x1"][start:] - second["x1"][start:])
    hits = np.flatnonzero(gap > swing_fraction * swing)
    return hits[0] if hits.size else None


def bounded(trace, start=0):
    states = np.stack([trace[f"x{i}"][start:] for i in range(1, 5)])
    return np.abs(states).max() < 1.5


def lyapunov(trace, start, stop):
    """Largest Lyapunov exponent per unit from the tangent vector's growth (10 units a sample)."""
    return trace["growth"][start:stop].mean() / 10.0


def drive(trace):
    """Fine and trim DAC currents in units of the x4 rate."""
    fine = np.where(trace["sign"] > 0, 1.0, -1.0) * trace["code"] * LSB
    trim = np.where(trace["trim_sign"] > 0, 1.0, -1.0) * trace["trim"] * TRIM_LSB
    return fine, trim


def first_valid(trace):
    hits = np.flatnonzero(trace["valid"] > 0)
    assert hits.size, "the hold never asserted valid"
    return int(trace["sample"][hits[0]])


# eigenvalues of the ideal coefficients, read from a coefficient file
def test_eigenvalues_at_origin(ideal_file):
    print("eigenvalues at x1 = 0")
    values = np.linalg.eigvals(jacobian(0.0, ideal_file))
    values = values[np.abs(values) > 1e-6]
    expected = [-0.8104, 0.1452 + 1.1019j, 0.1452 - 1.1019j]
    for target in expected:
        nearest = values[np.argmin(np.abs(values - target))]
        assert abs(nearest - target) <= 0.01 * abs(target), (nearest, target)


def test_line_stable_at_0_2(ideal_file):
    print("eigenvalues at x1 = 0.2")
    values = np.linalg.eigvals(jacobian(0.2, ideal_file))
    values = values[np.abs(values) > 1e-6]
    assert len(values) == 3
    assert (values.real < 0).all(), values


# preset and twin on the ideal plant
@pytest.mark.parametrize("p1", [PRESET[0], TWIN_X1])
def test_preset_reaches_chaos(tmp_path, ideal_file, p1):
    print(f"preset x1 = {p1}")
    base, _ = run(tmp_path, "base", coefficients=ideal_file, hold=0, samples=1200, p1=p1)
    twin, _ = run(tmp_path, "twin", coefficients=ideal_file, hold=0, samples=1200, p1=p1 + 1e-6)
    assert np.abs(base["x1"]).max() < 1.0
    assert np.ptp(base["q"][30:]) < 1e-4
    assert BAND[0] <= base["q"][30] <= BAND[1]
    assert separation_time(base, twin, 30, 0.5) is not None


# chaos criterion, both ways, against the kicked twin of the chaos bench
CHAOTIC_RUN = dict(hold=0, eps=0.012, k=-0.00144)
PERIODIC_RUN = dict(hold=0, eps=0.012, k=-0.0011)


def kicked_separation(tmp_path, **settings):
    release = 22
    base, _ = run(tmp_path, "base", samples=release + 900, **settings)
    kicked, _ = run(tmp_path, "kicked", samples=release + 900, kick=KICK, kick_t=500, **settings)
    start = release + 50
    swing = np.ptp(base["x1"][release:])
    gap = np.abs(base["x1"][start:start + 30] - kicked["x1"][start:start + 30])
    return gap.max() / swing, lyapunov(base, release + 100, release + 900)


def test_kick_separates_chaotic_run(tmp_path):
    print("kick and Lyapunov exponent on a chaotic run")
    separation, exponent = kicked_separation(tmp_path, **CHAOTIC_RUN)
    print(f"separation {separation:.3f} of the swing, exponent {exponent:.4f}")
    assert separation > 0.3
    assert exponent > CHAOTIC


def test_kick_stays_on_periodic_run(tmp_path):
    print("kick and Lyapunov exponent above the window")
    separation, exponent = kicked_separation(tmp_path, **PERIODIC_RUN)
    print(f"separation {separation:.3f} of the swing, exponent {exponent:.4f}")
    assert separation < 0.3
    assert exponent < CHAOTIC


# chaotic window of K from the preset and its twin, equal leaks of 0.012 otherwise
WINDOW_CASES = {
    "mixer_offset": dict(eps=0.012, mixer_offset=0.0008),
    "b1_plus_4pct": dict(eps=0.012, b1=2.08),
    "eps1_0.016": dict(eps=0.012, eps1=0.016),
}
WINDOW_GRID = np.round(np.arange(-0.0024, -0.0006, 0.00004), 6)


@pytest.mark.parametrize("case", list(WINDOW_CASES))
def test_window_open_from_preset_and_twin(tmp_path, case):
    print(f"window of K, case {case}, {WINDOW_GRID.size} values from each preset")

    def chaotic(job):
        k, p1 = job
        trace, _ = run(tmp_path, f"k{k}_{p1}", hold=0, samples=2000, k=k, p1=p1,
                       **WINDOW_CASES[case])
        return bounded(trace, 200) and lyapunov(trace, 200, 2000) > CHAOTIC

    jobs = [(k, p1) for p1 in (PRESET[0], TWIN_X1) for k in WINDOW_GRID]
    with ThreadPoolExecutor(WORKERS) as pool:
        flags = np.array(list(pool.map(chaotic, jobs))).reshape(2, -1)
    both = WINDOW_GRID[flags.all(axis=0)]
    print(f"{case}: preset chaotic {flags[0].sum()}, twin {flags[1].sum()}, both {both.size} "
          f"from {both.min() if both.size else None} to {both.max() if both.size else None}")
    # at least five grid values of 1.3 nA in common
    assert both.size >= 5


# hold from rst with its own search, 20,000 samples (200,000 units)
# K at +-4.5 sigma, sigma = 0.15 + 0.0045 units: the multiplier's zero-input output and INT4's
# offset, which the trim reading sees, and INT1 to INT3 offsets and CMP4's offset, which it does not.
K_PLUS = dict(zero_out=0.675, offset4=0.01, offset1=-0.002, offset2=0.002, offset3=0.002,
              cmp4_offset=0.005)
K_MINUS = {key: -value for key, value in K_PLUS.items()}
HOLD_CASES = {
    "eps0": dict(eps=0.0),
    "eps1e-3": dict(eps=0.001),
    "eps8e-3": dict(eps=0.008),
    "eps1e-2": dict(eps=0.01),
    "eps12e-3": dict(eps=0.012),
    "eps16e-3": dict(eps=0.016),
    "leak_circuit": dict(eps1=0.011, eps2=0.012, eps3=0.012, eps4=0.014),
    "k_plus": dict(eps=0.012, **K_PLUS),
    "k_minus": dict(eps=0.012, **K_MINUS),
    "noise": dict(eps=0.012, noise=0.0008),
    "xth_0.43": dict(eps=0.012, x_th=0.43),
    "xth_0.47": dict(eps=0.012, x_th=0.47),
}


@pytest.mark.parametrize("case", list(HOLD_CASES))
def test_hold_keeps_chaos(tmp_path, case):
    print(f"hold case {case}")
    trace, figures = run(tmp_path, case, samples=20000, **HOLD_CASES[case])
    start = int(figures["first_valid"])
    print(f"{case}: trim read by sample {figures['trim_done']}, first fine trial at {figures['first_trial']}, "
          f"valid at {start}")
    assert 0 < start <= VALID_LIMIT
    valid = trace["valid"] > 0
    exponents = []
    for first in range(0, valid.size - BLOCK + 1, BLOCK):
        if valid[first:first + BLOCK].all():
            exponents.append(lyapunov(trace, first, first + BLOCK))
    exponents = np.array(exponents)
    fine, trim = drive(trace)
    print(f"{case}: valid {valid.sum()} of {valid.size}, trim {trim[valid].mean():+.4f}, "
          f"fine {fine[valid].mean():+.6f}, exceedances {np.mean(trace['x1'][valid] > 0.45):.4f}, "
          f"chaotic blocks {np.sum(exponents > CHAOTIC)} of {exponents.size}, "
          f"lowest exponent {exponents.min() if exponents.size else float('nan'):.4f}, "
          f"mean tanh {figures['mean_tanh']}")
    assert valid[start:].mean() > 0.9
    assert exponents.size > 0 and np.mean(exponents > CHAOTIC) >= 0.95


def test_bypass_skips_search(tmp_path):
    print("bypass codes")
    trace, _ = run(tmp_path, "bypass", samples=200, bypass=1, bypass_sign=0, bypass_code=0,
                   bypass_frac=128, bypass_trim_sign=0, bypass_trim=5, k=5 * TRIM_LSB)
    assert not trace["trim_phase"].any()
    assert np.array_equal(trace["preset"], trace["preset4"])
    index = np.flatnonzero(trace["valid"] > 0)[0]
    assert index < 40
    fine, trim = drive(trace)
    release = np.flatnonzero(trace["preset"] == 0)[0]
    assert np.all(trim[release:] == -5 * TRIM_LSB)
    assert fine[release] / LSB in (0.0, -1.0)
    # -0.5 LSB from the bypass, less the proportional and integral miss terms
    assert fine[index - 10:index + 10].mean() / LSB == pytest.approx(-0.6, abs=0.2)


# thermal noise on the states
NOISE = 0.0008


def test_noise_follows_seed(tmp_path):
    print("noise with seeds 1, 1 and 2")
    first, _ = run(tmp_path, "first", hold=0, samples=300, noise=NOISE, seed=1)
    again, _ = run(tmp_path, "again", hold=0, samples=300, noise=NOISE, seed=1)
    other, _ = run(tmp_path, "other", hold=0, samples=300, noise=NOISE, seed=2)
    clean, _ = run(tmp_path, "clean", hold=0, samples=300)
    assert np.array_equal(first["x1"], again["x1"])
    assert not np.array_equal(first["x1"], other["x1"])
    assert not np.array_equal(first["x1"], clean["x1"])


def test_noise_reaches_every_state(tmp_path):
    """Q diffuses as noise of the stated size on all four states would make it."""
    measured, expected = [], []
    for seed in range(1, 5):
        print(f"noise run, seed {seed}")
        trace, _ = run(tmp_path, f"seed{seed}", samples=1500, noise=NOISE, seed=seed, bypass=1)
        states = np.stack([trace[f"x{i}"] for i in range(1, 5)], axis=1)
        free = (np.abs(states).max(axis=1) < 1.5) & (trace["preset"] == 0)
        pairs = free[1:] & free[:-1]
        fine, trim = drive(trace)
        step = np.diff(trace["q"]) - 10.0 * (fine + trim)[1:]
        slope = 2.0 * np.tanh(2.5 * trace["x1"][:-1] - 0.55)
        measured.append(step[pairs])
        expected.append(NOISE ** 2 * (1.0 + 1.0 + 0.52 ** 2 + slope[pairs] ** 2))
    ratio = np.var(np.concatenate(measured)) / np.concatenate(expected).mean()
    print(f"Q step variance over the four-state estimate: {ratio:.3f}")
    # A state left without noise takes at least 9 % (x3) and up to 35 % (x2, x4) off the ratio.
    assert 0.94 < ratio < 1.06


# escape during tracking
def test_escape_restarts_search(tmp_path):
    print("K steps by -0.01 at sample 4000")
    trace, _ = run(tmp_path, "escape", samples=12000, eps=0.012, k_step=-0.01, k_step_at=4000)
    after = trace["sample"] > 4000
    valid = trace["valid"] > 0
    assert valid[~after].any(), "no valid tracking before the step"
    drop = np.flatnonzero(after & ~valid)
    assert drop.size, "valid stayed asserted after the step"
    again = np.flatnonzero(after & valid & (trace["sample"] > trace["sample"][drop[0]]))
    assert again.size, "valid never returned after the escape"
    restart = int(trace["sample"][drop[0]])
    back = int(trace["sample"][again[0]])
    span = (trace["sample"] >= restart) & (trace["sample"] < back)
    assert (trace["preset"][span] > 0).any()
    assert (trace["trim_phase"][span] > 0).any()
    exponent = lyapunov(trace, again[0], trace["sample"].size)
    print(f"valid dropped at {restart}, back at {back} ({back - restart} samples), "
          f"exponent after {exponent:.4f}")
    assert back - restart <= VALID_LIMIT
    assert exponent > CHAOTIC


# trim reading and fine search land the total forcing in the window (eps = 0.012)
@pytest.mark.parametrize("k", [0.018, -0.018, 0.3, -0.45])
def test_search_captures_k(tmp_path, k):
    print(f"search at K = {k}")
    trace, figures = run(tmp_path, "search", samples=6000, eps=0.012, k=k)
    start = first_valid(trace)
    valid = trace["valid"] > 0
    fine, trim = drive(trace)
    total = k + trim[valid].mean() + fine[valid].mean()
    print(f"K = {k}: trim read by sample {figures['trim_done']}, valid at sample {start}, "
          f"trim {trim[valid].mean():+.4f}, fine {fine[valid].mean():+.6f}, total forcing {total:+.6f}")
    assert abs(trim[valid].mean() + k) <= TRIM_LSB
    assert -0.00166 <= total <= -0.00122
