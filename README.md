# Torrix

Torrix is a hyperchaotic true random number generator IP for an IHP SG13G2 image-sensor chip. A fully differential Gm-C realisation of the four-dimensional hyperjerk oscillator

    x1' = x2,  x2' = x3,  x3' = x4,  x4' = -a1·x3 - a2·x4 + b1·x2·tanh(b2·x1 - b3)

with a1 = 1, a2 = 0.52, b1 = 2, b2 = 2.5 and b3 = 0.55 runs on sg13_lv devices from one 1.2 V supply. One time unit is 10 ns. Four StrongARM comparators clocked at 10 MS/s turn the four states into raw bit streams, and a fifth one (CMP5) watches the amplitude of x1 for the amplitude hold.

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
   │   cell       │   │+ trim DAC │    └──────────┘          │
   │              │   └─────▲─────┘                          v
   └── hold DAC <─┴─────────┴──── hold controller <──────── CMP5 (x1 > x_th)
```

Each integrator carries a designed leak of 0.012 (a resistor across its output, in the same rppd as its degeneration). With that leak the conserved quantity Q of the ideal equations relaxes towards a level set by the static forcing K into the x4 rate, and the orbit is chaotic in a window of K a few nanoamps wide. Two DACs place K there: a 6-bit and sign coarse trim at the multiplier's sum nodes, ahead of its output gain, and an 8-bit and sign fine DAC into the x4 node with 8 more bits by sigma-delta. The hold controller reads the trim code from INT4 released alone from the trim preset, where x4 settles at 0.045 + K/(a2 + ε) and CMP4 compares it with its own reference of 0.045, so it reads the sign of K. It then sweeps the fine code up from a certainly low value to the first bounded trial and tracks a CMP5 exceedance rate of 1/25 with a proportional-integral law. After 16 consecutive exceedances it presets the states and searches again.

## Pins and sequencing

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V analog supply (1.08 to 1.32 V) and ground |
| clk | in | 10 MHz comparator clock |
| rst | in | holds INT1 to INT3 at their presets while high |
| rst4 | in | holds INT4 at its preset while high; low alone during the trim reading |
| prp1..4, prn1..4 | in | preset voltages, from sources of at most 100 Ohm |
| refp1..5, refn1..5 | in | comparator references: CMP1 to CMP4 at x = 0.07, -0.03, 0 and 0.045 (the medians of the model's orbit), CMP5 at the hold threshold x_th = 0.45 |
| code0..7, sign | in | fine hold DAC code |
| trim0..5, trim_sign | in | coarse trim code |
| q1..q5 | out | comparator decisions |

The logic (rtl/torrix_logic.sv) drives rst, rst4, the two codes and a trim_phase output, during which the presets must be the trim preset (x2 = 0, x3 = -0.024). Hold the logic's rst_n low until the bias has settled (2 us after the supply is up), because the logic presets the states for only 8 clock periods. The preset is the point (0.116, -0.038, -0.144, 0.011) on the attractor.

Derive every preset, reference and x_th from a replica of the tanh cell at the operating corner, with its outputs held at 0.35 V and its inputs driven through 1 kOhm. Fit A·tanh(k·v - b3) to its differential output current over the arguments that x1 takes from -0.27 to 0.56 units, with 0.4 of argument to spare at each end. The state unit is V_u = b2/k (378.2 mV at tt, where k = 6.611 /V and b3 = 0.568). The presets and references of x2, x3 and x4 are x·V_u. x1's preset, CMP1's reference and x_th are (2.5·x - 0.55 + b3)/k, which is x·V_u plus an offset of (b3 - 0.55)/k (2.8 mV at tt), so that each one gives the tanh cell the argument that the equations give x1. The figures come from the calibration step of the chaos bench at tt (schematic).

The reset switches carry each transconductor's output current while the states are held, up to 5 uA. The preset sources must therefore be stiff: through 1 kOhm the held state landed 0.02 units off in x2 and x4.

## Results

Figures are schematic simulations in ngspice 45 unless the line names the model or the RTL. ngspice transients carry no device noise, so the transistor runs are noiseless; the model's state noise is an estimate from .noise runs of an integrator and the multiplier. The chaos-bench figures at tt come from `signoff sim signoff/torrix.toml chaos --corner tt --samples 0` on the committed circuit; the block figures, and the same chaos-bench figures again, come from the whole sign-off run of `.ci/run` in a fresh clone of the committed circuit (`build/signoff/torrix/spec/table.md` and `values.csv`), except where a line names another run.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| Active streams, tt (function_typical) | 0, not met: run A settles into a nearly periodic orbit within 2 us of release, so its kicked twin does not separate | 4 | schematic, chaos bench, tt |
| Divergence time, tt (diverge_time) | 0.84 us | at most 3 us | schematic, chaos bench, tt |
| Rail margin, tt (diverge_bounded) | 496 mV | at least 100 mV | schematic, chaos bench, tt |
| Late swing ratio, tt (diverge_oscillating) | 0.511 | at least 0.5 | schematic, chaos bench, tt |
| Found codes, tt | trim 0, fine -20.35 LSB (predicted -16.78) | | schematic, chaos bench, tt |
| Supply current, tt (supply_current) | 603.8 uA, not met | at most 540 uA | schematic, chaos bench, tt |
| Active streams at slow and fast, and in the four mismatch samples (function_corners, function_mismatch) | 0, not met | 4 | schematic, sign-off run |
| Found codes at slow, at fast and in mismatch samples 1 to 4 (predicted in brackets) | slow trim 0, fine -34.27 (-17.84); fast trim 0, fine -13.38 (-14.09); samples trim 22, 9, -12 and -18 with fine -139.49, -46.65, -138.75 and -81.65 (-64.49, +8.35, -63.75, -6.65), where every trial escaped | | schematic, sign-off run |
| Dominant x1 spectral line of run A (x1_peak_mhz) | 15.31 MHz at tt, 12.40 at slow, 8.54 at fast (0.1 MHz resolution) | | schematic, sign-off run |
| t_div (diverge_time), kicked-twin separation and rail margin at slow and fast | slow 1.11 us, 0.014, 404 mV; fast 5.2 us (never diverged), 0.005, 130 mV; the samples stop at their escape (0.11 to 0.32 us), rail margin 97.2 to 98.2 mV there | | schematic, sign-off run |
| Integrator excess phase (integrator_phase) | 0.04 to 0.78 deg | at most 3 deg | schematic, sign-off run, every corner |
| Integrator unity-gain frequency | 15.63 to 15.77 MHz at tt, 12.86 to 18.93 MHz over corners | 15.1 to 16.7, 12.7 to 19.1 | schematic, sign-off run |
| Integrator rate match | within ±1.31 % | ±2 % | schematic, sign-off run |
| Integrator leak | 0.0081 to 0.0159 | 0.008 to 0.016 | schematic, sign-off run |
| a1, a2 | 0.986 to 1.018, 0.521 to 0.532 | ±3 % | schematic, sign-off run |
| CMFB phase margin (cmfb_stability) | 48.2 to 58.7 deg | at least 45 deg | schematic, sign-off run |
| Bias settling (bias_startup) | 0 us | at most 2 us | schematic, sign-off run |
| Squarer error (squarer_error), output at the sum node | 2.92 to 3.69 % | at most 5 % | schematic, squarer bench at each corner; 3.69 % on the extracted squarer, `signoff run signoff/nonlinear_core.toml` |
| Multiplier gain b1 (multiplier_gain) | 2.027 at tt, 2.050 at slow, 2.074 at fast | 1.92 to 2.08 | schematic, multiplier bench at each corner |
| Multiplier zero-input output after trim (multiplier_zero) | 0.015 to 0.225 units, not met | ±0.01875 | schematic, sign-off run, 30 samples |
| Untrimmed output over trim reach (multiplier_trim_range) | 0.07 to 0.98 | at most 1 | schematic, sign-off run, 30 samples |
| Stream comparator offset sigma (comparator_offset) | 3.97 mV | at most 8 mV | schematic, sign-off run, 30 samples |
| Hold comparator offset sigma (cmp5_offset) | 2.95 mV, not met | at most 2 mV | schematic, comparator_hold bench, 30 samples at tt |
| Model eigenvalues and hold tests | met, 2 listed misses | | model, tests/test_model.py |
| Model bits at m = 8 (model_monobit, model_poker) | no bits at tt, slow or fast, not met: on the coefficients measured by the block runs the hold never asserts valid within 40,000 samples (design notes, Model and logic) | 9,655 to 10,345; 1.03 to 57.4 | model on schematic block coefficients, model bench, sign-off run |
| Model against transistors (model_agreement) | no figure, not met, for the same reason | at most 15 % | model bench and chaos bench functions, agree bench at tt, sign-off run |
| Logic bench (logic_bench) | 0 failures in 51,118 checks | 0 | RTL in Icarus on 18,777 model samples, sign-off run |
| Reset test (logic_reset) | 0 unknown outputs in 824 checks | 0 | RTL in Icarus, sign-off run |
| Stock OpenROAD flow of the logic (flow rows) | 0 violations; setup slack 58.76 ns at slow and 59.50 at fast; hold slack 0.252 ns at slow and 0.105 at fast, 5 % derate | 0, at least 0 | ihp-sg13g2 platform, flow bench, sign-off run |
| Start-up on transistors, tt: time to valid and codes | valid 110.9 us after the logic reset, at trim 0 and fine -77 LSB; the orbit then stayed off the rails for 40.0 us (x1 swing 175 mV for 30 us, 252 mV in the last 8), and reached a rail at 151.07 us, 0.87 us after the kick, so its 10 us of chaos is not shown | | schematic before the squarer's output was cascoded, `make hold-start` (`benches/hold_start.py --read` prints the figures again from its runs); not run again since |

Rows that are not met, and parts of the specification that are not built yet, are listed with their figures and reasons in `signoff/pending`, which CI prints.

### Supply current by block at tt

| Block | Current at tt | Budget | Source |
|---|---|---|---|
| Integrators | 4 x 48.9 uA | 4 x 50 | operating point of the cell with its reference, schematic |
| Damping cell | 24.7 uA | 25 | same |
| Tanh cell | 41.9 uA | 25 | multiplier bench, tt |
| Squarers, mixer and trim DAC | 212.2 uA | 175 | multiplier bench, tt |
| Hold comparators | 2 x 11 uA | 30 for five | comparator_hold bench, tt |
| Stream comparators | 3 x 2.2 uA | | comparator bench, tt |
| Bias and hold DAC | about 102 uA by difference | 42 | whole circuit less the blocks |
| Whole circuit, clocked | 603.8 uA | 540 | chaos bench, tt |

### Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges: slow devices and cold at 1.08 V (the slow corner), fast devices and hot at 1.08 V, and passives against transistors (ss devices with bcs resistors and capacitors, ff devices with wcs).

| Block and bench | ff devices, 85 C, 1.08 V | ss devices, -20 C, 1.08 V, bcs passives | ff devices, 85 C, 1.32 V, wcs passives |
|---|---|---|---|
| Integrators (integrator) | misses: INT4 leak 0.0252 and INT1 to INT3 0.0162 against 0.016, INT4 rate -2.6 %, a1 0.965 (listed) | unity 17.9 to 18.2 MHz, rates within ±0.8 %, leak 0.0089 to 0.0116 | unity 13.5 to 13.7 MHz, rates within ±0.8 %, leak 0.0147 to 0.0150 |
| CMFB (cmfb) | 49.4 deg | 48.7 deg | 51.0 deg |
| Tanh cell and multiplier (tanh, multiplier) | b1 2.062, lag 7.4 and 3.5 deg | b1 2.119 (misses 2.08, listed), lag 19.3 and 6.5 deg | b1 2.010, lag 1.8 and 1.1 deg |
| Squarer (squarer), output at the sum node | 3.16 % | 2.92 % | 3.69 % |
| Trim DAC (multiplier) | 0.0104 units a step, monotonic | 0.0093, monotonic | 0.0124, monotonic |
| Stream comparator (comparator) | kickback 0.158 mV | 0.079 mV | 0.209 mV (misses 0.2) |
| Hold DAC (dac) | full scale 0.703 uA, DNL 0.24 LSB | 0.598 uA, DNL 0.10 LSB | 0.705 uA, DNL 0.05 LSB |
| Bias (startup) | settled before the supply reaches 90 % | same | same |

The slow corner itself is the slow and cold crossing. The passive crossings give the tanh cell and squarer exactly their slow and fast figures, because neither has a resistor or capacitor in its DC path. All of these are schematic runs of `signoff sim` on scratch configurations with the extra corners. The squarer and multiplier rows come from the cells with the cascoded squarer output; the trim DAC row comes from its reference of 0.79 uA before them, and the other rows were made while the blocks were designed, and the integrator figures come from the version just before the last sizing of INT4's leak resistor. The squarer bench was also run at ff and at ss devices, both at -20 C and 1.32 V, where the sum node sits highest: 3.37 % and 2.84 %, with the sum node at 0.883 and 0.826 V. The multiplier bench gives b1 of 1.895 and 1.867 there, below 1.92; these misses and the one at ss devices with bcs passives are listed in `signoff/pending`.

## Using the repository

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, a Python with the klayout module in `$PYTHON_EXE`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off command. `make` and `make check` install the Python packages they import when they are missing, and stop at once with a message that names any missing tool. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, and `SIGNOFF FAIL` that something else failed.

| Command | What it does |
|---|---|
| `make` | Builds the hold logic for d_cosim and the core layout, runs the chaos bench of the whole circuit at typical, and writes its bits and a plot of x1 to `build/torrix_tt/` |
| `make check` | Builds the logic, the model and the layout from source, runs `signoff run` on `signoff/nonlinear_core.toml` and `signoff/torrix.toml`, and then the project's own tests |
| `make hold-start` | Runs the hold's own search from rst on transistors at tt, then a kicked twin 150 us after the logic reset; `--read` prints the figures again from the stored runs (outside CI) |
| `make extracted-run` | Extracts the drawn tanh cell, squarers and mixer with `signoff extract`, then runs the whole circuit for 10 us after release at the slow corner (`EXTRACTED_CORNER=tt` or `fast` for the others) with those netlists in place of their schematics, at the codes that the operating-point reading predicts; prints the run's processor time (outside CI) |
| `make layout`, `make pictures` | Draws the nonlinear core into `build/layout/`, and redraws the layout pictures in `doc/` |
| `make curves` | Redraws the datasheet's curves in `doc/` from the last sign-off run in `build/signoff/torrix/spec/` |
| `make logic-bench`, `make reset-test`, `make flow` | Runs the logic bench, the Icarus reset test, or the logic through the kit's stock OpenROAD flow (into `build/flow/`), as the sign-off runs them |

While you work on one block, run its bench alone, for example `signoff sim signoff/torrix.toml integrator --corner slow --samples 0`.

## Run times

| Run | Time | Conditions |
|---|---|---|
| Whole `.ci/run` in a fresh clone | 56.6 min (make check 3,388 s) for commit 640055b, over the 40 min limit (listed in `signoff/pending` as ci_time); for 17c60f2 it failed after 75.9 min, because the chaos bench at fast had not finished within its 60-minute time-out (the machine was slower in that run: the tt bench ended at 56 min against 41), and the time-out is now 90 minutes, a change that no whole run has covered yet; this machine ran 3 us of run A at tt with the cells before the squarer's output was cascoded in 218 processor-seconds, about 1.85 times slower a microsecond than the earlier machine's 431 processor-seconds for 11 us, and the cascoded squarer adds 8 %; before, on the earlier machine, 37.9 min (make check 2,267 s) for commit 4226689, with the model, agreement, logic and flow benches at lower priority, within 40 min but over the 30-min aim; 40.0 min (make check 2,396 s) for commit 11b89c2 and 36.4 min (make check 2,177 s) for 076bbf3, the first runs with the model, agreement, logic and flow benches, which then ran at normal priority; 30.2 min (make check 1,808 s) for commit 3289116, with a copy of the shared documents beside the clone; earlier 28.0 min for 3814463 (with `make extracted-run` on one core for its first 24 min), 28.9 min for 4ca95c1, 30.4 min for b7bdf47 and 36.2 min for 8e2f31a. The run for 640055b gave the figures that this README and the datasheet quote (values.csv rows, chaos-bench and model-bench read-outs) | 8 cores, empty HOME; the chaos bench at fast, whose run A swings from rail to rail for its whole 10 us, ends last |
| Chaos bench at tt | 7.0 and 10.1 min, 21 and 30 processor-minutes, in two runs of the same search with the same figures | alone on 8 cores, `signoff sim` at tt |
| Chaos bench of one mismatch sample | about 6 processor-minutes | its runs stop at their escape |
| Agree bench at tt with its transistor runs | 2,333 processor-seconds for the search and two attempts of runs A and C (509 s search, 786 s and 1,038 s), about 27 processor-minutes when the first code passes | `signoff sim` of the agree bench on a scratch configuration whose model ran at the designed leak of 0.012, because on the block coefficients the model gives no bits and the bench skips its transistor runs (82 s in the sign-off run); once the model holds, the whole `.ci/run` grows by about that much |
| Start-up run (`make hold-start`) | 116 min, 229 processor-minutes | two runs of 158 us on two cores, with the extracted-core run on a third |
| One 10 us whole-circuit transient at the slow corner with the extracted core | 631.4 processor-seconds for 11.05 us of run A, 24.4 min for the whole `make extracted-run` (10.8 processor-minutes) | one core, beside `.ci/run` on eight; the layout of commit 3814463, extracted tanh cell, squarers and mixer (Magic's netlist), the rest from the schematics; at the predicted codes (trim 0, fine -17.84) the states stayed off the rails for the whole 10.1 us after release with an x1 swing of 0.34 units; no twin was run, so whether that orbit is chaotic is not known. On the first layout the same run took 730.5 processor-seconds and reached a rail 4.2 us after release |

## Layout

The nonlinear core (torrix_tanh, torrix_squarer and torrix_mixer) is drawn by `layout/nonlinear_core.py` with klayout.db and the kit's PCells, which reads every device size from the cell's SPICE file when it runs. `signoff/nonlinear_core.toml` judges the three cells alone: DRC, LVS, extraction and one row on each. The table comes from `signoff run signoff/nonlinear_core.toml` on the drawn cells (extracted, capacitance only), and the pictures are generated by the layout script (`make pictures`).

| Cell | Size | Extracted wiring | Row on the cell alone |
|---|---|---|---|
| torrix_squarer | 37.0 x 31.1 um | 49.0 fF | squarer_error on the extracted squarer, 3.69 % at fast |
| torrix_tanh | 146.6 x 74.4 um | 416.9 fF | tanh_area, 10,911 um2 (at most 13,000) |
| torrix_mixer | 104.5 x 145.0 um | 500.1 fF | mixer_area, 15,156 um2 (at most 21,000) |

Input pairs are common-centroid, mirrors are interdigitated with dummies at both ends, and the squarer's loop devices are neighbours in one row, all the same way round. Each net that joins two rows runs on a Metal3 spine beside its own stubs. The quiet nets (the tanh cell's mirror nodes dp and dn, the sum nodes, the squarer's input and output) keep an empty track on each side, and neighbouring fingers share their drain on those nets. The planted fault `layout_open_finger` leaves one strip of a finger unconnected and is caught by LVS.

The whole-circuit benches still simulate the schematics with estimated wire loads. On the extracted cells (`signoff sim` of the multiplier bench at tt on a scratch configuration that adds the three layout keys) the bench gives a lag at 15.9 MHz of 15.0 degrees from x1 and 10.3 from x2, against 7.6 and 3.8 on the schematic (23.7 and 15.1 on the first layout, 14.0 and 9.4 before the squarer's output was cascoded). Four attempts to retune the lead networks or the sum nodes for the extracted core did not keep the orbit chaotic at tt (design notes, Layout), so this stays listed in `signoff/pending`.

![squarer](doc/layout_squarer.png) ![tanh cell](doc/layout_tanh.png) ![mixer](doc/layout_mixer.png)

## The chaos bench

The bench fits a replica tanh cell at the corner and derives every preset and comparator reference from its slope and offset. It then reads K with every state held: probe sources on the four state nodes take the currents of the cells, at two x1 presets (tanh -0.80 and +0.30), with a fine DAC code, a trim code and an x3 step. The x3 step gives the current of one unit of rate, and the two presets separate INT1's own leak and the tanh-weighted offsets of the mixer and of INT1, which are reweighted by the orbit's mean tanh (-0.277 on the model). The predicted codes put K at the window centre of the model (-0.117 times the leak). The circuit's bounded band at tt has sat from 60 LSB below that prediction to the prediction itself as the cells changed, so six parallel trials of 1.5 us reach from 75 LSB below it to 25 above, a second round fills the band of codes that held, and the held code whose settled x1 swing is nearest the chaotic orbit's (0.8 units) is taken. When every trial of the first round escapes within 0.5 us whatever its code, as in the mismatch samples, the escape is not set by K and no second round is run. Runs A (preset), B (x1 preset 1 mV higher) and C (A kicked by 1 mV on x1 5 us after release) then share that code, with the hold tracking from it. The bench prints the predicted and the found codes side by side. The stream references sit at the medians of the model's orbit at the window centre (x = 0.07, -0.03, 0, 0.045), which a test checks.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block. Leaves: torrix_bias, torrix_integrator, torrix_gm, torrix_tanh, torrix_squarer, torrix_mixer, torrix_trim_dac, torrix_comparator, torrix_comparator_hold, torrix_hold_dac. Parents with instances only: torrix_multiplier, torrix_core, torrix |
| `benches/` | ngspice decks of the sign-off benches, the chaos, model, agreement, logic, reset and flow bench scripts with their testbenches, and the two whole-circuit runs outside the sign-off (start-up, extracted core) with their shared set-up |
| `layout/` | The layout script of the nonlinear core |
| `rtl/` | torrix_hold (amplitude-hold controller), torrix_shiftxor (post-processor) and torrix_logic (both behind one input and one output vector for d_cosim) |
| `flow/` | Configuration, constraints and hooks of the stock OpenROAD flow for the logic |
| `model/` | Real-number model of the oscillator, running the same logic under Verilator |
| `measure/` | Measurement scripts of the benches (chaos figures, tanh and multiplier fits, FIPS 140-1 tests, spectra) and the datasheet's curves |
| `signoff/` | Sign-off configurations, the copy of the locked limits, and the pending list |
| `tests/` | The project's own tests, their cases and the planted faults |
| `doc/` | Datasheet, design review, design notes and pictures |
