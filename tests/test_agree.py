"""Spectral line and verdict of the agreement bench."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import spectrum  # noqa: E402

SEGMENT = 96
RESOLUTION = 1.0 / (SEGMENT * spectrum.SAMPLE_TIME)


def load_agree():
    module_spec = importlib.util.spec_from_file_location("agree", ROOT / "benches" / "agree.py")
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


def states(lines, count=10 * SEGMENT, step=spectrum.SAMPLE_TIME, offset=0.02):
    """x1 and its first two derivatives in units per unit, for lines of (frequency, amplitude, phase)."""
    time = step * np.arange(count)
    x1 = np.full(count, offset)
    x2 = np.zeros(count)
    x3 = np.zeros(count)
    for frequency, amplitude, phase in lines:
        omega = 2 * np.pi * frequency * spectrum.UNIT_TIME
        angle = 2 * np.pi * frequency * time + phase
        x1 += amplitude * np.cos(angle)
        x2 += -amplitude * omega * np.sin(angle)
        x3 += -amplitude * omega ** 2 * np.cos(angle)
    return x1, x2, x3


@pytest.mark.parametrize("frequency", [15.2e6, 14.8e6, 17.5e6, 7.6e6, 4.0e6])
def test_single_line_unfolds(frequency):
    print(f"line at {frequency / 1e6} MHz sampled at 10 MS/s")
    _, _, peak = spectrum.line_spectrum(*states([(frequency, 0.3, 0.4)]), SEGMENT)
    print(f"found {peak / 1e6:.4f} MHz")
    assert abs(peak - frequency) <= RESOLUTION


def test_weaker_slow_line_is_ignored():
    print("line at 15.2 MHz with a weaker one at 3 MHz")
    _, _, peak = spectrum.line_spectrum(*states([(15.2e6, 0.3, 0.0), (3.0e6, 0.15, 1.0)]), SEGMENT)
    print(f"found {peak / 1e6:.4f} MHz")
    assert abs(peak - 15.2e6) <= RESOLUTION


def test_spectrum_is_normalised_and_sorted():
    print("spectrum of one line")
    frequencies, power, peak = spectrum.line_spectrum(*states([(15.2e6, 0.3, 0.0)]), SEGMENT)
    assert len(frequencies) == SEGMENT
    assert np.all(np.diff(frequencies) > 0)
    assert power.max() == pytest.approx(1.0)
    assert frequencies[np.argmax(power)] == pytest.approx(peak)
    assert frequencies[0] > peak - 5.01e6 and frequencies[-1] < peak + 5.01e6


def test_peak_error_uses_the_transistor_peak():
    print("peak error in both orders")
    assert spectrum.peak_error_pct(17.48e6, 15.2e6) == pytest.approx(15.0)
    assert spectrum.peak_error_pct(15.2e6, 17.48e6) == pytest.approx(100 * 2.28 / 17.48)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peak_error_pct(15.2e6, 0.0)


@pytest.mark.parametrize("garble", ["nan", "short", "shape", "flat"])
def test_garbled_states_fail(garble):
    print(f"states that are {garble}")
    x1, x2, x3 = states([(15.2e6, 0.3, 0.0)])
    if garble == "nan":
        x2[10] = np.nan
    elif garble == "short":
        x1, x2, x3 = x1[:SEGMENT - 1], x2[:SEGMENT - 1], x3[:SEGMENT - 1]
    elif garble == "shape":
        x3 = x3[:-1]
    else:
        x1 = np.zeros_like(x1)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.line_spectrum(x1, x2, x3, SEGMENT)


def test_resample_stays_inside_the_trace():
    print("resampling a ramp")
    time = np.linspace(0, 1e-6, 1001)
    values = spectrum.resample(time, 2 * time, 0.1e-6, 5)
    assert values == pytest.approx(2 * (0.1e-6 + 1e-7 * np.arange(5)))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.resample(time, time, 0.7e-6, 5)


def write_trace(path, presets, x1=None):
    rows = []
    for sample, preset in enumerate(presets, start=2):
        value = 0.1 if x1 is None else x1
        rows.append(f"{sample} {value} 0.0 0.0 0.0 -0.12 0 0 {preset} {1 - preset} 1 0 0 0 0.0")
    path.write_text("\n".join(rows) + "\n")


def test_model_trace_and_longest_stretch(tmp_path):
    print("longest released stretch, long one first and last")
    for presets, expected in (([0] * 30 + [1] * 3 + [0] * 10, (5, 30)), ([1] * 2 + [0] * 10 + [1] + [0] * 40, (18, 53))):
        path = tmp_path / "trace.txt"
        write_trace(path, presets)
        trace = spectrum.load_model_trace(path)
        assert spectrum.released_stretch(trace, 5) == expected


def test_model_never_released(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [1] * 20)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.released_stretch(spectrum.load_model_trace(path), 5)


@pytest.mark.parametrize("garble", ["missing", "text", "columns", "order", "nan"])
def test_garbled_model_trace_fails(tmp_path, garble):
    print(f"model trace that is {garble}")
    path = tmp_path / "trace.txt"
    if garble == "text":
        path.write_text("model: a1=1\n1 2 3\n")
    elif garble == "columns":
        path.write_text("2 0.1 0.0 0.0\n3 0.1 0.0 0.0\n")
    elif garble == "order":
        write_trace(path, [0] * 10)
        lines = path.read_text().splitlines()
        lines[3], lines[4] = lines[4], lines[3]
        path.write_text("\n".join(lines) + "\n")
    elif garble == "nan":
        write_trace(path, [0] * 10, x1="nan")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.load_model_trace(path)


def test_transistor_states_in_units():
    print("differential state voltages back to units")
    agree = load_agree()
    k, b3 = 6.6, 0.568
    vu = agree.chaos_bench.B2 / k
    time = np.linspace(0, 12e-6, 12001)
    x1 = 0.2 * np.sin(2 * np.pi * 1.3e6 * time)
    x2 = 0.3 * np.cos(2 * np.pi * 1.3e6 * time)
    x3 = -0.1 * np.sin(2 * np.pi * 0.7e6 * time)
    run = {"time": time, "x1p": 0.6 + agree.chaos_bench.state_voltage(k, b3, x1) / 2,
           "x1n": 0.6 - agree.chaos_bench.state_voltage(k, b3, x1) / 2,
           "x2p": 0.6 + vu * x2 / 2, "x2n": 0.6 - vu * x2 / 2, "x3p": 0.6 + vu * x3 / 2, "x3n": 0.6 - vu * x3 / 2}
    got = agree.transistor_states(run, k, b3, 1e-6)
    instants = 1e-6 + spectrum.SAMPLE_TIME * (agree.SETTLE_SAMPLES + np.arange(agree.SEGMENT))
    for index, expected in enumerate((x1, x2, x3)):
        assert got[index] == pytest.approx(np.interp(instants, time, expected), abs=1e-6)


def test_verdict():
    print("verdict on the kicked-twin figures")
    agree = load_agree()
    good = {"active_streams": 4, "kick_separation": 0.47, "restarts": 0, "rail_margin_mv": 478.0,
            "ones_q1": 67, "ones_q2": 69, "ones_q3": 51, "ones_q4": 40}
    assert agree.verdict(good) is None
    assert "0 of 4" in agree.verdict(dict(good, active_streams=0, kick_separation=0.01))
    assert "preset" in agree.verdict(dict(good, restarts=1))
    assert "rail" in agree.verdict(dict(good, rail_margin_mv=80.0))


def test_plots_fail_on_a_missing_run(tmp_path, capsys):
    print("datasheet plots from an empty spec folder")
    import datasheet_plots
    assert datasheet_plots.main([str(tmp_path / "out"), "--spec", str(tmp_path)]) == 1
    assert "no chaos run at tt" in capsys.readouterr().err


def test_spectrum_plot_fails_on_a_garbled_file(tmp_path, capsys):
    print("datasheet spectrum from a garbled file")
    import datasheet_plots
    folder = tmp_path / "agree" / "tt"
    folder.mkdir(parents=True)
    (folder / "spectra.txt").write_text("transistor_mhz transistor_power model_mhz model_power\n15.2 1.0 15.7\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.plot_spectrum([str(tmp_path)], str(tmp_path))


def test_model_states_need_one_segment(tmp_path):
    print("model stretch shorter and longer than one segment")
    agree = load_agree()
    path = tmp_path / "trace.txt"
    write_trace(path, [1] * 3 + [0] * 50 + [1] * 2)
    with pytest.raises(agree.NoFigure):
        agree.model_states(path)
    write_trace(path, [1] * 3 + [0] * 200)
    states = agree.model_states(path)
    assert [len(x) for x in states] == [195, 195, 195]
