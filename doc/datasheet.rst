Torrix datasheet
================

Torrix is a hyperchaotic true random number generator for IHP SG13G2. A fully differential Gm-C realisation of the four-dimensional hyperjerk oscillator

.. code-block:: text

   x1' = x2,  x2' = x3,  x3' = x4,
   x4' = -a1·x3 - a2·x4 + b1·x2·tanh(b2·x1 - b3),   a1 = 1, a2 = 0.52, b1 = 2, b2 = 2.5, b3 = 0.55

runs on sg13_lv devices from one 1.2 V supply, with one time unit of 10 ns. Four StrongARM comparators clocked at 10 MS/s turn the four states into raw bit streams, a fifth one watches the amplitude of x1 for the amplitude hold, and a SHIFT-XOR post-processor whitens each stream. The equations and the circuit techniques follow the hidden-attractor hyperchaotic generator of Nguyen, Kaddoum, Pareschi, Rovatti and Setti (A fully CMOS true random number generator based on hidden attractor hyperchaotic system, Sections 2 and 3), carried from its low-threshold devices to the one threshold that SG13G2 offers.

The analog macro (``torrix``) holds the oscillator, the bias and the comparators. The logic (``torrix_logic``) holds the amplitude-hold controller and the post-processor, and is synthesised with your digital blocks.

Block diagram
-------------

.. code-block:: text

    preset, rst ───────────────┬──────────┬──────────┬──────────┐
                               v          v          v          v
           ┌─────────┐ x4  ┌───────┐ x3 ┌───────┐ x2 ┌───────┐ x1
      ┌───>│ INT4    ├────>│ INT3  ├───>│ INT2  ├───>│ INT1  ├──┬──> CMP1..4 ─> SHIFT-XOR ─> y1..y4
      │    │ C, CMFB │     └───────┘    └───┬───┘    └───────┘  │
      │    └─┬──┬──┬─┘                      │ x2                │
      │  -a1·x3 -a2·x4  b1·x2·tanh(b2·x1-b3)│                   │
      │      │      │    ┌───────────┐ i1 ┌─┴────────┐          │
      │  INT4 Gm, a2 ├───┤multiplier │<───┤ tanh cell│<─────────┤
      │   cell       │   │+ trim DAC │    └──────────┘          │
      │              │   └─────▲─────┘                          v
      └── hold DAC <─┴─────────┴──── hold controller <──────── CMP5 (x1 > x_th)

Each integrator is a degenerated differential transconductor with common-mode feedback, reset switches to its preset and a cap_cmim capacitor. A resistor across each output sets a designed leak of 0.012, which keeps the orbit's conserved quantity near a level set by the static forcing K into the x4 rate. The orbit is chaotic only in a window of K a few nanoamps wide, so two DACs place K there: a 6-bit and sign coarse trim at the multiplier's sum nodes and an 8-bit and sign fine DAC into the x4 node, with 8 more bits by sigma-delta.

Pins
----

Analog macro ``torrix``:

=====================  =========  ==============================================================
Pin                    Direction  Function
=====================  =========  ==============================================================
vdd, vss               supply     1.2 V analog supply (1.08 to 1.32 V) and ground
clk                    in         10 MHz comparator clock
rst                    in         holds INT1 to INT3 at their presets while high
rst4                   in         holds INT4 at its preset while high
prp1..4, prn1..4       in         preset voltages, from sources of at most 100 Ohm
refp1..5, refn1..5     in         comparator references: CMP1 to CMP4 at x = 0.07, -0.03, 0 and 0.045, CMP5 at x_th = 0.45
code0..7, sign         in         fine hold DAC code
trim0..5, trim_sign    in         coarse trim code
q1..q5                 out        comparator decisions; q1 to q4 are the raw streams
=====================  =========  ==============================================================

Logic ``torrix_logic`` (one input and one output vector, so that d_cosim keeps the port order):

===========  =========  ===================================================================
Bits         Direction  Function
===========  =========  ===================================================================
din[0]       in         clk, the comparator clock
din[1]       in         rst_n, asynchronous reset of the controller and the post-processor
din[2]       in         q5 (CMP5, x1 above x_th)
din[3]       in         bypass: load the codes below and skip the search
din[4]       in         bypass sign of the fine code
din[12:5]    in         bypass fine code, integer part
din[20:13]   in         bypass fine code, fractional part
din[21]      in         q4 (CMP4), read for the trim and also the raw stream of x4
din[27:22]   in         bypass trim code
din[28]      in         bypass trim sign
din[31:29]   in         q1 to q3, the raw streams of x1 to x3
din[33:32]   in         m_sel: 0 for m = 2, 1 for m = 6, 2 or 3 for m = 8
dout[7:0]    out        fine code to code0..7
dout[8]      out        fine sign
dout[9]      out        preset, to rst
dout[10]     out        valid
dout[16:11]  out        trim code to trim0..5
dout[17]     out        trim sign
dout[18]     out        preset4, to rst4
dout[19]     out        trim_phase: the presets must be the trim preset while it is high
dout[23:20]  out        y1 to y4, the whitened streams
===========  =========  ===================================================================

