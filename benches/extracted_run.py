#!/usr/bin/env python3
"""Torrix whole-circuit transient with the extracted nonlinear core, at one corner (default slow).

The tanh cell, the squarers and the mixer come from Magic's extraction (signoff extract), every other
cell from its schematic. The codes are the ones the operating-point reading predicts on this netlist,
with no search; run A then lasts RUN_AFTER_US after the release, as in the chaos bench, and the run's
processor time is printed beside what the orbit did.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import standalone  # noqa: E402

bench = standalone.bench


def main(argv):
    corner = argv[1] if len(argv) > 1 else "slow"
    if corner not in standalone.CORNERS:
        print(f"extracted_run: no corner {corner}; the corners are {', '.join(standalone.CORNERS)}",
              file=sys.stderr)
        return 1
    folder = os.path.join(ROOT, "build", "extracted_run", corner)
    # the drawn cells, as signoff extract writes them
    extracted = {cell: os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
                 for cell in standalone.library("nonlinear_core.toml")}
    try:
        env = standalone.prepare(folder, corner, extracted)
        if not os.path.isfile(bench.LOGIC):
            raise bench.BenchError(f"missing {bench.LOGIC}; build it with make logic")
        k, b3, vcm = bench.calibrate(env, folder)
        prediction = bench.read_forcing(env, folder, k, b3, vcm)
        release = bench.release_time(folder, bench.settings(env, 0, 0.0))
        trim, fine = prediction["trim"], round(prediction["fine"], 2)
        deck = bench.run_decks(env, k, b3, vcm, trim, fine, release, names="a")["a"]
        bench.run_ngspice(deck, folder, "run_a")
        kept, x1_end, swing = bench.trial_outcome(os.path.join(folder, "run_a.dat"), float(env["SIGNOFF_VDD"]),
                                                  bench.RUN_AFTER_US * 1e-6, k, b3)
    except standalone.ERRORS as error:
        print(f"extracted_run: {error}", file=sys.stderr)
        return 1
    print(f"corner = {corner}")
    print(f"tanh_slope_per_v = {k:.5g}")
    print(f"trim_code = {trim}")
    print(f"fine_code = {fine:.5g}")
    print(f"run_a_us = {release + bench.RUN_AFTER_US:.4g}")
    print(f"run_a_seconds = {bench.CPU_SECONDS['run_a']:.4g}")
    print(f"kept_us = {1e6 * kept:.4g}")
    print(f"x1_at_end_units = {x1_end:.4g}")
    print(f"x1_swing_units = {swing:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
