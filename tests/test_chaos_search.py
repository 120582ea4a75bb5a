"""Code search of the chaos bench"""
import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SPEC = importlib.util.spec_from_file_location("chaos_bench", os.path.join(ROOT, "benches", "chaos.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TRIAL = 4e-6


def outcomes_for(held, codes):
    """Escaped low below the held codes, escaped high above them; the swing shrinks as the code rises."""
    result = {}
    for code in codes:
        if held[0] <= code <= held[1]:
            result[code] = (TRIAL, -0.25, 0.9 - 0.02 * (code - held[0]))
        elif code < held[0]:
            result[code] = (0.5e-6, -0.4, 2.0)
        else:
            result[code] = (0.7e-6, 0.01, 2.0)
    return result


@pytest.mark.parametrize("held", [(-25.0, -5.0), (3.0, 16.0), (150.0, 170.0)])
def test_search_closes_in_on_the_low_edge(held):
    print(f"held codes {held}")
    outcomes = outcomes_for(held, bench.SEARCH_FIRST)
    for _ in range(bench.SEARCH_ROUNDS - 1):
        codes = bench.next_codes(outcomes, TRIAL)
        assert codes, "the search stopped with codes left to try"
        outcomes.update(outcomes_for(held, codes))
    code, kept = bench.best_code(outcomes, TRIAL)
    assert kept == TRIAL
    assert held[0] <= code <= held[0] + 4.0


def test_widest_swing_wins_in_both_orders():
    print("held codes, widest swing")
    first = {1.0: (TRIAL, -0.3, 0.8), 2.0: (TRIAL, -0.3, 0.6), 0.0: (1e-6, -0.5, 2.0)}
    second = dict(reversed(list(first.items())))
    assert bench.best_code(first, TRIAL) == (1.0, TRIAL)
    assert bench.best_code(second, TRIAL) == (1.0, TRIAL)


def test_longest_survival_without_a_held_code():
    print("no code holds, the longest survival is taken")
    outcomes = {-10.0: (1e-6, -0.3, 0.5), 0.0: (2e-6, -0.3, 0.5), 10.0: (1.5e-6, 0.0, 0.5)}
    assert bench.best_code(outcomes, TRIAL) == (0.0, 2e-6)
    outcomes = dict(reversed(list(outcomes.items())))
    assert bench.best_code(outcomes, TRIAL) == (0.0, 2e-6)


def test_next_round_lies_between_low_and_high_escapes():
    print("bracket from the escape types")
    outcomes = {-40.0: (0.5e-6, -0.4, 2.0), 40.0: (0.6e-6, 0.0, 2.0)}
    codes = bench.next_codes(outcomes, TRIAL)
    assert len(codes) == bench.SEARCH_RUNS
    assert all(-40.0 < code < 40.0 for code in codes)
