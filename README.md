# Torrix

Torrix is a hyperchaotic true random number generator IP for an IHP SG13G2 image-sensor chip. A fully differential Gm-C realisation of the four-dimensional hyperjerk oscillator

    x1' = x2,  x2' = x3,  x3' = x4,  x4' = -a1·x3 - a2·x4 + b1·x2·tanh(b2·x1 - b3)

with a1 = 1, a2 = 0.52, b1 = 2, b2 = 2.5 and b3 = 0.55 runs on sg13_lv devices from one 1.2 V supply. One time unit is 10 ns. Four StrongARM comparators clocked at 10 MS/s turn the four states into raw bit streams, and a fifth one (CMP5) watches the amplitude of x1 for the amplitude hold. The hold controller keeps the conserved quantity Q of the equations inside its chaotic band through a bipolar current DAC into the x4 node.

```
 preset, rst ───────────────┬──────────┬──────────┬──────────┐
                            v          v          v          v
        ┌─────────┐ x4  ┌───────┐ x3 ┌───────┐ x2 ┌───────┐ x1
   ┌───>│ INT4    ├────>│ INT3  ├───>│ INT2  ├───>│ INT1  ├──┬──> CMP1..4 ─> q1..q4
   │    │ C, CMFB │     └───────┘    └───┬───┘    └───────┘  │
   │    └─┬──┬──┬─┘                      │ x2                │
   │  -a1·x3 -a2·x4  b1·x2·tanh(b2·x1-b3)│                   │
   │      │      │    ┌───────────┐ i1 ┌─┴────────┐          │
   │  INT4 Gm, a2 ├───┤multiplier │<───┤ tanh cell│<─────────┤
   │   cell       │   │4 squarers │    └──────────┘          │
   │              │   └───────────┘                          v
   └── hold DAC <─┴──────── hold controller <──────── CMP5 (x1 > x_th)
```

## Results

Every figure below comes from a schematic simulation in ngspice 45 (no layout is drawn yet) or from the real-number model, as the table says. The run is the sign-off bench named in the first column, at the corner given.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| Whole circuit works (function_typical) | 4 active streams (58, 65, 48 and 25 ones in 100 bits) | 4 | schematic, chaos bench, tt |
| Kicked twin separation, 1 mV on x1 5 us after release | 0.50 of the x1 swing within 3 us | ≥ 0.3 | schematic, chaos bench, tt |
| Divergence time of runs A and B (diverge_time) | 0.70 us | ≤ 3 us | schematic, chaos bench, tt |
| Least distance of a state from a rail (diverge_bounded) | 486 mV | ≥ 100 mV | schematic, chaos bench, tt |
| Late swing ratio (diverge_oscillating) | 0.89 | ≥ 0.5 | schematic, chaos bench, tt |
| Hold code found by the bench, loaded through the bypass | +0.87 LSB (about +2 nA into x4) | | schematic, chaos bench, tt |
| Analog supply current (supply_current) | 675 uA, not met | ≤ 540 uA | schematic, chaos bench, tt |
| Integrator excess phase (integrator_phase), INT1 to INT4 | 0.35, 0.07, 0.40, 0.36 deg (magnitudes) | ≤ 3 deg | schematic, integrator bench, tt |
| Integrator DC gain, INT1 to INT4 | 38.2, 38.2, 38.2, 34.5 dB | 60 dB in the architecture, not met | schematic, integrator bench, tt |
| Integrator Gm | 80.0 uS | 80 uS | schematic, integrator bench, tt |
| CMFB phase margin (cmfb_stability) | 51.5 to 60.6 deg | ≥ 45 deg | schematic, cmfb bench, tt |
| Bias settling after the supply ramp (bias_startup) | 0 us (settled before the supply reaches 90 %) | ≤ 2 us | schematic, startup bench, tt |
| Tanh slope and offset | 6.15 /V (V_u = 406 mV), b3 = 0.553 | b3 0.55 ± 0.02 | schematic, tanh bench, tt |
| Squarer error (squarer_error) | 1.96 % of 4I0 | ≤ 5 % | schematic, squarer bench, tt |
| Multiplier gain b1 (multiplier_gain) | 1.992 | 1.92 to 2.08 | schematic, multiplier bench, tt |
| Multiplier lag at 15.9 MHz from x1 and x2 | 5.0 and 1.8 deg | | schematic, multiplier bench, tt |
| Multiplier zero-input output (multiplier_zero) | 1.3e-10 units nominal; 0.036 to 0.28 units in mismatch samples, not met | ±0.01875 units | schematic, multiplier bench, tt |
| Stream comparator offset sigma (comparator_offset) | 3.97 mV over 30 samples | ≤ 8 mV | schematic, comparator bench, tt |
| CMP5 offset sigma (cmp5_offset) | 1.68 mV over 30 samples | ≤ 2 mV | schematic, comparator_hold bench, tt |
| Comparator kickback per decision | 0.139 mV (stream), 0.149 mV (CMP5) | < 0.2 mV | schematic, comparator benches, tt |
| Hold DAC full scale and step | 0.602 uA, 2.36 nA | ±0.6 uA | schematic, dac bench, tt |
| Eigenvalues at x1 = 0 | -0.8104 and 0.1452 ± 1.1019i within 1 % | 1 % | model, tests/test_model.py |

