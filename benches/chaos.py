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

B1 = 2.0
B2 = 2.5
B3 = 0.55
A1 = 1.0
A2 = 0.52
PRESET = (0.116, -0.038, -0.144, 0.011)
PARTNER_MV = 1.0
X_TH = 0.45
# stream references at the medians of the ideal chaotic orbit, so each stream is near half ones
STREAM_THRESHOLD = (0.07, -0.03, 0.0, 0.045)
KICK_MV = 1.0
KICK_NS = 1.0
KICK_AFTER_US = 5.0
# run A carries the 100 bits after release, B ends 2 us after the divergence limit, C once the kick window closes
RUN_AFTER_US = 10.1
KICKED_AFTER_US = 8.2
PARTNER_AFTER_US = 5.2
LOGIC_RESET_US = 0.2
CLOCK_NS = 100.0
C_DIFF = 0.85e-12
LOGIC = os.path.join(ROOT, "build", "logic", "torrix_logic.so")
PARENTS = ["torrix_multiplier", "torrix_core", "torrix"]

# reading of K with every state held, at two x1 presets whose tanh is near -0.8 and +0.3
READ_X1 = (-0.2195, 0.3438)
READ_X3 = 0.1
READ_CODE = 128
READ_TRIM = 16
# Q drifts with the tanh-weighted offsets at the orbit's mean tanh, and the window sits near -0.117 eps
MEAN_TANH = -0.277
DESIGN_LEAK = 0.012
WINDOW_CENTRE = -0.117 * DESIGN_LEAK
# trim preset: x2 = 0, and x3 puts the settled x4 on CMP4's reference when K = 0
TRIM_X3 = -STREAM_THRESHOLD[3] * (A2 + DESIGN_LEAK) / A1
TRIM_MAX = 63
FINE_MAX = 255.0

# trials around the predicted fine code, reaching further below it, because the circuit's bounded band
# sat 30 to 60 LSB below the prediction at tt; then a round across the band that held
SEARCH_RUNS = 6
SEARCH_ROUNDS = 2
SEARCH_OFFSETS = (-75.0, -55.0, -35.0, -15.0, 5.0, 25.0)
TRIAL_US = 1.5
# an escape that ends with x1 below this, in units, came from a code that was too low
ESCAPE_LOW = 1.0
SETTLE_US = 0.8
# the escape flag waits this long after the release edge, while rst is still falling
ESCAPE_GUARD_US = 0.005
# x1 peak-to-peak of the chaotic orbit on the model at a leak of 0.012, in units
CHAOTIC_SWING = 0.80

DUT = """xdut vdd 0 clk rst rst4 prp1 prn1 prp2 prn2 prp3 prn3 prp4 prn4
+ refp1 refn1 refp2 refn2 refp3 refn3 refp4 refn4 refp5 refn5
+ code0 code1 code2 code3 code4 code5 code6 code7 sign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim_sign
+ q1 q2 q3 q4 q5 torrix"""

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