Operation
---------

Apply the supply and keep rst_n low until the bias has settled, at most 2 us after the supply reaches 90 %. The controller then presets the states for 8 clock periods and reads the trim code: with INT1 to INT3 held at the trim preset (x2 = 0, x3 = -0.024) and trim_phase high, INT4 alone is released and settles at x4 = 0.045 + K/(a2 + ε). CMP4 compares x4 with its own reference of 0.045, so its majority votes of seven decisions read the sign of K. A successive approximation over the six trim bits follows. The fine search then sweeps up from a code that is certainly low, in 4 LSB steps with trials of 150 samples each, and stops at the first trial that stays bounded. The controller adds 2 LSB and then tracks a CMP5 exceedance rate of 1/25 with a proportional-integral law. Valid rises 10 samples into tracking. After 16 consecutive exceedances the controller drops valid, presets the states and searches again.

Use the bits only while valid is high. The bits of the first microsecond after a release depend more on the preset than on noise, which is a property of any oscillator started from a fixed state.

The post-processor computes y[k] = b[k] XOR y[k-m] on each stream at every clock, with m set by m_sel. The sign-off judges the streams at m = 8. Change m_sel only while rst_n is low.

The bypass input loads a given trim and fine code and skips the search. It serves benches that run twin transients on one code, and production test.

The preset of the states is a point on the chaotic attractor, x = (0.116, -0.038, -0.144, 0.011). The stream references sit at the medians of the model's orbit, x = 0.07, -0.03, 0 and 0.045 for CMP1 to CMP4, and the hold threshold at x_th = 0.45.

Derive every preset voltage, comparator reference and x_th from a replica of the tanh cell at the operating corner, with its outputs held at 0.35 V and its inputs driven through 1 kOhm. Fit A·tanh(k·v - b3) to its differential output current over the arguments that x1 takes from -0.27 to 0.56 units, with 0.4 of argument to spare at each end. The state unit is V_u = b2/k. The presets and references of x2, x3 and x4 are x·V_u. x1's preset, CMP1's reference and x_th are (2.5·x - 0.55 + b3)/k, which is x·V_u plus the offset (b3 - 0.55)/k, so that each one gives the tanh cell the argument that the equations give x1. At tt the fit gives k = 6.611 /V and b3 = 0.568, so V_u = 378.2 mV and the offset is 2.8 mV (calibration step of the chaos bench, schematic).

Characteristics
---------------

Every figure below comes from the sign-off run of ``.ci/run`` on a fresh clone for commit 640055b (below: the sign-off run), unless a line names another run. The analog figures are ngspice simulations of the schematics with estimated wire loads; the nonlinear core is drawn, but the whole-circuit benches do not yet run on its extracted netlist. The corners are tt (27 C, 1.2 V), slow (ss devices with wcs passives, -20 C, 1.08 V) and fast (ff devices with bcs passives, 85 C, 1.32 V). A figure in bold misses its limit, and ``signoff/pending`` gives the reason and the attempts made.

.. list-table:: Whole circuit (chaos bench: runs A, B and C of the whole circuit with the logic through d_cosim)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Active streams (function_typical, function_corners)
     - **0** (nearly periodic within 2 us)
     - **0** (periodic)
     - **0** (rail to rail)
     - 4
   * - Active streams, four mismatch samples at tt (function_mismatch)
     - **0** in each
     -
     -
     - 4
   * - Divergence time of runs A and B (diverge_time)
     - 0.84 us
     - 1.11 us
     - **never**
     - at most 3 us
   * - Rail margin (diverge_bounded)
     - 496 mV
     - 404 mV
     - 130 mV
     - at least 100 mV
   * - Late swing ratio (diverge_oscillating)
     - 0.511
     - 0.593
     - 0.999
     - at least 0.5
   * - Supply current, clocked (supply_current)
     - **603.8 uA**
     -
     -
     - at most 540 uA
   * - Dominant x1 line of run A
     - 15.31 MHz
     - 12.40 MHz
     - 8.54 MHz
     -

