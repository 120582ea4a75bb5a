"""Stream references of the chaos bench against the orbit of the model"""
import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "Vtorrix_model"
SPEC = importlib.util.spec_from_file_location("chaos_bench", ROOT / "benches" / "chaos.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


@pytest.fixture(scope="module")
def orbit(tmp_path_factory):
    print("building the model")
    subprocess.run(["make", "-f", "model/model.mk", "model"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    folder = tmp_path_factory.mktemp("orbit")
    trace = folder / "orbit.trace"
    print("running the leaky orbit from the preset at the window centre, 5000 samples")
    presets = [f"+p{index}={value}" for index, value in enumerate(bench.PRESET, start=1)]
    subprocess.run([str(BINARY), f"+trace={trace}", f"+bits={folder / 'orbit.bits'}", "+hold=0",
                    "+samples=5000", f"+eps={bench.DESIGN_LEAK}", f"+k={bench.WINDOW_CENTRE}"] + presets,
                   check=True, capture_output=True, timeout=300)
    data = np.loadtxt(trace)
    assert data.shape[0] == 5000
    return data[200:, 1:5]


def test_references_sit_at_the_orbit_medians(orbit):
    medians = np.median(orbit, axis=0)
    print("orbit medians", np.round(medians, 4))
    assert np.all(np.abs(medians - np.array(bench.STREAM_THRESHOLD)) < 0.01)


def test_references_split_the_orbit_near_half(orbit):
    ones = (orbit > np.array(bench.STREAM_THRESHOLD)).mean(axis=0)
    print("ones fractions", np.round(ones, 3))
    assert np.all(np.abs(ones - 0.5) < 0.05)
