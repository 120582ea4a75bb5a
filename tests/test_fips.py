"""FIPS 140-1 tests on known sequences."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import fips  # noqa: E402


def random_bits(seed=7):
    return np.random.default_rng(seed).integers(0, 2, fips.BLOCK)


def test_all_ones_fails():
    print("all ones")
    bits = np.ones(fips.BLOCK, dtype=int)
    result = fips.judge(bits)
    assert result["n1"] == 20000
    assert result["long_run"] == 20000
    assert not result["pass"]


def test_alternating_fails():
    print("alternating")
    bits = np.arange(fips.BLOCK) % 2
    result = fips.judge(bits)
    assert result["n1"] == 10000
    # every nibble is 0101, so sum f^2 = 5000^2 and X = 75000
    assert result["poker"] == pytest.approx(75000.0)
    assert fips.runs(bits)[0][1] == 10000
    assert not result["pass"]


def test_random_passes():
    print("seeded random bits")
    result = fips.judge(random_bits())
    assert result["pass"], result


def test_poker_known_value():
    print("poker of a two-nibble pattern")
    # nibbles 0000 and 1111 in equal numbers: X = 16/5000 * 2 * 2500^2 - 5000 = 35000
    bits = np.repeat(np.arange(5000) % 2, 4)
    assert fips.poker(bits) == pytest.approx(35000.0)


def test_runs_count_zeros_and_ones_apart():
    print("runs of unequal lengths in both orders")
    for first, second in ((0, 1), (1, 0)):
        pattern = [first] * 2 + [second] * 5
        bits = np.resize(pattern, fips.BLOCK)
        table = fips.runs(bits)
        assert table[first][2] >= 2857 and table[first][5] == 0
        assert table[second][5] >= 2857 and table[second][2] == 0


def test_long_run_found():
    print("long run of 40 zeros")
    bits = random_bits()
    bits[1000:1040] = 0
    bits[999] = 1
    bits[1040] = 1
    assert fips.long_run(bits) >= 40
    assert not fips.judge(bits)["pass"]


def test_garbled_file_fails(tmp_path):
    print("garbled file")
    path = tmp_path / "garbled.txt"
    lines = ["0101"] * 20000
    lines[5000] = "01x1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        fips.read_bits(path)
    assert fips.main([str(path)]) == 2


def test_short_and_missing_file_fail(tmp_path):
    print("short and missing files")
    path = tmp_path / "short.txt"
    path.write_text("0110\n" * 100)
    assert fips.main([str(path)]) == 2
    assert fips.main([str(tmp_path / "none.txt")]) == 2


def test_reads_selected_stream(tmp_path):
    print("stream column")
    bits = random_bits(3)
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"1{b}00\n" for b in bits))
    assert np.array_equal(fips.read_bits(path, stream=1), bits)
    assert fips.read_bits(path, stream=0).sum() == fips.BLOCK


def test_monobit_known_count():
    print("monobit of one one in three")
    bits = np.resize([1, 0, 0], fips.BLOCK)
    assert fips.monobit(bits) == 6667
    assert not fips.judge(bits)["pass"]


def test_runs_known_answer():
    print("runs of a pattern of one and two")
    # ones in runs of 1 and zeros in runs of 2, ending on a single zero: 6667 and 6666 runs
    bits = np.resize([1, 0, 0], fips.BLOCK)
    table = fips.runs(bits)
    assert table[1] == {1: 6667, 2: 0, 3: 0, 4: 0, 5: 0, 6: 0}
    assert table[0] == {1: 1, 2: 6666, 3: 0, 4: 0, 5: 0, 6: 0}
    assert fips.runs_misses(bits) == 12
    assert fips.long_run(bits) == 2


def test_runs_at_expected_counts_pass():
    print("runs at their expected counts")
    # each value: 2500, 1250, 625, 312 and 156 runs of 1 to 5, and 157 of 6 or more, 10,000 bits
    lengths = [1] * 2500 + [2] * 1250 + [3] * 625 + [4] * 312 + [5] * 156 + [7] * 155 + [6] * 2
    rng = np.random.default_rng(11)
    ones = rng.permutation(lengths)
    zeros = rng.permutation(lengths)
    bits = np.concatenate([np.full(n, value) for pair in zip(ones, zeros) for n, value in zip(pair, (1, 0))])
    assert bits.size == fips.BLOCK
    table = fips.runs(bits)
    for value in (0, 1):
        assert table[value] == {1: 2500, 2: 1250, 3: 625, 4: 312, 5: 156, 6: 157}
    assert fips.runs_misses(bits) == 0
    assert fips.long_run(bits) == 7
    assert fips.monobit(bits) == 10000


def test_long_run_limit():
    print("runs of 33 and 34 ones in an alternating block")
    bits = np.arange(fips.BLOCK) % 2
    bits[99] = 0
    bits[100:134] = 1
    assert fips.long_run(bits) == 34
    assert fips.judge(bits)["long_run"] >= fips.LONG_RUN
    bits[133] = 0
    assert fips.long_run(bits) == 33
    assert fips.judge(bits)["long_run"] < fips.LONG_RUN
