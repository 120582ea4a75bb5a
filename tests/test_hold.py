"""Hold controller sequences in Icarus and the d_cosim library in ngspice."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# torrix_logic vectors, bit by bit from bit 0
INPUTS = (["clk", "rstn", "q5", "byp", "bsg"] + [f"bc{i}" for i in range(8)]
          + [f"bf{i}" for i in range(8)] + ["q4"] + [f"bt{i}" for i in range(6)] + ["bts"]
          + ["q1", "q2", "q3", "ms0", "ms1"])
OUTPUTS = ([f"c{i}" for i in range(8)] + ["sgn", "pre", "val"] + [f"t{i}" for i in range(6)]
           + ["tsg", "pre4", "tph"] + [f"w{i}" for i in range(4)])


def test_hold_sequences(tmp_path):
    print("compiling the hold bench")
    binary = tmp_path / "hold_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "tests/cases/hold_tb.sv",
                    "rtl/torrix_logic.sv", "rtl/torrix_hold.sv", "rtl/torrix_shiftxor.sv"], cwd=ROOT, check=True)
    print("running the hold bench")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=ROOT, capture_output=True, text=True,
                          check=True, timeout=120)
    print(done.stdout)
    assert "phase: bypass" in done.stdout
    match = re.search(r"failures = (\d+)", done.stdout)
    assert match, "bench printed no result"
    assert int(match.group(1)) == 0


def smoke_deck(library):
    """Deck that runs torrix_logic with bypass codes +5 and trim +3 and no exceedances."""
    levels = {name: "lo" for name in INPUTS}
    levels.update(clk="clka", rstn="rstna", byp="hi", bsg="hi", bc0="hi", bc2="hi", bt0="hi", bt1="hi", bts="hi", ms1="hi")
    bits = lambda prefix, names: " ".join(f"{prefix}{name}" for name in names)
    measures = [f"meas tran m_{name} avg v({name}) from=5u to=6u" for name in OUTPUTS]
    return f"""Torrix logic through d_cosim, smoke test

Vhi hi 0 1.2
Vlo lo 0 0
Vclk clks 0 PULSE(0 1.2 50n 100p 100p 49.8n 100n)
Rclk clks clka 1k
Vrst rsts 0 PWL(0 0 300n 0 300.1n 1.2)
Rrst rsts rstna 1k

Abridge [{" ".join(levels[name] for name in INPUTS)}] [{bits("d_", INPUTS)}] tobits
.model tobits adc_bridge in_low=0.6 in_high=0.6

* vectors listed from their top bit, as d_cosim expects
Adut [{bits("d_", reversed(INPUTS))}] [{bits("d_", reversed(OUTPUTS))}] logic
.model logic d_cosim simulation="{library}"

Aout [{bits("d_", OUTPUTS)}] [{" ".join(OUTPUTS)}] tovolts
.model tovolts dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 1n 6u
meas tran preset_early find v(pre) at=0.8u
meas tran preset4_early find v(pre4) at=0.8u
meas tran phase_max max v(tph) from=0 to=6u
{chr(10).join(measures)}
let code_mean = (m_c0 + 2*m_c1 + 4*m_c2 + 8*m_c3 + 16*m_c4 + 32*m_c5 + 64*m_c6 + 128*m_c7)/1.2
let trim_mean = (m_t0 + 2*m_t1 + 4*m_t2 + 8*m_t3 + 16*m_t4 + 32*m_t5)/1.2
echo "preset_early = $&preset_early"
echo "preset4_early = $&preset4_early"
echo "phase_max = $&phase_max"
echo "preset_late = $&m_pre"
echo "preset4_late = $&m_pre4"
echo "valid_late = $&m_val"
echo "sign_late = $&m_sgn"
echo "trim_sign_late = $&m_tsg"
echo "code_mean = $&code_mean"
echo "trim_mean = $&trim_mean"
.endc
.end
"""


def test_logic_loads_in_ngspice(tmp_path):
    print("building the d_cosim library")
    subprocess.run(["make", "-f", "model/model.mk", "logic_cosim"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    deck = tmp_path / "logic_smoke.sp"
    deck.write_text(smoke_deck(ROOT / "build" / "logic" / "torrix_logic.so"))
    print("running the smoke deck")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)
    figures = {key: float(value) for key, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)$", done.stdout, re.M)}
    print(figures)
    names = ("preset_early", "preset4_early", "phase_max", "preset_late", "preset4_late",
             "valid_late", "sign_late", "trim_sign_late", "code_mean", "trim_mean")
    for name in names:
        assert name in figures, f"{name} missing"
    assert figures["preset_early"] > 1.0 and figures["preset4_early"] > 1.0
    assert figures["phase_max"] < 0.2
    assert figures["preset_late"] < 0.2 and figures["preset4_late"] < 0.2
    assert figures["valid_late"] > 1.0
    assert figures["sign_late"] > 1.0
    assert figures["trim_sign_late"] > 1.0
    # +5 LSB less the integral drift of about 0.25 LSB without exceedances
    assert abs(figures["code_mean"] - 4.8) < 0.3
    assert abs(figures["trim_mean"] - 3.0) < 0.05