READING = """Torrix chaos bench, reading of K with the states held
.include {header}
.include {netlist}
{parents}

* supply, idle clock, every integrator held
Vdd vdd 0 {vdd}
Vclk clk 0 0
Vrst rst 0 {vdd}
Vrst4 rst4 0 {vdd}

* presets and references through 1 kOhm
{sources}

* hold DAC and trim codes
{codes}

{dut}

.control
set num_threads=1
{steps}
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

* presets through 100 Ohm, switched to the trim preset while the logic asks for it, and references through 1 kOhm
{sources}

* bypass codes for the hold logic
{bypass}

* hold logic through d_cosim
Ain [clk rstn q5 {bypass_nodes} q4 {trim_nodes} 0 0 0 0 vdd] [d_clk d_rstn d_q5 {bypass_digital} d_q4 {trim_digital} d_q1 d_q2 d_q3 d_msel0 d_msel1] to_bits
.model to_bits adc_bridge in_low={half} in_high={half}
Alogic [{din}] [{dout}] hold_logic
.model hold_logic d_cosim simulation="{logic}"
Aout [{dout_list}] [{volts_list}] to_volts
.model to_volts dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
{logic_wires}

* kick on x1, zero in runs A and B so that all three runs share their time steps
Ikick xdut.x1n xdut.x1p pulse(0 {kick_amp} {kick_time}u 100p 100p {kick_width}n 1)
{escape_source}
{dut}

.control
set num_threads=1
{escape_stop}
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n) v(xdut.x4p) v(xdut.x4n)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(clk) v(rst) v(lvalid) i(Vdd) v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(l7) v(lsign)
+ v(lt0) v(lt1) v(lt2) v(lt3) v(lt4) v(lt5) v(ltsign) v(ltphase)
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
let valid = v(lvalid) / {vdd}
let idd = -i(Vdd)
let code = (v(l0) + 2*v(l1) + 4*v(l2) + 8*v(l3) + 16*v(l4) + 32*v(l5) + 64*v(l6) + 128*v(l7)) / {vdd}
let sign = v(lsign) / {vdd}
let trim = (v(lt0) + 2*v(lt1) + 4*v(lt2) + 8*v(lt3) + 16*v(lt4) + 32*v(lt5)) / {vdd}
let trim_sign = v(ltsign) / {vdd}
let trim_phase = v(ltphase) / {vdd}
set wr_singlescale
set wr_vecnames
wrdata run_{name}.dat x1 x1p x1n x2p x2n x3p x3n x4p x4n q1 q2 q3 q4 q5 clk rst idd code sign trim trim_sign trim_phase valid
.endc
.end
"""