.. list-table:: Blocks
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Integrator unity-gain frequency
     - 15.63 to 15.77 MHz
     - 12.86 to 13.17 MHz
     - 18.53 to 18.93 MHz
     - 15.1 to 16.7 at tt, 12.7 to 19.1
   * - Integrator rate match
     - -0.48 to +0.42 %
     - -1.02 to +1.31 %
     - -1.05 to +1.07 %
     - ±2 %
   * - Integrator leak
     - 0.0108 to 0.0125
     - 0.0081 to 0.0112
     - 0.0152 to 0.0159
     - 0.008 to 0.016
   * - Integrator excess phase (integrator_phase)
     - 0.09 to 0.47 deg
     - 0.05 to 0.78 deg
     - 0.04 to 0.77 deg
     - at most 3 deg
   * - a1, a2
     - 1.006, 0.523
     - 1.018, 0.521
     - 0.986, 0.532
     - 1 and 0.52 within 3 %
   * - CMFB phase margin (cmfb_stability)
     - 49.8, 56.1 deg
     - 52.6, 58.7 deg
     - 48.2, 54.9 deg
     - at least 45 deg
   * - Bias settling after the supply reaches 90 % (bias_startup)
     - 0 us
     - 0 us
     - 0 us
     - at most 2 us
   * - Squarer error, output at the sum node (squarer_error)
     - 2.94 %
     - 2.92 %
     - 3.69 %
     - at most 5 % of 4I0
   * - Multiplier gain b1 (multiplier_gain)
     - 2.027
     - 2.050
     - 2.074
     - 1.92 to 2.08
   * - Multiplier zero-input output after trim, 30 samples at tt (multiplier_zero)
     - **0.015 to 0.225 units**
     -
     -
     - ±0.01875
   * - Stream comparator offset sigma, 30 samples (comparator_offset)
     - 3.97 mV
     -
     -
     - at most 8 mV
   * - Hold comparator offset sigma, 30 samples (cmp5_offset)
     - **2.95 mV**
     -
     -
     - at most 2 mV

.. list-table:: Model and logic
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Monobit count and poker statistic of 20,000 model bits per stream at m = 8 (model_monobit, model_poker)
     - **no bits at any corner**: on the block coefficients the hold never asserts valid
     - 9,655 to 10,345; 1.03 to 57.4
     - model, model bench
   * - Model dominant x1 line against the transistors (model_agreement)
     - **no figure**, for the same reason
     - at most 15 %
     - model and schematic, agree bench at tt
   * - Failed checks of the logic bench (logic_bench)
     - 0 of 51,118 checks
     - 0
     - RTL in Icarus, logic bench
   * - Unknown outputs after reset (logic_reset)
     - 0
     - 0
     - RTL in Icarus, reset bench
   * - Routing, antenna and unrouted-net violations (flow_violations)
     - 0
     - 0
     - stock OpenROAD flow
   * - Worst setup slack at slow and fast, 5 % derate (flow_setup_slack)
     - 58.76 ns at slow, 59.50 ns at fast
     - at least 0
     - stock OpenROAD flow
   * - Worst hold slack at slow and fast, 5 % derate (flow_hold_slack)
     - 0.252 ns at slow, 0.105 ns at fast
     - at least 0
     - stock OpenROAD flow

.. list-table:: Model coefficients measured by the model bench's block runs (schematic blocks, the sign-off run)
   :header-rows: 1

   * - Coefficient
     - tt
     - slow
     - fast
   * - Integrator rates, against 15.9 MHz
     - 0.982 to 0.991
     - 0.808 to 0.827
     - 1.164 to 1.189
   * - Integrator leaks
     - 0.0108 to 0.0125
     - 0.0081 to 0.0112
     - 0.0152 to 0.0159
   * - b1, b3
     - 2.027, 0.570
     - 2.050, 0.542
     - 2.074, 0.569
   * - Multiplier phase from x1 and from x2 at 15.9 MHz
     - -7.6, -3.8 deg
     - -11.0, -2.7 deg
     - -12.0, -7.3 deg
   * - Fine DAC step, coarse trim step (units of x4 rate)
     - 8.05e-5, 0.0134
     - 8.95e-5, 0.0127
     - 8.35e-5, 0.0135
   * - State noise of x1 and of x4 (units a sample)
     - 0.0018, 0.045
     - 0.0015, 0.035
     - 0.0020, 0.049
   * - Samples with valid asserted, of 40,000
     - 0
     - 0
     - 0

Noise is an estimate. ngspice transients carry no device noise, so the transistor runs are noiseless and their randomness is that of the chaotic orbit alone. The model adds seeded state noise sized from .noise runs of an integrator and the multiplier at each corner.

Curves
------

