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


@pytest.mark.parametrize("feed", [0.0, 0.12, -0.3])
def test_x2_feed_known_slope(feed):
    print(f"checking the x2 feedthrough against a known slope of {feed}")
    k, b3 = 6.5, 0.55
    v1, v2, i1, i_d = multiplier_data(b1=2.0, k=k, b3=b3)
    # add the feedthrough, an even-order term in x2 and a static offset, which the slope must ignore
    i_d = i_d + feed * fit.GM * v2 + 0.4 * fit.GM * v2 ** 2 + 1e-6
    result = fit.x2_feed(v1, v2, i_d, k, b3, fit.GM)
    assert result["feed_units"] == pytest.approx(feed, abs=1e-4)
    assert result["low_units"] == pytest.approx(feed - 1.0, abs=2e-3)
    assert result["high_units"] == pytest.approx(feed + 1.0, abs=2e-3)


def test_x2_feed_follows_the_tanh_zero():
    print("checking that the feedthrough is read where tanh crosses zero, not at v1 = 0")
    k, b3 = 6.5, 0.3
    v1, v2, i1, i_d = multiplier_data(b1=2.0, k=k, b3=b3)
    result = fit.x2_feed(v1, v2, i_d, k, b3, fit.GM)
    assert abs(result["feed_units"]) < 1e-4
    assert fit.x2_feed(v1, v2, i_d, k, b3, 2 * fit.GM)["high_units"] == pytest.approx(0.5, abs=2e-3)


def test_x2_feed_refuses_a_short_x1_sweep():
    print("checking that an x1 sweep short of tanh = +0.5 is refused")
    v1, v2, i1, i_d = multiplier_data()
    keep = v1 < 0.09
    with pytest.raises(fit.FitError):
        fit.x2_feed(v1[keep], v2[keep], i_d[keep], 6.5, 0.55, fit.GM)


def trim_data(step=0.3e-6, zero=0.0, bow=0.0):
    codes = np.arange(-fit.TRIM_CODES, fit.TRIM_CODES + 1, dtype=float)
    return codes, zero + step * codes + bow * np.sin(np.pi * codes / 32)


def test_reference_gm_known_answer():
    print("checking the integrator Gm from a two-point step")
    assert fit.reference_gm([-0.02, 0.02], [-1.6e-6, 1.6e-6]) == pytest.approx(80e-6, rel=1e-9)
    assert fit.reference_gm([-0.02, 0.02], [-0.8e-6, 0.8e-6]) == pytest.approx(40e-6, rel=1e-9)


def test_reference_gm_refuses_a_swapped_sign():
    print("checking that a negative Gm is refused")
    with pytest.raises(fit.FitError):
        fit.reference_gm([-0.02, 0.02], [1.6e-6, -1.6e-6])


def test_gain_follows_the_measured_gm():
    print("checking that b1 is referred to the Gm that is passed in")
    result = fit.fit_multiplier(*multiplier_data(b1=2.0), gm=2 * fit.GM)
    assert result["b1"] == pytest.approx(1.0, rel=1e-3)


def test_zero_output_known_answer():
    print("checking the zero-input output against a known offset")
    k, gm = 6.5, 80e-6
    vu = fit.B2 / k
    v1 = np.linspace(-0.5, 0.5, 101)
    i_d = np.full_like(v1, 0.1 * gm * vu)
    assert fit.zero_output(v1, i_d, k, 0.55, gm) == pytest.approx(0.1, rel=1e-6)
    assert fit.zero_output(v1, -i_d, k, 0.55, gm) == pytest.approx(0.1, rel=1e-6)


def test_trim_known_answer():
    print("checking the trim step and span against a straight line")
    k, gm = 6.5, 80e-6
    unit = gm * fit.B2 / k
    result = fit.trim_steps(*trim_data(step=0.3e-6, zero=1e-6), k, gm)
    assert result["step_units"] == pytest.approx(0.3e-6 / unit, rel=1e-9)
    assert result["span_units"] == pytest.approx(63 * 0.3e-6 / unit, rel=1e-9)
    assert result["monotonic"]


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_trim_span_takes_the_shorter_side(direction):
    print("checking that the span is the shorter reach, both orders")
    codes, i_d = trim_data(step=0.3e-6)
    i_d = i_d + direction * 0.1e-6 * (codes > 0) * codes / 63
    result = fit.trim_steps(codes, i_d, 6.5, 80e-6)
    unit = 80e-6 * fit.B2 / 6.5
    shorter = 63 * 0.3e-6 + min(0.0, direction * 0.1e-6)
    assert result["span_units"] == pytest.approx(shorter / unit, rel=1e-9)