TIMING = """Torrix chaos bench, release time of the hold logic
Vclk clks 0 pulse(0 {vdd} {clock_delay}n 100p 100p {clock_high}n {clock}n)
Rclk clks clk 100
Vrstn rstns 0 pwl(0 0 {logic_reset}u 0 {logic_reset_edge}u {vdd})
Rrstn rstns rstn 1k
Vdd vdd 0 {vdd}
Vq5 q5 0 0
Vq4 q4 0 0
{bypass}
Ain [clk rstn q5 {bypass_nodes} q4 {trim_nodes} 0 0 0 0 vdd] [d_clk d_rstn d_q5 {bypass_digital} d_q4 {trim_digital} d_q1 d_q2 d_q3 d_msel0 d_msel1] to_bits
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

# logic outputs in the order of dout, with the volts node and the pin of torrix each one drives
LOGIC_OUTPUTS = ([(f"d_c{n}", f"l{n}", f"code{n}") for n in range(8)]
                 + [("d_sign", "lsign", "sign"), ("d_preset", "lpreset", "rst"), ("d_valid", "lvalid", None)]
                 + [(f"d_t{n}", f"lt{n}", f"trim{n}") for n in range(6)]
                 + [("d_tsign", "ltsign", "trim_sign"), ("d_preset4", "lpreset4", "rst4"),
                    ("d_tphase", "ltphase", None)])


class BenchError(Exception):
    pass


# processor time of each ngspice run, in seconds
CPU_SECONDS = {}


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
    errors = os.path.join(folder, f"{name}.err")
    # keep stderr apart, because its notes can land inside a half-written echo line on stdout
    with open(log, "w") as handle, open(errors, "w") as error_handle:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=error_handle)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    text = open(log).read()
    if process.returncode != 0:
        raise BenchError(f"ngspice failed on {name}, see {log} and {errors}")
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


def preset_levels(k, b3, preset, x1_offset_mv=0.0):
    vu = B2 / k
    return [state_voltage(k, b3, preset[0]) + 1e-3 * x1_offset_mv] + [vu * x for x in preset[1:]]


def reference_lines(k, b3, vcm):
    vu = B2 / k
    thresholds = [state_voltage(k, b3, STREAM_THRESHOLD[0])]
    thresholds += [vu * x for x in STREAM_THRESHOLD[1:]]
    thresholds += [state_voltage(k, b3, X_TH)]
    lines = []
    for index, level in enumerate(thresholds, start=1):
        lines.append(f"Vrefp{index} srefp{index} 0 {vcm + level / 2:.6f}")
        lines.append(f"Vrefn{index} srefn{index} 0 {vcm - level / 2:.6f}")
        lines.append(f"Rrefp{index} srefp{index} refp{index} 1k")
        lines.append(f"Rrefn{index} srefn{index} refn{index} 1k")
    return lines


def sources(k, b3, vcm, vdd, x1_offset_mv=0.0):
    """Presets through 1 kOhm, moved to the trim preset while trim_phase is high, and the references."""
    levels = preset_levels(k, b3, PRESET, x1_offset_mv)
    trim = preset_levels(k, b3, (PRESET[0], 0.0, TRIM_X3, PRESET[3]), x1_offset_mv)
    lines = []
    for index, (level, trim_level) in enumerate(zip(levels, trim), start=1):
        for side, sign in (("p", 1), ("n", -1)):
            normal = vcm + sign * level / 2
            other = vcm + sign * trim_level / 2
            if abs(other - normal) < 1e-9:
                lines.append(f"Vpr{side}{index} spr{side}{index} 0 {normal:.6f}")
            else:
                lines.append(f"Bpr{side}{index} spr{side}{index} 0 v={normal:.6f}+({other - normal:.6f})*v(ltphase)/{vdd}")
            lines.append(f"Rpr{side}{index} spr{side}{index} pr{side}{index} 100")
    return "\n".join(lines + reference_lines(k, b3, vcm))


def held_sources(levels, vcm):
    """Presets through 100 Ohm, and a probe source on each state node.

    The reset switches alone leave tens of kilohms in series, so a held node would move with the currents
    it takes and feed them on through the next transconductor. The probes hold every node exactly.
    """
    lines = []
    for index, level in enumerate(levels, start=1):
        for side, sign in (("p", 1), ("n", -1)):
            value = vcm + sign * level / 2
            lines.append(f"Vpr{side}{index} spr{side}{index} 0 {value:.6f}")
            lines.append(f"Rpr{side}{index} spr{side}{index} pr{side}{index} 100")
            lines.append(f"Vprobe{side}{index} xdut.x{index}{side} 0 {value:.6f}")
    return lines


def code_sources(vdd):
    names = [f"code{n}" for n in range(8)] + ["sign"] + [f"trim{n}" for n in range(6)] + ["trim_sign"]
    return "\n".join(f"V{name} {name} 0 {vdd if name.endswith('sign') else 0}" for name in names)


def reading_steps(levels, vcm, vdd, k):
    """One operating point a reading: two x1 presets, then a DAC code, a trim code and an x3 step."""
    vu = B2 / k
    settings = [("x1a", {}), ("x1b", {1: levels[1][0]}),
                ("code", {"code7": vdd}), ("trim", {"trim4": vdd}), ("x3", {3: READ_X3 * vu})]
    lines = []
    for name, changes in settings:
        lines.append(f"* reading {name}")
        for index in range(1, 5):
            level = changes.get(index, levels[0][index - 1])
            for side, sign in (("p", 1), ("n", -1)):
                lines.append(f"alter @vpr{side}{index}[dc]={vcm + sign * level / 2:.6f}")
                lines.append(f"alter @vprobe{side}{index}[dc]={vcm + sign * level / 2:.6f}")
        for pin in ["code7", "trim4"]:
            lines.append(f"alter @v{pin}[dc]={changes.get(pin, 0)}")
        lines.append("op")
        for index in range(1, 5):
            lines.append(f"let i{index} = (i(vprp{index}) + i(vprobep{index}) - i(vprn{index}) - i(vproben{index})) / 2")
            lines.append(f'echo "reading {name} {index} $&i{index}"')
    return "\n".join(lines)


def parse_readings(text):
    readings = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "reading":
            try:
                readings.setdefault(parts[1], {})[int(parts[2])] = float(parts[3])
            except ValueError:
                raise BenchError(f"unreadable reading line: {line}")
    names = ["x1a", "x1b", "code", "trim", "x3"]
    if sorted(readings) != sorted(names) or any(sorted(readings[n]) != [1, 2, 3, 4] for n in names):
        raise BenchError(f"the reading run printed {readings}")
    if not all(np.isfinite(value) for values in readings.values() for value in values.values()):
        raise BenchError(f"the reading run printed values that are not finite: {readings}")
    return readings


def predict_codes(readings, x1_a, x1_b, mean_tanh=MEAN_TANH, target=WINDOW_CENTRE):
    """Trim and fine codes that put the static forcing K at the window's centre.

    Each reading is the differential current that the cells drive into the four held state nodes. The
    x3 step gives the current of one unit of x4 rate, and the code and trim readings the step of each DAC.
    Between the two x1 presets, INT1's current changes by its own leak, and the x4 current by the mixer's
    x2 offset times tanh. The orbit weights the offsets of x1' and of the mixer by its mean tanh, so both
    are separated from the constant part and reweighted.
    """
    tanh_a = np.tanh(B2 * x1_a - B3)
    tanh_b = np.tanh(B2 * x1_b - B3)
    base = readings["x1a"]
    unit = -(readings["x3"][4] - base[4]) / (A1 * READ_X3)
    if not unit > 0:
        raise BenchError(f"an x3 step moves the x4 current the wrong way ({unit:.3g} A a unit)")
    fine_step = (readings["code"][4] - base[4]) / READ_CODE / unit
    trim_step = (readings["trim"][4] - base[4]) / READ_TRIM / unit
    if not fine_step > 0 or not trim_step > 0:
        raise BenchError(f"a DAC step has the wrong sign (fine {fine_step:.3g}, trim {trim_step:.3g} units)")

    rate_a = {index: value / unit for index, value in readings["x1a"].items()}
    rate_b = {index: value / unit for index, value in readings["x1b"].items()}
    leak1 = -(rate_a[1] - rate_b[1]) / (x1_a - x1_b)
    offset1 = rate_a[1] + leak1 * x1_a
    mixer = (rate_a[4] - rate_b[4]) / (tanh_a - tanh_b)
    constant = rate_a[4] - mixer * tanh_a
    constant += A1 * (rate_a[2] + rate_b[2]) / 2 + A2 * (rate_a[3] + rate_b[3]) / 2
    slope = mixer - B1 * offset1
    forcing = constant + slope * mean_tanh
    trim = int(np.clip(np.round((target - forcing) / trim_step), -TRIM_MAX, TRIM_MAX))
    fine = float(np.clip((target - forcing - trim * trim_step) / fine_step, -FINE_MAX, FINE_MAX))
    return {"forcing": forcing, "slope": slope, "leak1": leak1, "unit_ua": 1e6 * unit,
            "fine_step": fine_step, "trim_step": trim_step, "trim": trim, "fine": round(fine, 2)}


def read_forcing(env, folder, k, b3, vcm):
    vdd = float(env["SIGNOFF_VDD"])
    levels = [preset_levels(k, b3, (x1, 0.0, 0.0, 0.0)) for x1 in READ_X1]
    sources_text = "\n".join(held_sources(levels[0], vcm) + reference_lines(k, b3, vcm))
    deck = READING.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], parents=parents(),
                          vdd=vdd, sources=sources_text, codes=code_sources(vdd), dut=DUT,
                          steps=reading_steps(levels, vcm, vdd, k))
    text = run_ngspice(deck, folder, "reading")
    return predict_codes(parse_readings(text), *READ_X1)


def bypass(trim, code, vdd, enable=True):
    """Bypass inputs: enable, sign, eight code bits, eight fractional bits, six trim bits and trim sign."""
    sign = 1 if code >= 0 else 0
    magnitude = min(int(round(abs(code) * 256)), 255 * 256 + 255)
    trim_sign = 1 if trim >= 0 else 0
    trim_magnitude = min(abs(int(trim)), TRIM_MAX)
    bits = [int(enable), sign] + [(magnitude >> (8 + n)) & 1 for n in range(8)]
    bits += [(magnitude >> n) & 1 for n in range(8)]
    names = ["byp", "bsign"] + [f"bc{n}" for n in range(8)] + [f"bf{n}" for n in range(8)]
    trim_bits = [(trim_magnitude >> n) & 1 for n in range(6)] + [trim_sign]
    trim_names = [f"bt{n}" for n in range(6)] + ["btsign"]
    lines = [f"V{name} {name} 0 {vdd if bit else 0}" for name, bit in zip(names + trim_names, bits + trim_bits)]
    return "\n".join(lines), names, trim_names


def release_time(folder, common):
    text = run_ngspice(TIMING.format(**common), folder, "timing")
    found = [line.split()[1] for line in text.splitlines() if line.startswith("logic_release")]
    if len(found) != 1:
        raise BenchError("the timing run found no release of the preset")
    try:
        return float(found[0]) * 1e6
    except ValueError:
        raise BenchError(f"the timing run printed {found[0]} as the release time")


def settings(env, trim, code, enable=True):
    vdd = float(env["SIGNOFF_VDD"])
    bypass_lines, bypass_names, trim_names = bypass(trim, code, vdd, enable)
    din = ["d_clk", "d_rstn", "d_q5"] + [f"d_{name}" for name in bypass_names] + ["d_q4"]
    din += [f"d_{name}" for name in trim_names]
    din += ["d_q1", "d_q2", "d_q3", "d_msel0", "d_msel1"]
    # The post-processor's stream inputs are tied low and its outputs left unbridged, because the stream
    # decisions would add event times, and so another time-step sequence, to every run. It drives nothing
    # analog, and the logic bench checks it on the model's streams.
    dout = [digital for digital, _, _ in LOGIC_OUTPUTS] + [f"d_w{n}" for n in range(4)]
    wires = [f"R{volts} {volts} {pin} 1k" for _, volts, pin in LOGIC_OUTPUTS if pin]

    # d_cosim takes its vectors from the top bit down
    return dict(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], parents=parents(),
                vdd=vdd, half=vdd / 2, clock=CLOCK_NS, clock_high=CLOCK_NS / 2 - 0.1,
                clock_delay=CLOCK_NS / 2, logic_reset=LOGIC_RESET_US,
                logic_reset_edge=LOGIC_RESET_US + 1e-4, bypass=bypass_lines,
                bypass_nodes=" ".join(bypass_names), bypass_digital=" ".join(f"d_{n}" for n in bypass_names),
                trim_nodes=" ".join(trim_names), trim_digital=" ".join(f"d_{n}" for n in trim_names),
                din=" ".join(reversed(din)), dout=" ".join(reversed(dout)), logic=LOGIC,
                dout_list=" ".join(digital for digital, _, _ in LOGIC_OUTPUTS), volts_list=" ".join(volts for _, volts, _ in LOGIC_OUTPUTS),
                logic_wires="\n".join(wires), kick_width=KICK_NS, stop=LOGIC_RESET_US + 6, dut=DUT,
                # no escape stop unless run_decks asks for one
                escape_source="", escape_stop="")


def escape_lines(release, vdd, stop):
    """An escape flag and the stop that ends the run on it.

    The flag rises once any state node comes within the rail margin of a supply or the logic presets
    again after the release, the same two ends that trial_outcome and the figures look for. The flag
    must be saved, because ngspice evaluates a stop condition only on saved vectors.
    """
    if not stop:
        return "", ""
    margin = chaos.RAIL_MARGIN
    terms = [f"u({margin}-v(xdut.{node}))+u(v(xdut.{node})-{vdd - margin:.4f})" for node in chaos.STATE_NODES]
    terms.append(f"u(v(rst)-{vdd / 2})")
    source = f"Bescape escape 0 v=u(time-{(release + ESCAPE_GUARD_US) * 1e-6:.6g})*({'+'.join(terms)})"
    return source, "save v(escape)\nstop when v(escape) > 0.5"


def run_decks(env, k, b3, vcm, trim, code, release, after=None, names="abc", stop_on_escape=False):
    common = settings(env, trim, code)
    common["kick_time"] = release + KICK_AFTER_US
    common["escape_source"], common["escape_stop"] = escape_lines(release, common["vdd"], stop_on_escape)
    decks = {}
    for name, offset, kick, length in (("a", 0.0, 0.0, RUN_AFTER_US), ("b", PARTNER_MV, 0.0, PARTNER_AFTER_US),
                                       ("c", 0.0, KICK_MV, KICKED_AFTER_US)):
        if name not in names:
            continue
        common["stop"] = release + (after if after is not None else length)
        amplitude = kick * 1e-3 * C_DIFF / (KICK_NS * 1e-9)
        decks[name] = RUN.format(name=name, sources=sources(k, b3, vcm, common["vdd"], offset),
                                 kick_amp=f"{amplitude:.6g}", **common)
    return decks


def trial_outcome(path, vdd, trial, k, b3):
    """Time kept off the rails after release, x1 when the escape began and the settled x1 swing, in units.

    A code too high lets x1 itself run up to the positive rail, and a code too low lets the oscillation
    grow until another state reaches a rail while x1 is still moderate, so x1 at the escape tells the two
    apart. The lowest x1 before the escape does not, because the first swing from the preset reaches -0.2
    in both.
    """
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
    return kept, float(x1[-1]), swing


def next_codes(outcomes, trial):
    """Codes of the next round: across the band of held codes, or between the two kinds of escape.

    A code too low lets the oscillation grow until it escapes, and a code too high lets x1 run up to the
    positive rail, so the escape type brackets the codes that hold. Once some codes hold, the next round
    fills the band between the nearest escapes on either side, where the chaotic orbit is looked for.
    """
    held = sorted(code for code, (kept, _, _) in outcomes.items() if kept >= trial)
    low = [code for code, (kept, x1, _) in outcomes.items() if kept < trial and x1 < ESCAPE_LOW]
    high = [code for code, (kept, x1, _) in outcomes.items() if kept < trial and x1 >= ESCAPE_LOW]
    if held:
        below = max([code for code in low if code < held[0]], default=held[0] - 10.0)
        above = min([code for code in high if code > held[-1]], default=held[-1] + 10.0)
    else:
        below = max(low, default=-FINE_MAX)
        above = min([code for code in high if code > below], default=FINE_MAX)
    step = (above - below) / (SEARCH_RUNS + 1)
    codes = [round(below + step * (n + 1), 2) for n in range(SEARCH_RUNS)]
    return [code for code in codes if code not in outcomes]


def code_has_no_effect(outcomes, trial):
    """True when every trial escaped within a third of its length, over a spread of codes.

    Such an escape comes within about 10 to 50 units, far sooner than any offset of K within the
    fine span can move Q, so another round of codes cannot find one that holds.
    """
    return bool(outcomes) and all(kept < trial / 3 for kept, _, _ in outcomes.values())


def best_code(outcomes, trial):
    """The held code whose settled x1 swing is nearest the chaotic orbit's, else the code kept longest.

    Near the escape edge a trial can hold for its whole length while x1 already swings from rail to rail,
    and above the window the periodic orbit swings less, so neither the widest nor the narrowest swing
    marks the window.
    """
    held = [code for code, (kept, _, _) in outcomes.items() if kept >= trial]
    if held:
        code = min(sorted(held), key=lambda code: abs(outcomes[code][2] - CHAOTIC_SWING))
    else:
        code = max(sorted(outcomes), key=lambda code: outcomes[code][0])
    return code, outcomes[code][0]


def search(env, folder, k, b3, vcm, trim, predicted, release):
    """Trials around the predicted fine code in parallel, then a round across the codes that held."""
    vdd = float(env["SIGNOFF_VDD"])
    trial = TRIAL_US * 1e-6
    codes = [round(predicted + offset, 2) for offset in SEARCH_OFFSETS]
    codes = [code for code in codes if -FINE_MAX <= code <= FINE_MAX]
    outcomes = {}
    for round_index in range(SEARCH_ROUNDS):
        def one(code):
            name = f"search_{round_index}_{code:+.2f}".replace(".", "p")
            deck = run_decks(env, k, b3, vcm, trim, code, release, after=TRIAL_US, names="a",
                             stop_on_escape=True)["a"]
            run_ngspice(deck.replace("run_a.dat", f"{name}.dat"), folder, name)
            return code, trial_outcome(os.path.join(folder, f"{name}.dat"), vdd, trial, k, b3)
        with ThreadPoolExecutor(max_workers=SEARCH_RUNS) as pool:
            for code, outcome in pool.map(one, codes):
                outcomes[code] = outcome
                print(f"chaos: code {code:+.2f} kept {1e6 * outcome[0]:.2f} us, x1 at the end {outcome[1]:+.3f}, "
                      f"swing {outcome[2]:.3f}", file=sys.stderr, flush=True)
        if code_has_no_effect(outcomes, trial):
            print("chaos: every trial escaped early whatever its code, so no further round is run",
                  file=sys.stderr, flush=True)
            break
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
        prediction = read_forcing(env, folder, k, b3, vcm)
        for name in ("forcing", "slope", "leak1", "unit_ua", "fine_step", "trim_step", "trim", "fine"):
            print(f"predicted_{name} = {prediction[name]:.5g}")
        release = release_time(folder, settings(env, 0, 0.0))
        print(f"chaos: release at {release:.4f} us", file=sys.stderr)
        trim = prediction["trim"]
        code, kept = search(env, folder, k, b3, vcm, trim, prediction["fine"], release)
        print(f"found_trim = {trim}")
        print(f"found_fine = {code:.5g}")
        print(f"search_kept_us = {1e6 * kept:.5g}")
        # without a code that held, the runs end at their escape, because the rest of such a run
        # swings between the rails and the presets and takes most of the bench's time
        held = kept >= TRIAL_US * 1e-6
        decks = run_decks(env, k, b3, vcm, trim, code, release, stop_on_escape=not held)
        with ThreadPoolExecutor(max_workers=3) as pool:
            list(pool.map(lambda name: run_ngspice(decks[name], folder, f"run_{name}"), decks))
        runs = [chaos.load_run(os.path.join(folder, f"run_{name}.dat")) for name in "abc"]
        lengths = {"a": RUN_AFTER_US, "b": PARTNER_AFTER_US, "c": KICKED_AFTER_US}
        stopped = [name for name, run in zip("abc", runs) if run["time"][-1] < (release + lengths[name] - 0.01) * 1e-6]
        vdd = float(env["SIGNOFF_VDD"])
        if stopped:
            print(f"chaos: runs {', '.join(stopped)} stopped at their escape", file=sys.stderr)
            result = chaos.escape_figures(runs, vdd)
        else:
            print(f"run_a_seconds = {CPU_SECONDS['run_a']:.4g}")
            print(f"run_a_us = {release + RUN_AFTER_US:.4g}")
            result = chaos.figures(runs, vdd, KICK_AFTER_US * 1e-6, 3e-6, 2e-6, 100, 50e-9)
    except (BenchError, chaos.MeasureError, multiplier_fit.FitError) as error:
        print(f"chaos: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
