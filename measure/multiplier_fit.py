#!/usr/bin/env python3
"""Torrix tanh and multiplier fits."""
import os
import sys

import numpy as np
from scipy.optimize import least_squares

GM = 80e-6
B2 = 2.5
X1_RANGE = (-0.27, 0.56)
X2_SPAN = 0.55
DAC_SPAN_UNITS = 0.01875
TRIM_CODES = 63
# tanh values on either side of the zero where the x2 slope is also read
SIDE_TANH = 0.5


class FitError(Exception):
    pass


def load(path, columns, rows=20):
    if not os.path.isfile(path):
        raise FitError(f"missing data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise FitError(f"unreadable data file {path}: {err}")
    # wrdata writes a scale column before every vector
    if data.shape[0] < rows or data.shape[1] != 2 * columns:
        raise FitError(f"{path} holds {data.shape}, expected {2 * columns} columns and {rows} rows or more")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds non-finite values")
    return data[:, 1::2]


def fit_tanh(v1, i1):
    """Fit i1 = amplitude * tanh(k * v1 - b3) over the arguments that the states use."""
    v1 = np.asarray(v1, float)
    i1 = np.asarray(i1, float)
    if np.ptp(v1) <= 0 or np.ptp(i1) <= 0:
        raise FitError("tanh data has no swing")
    amplitude0 = 0.5 * np.ptp(i1)
    order = np.argsort(v1)
    v_sorted, i_sorted = v1[order], i1[order]
    if not np.all(np.diff(i_sorted) >= -1e-3 * amplitude0):
        raise FitError("tanh data is not monotonic in v1")
    v0 = np.interp(0.0, i_sorted, v_sorted)
    slope = np.max(np.gradient(i_sorted, v_sorted))
    k0 = slope / amplitude0
    guess = [amplitude0, k0, k0 * v0]

    # Keep the points whose argument spans the x1 range with margin, then refit once on that window.
    window = np.ones_like(v1, bool)
    for _ in range(3):
        result = least_squares(lambda p: (p[0] * np.tanh(p[1] * v1 - p[2]) - i1)[window], guess)
        guess = result.x
        argument = guess[1] * v1 - guess[2]
        lo = B2 * X1_RANGE[0] - guess[2] - 0.4
        hi = B2 * X1_RANGE[1] - guess[2] + 0.4
        window = (argument >= lo) & (argument <= hi)
        if window.sum() < 8:
            raise FitError("too few points inside the x1 range")
    amplitude, k, b3 = guess
    if k <= 0 or amplitude <= 0:
        raise FitError(f"fit gave a non-positive slope or amplitude ({k}, {amplitude})")
    residual = amplitude * np.tanh(k * v1 - b3) - i1
    error_pct = 100 * np.max(np.abs(residual[window])) / amplitude
    return {"amplitude": amplitude, "k": k, "b3": b3, "error_pct": error_pct}


def reference_gm(v3, i_gm):
    """Transconductance of the integrator from its input step, the unit of the x4 rate."""
    v3 = np.asarray(v3, float)
    i_gm = np.asarray(i_gm, float)
    if v3.size < 2 or np.ptp(v3) <= 0:
        raise FitError("the Gm step has no input swing")
    gm = float(np.polyfit(v3, i_gm, 1)[0])
    if not gm > 0:
        raise FitError(f"integrator Gm is not positive ({gm})")
    return gm


def zero_output(v1, i_d, k, b3, gm):
    """Largest zero-input output over the x1 range, in units of Gm*V_u."""
    vu = B2 / k
    x1 = np.asarray(v1, float) / vu
    inside = (x1 >= X1_RANGE[0] - 1e-9) & (x1 <= X1_RANGE[1] + 1e-9)
    if inside.sum() < 5:
        raise FitError("too few zero-input points inside the x1 range")
    return float(np.max(np.abs(np.asarray(i_d, float)[inside])) / (gm * vu))


def trim_steps(codes, i_d, k, gm, early=None):
    """Step, span and monotonicity of the coarse trim, referred to the x4 rate."""
    codes = np.asarray(codes, float)
    i_d = np.asarray(i_d, float)
    expected = np.arange(-TRIM_CODES, TRIM_CODES + 1)
    if codes.size != expected.size or not np.allclose(codes, expected):
        raise FitError(f"trim sweep holds {codes.size} codes, expected every code from -{TRIM_CODES} to {TRIM_CODES}")
    unit = gm * B2 / k
    steps = np.diff(i_d)
    if early is not None:
        drift = np.max(np.abs(i_d - np.asarray(early, float)))
        if drift > 0.1 * abs(np.median(steps)):
            raise FitError(f"trim sweep still moves by {drift:.3g} A within a code")
    zero = i_d[TRIM_CODES]
    span = min(i_d[-1] - zero, zero - i_d[0])
    if span <= 0:
        raise FitError("the trim does not raise the output with the code")
    return {"step_units": float((i_d[-1] - i_d[0]) / (2 * TRIM_CODES) / unit),
            "step_min_units": float(np.min(steps) / unit),
            "step_max_units": float(np.max(steps) / unit),
            "span_units": float(span / unit),
            "monotonic": bool(np.all(steps > 0))}


def x2_feed(v1, v2, i_d, k, b3, gm):
    """Slope of the output against x2 where tanh(k*v1 - b3) = 0, in units of the x4 rate per unit of x2.

    A straight line over the x2 span at each x1 of the grid drops the even-order terms, and the slopes are
    interpolated in v1. The slopes at tanh = -SIDE_TANH and +SIDE_TANH tell a constant term from one that
    follows tanh squared.
    """
    v1 = np.asarray(v1, float)
    v2 = np.asarray(v2, float)
    i_d = np.asarray(i_d, float)
    vu = B2 / k
    grid = np.unique(np.round(v1, 9))
    slopes = []
    for value in grid:
        rows = np.isclose(v1, value, atol=1e-9) & (np.abs(v2 / vu) <= X2_SPAN + 1e-9)
        if rows.sum() < 3 or np.ptp(v2[rows]) <= 0:
            raise FitError(f"too few x2 points at v1 = {value:.4g} V for the x2 slope")
        slopes.append(np.polyfit(v2[rows], i_d[rows], 1)[0] / gm)
    slopes = np.array(slopes)

    def read(tanh_value):
        v1_at = (np.arctanh(tanh_value) + b3) / k
        if not grid[0] <= v1_at <= grid[-1]:
            raise FitError(f"tanh = {tanh_value} lies at v1 = {v1_at:.4g} V, outside the swept x1")
        return float(np.interp(v1_at, grid, slopes))

    return {"feed_units": read(0.0), "low_units": read(-SIDE_TANH), "high_units": read(SIDE_TANH)}


def fit_multiplier(v1, v2, i1, i_d, gm=GM):
    """Gain b1 and the zero-input residual of the multiplier, against the tanh fitted from i1."""
    tanh_fit = fit_tanh(v1[np.isclose(v2, v2[np.argmin(np.abs(v2))])],
                        i1[np.isclose(v2, v2[np.argmin(np.abs(v2))])])
    k, b3 = tanh_fit["k"], tanh_fit["b3"]
    vu = B2 / k
    x1 = v1 / vu
    x2 = v2 / vu
    in_x1 = (x1 >= X1_RANGE[0] - 1e-9) & (x1 <= X1_RANGE[1] + 1e-9)

    zero_rows = np.isclose(v2, 0.0, atol=1e-9)
    if zero_rows.sum() < 5:
        raise FitError("no sweep at v2 = 0")
    zero_pick = zero_rows & in_x1
    if zero_pick.sum() < 5:
        raise FitError("too few v2 = 0 points inside the x1 range")
    zero_units = np.max(np.abs(i_d[zero_pick])) / (gm * vu)

    # Gain on the x1 and x2 ranges, with the residual at v2 = 0 taken out point by point.
    residual_at = dict(zip(np.round(v1[zero_rows], 9), i_d[zero_rows]))
    pick = in_x1 & (np.abs(x2) <= X2_SPAN + 1e-9) & ~zero_rows
    if pick.sum() < 10:
        raise FitError("too few points for the gain fit")
    offset = np.array([residual_at.get(round(v, 9), np.nan) for v in v1[pick]])
    if not np.all(np.isfinite(offset)):
        raise FitError("x1 grids differ between the v2 sweeps")
    ideal = gm * v2[pick] * np.tanh(k * v1[pick] - b3)
    signal = i_d[pick] - offset
    b1 = float(np.dot(signal, ideal) / np.dot(ideal, ideal))
    shape_error_pct = 100 * np.max(np.abs(signal - b1 * ideal)) / np.max(np.abs(b1 * ideal))
    return {"k": k, "b3": b3, "vu_mv": 1000 * vu, "b1": b1,
            "zero_units": zero_units, "shape_error_pct": shape_error_pct}


def main(argv):
    if len(argv) != 2 or argv[1] not in ("tanh", "multiplier"):
        print("usage: multiplier_fit.py tanh|multiplier", file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] == "tanh":
            print("fitting the tanh cell", file=sys.stderr)
            data = load(os.path.join(run_dir, "tanh.txt"), 2)
            fit = fit_tanh(data[:, 0], data[:, 1])
            print(f"slope_per_v = {fit['k']:.5g}")
            print(f"offset = {fit['b3']:.5g}")
            print(f"vu_mv = {1000 * B2 / fit['k']:.5g}")
            print(f"fit_error_pct = {fit['error_pct']:.4g}")
        else:
            print("fitting the multiplier", file=sys.stderr)
            step = load(os.path.join(run_dir, "gm.txt"), 2, rows=2)
            data = load(os.path.join(run_dir, "multiplier.txt"), 4)
            untrimmed = load(os.path.join(run_dir, "untrimmed.txt"), 2)
            sweep = load(os.path.join(run_dir, "trim.txt"), 3)
            picked = load(os.path.join(run_dir, "code.txt"), 2, rows=1)
            if picked.shape[0] != 1:
                raise FitError(f"code.txt holds {picked.shape[0]} rows, expected the one picked code")
            gm = reference_gm(step[:, 0], step[:, 1])
            fit = fit_multiplier(*(data[:, n] for n in range(4)), gm=gm)
            before = zero_output(untrimmed[:, 0], untrimmed[:, 1], fit["k"], fit["b3"], gm)
            trim = trim_steps(sweep[:, 0], sweep[:, 1], fit["k"], gm, early=sweep[:, 2])
            feed = x2_feed(data[:, 0], data[:, 1], data[:, 3], fit["k"], fit["b3"], gm)
            print(f"gm_us = {1e6 * gm:.5g}")
            print(f"slope_per_v = {fit['k']:.5g}")
            print(f"offset = {fit['b3']:.5g}")
            print(f"b1 = {fit['b1']:.5g}")
            print(f"zero_units = {fit['zero_units']:.5g}")
            print(f"untrimmed_zero_units = {before:.5g}")
            print(f"trim_code = {picked[0, 0]:.0f}")
            print(f"trim_step_units = {trim['step_units']:.5g}")
            print(f"trim_step_min_units = {trim['step_min_units']:.5g}")
            print(f"trim_step_max_units = {trim['step_max_units']:.5g}")
            print(f"trim_span_units = {trim['span_units']:.5g}")
            print(f"trim_monotonic = {int(trim['monotonic'])}")
            print(f"untrimmed_over_span = {before / trim['span_units']:.5g}")
            print(f"shape_error_pct = {fit['shape_error_pct']:.4g}")
            print(f"x2_feed_units = {feed['feed_units']:.5g}")
            print(f"x2_slope_low_units = {feed['low_units']:.5g}")
            print(f"x2_slope_high_units = {feed['high_units']:.5g}")
    except FitError as err:
        print(f"multiplier_fit: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
