#!/usr/bin/env python3
"""FIPS 140-1 statistical tests on 20,000 bits."""

import argparse
import sys

import numpy as np

BLOCK = 20000
MONOBIT = (9654, 10346)
POKER = (1.03, 57.4)
RUNS = {1: (2267, 2733), 2: (1079, 1421), 3: (502, 748), 4: (223, 402), 5: (90, 223), 6: (90, 223)}
LONG_RUN = 34


def check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size != BLOCK:
        raise ValueError(f"need exactly {BLOCK} bits, got {bits.size}")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.int64)


def monobit(bits):
    return int(check_bits(bits).sum())


def poker(bits):
    bits = check_bits(bits)
    nibbles = bits.reshape(-1, 4) @ np.array([8, 4, 2, 1])
    counts = np.bincount(nibbles, minlength=16)
    return 16.0 / 5000.0 * float((counts.astype(float) ** 2).sum()) - 5000.0


def run_lengths(bits):
    bits = check_bits(bits)
    edges = np.flatnonzero(np.diff(bits)) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [bits.size]))
    return bits[starts], ends - starts


def runs(bits):
    """Counts of runs by length 1..6 (6 and longer together), for zeros and ones."""
    values, lengths = run_lengths(bits)
    table = {}
    for value in (0, 1):
        capped = np.minimum(lengths[values == value], 6)
        table[value] = {n: int((capped == n).sum()) for n in range(1, 7)}
    return table


def runs_misses(bits):
    table = runs(bits)
    return sum(1 for value in (0, 1) for n, (low, high) in RUNS.items()
               if not low <= table[value][n] <= high)


def long_run(bits):
    _, lengths = run_lengths(bits)
    return int(lengths.max())


def judge(bits):
    n1 = monobit(bits)
    x = poker(bits)
    misses = runs_misses(bits)
    longest = long_run(bits)
    return {
        "n1": n1,
        "poker": x,
        "runs_misses": misses,
        "long_run": longest,
        "pass": (MONOBIT[0] < n1 < MONOBIT[1] and POKER[0] < x < POKER[1]
                 and misses == 0 and longest < LONG_RUN),
    }


def read_bits(path, stream=0):
    """Reads one column of a bits file: lines of 0/1 characters, one character a stream."""
    column = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if stream >= len(text) or any(c not in "01" for c in text):
                raise ValueError(f"{path}:{number}: not a line of bits: {text[:40]!r}")
            column.append(int(text[stream]))
    if len(column) < BLOCK:
        raise ValueError(f"{path}: {len(column)} bits, need {BLOCK}")
    return np.array(column[:BLOCK])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--stream", type=int, default=0, help="column of the bits file")
    args = parser.parse_args(argv)
    try:
        result = judge(read_bits(args.file, args.stream))
    except (OSError, ValueError) as error:
        print(f"fips: {error}", file=sys.stderr)
        return 2
    for name in ("n1", "poker", "runs_misses", "long_run"):
        print(f"{name} = {result[name]:g}")
    print("fips = pass" if result["pass"] else "fips = fail")
    return 0 if result["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
