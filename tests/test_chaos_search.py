"""Code search of the chaos bench"""
import importlib.util
import os

import numpy as np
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
            result[code] = (TRIAL, -0.25, 0.8 - 0.02 * (code - held[0]))
        elif code < held[0]:
            result[code] = (0.5e-6, -0.4, 2.0)
        else:
            result[code] = (0.7e-6, 2.3, 2.0)
    return result


@pytest.mark.parametrize("held", [(-25.0, -5.0), (3.0, 16.0), (150.0, 170.0)])
def test_search_finds_the_chaotic_swing_inside_the_held_band(held):
    print(f"held codes {held}")
    def outcomes_in_band(codes):
        result = outcomes_for(held, codes)
        for code in codes:
            if held[0] <= code <= held[1]:
                result[code] = (TRIAL, -0.25, 0.8 - 0.03 * abs(code - (held[0] + 6.0)))
        return result
    outcomes = outcomes_in_band([held[0] + 40.0 + offset for offset in bench.SEARCH_OFFSETS])
    for _ in range(bench.SEARCH_ROUNDS):
        codes = bench.next_codes(outcomes, TRIAL)
        assert codes, "the search stopped with codes left to try"
        outcomes.update(outcomes_in_band(codes))
    code, kept = bench.best_code(outcomes, TRIAL)
    assert kept == TRIAL
    assert held[0] + 2.0 <= code <= held[0] + 10.0


def test_next_round_fills_the_held_band():
    print("band between the escapes on either side of the held codes")
    outcomes = {-30.0: (0.5e-6, 0.2, 2.0), -20.0: (TRIAL, -0.2, 0.8), -10.0: (TRIAL, -0.2, 0.5),
                0.0: (0.4e-6, 2.3, 2.0)}
    codes = bench.next_codes(outcomes, TRIAL)
    assert len(codes) == bench.SEARCH_RUNS
    assert min(codes) > -30.0 and max(codes) < 0.0


def test_swing_nearest_the_chaotic_orbit_wins_in_both_orders():
    print("held codes, swing nearest the chaotic orbit")
    first = {1.0: (TRIAL, -0.3, 0.78), 2.0: (TRIAL, -0.3, 0.6), 3.0: (TRIAL, -0.3, 3.9), 0.0: (1e-6, -0.5, 2.0)}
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
    outcomes = {-40.0: (0.5e-6, 0.2, 2.0), 40.0: (0.6e-6, 2.3, 2.0)}
    codes = bench.next_codes(outcomes, TRIAL)
    assert len(codes) == bench.SEARCH_RUNS
    assert all(-40.0 < code < 40.0 for code in codes)


# readings of K with a known answer
UNIT = 32e-6
FINE = 7.3e-5
TRIM = 0.0094


def readings(constant=0.005, mixer=0.002, offset1=0.001, leak1=0.012, rate2=3e-4, rate3=-2e-4,
             unit=UNIT, fine=FINE, trim=TRIM):
    """Currents into the four held nodes for the five readings of the bench."""
    def node_currents(x1, x3=0.0, code=0, trim_code=0):
        tanh = np.tanh(bench.B2 * x1 - bench.B3)
        rate1 = offset1 - leak1 * x1
        rate4 = constant + mixer * tanh - bench.A1 * x3 + code * fine + trim_code * trim
        return {1: rate1 * unit, 2: rate2 * unit, 3: rate3 * unit, 4: rate4 * unit}
    x1_a, x1_b = bench.READ_X1
    return {"x1a": node_currents(x1_a), "x1b": node_currents(x1_b),
            "code": node_currents(x1_a, code=bench.READ_CODE),
            "trim": node_currents(x1_a, trim_code=bench.READ_TRIM),
            "x3": node_currents(x1_a, x3=bench.READ_X3)}


def expected_forcing(constant=0.005, mixer=0.002, offset1=0.001, rate2=3e-4, rate3=-2e-4):
    return (constant + bench.A1 * rate2 + bench.A2 * rate3
            + (mixer - bench.B1 * offset1) * bench.MEAN_TANH)


