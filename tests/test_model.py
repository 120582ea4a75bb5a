"""Real-number model of the oscillator and its amplitude hold, run under Verilator."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "Vtorrix_model"
BAND = (-0.131, -0.105)
KICK = 0.0025          # 1 mV on x1 at V_u = 0.4 V


@pytest.fixture(scope="module", autouse=True)
def model_binary():
    print("building the model")
    subprocess.run(["make", "-f", "model/model.mk", "model"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    assert BINARY.exists()


def run(tmp_path, name, **settings):
    """Runs the model and returns its trace columns and printed figures."""
    trace = tmp_path / f"{name}.trace"
    bits = tmp_path / f"{name}.bits"
    args = [str(BINARY), f"+trace={trace}", f"+bits={bits}"]
    args += [f"+{key}={value}" for key, value in settings.items()]
    print("running", " ".join(args[3:]))
    done = subprocess.run(args, capture_output=True, text=True, check=True, timeout=600)
    figures = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if value:
            figures[key.strip()] = value.strip()
    data = np.loadtxt(trace)
    columns = ("sample", "x1", "x2", "x3", "x4", "q", "sign", "code", "preset", "valid")
    return {name: data[:, i] for i, name in enumerate(columns)}, figures


def jacobian(x1):
    done = subprocess.run([str(BINARY), f"+jacobian={x1}", "+trace=/dev/null", "+bits=/dev/null"], capture_output=True, text=True,
                          check=True)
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


def valid_q(trace):
    mask = trace["valid"] > 0
    assert mask.sum() > 0, "the hold never asserted valid"
    return trace["q"][mask]


# eigenvalues of the ideal coefficients
def test_eigenvalues_at_origin():
    print("eigenvalues at x1 = 0")
    values = np.linalg.eigvals(jacobian(0.0))
    values = values[np.abs(values) > 1e-6]
    expected = [-0.8104, 0.1452 + 1.1019j, 0.1452 - 1.1019j]
    for target in expected:
        nearest = values[np.argmin(np.abs(values - target))]
        assert abs(nearest - target) <= 0.01 * abs(target), (nearest, target)


def test_line_stable_at_0_2():
    print("eigenvalues at x1 = 0.2")
    values = np.linalg.eigvals(jacobian(0.2))
    values = values[np.abs(values) > 1e-6]
    assert len(values) == 3
    assert (values.real < 0).all(), values


# preset and partner without the hold
@pytest.mark.parametrize("p1", [-0.006, -0.0035])
def test_preset_reaches_chaos(tmp_path, p1):
    print(f"preset x1 = {p1}")
    base, _ = run(tmp_path, "base", hold=0, samples=1200, p1=p1)
    twin, _ = run(tmp_path, "twin", hold=0, samples=1200, p1=p1 + 1e-6)
    assert np.abs(base["x1"]).max() < 1.0
    assert np.ptp(base["q"][30:]) < 1e-4
    assert separation_time(base, twin, 30, 0.5) is not None


# chaos criterion of the chaos bench, both ways
def kicked_separation(tmp_path, **settings):
    release = 22
    base, _ = run(tmp_path, "base", samples=release + 900, **settings)
    kicked, _ = run(tmp_path, "kicked", samples=release + 900, kick=KICK, kick_t=500, **settings)
    start = release + 50
    swing = np.ptp(base["x1"][release:])
    gap = np.abs(base["x1"][start:start + 30] - kicked["x1"][start:start + 30])
    return gap.max() / swing


def test_kick_separates_chaotic_run(tmp_path):
    print("kick on a chaotic run")
    assert kicked_separation(tmp_path, hold=0) > 0.3


def test_kick_stays_on_quasi_periodic_run(tmp_path):
    print("kick on a run with eps = 1e-2")
    assert kicked_separation(tmp_path, hold=0, eps=0.01) < 0.3


def first_valid(trace):
    hits = np.flatnonzero(trace["valid"] > 0)
    assert hits.size, "the hold never asserted valid"
    return int(trace["sample"][hits[0]])


# hold keeps Q in the band, 20,000 samples (200,000 units)
HOLD_CASES = {
    "eps0": dict(eps=0.0),
    "eps1e-3": dict(eps=1e-3),
    "eps1e-2": dict(eps=1e-2),
    "noise": dict(eps=1e-3, noise=0.0008),
    "k_plus": dict(eps=1e-3, k=0.018),
    "k_minus": dict(eps=1e-3, k=-0.018),
    "xth_0.43": dict(eps=1e-3, x_th=0.43),
    "xth_0.47": dict(eps=1e-3, x_th=0.47),
    "leak_circuit": dict(eps1=0.0125, eps2=0.0125, eps3=0.0125, eps4=0.019),
}


@pytest.mark.parametrize("case", list(HOLD_CASES))
def test_hold_keeps_q_in_band(tmp_path, case):
    print(f"hold case {case}")
    trace, figures = run(tmp_path, case, samples=20000, **HOLD_CASES[case])
    q = valid_q(trace)
    print(f"{case}: q {q.min():.4f}..{q.max():.4f}, valid {q.size} of 20000, "
          f"first valid at sample {first_valid(trace)}")
    assert q.size > 15000
    assert BAND[0] <= q.min() and q.max() <= BAND[1]


def test_bypass_skips_search(tmp_path):
    print("bypass code")
    trace, _ = run(tmp_path, "bypass", samples=200, bypass=1, bypass_sign=0, bypass_code=0,
                   bypass_frac=128)
    index = np.flatnonzero(trace["valid"] > 0)[0]
    assert index < 40
    delta = np.where(trace["sign"] > 0, 1, -1) * trace["code"]
    # -0.5 LSB from the bypass and -0.125 LSB from the proportional path without exceedances
    assert delta[index - 10:index + 10].mean() == pytest.approx(-0.625, abs=0.2)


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
        delta = np.where(trace["sign"] > 0, 1.0, -1.0) * trace["code"] * 7.34e-5
        step = np.diff(trace["q"]) - 10.0 * delta[1:]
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
    trace, _ = run(tmp_path, "escape", samples=12000, eps=1e-3, k_step=-0.01, k_step_at=4000)
    after = trace["sample"] > 4000
    valid = trace["valid"] > 0
    assert valid[~after].any(), "no valid tracking before the step"
    drop = np.flatnonzero(after & ~valid)
    assert drop.size, "valid stayed asserted after the step"
    again = np.flatnonzero(after & valid & (trace["sample"] > trace["sample"][drop[0]]))
    assert again.size, "valid never returned after the escape"
    restart = int(trace["sample"][drop[0]])
    back = int(trace["sample"][again[0]])
    assert (trace["preset"][(trace["sample"] >= restart) & (trace["sample"] < back)] > 0).any()
    q = trace["q"][again]
    print(f"valid dropped at {restart}, back at {back} ({back - restart} samples), "
          f"q {q.min():.4f}..{q.max():.4f}")
    assert BAND[0] <= q.min() and q.max() <= BAND[1]


# start-up search at K = +-4 sigma, sigma(K) = 0.0045
@pytest.mark.parametrize("k", [0.018, -0.018])
def test_search_captures_k(tmp_path, k):
    print(f"search at K = {k}")
    trace, _ = run(tmp_path, "search", samples=6000, eps=1e-3, k=k)
    start = first_valid(trace)
    q = valid_q(trace)
    delta = np.where(trace["sign"] > 0, 1.0, -1.0) * trace["code"] * 7.34e-5
    held = delta[trace["valid"] > 0].mean()
    print(f"K = {k}: valid at sample {start}, mean delta {held:.5f}, q {q.min():.4f}..{q.max():.4f}")
    assert held == pytest.approx(-k, abs=0.002)
    assert BAND[0] <= q.min() and q.max() <= BAND[1]
