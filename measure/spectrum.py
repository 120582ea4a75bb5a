#!/usr/bin/env python3
"""Dominant x1 line from sampled states."""
import numpy as np

UNIT_TIME = 10e-9
SAMPLE_TIME = 100e-9
MODEL_COLUMNS = ("sample", "x1", "x2", "x3", "x4", "q", "sign", "code", "preset", "valid")


class SpectrumError(Exception):
    pass


def check_states(states, segment):
    states = [np.asarray(x, float) for x in states]
    if states[0].ndim != 1 or any(x.shape != states[0].shape for x in states):
        raise SpectrumError(f"states differ in shape ({[x.shape for x in states]})")
    if len(states[0]) < segment:
        raise SpectrumError(f"{len(states[0])} samples, {segment} needed for one segment")
    if not all(np.all(np.isfinite(x)) for x in states):
        raise SpectrumError("states that are not finite")
    if any(np.std(x) <= 0 for x in states):
        raise SpectrumError("a state does not move")
    return [x - x.mean() for x in states]


def rms_frequency(x, derivative, unit_time=UNIT_TIME):
    """Mean-square frequency of x in Hz, from its derivative in units per unit.

    Sampling does not bias the two variances, so this holds beyond the Nyquist frequency.
    """
    omega = np.std(derivative) / np.std(x)
    return float(omega / (2 * np.pi * unit_time))


def line_spectrum(x1, x2, x3, segment, sample_time=SAMPLE_TIME, unit_time=UNIT_TIME):
    """Frequencies, power and dominant frequency of x1, unfolded beyond the sampling rate.

    The states are sampled far below the x1 line (10 MS/s against about 15 MHz), so x1 alone cannot
    tell 15.2 MHz from 4.8 or 14.8. The complex signal x1 - j x2/omega turns a line at f into a single
    one at +f, which the two-sided spectrum places modulo the sampling rate. The alias nearest the
    rms frequency of x2 is taken, which is right while the line lies within half the sampling rate of
    it. That of x1 would do too, but the slow wander of x1 pulls it 3 MHz below the line.

    Each segment of `segment` samples is weighted by a Hann window and the periodograms are averaged
    with half overlap; the resolution is one over the segment length.
    """
    x1, x2, x3 = check_states((x1, x2, x3), segment)
    rate = 1.0 / sample_time
    centre = rms_frequency(x2, x3, unit_time)
    signal = x1 / np.std(x1) - 1j * x2 / np.std(x2)
    window = np.hanning(segment)
    starts = range(0, len(signal) - segment + 1, max(segment // 2, 1))
    power = np.mean([np.abs(np.fft.fft(window * (signal[s:s + segment] - signal[s:s + segment].mean()))) ** 2
                     for s in starts], axis=0)
    folded = np.fft.fftfreq(segment, sample_time)
    peak_folded = folded[np.argmax(power)]
    peak = peak_folded + rate * np.round((centre - peak_folded) / rate)
    if peak <= 0:
        raise SpectrumError(f"the line unfolds to {peak:.4g} Hz")

    # lay the bins out over one sampling rate around the peak
    frequencies = folded + rate * np.round((peak - folded) / rate)
    order = np.argsort(frequencies)
    return frequencies[order], power[order] / power.max(), float(peak)


def peak_error_pct(model, transistor):
    if not transistor > 0 or not model > 0:
        raise SpectrumError(f"peak frequencies must be positive ({model}, {transistor})")
    return 100.0 * abs(model - transistor) / transistor


def resample(time, values, start, count, step=SAMPLE_TIME):
    """Values at count instants step apart from start, linearly interpolated."""
    time = np.asarray(time, float)
    instants = start + step * np.arange(count)
    if count < 1 or instants[-1] > time[-1] + 1e-15 or start < time[0]:
        raise SpectrumError(f"{count} samples from {start:.4g} s run past the trace ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instants, time, values)


def load_model_trace(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpectrumError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] < len(MODEL_COLUMNS):
        raise SpectrumError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise SpectrumError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) != 1):
        raise SpectrumError(f"{path}: samples do not count up by one")
    return {name: data[:, index] for index, name in enumerate(MODEL_COLUMNS)}


def released_stretch(trace, settle):
    """First and last index of the longest stretch without a preset, less settle samples at its start."""
    free = np.concatenate(([0], (trace["preset"] == 0).astype(int), [0]))
    edges = np.flatnonzero(np.diff(free))
    if len(edges) == 0:
        raise SpectrumError("the model never released its states")
    starts, stops = edges[0::2], edges[1::2]
    longest = np.argmax(stops - starts)
    return starts[longest] + settle, stops[longest]