The curves below are drawn by ``measure/datasheet_plots.py`` (``make curves``) from the sign-off run, except the layout, which the layout script draws (``make pictures``).

.. figure:: x1_tt.png

   x1 of run A of the chaos bench at tt after release (schematic, the sign-off run). The swing falls from 256 mV to 130 mV within 2 us and the orbit stays nearly periodic, so function_typical is not met at tt: the 1 mV kick 5 us after release does not separate the twin.

.. figure:: squarer_error.png

   Squarer error against the square law over ±2I0 at the three corners, with the output held at the sum node of a multiplier at zero input (schematic, squarer bench of the sign-off run).

.. figure:: tanh_transfer.png

   Tanh cell transfer at the three corners with the fitted tanh (schematic, tanh bench of the sign-off run).

The spectrum of x1 against the model's is not drawn, because the agreement bench gives no figure yet.

.. figure:: layout_tanh.png

   Layout of torrix_tanh (146.6 x 74.4 um). The squarer (layout_squarer.png) and the mixer (layout_mixer.png) are drawn by the same script.

Changes from the original design
--------------------------------

Torrix keeps the equations, the four-state topology and the m-SHIFT-XOR of the original design (A fully CMOS true random number generator based on hidden attractor hyperchaotic system, Sections 2 and 3) and changes the following.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Single-threshold sg13_lv devices throughout, and source-degenerated differential transconductors with common-mode feedback in place of inverter-based integrators
     - The original integrators need V_THn + V_THp well below the supply and rely on low-threshold devices for headroom (Section 3.1.1). SG13G2 offers one threshold per device, and at 1.08 V and -20 C an inverter-based stage has no headroom left. A degenerated NMOS pair with self-cascoded inputs keeps its Gm within the corners and sets the time unit through a rppd resistor.
   * - A 10 ns time unit (Gm = 80 uS, C = 0.8 pF differential) and sampling at 10 MS/s
     - The specification asks for four streams at 10 MS/s within 540 uA. The original ran its comparators at up to 100 MHz from 3.2 pF integrators and drew about 1.2 mW (Section 4).
   * - A designed leak of 0.012 on every integrator, set by a resistor across the output as a ratio to the degeneration resistor
     - The ideal equations conserve a quantity Q that any static forcing K moves at a constant rate, so no fixed K keeps the orbit chaotic. An equal leak on the four integrators pulls Q towards a level set by K, and chaos then lives in a window of K a few nanoamps wide. A leak left to the transistors' own gain would vary several-fold over the corners.
   * - A coarse trim DAC at the multiplier's sum nodes, a fine hold DAC into the x4 node, and the amplitude-hold controller
     - Mismatch spreads K over microamps, against a window of 6 to 12 nA. The controller reads the trim from INT4 released alone, sweeps the fine code up to the first bounded trial and then tracks CMP5's exceedances of x_th, and restarts after 16 consecutive exceedances.
   * - A balanced squarer product s(i1+i2) - s(i1) - s(i2) + s(0), with a fifth squarer as the replica at zero input
     - The single-ended product left the standing current of the squarers to cancel after the output gain. The replica tracks their moderate-inversion excess over the corners.
   * - Preset on a point of the attractor, x = (0.116, -0.038, -0.144, 0.011), with stiff preset sources and reset switches sized for each transconductor's output current
     - A preset on the line of equilibria starts a growing oscillation that escapes before Q has relaxed, and its escape edge follows tanh at the preset rather than the orbit's mean, which closes the window under a small mixer offset.
   * - Resistor-capacitor leads on the tanh cell's mirror diodes and a series rppd in INT1's capacitor
     - The multiplier's lag and INT1's excess phase narrow the chaotic band. A lead whose zero does not move with the operating point cancels most of it.
   * - A tanh pair area ratio of 3.5 for b3
     - With the ideal ratio the two sides of the pair sit at different drain voltages and b3 came out low.
   * - Hold comparators (CMP4 and CMP5) with wide preamplifier tails, and stream comparators with a low-kickback input stage and an output latch
     - The original preamplifier (Section 3.2) slewed on states that swing by hundreds of millivolts within a clock period and decided late. CMP4 reads the sign of K for the trim, so it is sized for a small offset like CMP5.
   * - Every bench voltage, preset and reference derived from a replica of the tanh cell
     - The tanh pair's slope k sets the state unit V_u = b2/k, which moves with temperature and process, so b2 is a scale and not a tolerance.
   * - The post-processor in synthesised standard cells, behind one input and one output vector together with the controller
     - The original drew it with dynamic flip-flops (Section 3.3). The standard-cell version goes through the kit's stock flow and runs in the transistor benches through d_cosim.
