"""Chaos bench measurement"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import chaos  # noqa: E402

VDD = 1.2
RELEASE = 1.02e-6
STOP = 12e-6


def make_run(x1, rst_fall=RELEASE, ones=(50, 50, 50, 50), levels=None, current=400e-6):
    time = np.linspace(0, STOP, 24001)
    clk = np.where((time * 1e7) % 1 < 0.5, VDD, 0.0)
    rst = np.where(time < rst_fall, VDD, 0.0)
    run = {"time": time, "x1": x1(time), "clk": clk, "rst": rst, "idd": np.full_like(time, current)}
    for name in chaos.STATE_NODES:
        run[name] = np.full_like(time, 0.6) + (0.1 if name.endswith("p") else -0.1) * np.sin(time * 1e7)
    if levels:
        for name, (low, high) in levels.items():
            run[name] = low + (high - low) * (0.5 + 0.5 * np.sin(time * 3e6))
    edges = 1e-7 * (np.floor(rst_fall * 1e7) + np.arange(1, 101))
    for stream, count in zip(chaos.STREAMS, ones):
        level = np.zeros_like(time)
        for edge in edges[:count]:
            level[(time >= edge + 1e-8) & (time < edge + 9e-8)] = VDD
        run[stream] = level
    return run


def write(run, path):
    names = chaos.COLUMNS
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([run[name] for name in names]))
    return str(path)


def base(time):
    return 0.1 * np.sin(2 * np.pi * 15e6 * time)


def diverging(at):
    return lambda time: base(time) + np.where(time > at, 0.2, 0.0) * np.sin(2 * np.pi * 3e6 * time)


def kicked(at, size):
    return lambda time: base(time) + np.where(time > at, size, 0.0)


def measure(runs, **kwargs):
    settings = dict(vdd=VDD, kick_after=5e-6, span=3e-6, late=2e-6, bit_count=100, bit_delay=50e-9)
    settings.update(kwargs)
    return chaos.figures(runs, **settings)


def test_divergence_time_known():
    print("divergence of run B 2 us after release")
    result = measure([make_run(base), make_run(diverging(3e-6)), make_run(kicked(6e-6, 0.1))])
    assert result["t_div_us"] == pytest.approx(2.0, abs=0.02)
    assert result["diverged"] == 1


def test_no_divergence_is_not_a_pass():
    result = measure([make_run(base), make_run(base), make_run(kicked(6e-6, 0.1))])
    assert result["diverged"] == 0
    assert result["t_div_us"] > 3.0


def test_kick_separation_gates_streams():
    print("separation of 0.1 on a 0.2 swing is chaotic, 0.04 is not")
    chaotic = measure([make_run(base), make_run(diverging(3e-6)), make_run(kicked(6e-6, 0.1))])
    assert chaotic["kick_separation"] == pytest.approx(0.5, rel=0.01)
    assert chaotic["active_streams"] == 4
    quiet = measure([make_run(base), make_run(diverging(3e-6)), make_run(kicked(6e-6, 0.04))])
    assert quiet["kick_separation"] == pytest.approx(0.2, rel=0.01)
    assert quiet["active_streams"] == 0


def test_kick_after_window_is_not_seen():
    result = measure([make_run(base), make_run(diverging(3e-6)), make_run(kicked(9.5e-6, 0.1))])
    assert result["kick_separation"] < 0.01
    assert result["active_streams"] == 0


def test_ones_counts_and_limits():
    runs = [make_run(base, ones=(10, 20, 80, 90)), make_run(diverging(3e-6)), make_run(kicked(6e-6, 0.1))]
    result = measure(runs)
    assert [result[f"ones_q{i}"] for i in range(1, 5)] == [10, 20, 80, 90]
    assert result["active_streams"] == 2


def test_late_swing_worst_of_both_runs():
    def fading(time):
        return np.where(time < 10e-6, base(time), 0.25 * base(time))
    late_a = measure([make_run(fading), make_run(diverging(3e-6)), make_run(kicked(6e-6, 0.1))])
    late_b = measure([make_run(base), make_run(fading), make_run(kicked(6e-6, 0.1))])
    assert late_a["late_swing_ratio"] == pytest.approx(0.25, rel=0.02)
    assert late_b["late_swing_ratio"] == pytest.approx(0.25, rel=0.02)


def truncated(run, stop):
    keep = run["time"] <= stop
    return {name: values[keep] for name, values in run.items()}


def test_late_swing_of_a_shorter_twin_from_its_own_end():
    print("run B ends at 10 us and fades over its own last 2 us")
    def fading(time):
        return np.where(time < 8e-6, base(time), 0.25 * base(time))
    runs = [make_run(base), truncated(make_run(fading), 10e-6), truncated(make_run(kicked(6e-6, 0.1)), 10e-6)]
    result = measure(runs)
    assert result["late_swing_ratio"] == pytest.approx(0.25, rel=0.02)
    print("run A fades between 8 and 10 us only, before its own last 2 us")
    def dip(time):
        return np.where((time >= 8e-6) & (time < 10e-6), 0.25 * base(time), base(time))
    runs = [make_run(dip), truncated(make_run(base), 10e-6), truncated(make_run(kicked(6e-6, 0.1)), 10e-6)]
    assert measure(runs)["late_swing_ratio"] == pytest.approx(1.0, rel=0.02)


def test_run_b_may_end_before_the_kick_window():
    print("run B ends 4.5 us after release")
    runs = [make_run(base), truncated(make_run(diverging(3e-6)), 5.5e-6), make_run(kicked(6e-6, 0.1))]
    result = measure(runs)
    assert result["t_div_us"] == pytest.approx(2.0, abs=0.02)
    assert result["active_streams"] == 4
    print("run C ends inside the kick window")
    with pytest.raises(chaos.MeasureError):
        measure([make_run(base), make_run(diverging(3e-6)), truncated(make_run(kicked(6e-6, 0.1)), 8e-6)])


def test_rail_margin_worst_in_both_orders():
    near_low = {"x3n": (0.05, 0.7)}
    near_high = {"x2p": (0.5, 1.17)}
    first = measure([make_run(base, levels=near_low), make_run(diverging(3e-6), levels=near_high),
                     make_run(kicked(6e-6, 0.1))])
    second = measure([make_run(base, levels=near_high), make_run(diverging(3e-6), levels=near_low),
                      make_run(kicked(6e-6, 0.1))])
    assert first["rail_margin_mv"] == pytest.approx(30, abs=1)
    assert second["rail_margin_mv"] == pytest.approx(30, abs=1)


def test_supply_current():
    result = measure([make_run(base, current=420e-6), make_run(diverging(3e-6)), make_run(kicked(6e-6, 0.1))])
    assert result["idd_ua"] == pytest.approx(420, rel=1e-3)


def test_negative_supply_current_fails():
    with pytest.raises(chaos.MeasureError):
        measure([make_run(base, current=-420e-6), make_run(diverging(3e-6)), make_run(kicked(6e-6, 0.1))])


def test_never_released_fails():
    with pytest.raises(chaos.MeasureError):
        measure([make_run(base, rst_fall=STOP + 1), make_run(base), make_run(base)])


def test_missing_file_fails(tmp_path):
    good = write(make_run(base), tmp_path / "a.dat")
    assert chaos.main([good, good, str(tmp_path / "absent.dat"), "--vdd", "1.2"]) == 1


def test_garbled_file_fails(tmp_path):
    good = write(make_run(base), tmp_path / "a.dat")
    garbled = tmp_path / "b.dat"
    garbled.write_text(open(good).read()[:5000] + "\n1.0 nan garbage\n")
    assert chaos.main([good, good, str(garbled), "--vdd", "1.2"]) == 1


def test_missing_column_fails(tmp_path):
    run = make_run(base)
    path = tmp_path / "a.dat"
    names = [name for name in chaos.COLUMNS if name != "q3"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([run[name] for name in names]))
    assert chaos.main([str(path)] * 3 + ["--vdd", "1.2"]) == 1


def test_command_line_prints_figures(tmp_path, capsys):
    paths = [write(make_run(base), tmp_path / "a.dat"), write(make_run(diverging(3e-6)), tmp_path / "b.dat"),
             write(make_run(kicked(6e-6, 0.1)), tmp_path / "c.dat")]
    assert chaos.main(paths + ["--vdd", "1.2"]) == 0
    printed = capsys.readouterr().out
    assert "active_streams = 4" in printed
    assert "t_div_us = 2" in printed


def test_restart_counted_from_first_release():
    print("a run whose hold presets the states again at 8 us")
    runs = [make_run(base), make_run(base), make_run(kicked(6.5e-6, 0.1))]
    runs[0]["rst"] = np.where((runs[0]["time"] < RELEASE) | ((runs[0]["time"] > 8e-6) & (runs[0]["time"] < 8.5e-6)),
                              VDD, 0.0)
    result = measure(runs)
    assert result["restarts"] == 1
    assert result["kick_separation"] > 0.3
    clean = measure([make_run(base), make_run(base), make_run(kicked(6.5e-6, 0.1))])
    assert clean["restarts"] == 0


def test_twin_that_hits_a_rail_does_not_count():
    print("run C at a rail inside the kick window, then run A at a rail")
    railed = {"x1p": (0.02, 0.6)}
    result = measure([make_run(base), make_run(diverging(3e-6)), make_run(kicked(6e-6, 0.1), levels=railed)])
    assert result["kick_separation"] > 0.3
    assert result["active_streams"] == 0
    result = measure([make_run(base, levels=railed), make_run(diverging(3e-6)), make_run(kicked(6e-6, 0.1))])
    assert result["active_streams"] == 0


def test_rail_in_run_b_leaves_the_count():
    print("only run B near a rail")
    railed = {"x1p": (0.02, 0.6)}
    result = measure([make_run(base), make_run(diverging(3e-6), levels=railed), make_run(kicked(6e-6, 0.1))])
    assert result["active_streams"] == 4
    assert result["rail_margin_mv"] == pytest.approx(20, abs=1)


def test_preset_inside_or_after_the_kick_window():
    print("run A preset again at 8 us (inside the window) and at 10 us (after it)")
    for again, expected in ((8e-6, 0), (10e-6, 4)):
        runs = [make_run(base), make_run(diverging(3e-6)), make_run(kicked(6e-6, 0.1))]
        time = runs[0]["time"]
        runs[0]["rst"] = np.where((time < RELEASE) | ((time > again) & (time < again + 0.5e-6)), VDD, 0.0)
        result = measure(runs)
        assert result["restarts"] == 1
        assert result["active_streams"] == expected


def cut(run, end):
    keep = run["time"] <= end
    return {name: values[keep] for name, values in run.items()}


def test_runs_stopped_at_their_escape():
    print("three runs cut where one state node reaches the lower rail")
    railed = {"x3n": (0.05, 0.6)}
    runs = [make_run(base, levels=railed) for _ in range(3)]
    ends = [chaos.escape_time(run, VDD, RELEASE) for run in runs]
    assert ends[0] is not None and 0 < ends[0] < 1e-6
    runs = [cut(run, RELEASE + end) for run, end in zip(runs, ends)]
    result = chaos.escape_figures(runs, VDD)
    assert result["active_streams"] == 0
    assert result["escape_us"] == pytest.approx(1e6 * ends[0])
    assert result["rail_margin_mv"] < 1e3 * chaos.RAIL_MARGIN
    assert "t_div_us" not in result and "idd_ua" not in result


def test_preset_again_is_an_escape():
    print("a run preset again 0.3 us after its release")
    run = make_run(base)
    run["rst"] = np.where((run["time"] < RELEASE) | (run["time"] > RELEASE + 0.3e-6), VDD, 0.0)
    assert chaos.escape_time(run, VDD, RELEASE) == pytest.approx(0.3e-6, abs=1e-9)


def test_run_cut_without_an_escape_fails():
    print("a run that ends early while every state is well inside the rails")
    runs = [cut(make_run(base), 3e-6) for _ in range(3)]
    with pytest.raises(chaos.MeasureError):
        chaos.escape_figures(runs, VDD)


@pytest.mark.parametrize("frequency", [11.8e6, 15.9e6])
def test_spectral_peak_of_a_known_tone(frequency):
    print(f"checking the x1 spectral peak against a tone at {frequency / 1e6} MHz with a weaker one at 3 MHz")
    run = make_run(lambda time: 0.1 * np.sin(2 * np.pi * frequency * time) + 0.03 * np.sin(2 * np.pi * 3e6 * time))
    peak = chaos.spectral_peak(run, RELEASE)
    assert peak == pytest.approx(frequency, abs=0.11e6)


def test_spectral_peak_in_the_figures():
    print("checking that run A's figures carry the x1 spectral peak of the 15 MHz test orbit")
    result = measure([make_run(base), make_run(diverging(3e-6)), make_run(kicked(6e-6, 0.1))])
    assert result["x1_peak_mhz"] == pytest.approx(15.0, abs=0.11)


def test_spectral_peak_needs_a_run_after_release():
    print("checking that a run ending at its release gives no spectrum")
    run = make_run(base)
    with pytest.raises(chaos.MeasureError):
        chaos.spectral_peak(run, STOP - 0.6e-6)
