#!/usr/bin/env python3
"""Torrix start-up run: the hold's own search on transistors at tt, then 10 us of tracking."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import standalone  # noqa: E402

bench = standalone.bench

# the model's search reaches valid near sample 1,300, so the kick comes 150 us after the logic reset
KICK_US = 150.0
AFTER_KICK_US = 8.0


def simulate(folder):
    """Runs A and C from rst with the bypass off, C kicked on x1; the .dat files stay in folder."""
    env = standalone.prepare(folder, "tt")
    if not os.path.isfile(bench.LOGIC):
        raise bench.BenchError(f"missing {bench.LOGIC}; build it with make logic")
    k, b3, vcm = bench.calibrate(env, folder)
    print(f"hold_start: tanh slope {k:.4g} /V, offset {b3:.4g}", flush=True)
    # settings() gives no stop at an escape, which this run needs: the hold's own search restarts after each
    common = bench.settings(env, 0, 0.0, enable=False)
    common["stop"] = bench.LOGIC_RESET_US + KICK_US + AFTER_KICK_US
    common["kick_time"] = bench.LOGIC_RESET_US + KICK_US
    amplitude = bench.KICK_MV * 1e-3 * bench.C_DIFF / (bench.KICK_NS * 1e-9)
    decks = {name: bench.RUN.format(name=name, sources=bench.sources(k, b3, vcm, common["vdd"]),
                                    kick_amp=f"{kick:.6g}", **common)
             for name, kick in (("a", 0.0), ("c", amplitude))}
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda name: bench.run_ngspice(decks[name], folder, f"run_{name}"), decks))


def report(run_a, run_c, vdd=1.2):
    """Time to valid, codes at valid, time kept off the rails after valid and the kicked twin."""
    time = run_a["time"]
    valid = np.flatnonzero(run_a["valid"] > 0.5)
    if valid.size == 0:
        print("hold_start: valid never rose", file=sys.stderr)
        return 1
    at = valid[0]
    print(f"valid_us = {1e6 * (time[at] - bench.LOGIC_RESET_US * 1e-6):.4g}")
    print(f"trim_code = {(1 if run_a['trim_sign'][at] > 0.5 else -1) * round(run_a['trim'][at])}")
    print(f"fine_code = {(1 if run_a['sign'][at] > 0.5 else -1) * round(run_a['code'][at])}")
    kick = (bench.LOGIC_RESET_US + KICK_US) * 1e-6
    # the tracked orbit ends at the first approach to a rail or the next preset
    escape = bench.chaos.escape_time(run_a, vdd, time[at])
    end = time[at] + escape if escape is not None else time[-1]
    print(f"kept_after_valid_us = {1e6 * (end - time[at]):.4g}")
    keep = (time > time[at]) & (time < min(end, kick))
    swing = float(np.ptp(run_a["x1"][keep]))
    print(f"x1_swing_mv = {1e3 * swing:.4g}")
    # the twin is read only while run A stays off the rails, since an escape separates any two runs
    times = np.linspace(kick, min(kick + 3e-6, end), 6001)
    gap = np.abs(np.interp(times, time, run_a["x1"]) - np.interp(times, run_c["time"], run_c["x1"]))
    print(f"kick_separation = {gap.max() / swing:.4g}")
    print(f"kick_window_us = {1e6 * (times[-1] - kick):.4g}")
    print(f"restarts = {bench.chaos.restarts(run_a, vdd, time[at])}")
    print(f"rail_margin_mv = {1e3 * bench.chaos.rail_margin(run_a, vdd, time[at]):.4g}")
    if time[at] > kick:
        print("hold_start: valid rose after the kick, so the twin says nothing of the tracked orbit",
              file=sys.stderr)
        return 1
    if end < kick + 3e-6:
        print("hold_start: run A escaped within 3 us of the kick, so the twin was read over "
              "a shorter window", file=sys.stderr)
    return 0


def main(argv):
    """With --read, reads the runs of an earlier start-up run again instead of simulating."""
    folder = os.path.join(ROOT, "build", "hold_start")
    try:
        if "--read" not in argv:
            simulate(folder)
        run_a, run_c = (bench.chaos.load_run(os.path.join(folder, f"run_{name}.dat")) for name in "ac")
    except standalone.ERRORS as error:
        print(f"hold_start: {error}", file=sys.stderr)
        return 1
    return report(run_a, run_c)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
