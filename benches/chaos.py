#!/usr/bin/env python3
"""Torrix chaos bench: runs A, B and C of the whole circuit with the hold logic."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import chaos  # noqa: E402
import multiplier_fit  # noqa: E402

B2 = 2.5
B3 = 0.55
PRESET = (-0.006, 0.005, 0.0, 0.0)
PARTNER_X1 = -0.0035
X_TH = 0.45
# stream references at the medians of the ideal chaotic orbit, so each stream is near half ones
STREAM_THRESHOLD = (0.07, -0.03, 0.0, 0.045)
KICK_MV = 1.0
KICK_NS = 1.0
KICK_AFTER_US = 5.0
RUN_AFTER_US = 10.0
LOGIC_RESET_US = 0.5
SEARCH_RUNS = 6
SEARCH_ROUNDS = 3
SEARCH_FIRST = (-212.5, -127.5, -42.5, 42.5, 127.5, 212.5)
TRIAL_US = 3.0
ESCAPE_LOW = -0.15
SETTLE_US = 1.0
CLOCK_NS = 100.0
C_DIFF = 0.85e-12
LOGIC = os.path.join(ROOT, "build", "logic", "torrix_logic.so")
PARENTS = ["torrix_multiplier", "torrix_core", "torrix"]

CALIBRATION = """Torrix chaos bench, tanh replica
.include {header}
.include {netlist}
{parents}

* supply and replica bias
Vdd vdd 0 {vdd}
xbias vdd 0 vcm i1 i2 i3 i4 i5 tanh_bias i7 i8 torrix_bias
xload1 i1 i1 0 0 sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xload2 i2 i2 0 0 sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xload3 i3 i3 0 0 sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xload4 i4 i4 0 0 sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xload5 i5 i5 0 0 sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xload7 i7 i7 0 0 sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xload8 i8 i8 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* replica tanh pair swept around the common mode
Vd1 d1 0 0
Ex1p x1ps 0 vcm 0 1
Ex1n x1ns 0 vcm 0 1
Edp x1pd x1ps d1 0 0.5
Edn x1nd x1ns d1 0 -0.5
R1p x1pd x1p 1k
R1n x1nd x1n 1k
xtanh vdd 0 x1p x1n tanh_bias tp1 tn1 tp2 tn2 torrix_tanh
Vtp1 tp1 0 0.35
Vtn1 tn1 0 0.35
Vtp2 tp2 0 0.35
Vtn2 tn2 0 0.35

.control
set num_threads=1
dc Vd1 -0.5 0.5 0.005
let i1 = i(vtp1) - i(vtn1)
wrdata tanh.txt v(d1) i1
let vcm_dc = v(vcm)[0]
echo "calibration_vcm $&vcm_dc"
.endc
.end
"""

RUN = """Torrix chaos bench, run {name}
.include {header}
.include {netlist}
{parents}

* supply, clock and logic reset
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} {clock_delay}n 100p 100p {clock_high}n {clock}n)
Rclk clks clk 100
Vrstn rstns 0 pwl(0 0 {logic_reset}u 0 {logic_reset_edge}u {vdd})
Rrstn rstns rstn 1k

* presets and references through 1 kOhm
{sources}

* bypass code for the hold logic
{bypass}

* hold logic through d_cosim
Ain [clk rstn q5 {bypass_nodes}] [d_clk d_rstn d_q5 {bypass_digital}] to_bits
.model to_bits adc_bridge in_low={half} in_high={half}
Alogic [{din}] [{dout}] hold_logic
.model hold_logic d_cosim simulation="{logic}"
Aout [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_sign d_preset d_valid] [l0 l1 l2 l3 l4 l5 l6 l7 lsign lpreset lvalid] to_volts
.model to_volts dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Rc0 l0 code0 1k
Rc1 l1 code1 1k
Rc2 l2 code2 1k
Rc3 l3 code3 1k
Rc4 l4 code4 1k
Rc5 l5 code5 1k
Rc6 l6 code6 1k
Rc7 l7 code7 1k
Rsg lsign sign 1k
Rrst lpreset rst 1k

* kick on x1, zero in runs A and B so that all three runs share their time steps
Ikick xdut.x1n xdut.x1p pulse(0 {kick_amp} {kick_time}u 100p 100p {kick_width}n 1)

