"""Model bench: block decks, coefficient file and stream figures."""

import importlib.util
import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL_DIR = ROOT / os.environ.get("MODEL_DIR", "build/model")


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


@pytest.fixture(scope="module")
def model_binary():
    print("building the model")
    subprocess.run(["make", "-f", "model/model.mk", "model", f"MODEL_DIR={MODEL_DIR}"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    os.environ["MODEL_DIR"] = str(MODEL_DIR)
    return bench.model_binary()


def test_block_deck_takes_corner_and_parent():
    print("multiplier deck with header and netlist")
    env = {"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_NETLIST": "/corner/cells.spice"}
    text = bench.block_deck("multiplier", env).splitlines()
    assert text[0].startswith("Torrix multiplier")
    assert text[1] == ".include /corner/header.spice"
    assert text[2] == ".include /corner/cells.spice"
    assert f".include {bench.PARENT}" in text
    assert ".include cells/torrix_multiplier.sp" not in text
    assert text.count(".control") == 1


def test_block_deck_replaces_control():
    print("integrator deck with the noise control")
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice"}
    text = bench.block_deck("integrator", env, bench.NOISE_INTEGRATOR)
    assert "noise v(o1p,o1n) vac" in text
    assert "ac dec 40" not in text
    assert text.count(".control") == 1 and text.count(".endc") == 1
    assert os.path.join(ROOT, "cells", "torrix_multiplier.sp") in text


def test_figures_in_order():
    print("figures printed four times")
    text = "INT1\nleak = 0.0125\nnoise: x\nleak = 0.0124\nunity_mhz = 15.7\nleak = nan\nleak = 0.011\n"
    found = bench.figures_of(text)
    assert found["leak"][:2] == [0.0125, 0.0124]
    with pytest.raises(bench.BenchError):
        bench.take(found, "leak", 4, "integrator")
    with pytest.raises(bench.BenchError):
        bench.take(found, "unity_mhz", 4, "integrator")


def test_state_noise_by_hand():
    print("state noise of a white rate noise")
    # a density of 1e-6 units per root hertz at unit rate, over 100 ns
    expected = 1e8 * math.sqrt(1e-12 / 2 * 100e-9)
    assert bench.state_noise(1e-6, 1.0) == pytest.approx(expected)
    assert bench.state_noise(1e-6, 0.8) == pytest.approx(0.8 * expected)


def test_coefficient_file_reaches_model(tmp_path, model_binary):
    print("coefficients through the file")
    settings = {"b1": 2.125, "b3": 0.5625, "eps": 0.012, "rate4": 0.9, "phase_x1": -1.0, "hold": 0, "vu_mv": 380.0}
    _, figures = bench.run_model(settings, str(tmp_path), "file", 20, 3)
    log = (tmp_path / "file.log").read_text()
    assert "b1=2.125" in log and "b3=0.5625" in log and "rate=1,1,1,0.9" in log
    assert "vu_mv" not in (tmp_path / "file.coefficients").read_text()
    assert 0 < figures["valid_samples"] <= 20


def test_unknown_coefficient_fails(tmp_path, model_binary):
    print("unknown name in the coefficient file")
    with pytest.raises(bench.BenchError):
        bench.run_model({"b1": 2.0, "nokit_gain": 1.0}, str(tmp_path), "unknown", 20, 1)


def test_white_file_is_shift_xor_of_raw(tmp_path, model_binary):
    print("whitened bits against the raw bits, m = 2")
    settings = {"eps": 0.012, "m_sel": 0, "stop_after_valid": 3000}
    bench.run_model(settings, str(tmp_path), "white", 8000, 1)
    raw = np.array([[int(c) for c in line] for line in (tmp_path / "white.bits").read_text().split()])
    white = np.array([[int(c) for c in line] for line in (tmp_path / "white.white").read_text().split()])
    assert raw.shape == white.shape == (3000, 4)
    # the whitened line k comes from the raw decision of line k - 2, one line a clock while valid
    trace = np.loadtxt(tmp_path / "white.trace")
    valid = trace[:, 9] > 0
    runs = np.flatnonzero(np.diff(np.concatenate(([0], valid.astype(int)))) == 1)
    assert runs.size == 1, "valid dropped during the run"
    lines = np.arange(8, 3000)
    assert np.all(white[lines] == raw[lines - 2] ^ white[lines - 2])


def test_short_stream_has_no_figure(tmp_path):
    print("stream figures with too few bits")
    (tmp_path / "m8.white").write_text("0101\n" * 100)
    (tmp_path / "m8.bits").write_text("0101\n" * 100)
    (tmp_path / "m2.white").write_text("0110\n" * 100)
    rows = bench.stream_figures(str(tmp_path), "m8", "m2")
    assert len(rows) == 4
    for row in rows:
        assert "n1" not in row and "poker" not in row and "runs_m2_misses" not in row
        assert "100 bits" in row["reason"]


def test_stream_figures_of_known_bits(tmp_path):
    print("stream figures of seeded bits")
    rng = np.random.default_rng(5)
    raw = rng.integers(0, 2, (20000, 4))
    raw[:, 3] = np.arange(20000) < 10400
    white = rng.integers(0, 2, (20000, 4))
    for name, bits in (("m8.bits", raw), ("m8.white", white), ("m2.white", white)):
        (tmp_path / name).write_text("".join("".join(map(str, row)) + "\n" for row in bits))
    rows = bench.stream_figures(str(tmp_path), "m8", "m2")
    assert rows[0]["n1"] == int(white[:, 0].sum())
    assert rows[3]["raw_bias_pct"] == pytest.approx(2.0)
    assert all("reason" not in row for row in rows)
