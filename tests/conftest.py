"""Known misses of the project's own tests, read from signoff/pending."""

from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"
PREFIX = "tests:"


def known_misses():
    misses = {}
    if not PENDING.exists():
        return misses
    for line in PENDING.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key.startswith(PREFIX):
            misses[key[len(PREFIX):]] = reason.strip()
    return misses


# run a listed miss as usual, but report it as an expected failure
def pytest_collection_modifyitems(config, items):
    misses = known_misses()
    for item in items:
        node = item.nodeid.split("/")[-1]
        if node in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[node], strict=False))