Rows that are not met, and parts that are not built yet, are listed with their figures and reasons in `signoff/pending`, which CI prints.

## Using the repository

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list, and `SIGNOFF FAIL` that something else failed.

| Command | What it does |
|---|---|
| `make` | Builds the hold logic for d_cosim, runs the chaos bench of the whole circuit at typical, and writes its bits and a plot of x1 to `build/torrix_tt/` |
| `make check` | Builds the logic and the model from source, runs `signoff run signoff/torrix.toml` whole, and then the project's own tests |

While you work on one block, run its bench alone, for example `signoff sim signoff/torrix.toml integrator --corner slow --samples 0`.

## Run times

| Run | Wall time | Conditions |
|---|---|---|
| One 10 us whole-circuit transient at the slow corner (`signoff sim signoff/torrix.toml transient --corner slow --samples 0`) | 3 min 42 s | schematic, one ngspice thread, nothing else running |
| Chaos bench at tt (`make`), 18 search trials and runs A to C | 15 min 45 s | six ngspice threads |
| Chaos bench at slow and at fast, run side by side | 23 min 12 s and 21 min 42 s | twelve ngspice threads on eight cores |
| Whole sign-off, `signoff run signoff/torrix.toml` | SIGNOFF_TIME | SIGNOFF_CONDITIONS |

The whole sign-off runs the chaos bench seven times (three corners and four mismatch samples), so it takes well over the 30 minutes that CI aims at.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block. Leaves: torrix_bias, torrix_integrator, torrix_gm, torrix_tanh, torrix_squarer, torrix_mixer, torrix_comparator, torrix_comparator_hold, torrix_hold_dac. Parents with instances only: torrix_multiplier, torrix_core, torrix |
| `benches/` | ngspice decks of the sign-off benches, and the chaos bench script, which runs the whole circuit with the hold logic through d_cosim |
| `rtl/` | torrix_hold (amplitude-hold controller) and torrix_logic (the logic behind one input and one output vector for d_cosim) |
| `model/` | Real-number model of the oscillator, running the same torrix_hold RTL under Verilator |
| `measure/` | Measurement scripts of the benches (chaos figures, tanh and multiplier fits, FIPS 140-1 tests) |
| `signoff/` | Sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | The project's own tests, their cases and the planted faults |
| `doc/` | Design review and design notes |

## The chaos bench

The bench fits a replica tanh cell at the corner and derives every preset and comparator reference from its slope and offset, because the tanh slope sets the voltage of one state unit (V_u = b2/k). It then finds the hold code of the corner or mismatch sample: rounds of six parallel trials from the preset, each 3 us long with the given code loaded through the bypass input, bracket the codes that keep the states from the rails between those that escape low (a growing oscillation with a deep negative swing of x1) and those that escape high (x1 running to the positive rail). Of the codes that hold, the one with the widest x1 swing is taken, because with the integrators' leak the chaotic codes are the lowest that hold and the orbit above them is periodic. Runs A (preset), B (partner, x1 1 mV away) and C (A with a 1 mV kick on x1 5 us after release) then share that code, with the hold tracking from it. The stream references sit at the medians of the ideal chaotic orbit of the model (x = 0.07, -0.03, 0, 0.045), which a test checks.
