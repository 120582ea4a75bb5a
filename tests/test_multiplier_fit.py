"""Tests of the tanh and multiplier fits."""
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import multiplier_fit as fit  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "measure", "multiplier_fit.py")


def tanh_data(k=6.5, b3=0.55, amplitude=5e-6):
    v1 = np.linspace(-0.5, 0.5, 201)
    return v1, amplitude * np.tanh(k * v1 - b3)


def multiplier_data(b1=2.0, k=6.5, b3=0.55, residual=None):
    v1_grid = np.linspace(-0.5, 0.5, 101)
    v2_grid = np.linspace(-0.3, 0.3, 25)
    v1, v2 = [a.ravel() for a in np.meshgrid(v1_grid, v2_grid)]
    i1 = 5e-6 * np.tanh(k * v1 - b3)
    i_d = b1 * fit.GM * v2 * np.tanh(k * v1 - b3)
    if residual is not None:
        i_d = i_d + residual(v1)
    return v1, v2, i1, i_d


def write_columns(path, columns):
    # wrdata layout: a scale column before every vector
    scale = columns[0]
    table = np.column_stack([c for column in columns for c in (scale, column)])
    np.savetxt(path, table)


def test_tanh_known_answer():
    print("checking the tanh fit on an exact curve")
    result = fit.fit_tanh(*tanh_data(k=6.5, b3=0.55))
    assert result["k"] == pytest.approx(6.5, rel=1e-4)
    assert result["b3"] == pytest.approx(0.55, abs=1e-4)
    assert result["error_pct"] < 0.01


def test_tanh_other_answer():
    print("checking the tanh fit on a second curve")
    result = fit.fit_tanh(*tanh_data(k=13.0, b3=0.30, amplitude=2e-6))
    assert result["k"] == pytest.approx(13.0, rel=1e-4)
    assert result["b3"] == pytest.approx(0.30, abs=1e-4)


def test_tanh_swapped_sign_fails():
    print("checking that an inverted tanh is refused")
    v1, i1 = tanh_data()
    with pytest.raises(fit.FitError):
        fit.fit_tanh(v1, -i1)


def test_multiplier_known_answer():
    print("checking b1 and a zero residual")
    result = fit.fit_multiplier(*multiplier_data(b1=2.0))
    assert result["b1"] == pytest.approx(2.0, rel=1e-3)
    assert result["zero_units"] < 1e-9


def test_multiplier_half_gain_and_sign():
    print("checking that half gain and a swapped sign show")
    assert fit.fit_multiplier(*multiplier_data(b1=1.0))["b1"] == pytest.approx(1.0, rel=1e-3)
    assert fit.fit_multiplier(*multiplier_data(b1=-2.0))["b1"] == pytest.approx(-2.0, rel=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_zero_units_picks_the_worst(sign):
    print("checking that the largest residual inside the x1 range is taken, both orders")
    k = 6.5
    vu = fit.B2 / k

    def residual(v1):
        # 0.3 uA at the low end of the range and 0.6 uA at the high end, swapped for sign < 0
        low, high = (0.3e-6, 0.6e-6) if sign > 0 else (0.6e-6, 0.3e-6)
        return np.interp(v1 / vu, [-0.27, 0.56], [low, high])

    result = fit.fit_multiplier(*multiplier_data(k=k, residual=residual))
    assert result["zero_units"] == pytest.approx(0.6e-6 / (fit.GM * vu), rel=2e-2)
    assert result["b1"] == pytest.approx(2.0, rel=1e-3)


def test_script_prints_figures(tmp_path):
    print("checking the script end to end")
    write_columns(tmp_path / "multiplier.txt", multiplier_data())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, SCRIPT, "multiplier"], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.strip().splitlines())
    assert float(figures["b1"]) == pytest.approx(2.0, rel=1e-3)
    write_columns(tmp_path / "tanh.txt", tanh_data())
    run = subprocess.run([sys.executable, SCRIPT, "tanh"], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.strip().splitlines())
    assert float(figures["slope_per_v"]) == pytest.approx(6.5, rel=1e-3)
    assert float(figures["vu_mv"]) == pytest.approx(1000 * 2.5 / 6.5, rel=1e-3)


@pytest.mark.parametrize("content", [None, "", "garbage here\n", "1 2 3\n4 5 6\n", "nan " * 8 + "\n"])
def test_script_fails_on_bad_input(tmp_path, content):
    print("checking that a missing or garbled file fails")
    if content is not None:
        (tmp_path / "multiplier.txt").write_text(content)
        (tmp_path / "tanh.txt").write_text(content)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    for mode in ("multiplier", "tanh"):
        run = subprocess.run([sys.executable, SCRIPT, mode], env=env, capture_output=True, text=True)
        assert run.returncode != 0
        assert "= " not in run.stdout
