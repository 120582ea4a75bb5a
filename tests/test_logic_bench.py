"""Result parsing of the logic bench and the reset test."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
reset = load("reset")

PHASES = "".join(f"phase: {n}\n" for n in range(5))
SETTINGS = "".join(f"setting {n}: bypass {n % 2}, m_sel {n}\n" for n in range(4))


def test_logic_result_read():
    print("logic bench output with 51118 checks and 7 failures")
    text = PHASES + "bits_read = 18777\nchecks = 51118\nfailures = 7\n"
    assert logic.parse_result(text) == (51118, 7)


def test_logic_result_order():
    print("failures printed ahead of checks")
    text = PHASES + "failures = 3\nchecks = 12\n"
    assert logic.parse_result(text) == (12, 3)


@pytest.mark.parametrize("text", [
    PHASES + "checks = 51118\n",
    PHASES + "checks = 51118\nfailures = many\n",
    PHASES + "checks = 51118\nfailures = 0\nfailures = 0\n",
    "phase: 0\nchecks = 51118\nfailures = 0\n",
    PHASES + "checks = 0\nfailures = 0\n",
    "",
])
def test_logic_result_garbled(text):
    print(f"garbled logic bench output: {text[-40:]!r}")
    with pytest.raises(logic.BenchError):
        logic.parse_result(text)


def test_bits_counted(tmp_path):
    print("bits file of three samples")
    path = tmp_path / "bits.txt"
    path.write_text("1010\n0111\n0000\n")
    assert logic.count_bits(str(path)) == 3


@pytest.mark.parametrize("content", ["1010\n012\n", "1010\n10101\n", "1010\nxx01\n"])
def test_bits_garbled(tmp_path, content):
    print(f"garbled bits file {content!r}")
    path = tmp_path / "bits.txt"
    path.write_text(content)
    with pytest.raises(logic.BenchError):
        logic.count_bits(str(path))


def test_bits_missing(tmp_path):
    print("missing bits file")
    with pytest.raises(logic.BenchError):
        logic.count_bits(str(tmp_path / "none.txt"))


def test_reset_result_read():
    print("reset test output with 3 unknown bits")
    text = SETTINGS + "checks = 824\nunknown output bits 111000000000000000000000\nunknown_outputs = 3\n"
    assert reset.parse_result(text) == (824, 3)


@pytest.mark.parametrize("text", [
    SETTINGS + "checks = 824\n",
    SETTINGS + "checks = 824\nunknown_outputs = x\n",
    "setting 0: bypass 0, m_sel 0\nchecks = 824\nunknown_outputs = 0\n",
    SETTINGS + "checks = 0\nunknown_outputs = 0\n",
])
def test_reset_result_garbled(text):
    print(f"garbled reset test output: {text[-40:]!r}")
    with pytest.raises(reset.BenchError):
        reset.parse_result(text)