xdut vdd 0 clk rst prp1 prn1 prp2 prn2 prp3 prn3 prp4 prn4
+ refp1 refn1 refp2 refn2 refp3 refn3 refp4 refn4 refp5 refn5
+ code0 code1 code2 code3 code4 code5 code6 code7 sign
+ q1 q2 q3 q4 q5 torrix

.control
set num_threads=1
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n) v(xdut.x4p) v(xdut.x4n)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(clk) v(rst) v(lvalid) i(Vdd) v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(l7) v(lsign)
tran 0.5n {stop}u
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let x3p = v(xdut.x3p)
let x3n = v(xdut.x3n)
let x4p = v(xdut.x4p)
let x4n = v(xdut.x4n)
let q1 = v(q1)
let q2 = v(q2)
let q3 = v(q3)
let q4 = v(q4)
let q5 = v(q5)
let clk = v(clk)
let rst = v(rst)
let idd = -i(Vdd)
let code = (v(l0) + 2*v(l1) + 4*v(l2) + 8*v(l3) + 16*v(l4) + 32*v(l5) + 64*v(l6) + 128*v(l7)) / {vdd}
let sign = v(lsign) / {vdd}
set wr_singlescale
set wr_vecnames
wrdata run_{name}.dat x1 x1p x1n x2p x2n x3p x3n x4p x4n q1 q2 q3 q4 q5 clk rst idd code sign
.endc
.end
"""


TIMING = """Torrix chaos bench, release time of the hold logic
Vclk clks 0 pulse(0 {vdd} {clock_delay}n 100p 100p {clock_high}n {clock}n)
Rclk clks clk 100
Vrstn rstns 0 pwl(0 0 {logic_reset}u 0 {logic_reset_edge}u {vdd})
Rrstn rstns rstn 1k
Vq5 q5 0 0
{bypass}
Ain [clk rstn q5 {bypass_nodes}] [d_clk d_rstn d_q5 {bypass_digital}] to_bits
.model to_bits adc_bridge in_low={half} in_high={half}
Alogic [{din}] [{dout}] hold_logic
.model hold_logic d_cosim simulation="{logic}"
Aout [d_preset] [lpreset] to_volts
.model to_volts dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Rload lpreset 0 1meg