def test_trim_catches_a_missing_code():
    print("checking that a non-monotonic trim shows")
    codes, i_d = trim_data()
    i_d[100] = i_d[98]
    assert not fit.trim_steps(codes, i_d, 6.5, 80e-6)["monotonic"]


def test_trim_refuses_bad_sweeps():
    print("checking that a short, reversed or unsettled sweep is refused")
    codes, i_d = trim_data()
    with pytest.raises(fit.FitError):
        fit.trim_steps(codes[1:], i_d[1:], 6.5, 80e-6)
    with pytest.raises(fit.FitError):
        fit.trim_steps(codes, -i_d, 6.5, 80e-6)
    with pytest.raises(fit.FitError):
        fit.trim_steps(codes, i_d, 6.5, 80e-6, early=i_d + 0.2e-6)


def write_multiplier_run(path, picked=3, untrimmed_offset=1e-6):
    write_columns(path / "multiplier.txt", multiplier_data())
    write_columns(path / "gm.txt", [np.array([-0.02, 0.02]), np.array([-1.6e-6, 1.6e-6])])
    v1 = np.linspace(-0.5, 0.5, 101)
    write_columns(path / "untrimmed.txt", [v1, np.full_like(v1, untrimmed_offset)])
    codes, i_d = trim_data()
    write_columns(path / "trim.txt", [codes, i_d, i_d])
    write_columns(path / "code.txt", [np.array([float(picked)]), np.array([abs(float(picked))])])


def test_script_prints_figures(tmp_path):
    print("checking the script end to end")
    write_multiplier_run(tmp_path, picked=-3)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, SCRIPT, "multiplier"], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.strip().splitlines())
    vu = fit.B2 / 6.5
    assert float(figures["b1"]) == pytest.approx(2.0, rel=1e-3)
    assert float(figures["trim_code"]) == -3
    assert float(figures["untrimmed_zero_units"]) == pytest.approx(1e-6 / (80e-6 * vu), rel=1e-3)
    assert float(figures["trim_step_units"]) == pytest.approx(0.3e-6 / (80e-6 * vu), rel=1e-3)
    assert float(figures["untrimmed_over_span"]) == pytest.approx(1e-6 / (63 * 0.3e-6), rel=1e-3)
    assert abs(float(figures["x2_feed_units"])) < 1e-4
    assert float(figures["x2_slope_high_units"]) == pytest.approx(1.0, abs=2e-3)
    write_columns(tmp_path / "tanh.txt", tanh_data())
    run = subprocess.run([sys.executable, SCRIPT, "tanh"], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.strip().splitlines())
    assert float(figures["slope_per_v"]) == pytest.approx(6.5, rel=1e-3)
    assert float(figures["vu_mv"]) == pytest.approx(1000 * 2.5 / 6.5, rel=1e-3)


@pytest.mark.parametrize("name", ["gm.txt", "untrimmed.txt", "trim.txt", "code.txt"])
@pytest.mark.parametrize("content", [None, "garbage here\n", "1 2\n"])
def test_script_fails_on_a_bad_side_file(tmp_path, name, content):
    print(f"checking that a missing or garbled {name} fails")
    write_multiplier_run(tmp_path)
    if content is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(content)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, SCRIPT, "multiplier"], env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "= " not in run.stdout


@pytest.mark.parametrize("content", [None, "", "garbage here\n", "1 2 3\n4 5 6\n", "nan " * 8 + "\n"])
def test_script_fails_on_bad_input(tmp_path, content):
    print("checking that a missing or garbled file fails")
    write_multiplier_run(tmp_path)
    if content is None:
        (tmp_path / "multiplier.txt").unlink()
    else:
        (tmp_path / "multiplier.txt").write_text(content)
        (tmp_path / "tanh.txt").write_text(content)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    for mode in ("multiplier", "tanh"):
        run = subprocess.run([sys.executable, SCRIPT, mode], env=env, capture_output=True, text=True)
        assert run.returncode != 0
        assert "= " not in run.stdout