def test_prediction_recovers_a_known_forcing():
    print("known forcing from synthetic readings")
    result = bench.predict_codes(readings(), *bench.READ_X1)
    assert result["unit_ua"] == pytest.approx(1e6 * UNIT, rel=1e-9)
    assert result["fine_step"] == pytest.approx(FINE, rel=1e-9)
    assert result["trim_step"] == pytest.approx(TRIM, rel=1e-9)
    assert result["leak1"] == pytest.approx(0.012, rel=1e-9)
    assert result["forcing"] == pytest.approx(expected_forcing(), rel=1e-9)
    total = result["forcing"] + result["trim"] * TRIM + result["fine"] * FINE
    assert total == pytest.approx(bench.WINDOW_CENTRE, abs=0.01 * FINE)
    assert abs(result["fine"]) <= TRIM / FINE / 2 + 0.01


@pytest.mark.parametrize("mixer, offset1", [(0.004, 0.0), (0.0, 0.002), (-0.003, 0.001)])
def test_tanh_weighted_part_follows_the_mean_tanh(mixer, offset1):
    print(f"mixer offset {mixer}, INT1 offset {offset1}")
    result = bench.predict_codes(readings(mixer=mixer, offset1=offset1), *bench.READ_X1)
    assert result["slope"] == pytest.approx(mixer - bench.B1 * offset1, abs=1e-12)
    assert result["forcing"] == pytest.approx(expected_forcing(mixer=mixer, offset1=offset1), rel=1e-9)


def test_prediction_codes_move_with_the_sign_of_the_forcing():
    print("forcing of either sign")
    high = bench.predict_codes(readings(constant=0.1), *bench.READ_X1)
    low = bench.predict_codes(readings(constant=-0.1), *bench.READ_X1)
    assert high["trim"] < 0 < low["trim"]
    assert high["trim"] == pytest.approx(-(0.1 - bench.WINDOW_CENTRE) / TRIM, abs=1.0)


def test_prediction_refuses_steps_of_the_wrong_sign():
    print("a DAC or an x3 step of the wrong sign")
    with pytest.raises(bench.BenchError):
        bench.predict_codes(readings(fine=-FINE), *bench.READ_X1)
    with pytest.raises(bench.BenchError):
        bench.predict_codes(readings(trim=-TRIM), *bench.READ_X1)
    with pytest.raises(bench.BenchError):
        bench.predict_codes(readings(unit=-UNIT), *bench.READ_X1)


def test_reading_lines_are_parsed_and_garbled_ones_fail():
    print("reading lines of the log")
    lines = [f"reading {name} {index} {1e-9 * index:.6E}" for name in ("x1a", "x1b", "code", "trim", "x3")
             for index in range(1, 5)]
    parsed = bench.parse_readings("\n".join(["noise"] + lines))
    assert parsed["x3"][4] == pytest.approx(4e-9)
    with pytest.raises(bench.BenchError):
        bench.parse_readings("\n".join(lines[:-1]))
    with pytest.raises(bench.BenchError):
        bench.parse_readings("\n".join(lines[:-1] + ["reading x3 4 nan-ish"]))
    with pytest.raises(bench.BenchError):
        bench.parse_readings("\n".join(lines[:-1] + ["reading x3 4 nan"]))


def test_search_stops_when_the_code_has_no_effect():
    print("every trial escapes within a third of its length")
    early = {code: (0.1e-6, 2.2, 0.0) for code in (-50.0, -30.0, -10.0)}
    assert bench.code_has_no_effect(early, 1.5e-6)
    mixed = dict(early)
    mixed[10.0] = (0.9e-6, 2.2, 0.0)
    assert not bench.code_has_no_effect(mixed, 1.5e-6)
    assert not bench.code_has_no_effect({}, 1.5e-6)


def test_escape_flag_watches_every_state_node_and_the_preset():
    print("escape flag and stop line of a trial")
    source, stop = bench.escape_lines(1.0, 1.2, True)
    for node in bench.chaos.STATE_NODES:
        assert f"v(xdut.{node})" in source
    assert "u(v(rst)-0.6)" in source and "u(time-1.005e-06)" in source
    assert f"u({bench.chaos.RAIL_MARGIN}-v(xdut.x1p))" in source and "-1.1000)" in source
    assert stop.splitlines() == ["save v(escape)", "stop when v(escape) > 0.5"]
    assert bench.escape_lines(1.0, 1.2, False) == ("", "")