.control
set num_threads=1
tran 1n {stop}u
meas tran release when v(lpreset)={half} fall=last
echo "logic_release $&release"
.endc
.end
"""


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment {missing}")
    return {name: os.environ[name] for name in names}


def parents():
    return "\n".join(f".include {os.path.join(ROOT, 'cells', name + '.sp')}" for name in PARENTS)


def run_ngspice(deck, folder, name):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    print(f"chaos: running {name}", file=sys.stderr, flush=True)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}, see {log}")
    return text


def calibrate(env, folder):
    deck = CALIBRATION.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                              parents=parents(), vdd=env["SIGNOFF_VDD"])
    text = run_ngspice(deck, folder, "calibration")
    vcm = [line.split()[1] for line in text.splitlines() if line.startswith("calibration_vcm")]
    if len(vcm) != 1:
        raise BenchError("the calibration run printed no common-mode voltage")
    data = multiplier_fit.load(os.path.join(folder, "tanh.txt"), 2)
    fit = multiplier_fit.fit_tanh(data[:, 0], data[:, 1])
    return fit["k"], fit["b3"], float(vcm[0])


def state_voltage(k, b3, x1):
    """Differential x1 voltage whose tanh argument equals that of the ideal state."""
    return (B2 * x1 - B3 + b3) / k


def sources(k, b3, vcm, preset_x1):
    vu = B2 / k
    levels = [state_voltage(k, b3, preset_x1)] + [vu * x for x in PRESET[1:]]
    lines = []
    for index, level in enumerate(levels, start=1):
        lines.append(f"Vprp{index} sprp{index} 0 {vcm + level / 2:.6f}")
        lines.append(f"Vprn{index} sprn{index} 0 {vcm - level / 2:.6f}")
        lines.append(f"Rprp{index} sprp{index} prp{index} 1k")
        lines.append(f"Rprn{index} sprn{index} prn{index} 1k")
    thresholds = [state_voltage(k, b3, STREAM_THRESHOLD[0])]
    thresholds += [vu * x for x in STREAM_THRESHOLD[1:]]
    thresholds += [state_voltage(k, b3, X_TH)]
    for index, level in enumerate(thresholds, start=1):
        lines.append(f"Vrefp{index} srefp{index} 0 {vcm + level / 2:.6f}")
        lines.append(f"Vrefn{index} srefn{index} 0 {vcm - level / 2:.6f}")
        lines.append(f"Rrefp{index} srefp{index} refp{index} 1k")
        lines.append(f"Rrefn{index} srefn{index} refn{index} 1k")
    return "\n".join(lines)


def bypass(code, vdd):
    """Bypass inputs: enable, sign, eight code bits and eight fractional bits."""
    sign = 1 if code >= 0 else 0
    magnitude = min(int(round(abs(code) * 256)), 255 * 256 + 255)
    bits = [1, sign] + [(magnitude >> (8 + n)) & 1 for n in range(8)] + [(magnitude >> n) & 1 for n in range(8)]
    names = ["byp", "bsign"] + [f"bc{n}" for n in range(8)] + [f"bf{n}" for n in range(8)]
    lines = [f"V{name} {name} 0 {vdd if bit else 0}" for name, bit in zip(names, bits)]
    return "\n".join(lines), names


def release_time(folder, common):
    text = run_ngspice(TIMING.format(**common), folder, "timing")
    found = [line.split()[1] for line in text.splitlines() if line.startswith("logic_release")]
    if len(found) != 1:
        raise BenchError("the timing run found no release of the preset")
    try:
        return float(found[0]) * 1e6
    except ValueError:
        raise BenchError(f"the timing run printed {found[0]} as the release time")


def settings(env, code):
    vdd = float(env["SIGNOFF_VDD"])
    bypass_lines, bypass_names = bypass(code, vdd)
    digital = [f"d_{name}" for name in bypass_names]
    din = ["d_clk", "d_rstn", "d_q5"] + digital
    dout = [f"d_c{n}" for n in range(8)] + ["d_sign", "d_preset", "d_valid"]
    return dict(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], parents=parents(),
                vdd=vdd, half=vdd / 2, clock=CLOCK_NS, clock_high=CLOCK_NS / 2 - 0.1,
                clock_delay=CLOCK_NS / 2, logic_reset=LOGIC_RESET_US,
                logic_reset_edge=LOGIC_RESET_US + 1e-4, bypass=bypass_lines,
                bypass_nodes=" ".join(bypass_names), bypass_digital=" ".join(digital),
                din=" ".join(reversed(din)), dout=" ".join(reversed(dout)), logic=LOGIC,
                kick_width=KICK_NS, stop=LOGIC_RESET_US + 6)


def run_decks(env, k, b3, vcm, code, release, after=RUN_AFTER_US, names="abc"):
    common = settings(env, code)
    common["stop"] = release + after
    common["kick_time"] = release + KICK_AFTER_US
    decks = {}
    for name, preset_x1, kick in (("a", PRESET[0], 0.0), ("b", PARTNER_X1, 0.0), ("c", PRESET[0], KICK_MV)):
        if name not in names:
            continue
        amplitude = kick * 1e-3 * C_DIFF / (KICK_NS * 1e-9)
        decks[name] = RUN.format(name=name, sources=sources(k, b3, vcm, preset_x1), kick_amp=f"{amplitude:.6g}",
                                 **common)
    return decks


def trial_outcome(path, vdd, trial, k, b3):
    """Time kept off the rails after release, the lowest x1 before the escape and the settled x1 swing, in units."""
    run = chaos.load_run(path)
    start = chaos.release_time(run, vdd)
    after = run["time"] > start
    low = np.min([run[name] for name in chaos.STATE_NODES], axis=0)
    high = np.max([run[name] for name in chaos.STATE_NODES], axis=0)
    escaped = after & ((low < chaos.RAIL_MARGIN) | (high > vdd - chaos.RAIL_MARGIN))
    preset_again = chaos.rising_edges(run["time"], run["rst"], vdd / 2)
    ends = [run["time"][escaped][0]] if escaped.any() else []
    ends += list(preset_again[preset_again > start])
    kept = min([trial] + [end - start for end in ends])
    before = after & (run["time"] <= start + kept)
    x1 = (k * run["x1"][before] + B3 - b3) / B2
    settled = run["time"][before] > start + SETTLE_US * 1e-6
    swing = float(np.ptp(x1[settled])) if settled.sum() > 1 else 0.0
    return kept, float(x1.min()), swing


def next_codes(outcomes, trial):
    """Codes of the next round, between the highest code that escaped low and the lowest that escaped high.

    A code too low lets the oscillation grow until it escapes with a deep negative swing of x1, and a code
    too high lets x1 run up to the positive rail without one, so the escape type brackets the codes that hold.
    With leaky integrators the chaotic codes are the lowest that hold, and the orbit above them is periodic,
    so once a code holds the next round closes in on the low edge.
    """
    held = sorted(code for code, (kept, _, _) in outcomes.items() if kept >= trial)
    low = [code for code, (kept, lowest, _) in outcomes.items() if kept < trial and lowest < ESCAPE_LOW]
    high = [code for code, (kept, lowest, _) in outcomes.items() if kept < trial and lowest >= ESCAPE_LOW]
    if held:
        below = max([code for code in low if code < held[0]], default=held[0] - 16.0)
        above = held[0]
    else:
        below = max(low, default=-255.0)
        above = min([code for code in high if code > below], default=255.0)
    step = (above - below) / (SEARCH_RUNS + 1)
    codes = [round(below + step * (n + 1), 2) for n in range(SEARCH_RUNS)]
    return [code for code in codes if code not in outcomes]


def best_code(outcomes, trial):
    """The held code with the widest settled swing, else the code kept longest."""
    held = [code for code, (kept, _, _) in outcomes.items() if kept >= trial]
    if held:
        code = max(sorted(held), key=lambda code: outcomes[code][2])
    else:
        code = max(sorted(outcomes), key=lambda code: outcomes[code][0])
    return code, outcomes[code][0]


def search(env, folder, k, b3, vcm, release):
    """Finds the bypass code that keeps the oscillator from the rails, in rounds of parallel trials."""
    vdd = float(env["SIGNOFF_VDD"])
    trial = TRIAL_US * 1e-6
    codes = list(SEARCH_FIRST)
    outcomes = {}
    for round_index in range(SEARCH_ROUNDS):
        def one(code):
            name = f"search_{round_index}_{code:+.2f}".replace(".", "p")
            deck = run_decks(env, k, b3, vcm, code, release, after=TRIAL_US, names="a")["a"]
            run_ngspice(deck.replace("run_a.dat", f"{name}.dat"), folder, name)
            return code, trial_outcome(os.path.join(folder, f"{name}.dat"), vdd, trial, k, b3)
        with ThreadPoolExecutor(max_workers=SEARCH_RUNS) as pool:
            for code, outcome in pool.map(one, codes):
                outcomes[code] = outcome
                print(f"chaos: code {code:+.2f} kept {1e6 * outcome[0]:.2f} us, lowest x1 {outcome[1]:+.3f}, "
                      f"swing {outcome[2]:.3f}", file=sys.stderr, flush=True)
        codes = next_codes(outcomes, trial)
        if not codes:
            break
    return best_code(outcomes, trial)


def main():
    try:
        env = environment()
        if not os.path.isfile(LOGIC):
            raise BenchError(f"missing {LOGIC}; build it with make logic")
        folder = env["SIGNOFF_DIR"]
        k, b3, vcm = calibrate(env, folder)
        print(f"tanh_slope_per_v = {k:.5g}")
        print(f"tanh_offset = {b3:.5g}")
        print(f"vu_mv = {1000 * B2 / k:.5g}")
        release = release_time(folder, settings(env, 0.0))
        print(f"chaos: release at {release:.4f} us", file=sys.stderr)
        code, kept = search(env, folder, k, b3, vcm, release)
        print(f"search_code = {code:.5g}")
        print(f"search_kept_us = {1e6 * kept:.5g}")
        decks = run_decks(env, k, b3, vcm, code, release)
        with ThreadPoolExecutor(max_workers=3) as pool:
            list(pool.map(lambda name: run_ngspice(decks[name], folder, f"run_{name}"), decks))
        runs = [chaos.load_run(os.path.join(folder, f"run_{name}.dat")) for name in "abc"]
        result = chaos.figures(runs, float(env["SIGNOFF_VDD"]), KICK_AFTER_US * 1e-6, 3e-6, 2e-6, 100, 50e-9)
    except (BenchError, chaos.MeasureError, multiplier_fit.FitError) as error:
        print(f"chaos: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
