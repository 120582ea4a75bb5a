#!/usr/bin/env python3
"""Bits and x1 plot of one whole-circuit run."""
import argparse
import sys

import numpy as np

import chaos


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="wrdata file of a chaos bench run")
    parser.add_argument("stem", help="output path without extension")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    try:
        run = chaos.load_run(args.run)
        start = chaos.release_time(run, args.vdd)
        edges = chaos.rising_edges(run["time"], run["clk"], args.vdd / 2)
        count = int(np.sum(edges > start + 1e-9)) - 1
        bits = chaos.sample_bits(run, args.vdd, start, count, 50e-9)
    except chaos.MeasureError as error:
        print(f"plot_run: {error}", file=sys.stderr)
        return 1

    # write one line of bits a stream
    with open(args.stem + "_bits.txt", "w") as handle:
        for name in chaos.STREAMS:
            handle.write(f"{name} " + "".join(str(bit) for bit in bits[name]) + "\n")
    print(f"plot_run: {count} bits a stream in {args.stem}_bits.txt")

    # plot x1 after release
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    keep = run["time"] >= start
    figure, axis = plt.subplots(figsize=(8, 3))
    axis.plot(1e6 * (run["time"][keep] - start), 1e3 * run["x1"][keep], linewidth=0.6)
    axis.set_xlabel("time after release (us)")
    axis.set_ylabel("x1 (mV, differential)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.stem + "_x1.png", dpi=100)
    print(f"plot_run: x1 plot in {args.stem}_x1.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
