"""Hold controller sequences in Icarus and the d_cosim library in ngspice."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_hold_sequences(tmp_path):
    print("compiling the hold bench")
    binary = tmp_path / "hold_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "tests/cases/hold_tb.sv",
                    "rtl/torrix_hold.sv"], cwd=ROOT, check=True)
    print("running the hold bench")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=ROOT, capture_output=True, text=True,
                          check=True, timeout=120)
    print(done.stdout)
    match = re.search(r"failures = (\d+)", done.stdout)
    assert match, "bench printed no result"
    assert int(match.group(1)) == 0


def test_logic_loads_in_ngspice():
    print("building the d_cosim library")
    subprocess.run(["make", "-f", "model/model.mk", "logic_cosim"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    print("running the smoke deck")
    done = subprocess.run(["ngspice", "-b", "benches/logic_cosim_smoke.sp"], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", done.stdout, re.M))
    print(figures)
    for name in ("preset_early", "preset_late", "valid_late", "sign_late", "code_mean"):
        assert name in figures, f"{name} missing"
    assert float(figures["preset_early"]) > 1.0
    assert float(figures["preset_late"]) < 0.2
    assert float(figures["valid_late"]) > 1.0
    assert float(figures["sign_late"]) > 1.0
    assert abs(float(figures["code_mean"]) - 5.0) < 0.3
