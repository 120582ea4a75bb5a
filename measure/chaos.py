#!/usr/bin/env python3
"""Chaos bench figures from the three whole-circuit runs."""
import argparse
import sys

import numpy as np

STATE_NODES = ["x1p", "x1n", "x2p", "x2n", "x3p", "x3n", "x4p", "x4n"]
STREAMS = ["q1", "q2", "q3", "q4"]
COLUMNS = ["time", "x1"] + STATE_NODES + STREAMS + ["clk", "rst", "idd"]
RAIL_MARGIN = 0.1


class MeasureError(Exception):
    pass


def load_run(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")
    if data.shape[0] < 100 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    run = {name: data[:, index] for index, name in enumerate(header)}
    if np.any(np.diff(run["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return run


def falling_edges(time, signal, level):
    high = signal > level
    index = np.nonzero(high[:-1] & ~high[1:])[0]
    return time[index + 1]


def rising_edges(time, signal, level):
    high = signal > level
    index = np.nonzero(~high[:-1] & high[1:])[0]
    return time[index + 1]


def release_time(run, vdd):
    edges = falling_edges(run["time"], run["rst"], vdd / 2)
    if len(edges) == 0:
        raise MeasureError("rst never falls, so the states were never released")
    return edges[0]


def restarts(run, vdd, start):
    """Presets applied again by the hold after the release, each one an escape it saw."""
    edges = rising_edges(run["time"], run["rst"], vdd / 2)
    return int(np.sum(edges > start))


def sample_bits(run, vdd, start, count, delay):
    edges = rising_edges(run["time"], run["clk"], vdd / 2)
    edges = edges[edges > start][:count]
    if len(edges) < count:
        raise MeasureError(f"only {len(edges)} clock edges after release, {count} needed")
    bits = {}
    for name in STREAMS:
        level = np.interp(edges + delay, run["time"], run[name])
        bits[name] = (level > vdd / 2).astype(int)
    return bits


def window(run, start, stop):
    keep = (run["time"] >= start) & (run["time"] <= stop)
    if keep.sum() < 10:
        raise MeasureError(f"fewer than 10 points between {start:.3g} s and {stop:.3g} s")
    return keep


def common_x1(run, other, times):
    return np.interp(times, run["time"], run["x1"]), np.interp(times, other["time"], other["x1"])


def swing(values):
    return float(values.max() - values.min())


def divergence_time(run_a, run_b, start, stop):
    times = np.linspace(start, stop, 20001)
    x1_a, x1_b = common_x1(run_a, run_b, times)
    half = swing(x1_a) / 2
    apart = np.nonzero(np.abs(x1_a - x1_b) > half)[0]
    if len(apart) == 0:
        return None
    return times[apart[0]] - start


def separation_ratio(run_a, run_c, start, stop, kick, span):
    times = np.linspace(kick, kick + span, 20001)
    x1_a, x1_c = common_x1(run_a, run_c, times)
    whole = swing(run_a["x1"][window(run_a, start, stop)])
    if whole <= 0:
        raise MeasureError("x1 does not move after release")
    return float(np.max(np.abs(x1_a - x1_c)) / whole)


def late_ratio(run, start, stop, late):
    whole = swing(run["x1"][window(run, start, stop)])
    tail = swing(run["x1"][window(run, stop - late, stop)])
    if whole <= 0:
        raise MeasureError("x1 does not move after release")
    return tail / whole


def rail_margin(run, vdd, start, stop=None):
    keep = run["time"] >= start
    if stop is not None:
        keep &= run["time"] <= stop
    low = min(run[name][keep].min() for name in STATE_NODES)
    high = max(run[name][keep].max() for name in STATE_NODES)
    return min(low, vdd - high)


def spectral_peak(run, start, settle=0.5e-6, step=1e-9, lowest=1e6):
    """Frequency of the largest line of x1's spectrum after release, in Hz, above lowest.

    x1 is resampled at step from settle after the release to the end of the run and weighted by a Hann
    window; the resolution is one over that length, 0.1 MHz for run A.
    """
    times = np.arange(start + settle, run["time"][-1], step)
    if len(times) < 1000:
        raise MeasureError("too little of the run after release for a spectrum")
    x1 = np.interp(times, run["time"], run["x1"])
    spectrum = np.abs(np.fft.rfft((x1 - x1.mean()) * np.hanning(len(x1))))
    frequencies = np.fft.rfftfreq(len(x1), step)
    above = frequencies > lowest
    return float(frequencies[above][np.argmax(spectrum[above])])


def figures(runs, vdd, kick_after, span, late, bit_count, bit_delay):
    run_a, run_b, run_c = runs
    starts = [release_time(run, vdd) for run in runs]
    start = starts[0]
    end_a = run_a["time"][-1]
    kick = start + kick_after
    if kick + span > min(end_a, run_c["time"][-1]) + 1e-12:
        raise MeasureError("runs A and C end before the kick window closes")

    # A twin that escaped or was preset again separates for the wrong reason, so it counts only if
    # runs A and C stay off the rails and keep their release until the kick window closes.
    ratio = separation_ratio(run_a, run_c, start, end_a, kick, span)
    held = True
    for run, release in ((run_a, starts[0]), (run_c, starts[2])):
        presets = rising_edges(run["time"], run["rst"], vdd / 2)
        if np.any((presets > release) & (presets <= kick + span)):
            held = False
        if rail_margin(run, vdd, release, kick + span) < RAIL_MARGIN:
            held = False
    chaotic = ratio >= 0.3 and held
    bits = sample_bits(run_a, vdd, start, bit_count, bit_delay)
    ones = {name: int(bits[name].sum()) for name in STREAMS}
    active = sum(1 for name in STREAMS if 0.2 * bit_count <= ones[name] <= 0.8 * bit_count)

    overlap = min(end_a, run_b["time"][-1])
    divergence = divergence_time(run_a, run_b, max(starts[0], starts[1]), overlap)
    keep = window(run_a, start, end_a)
    supply = float(np.mean(run_a["idd"][keep]))
    if supply <= 0:
        raise MeasureError("the supply current is not positive; idd must be the current drawn from vdd")
    result = {
        "idd_ua": 1e6 * supply,
        "active_streams": active if chaotic else 0,
        "t_div_us": 1e6 * (divergence if divergence is not None else overlap - start),
        "diverged": int(divergence is not None),
        "rail_margin_mv": 1e3 * min(rail_margin(run, vdd, s) for run, s in zip(runs, starts)),
        "late_swing_ratio": min(late_ratio(run_a, starts[0], end_a, late),
                                late_ratio(run_b, starts[1], run_b["time"][-1], late)),
        "kick_separation": ratio,
        "x1_swing_mv": 1e3 * swing(run_a["x1"][keep]),
        "x1_peak_mhz": 1e-6 * spectral_peak(run_a, start),
        "restarts": sum(restarts(run, vdd, s) for run, s in zip(runs, starts)),
    }
    for name in STREAMS:
        result[f"ones_{name}"] = ones[name]
    return result


def escape_time(run, vdd, start):
    """Time from the release to the first approach to a rail or the next preset, or None."""
    after = run["time"] > start
    low = np.min([run[name] for name in STATE_NODES], axis=0)
    high = np.max([run[name] for name in STATE_NODES], axis=0)
    ends = list(run["time"][after & ((low < RAIL_MARGIN) | (high > vdd - RAIL_MARGIN))][:1])
    presets = rising_edges(run["time"], run["rst"], vdd / 2)
    ends += list(presets[presets > start][:1])
    return min(ends) - start if ends else None


def escape_figures(runs, vdd):
    """Figures of runs that were stopped at their escape.

    A run that escapes before the kick window closes leaves no stream active, as in figures(), and the
    divergence, late swing and supply figures need the whole run, so they are not given.
    """
    starts = [release_time(run, vdd) for run in runs]
    times = [escape_time(run, vdd, start) for run, start in zip(runs, starts)]
    if any(time is None for time in times):
        raise MeasureError("a run ended early without reaching a rail or being preset again")
    return {
        "active_streams": 0,
        "escape_us": 1e6 * min(times),
        "rail_margin_mv": 1e3 * min(rail_margin(run, vdd, s) for run, s in zip(runs, starts)),
        "restarts": sum(restarts(run, vdd, s) for run, s in zip(runs, starts)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_a")
    parser.add_argument("run_b")
    parser.add_argument("run_c")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--kick-us", type=float, default=5.0)
    parser.add_argument("--span-us", type=float, default=3.0)
    parser.add_argument("--late-us", type=float, default=2.0)
    parser.add_argument("--bits", type=int, default=100)
    parser.add_argument("--bit-delay-ns", type=float, default=50.0)
    args = parser.parse_args(argv)
    try:
        runs = [load_run(path) for path in (args.run_a, args.run_b, args.run_c)]
        result = figures(runs, args.vdd, args.kick_us * 1e-6, args.span_us * 1e-6,
                         args.late_us * 1e-6, args.bits, args.bit_delay_ns * 1e-9)
    except MeasureError as error:
        print(f"chaos: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
