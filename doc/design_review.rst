Design review
=============

The plan was reviewed twice before and during the first transistor cut, and once more after it. Each finding is a case that fails in the plan as first written, with its fix and the test or run that covers it. Findings R1 to R8 came from the review of the architecture. Findings S1 to S6 came from a second review of the plan and the specification, made by reading and hand calculation, and were then checked against the blocks as far as they are built.

Status words: *fixed* (the design changed and a test or run shows it), *handled* (the design already dealt with it), *open* (listed in ``signoff/pending``), *not built* (the part does not exist yet, and the rule is written into its description).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Static offsets drift Q at K = o_x4 + a1·o2 + a2·o3 + 0.5·o1. A 2 mV input offset of INT2 alone moves Q out of the chaotic band in about 40 units, far beyond a ±40 nA hold DAC.
     - serious
     - Offset budget of 1 mV sigma a transconductor, hold DAC of ±0.6 uA with 8 bits and sign, start-up search before any bit counts.
     - DAC bench (``dac``). Model tests of the search at K = ±4 sigma. ``function_mismatch`` is open, and on transistors the chaos bench finds each code by parallel bypass trials, because the search takes about 2,000 samples.
   * - R2
     - An integral-only hold loop has no damping but the leak, so Q oscillates and escapes after 8,000 to 25,000 units.
     - serious
     - Proportional-integral tracking, gains chosen on the model.
     - Model tests of the hold (``tests/test_hold.py``, ``tests/test_model.py``). Four hold cases still fail and are listed as open.
   * - R3
     - The hold threshold had no error budget. A CMP5 offset of -12 mV sets Q in the quasi-periodic region, +16 mV lets the trajectory escape.
     - serious
     - x_th derived from the measured tanh slope, CMP5 sized for 2 mV sigma, threshold error within ±0.02 units at 3 sigma.
     - ``comparator_hold`` bench with the project row ``cmp5_offset`` (1.68 mV sigma over 30 samples at tt).
   * - R4
     - The chaos figures passed on runs that had lost chaos, and the autocorrelation test of the agreement bench rejected the ideal orbit.
     - serious
     - A twin run kicked by 1 mV on x1 5 us after release must separate by 30 % of the x1 swing within 3 us. Streams count as active only then.
     - ``chaos`` bench (``measure/chaos.py`` and its tests). The agreement bench is not built.
   * - R5
     - The tanh slope moves +18.6 % at -20 C and -16.2 % at 85 C, so fixed presets and references leave the band.
     - serious
     - b2 is the scale (V_u = b2/k). The chaos bench fits a replica tanh cell at each corner and derives every preset and reference from its slope and offset.
     - ``chaos`` bench at every corner, ``tanh`` bench.
   * - R6
     - The zero-input output of s(i1+i2) - s(i1) - s(i2) + s(0) is a difference of four currents near I0, scaled up about 24 times.
     - serious
     - Balanced form (see S2) with a replica squarer that sets the pedestal.
     - ``multiplier`` bench with the project rows ``multiplier_zero`` and ``multiplier_gain``.
   * - R7
     - The candidate preset x1 = -0.01 lay 0.0011 in Q from periodic windows.
     - minor
     - Preset x1 = -0.006 and partner -0.0035, both in the chaotic stretch from -0.008 to -0.002.
     - Model test of the preset and partner. ``diverge_time`` on transistors.
   * - R8
     - The CPU budget counted one whole-circuit run, while the limits produce about 25.
     - minor
     - Twin runs share one code, ``function_mismatch`` has four samples, one 10 us transient must take at most 5 minutes at the slow corner.
     - Run times recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - S1
     - Thermal noise of the five transconductors random-walks Q by about 0.0015 a sample, so Q can leave the band between two CMP5 exceedances. Transients in ngspice are noiseless, and the model had no noise.
     - serious
     - Open. The model now adds a seeded noise step of 0.0008 units a sample to every state. With it the hold loses the band in the model hold test, so the loop needs more information than exceedances at 1/32 give.
     - Model hold test with noise, listed as a miss. No transistor run contains noise.
   * - S2
     - The form s(i1+i2) - s(i1) - s(i2) + s(0) cancels only common errors, so 0.5 % random error in each path leaves about 1.2 uA at x4, beyond the hold DAC.
     - serious
     - Open. The multiplier uses the balanced form s(i1+i2) + s(-i1-i2) - s(i1-i2) - s(i2-i1) = i1·i2/(2·I0) with a replica squarer, but pedestal and mirror mismatch still leave 0.036 to 0.65 units at zero input over 30 samples.
     - Project row ``multiplier_zero`` with 30 mismatch samples, open.
   * - S3
     - After an escape to the rails the states stay clipped, CMP5 reads 1 forever, and SHIFT-XOR hides the constant raw stream.
     - serious
     - Fixed in the controller. After 16 consecutive exceedances it drops ``valid``, presets the states and searches again.
     - Model test of a forced escape. The chaos bench counts such restarts on transistors. No transistor run starts from an escape, and the post-processor is not built.
   * - S4
     - Successive approximation cannot tell a code that is too high from one that is too low, because both trials escape to the positive rail.
     - serious
     - Fixed. The search sweeps up from the code that forces Q down and stops at the first trial without an escape.
     - Model tests of the search at K = ±4 sigma.
   * - S5
     - Three degrees of excess phase raise the growth rate at x1 = 0 as if a2 were a third lower, and lag at INT1 breaks the conservation of Q.
     - serious
     - Fixed in the circuit. A rppd in series with each integrating capacitor cancels most of the lag (0.07 to 0.40 degrees at tt). The model does not carry the remaining phase or the multiplier's delay yet.
     - ``integrator`` bench and ``chaos`` bench. The model part is open.
   * - S6
     - One DAC step (7e-5 units) cannot hold Q for 10 us, and nothing finds the code of a corner or a mismatch sample.
     - serious
     - Fixed. Eight fractional code bits are applied by first-order sigma-delta at the comparator clock, on the tracking accumulator and on the bypass input. The chaos bench finds the code of each corner and sample by rounds of parallel bypass trials.
     - ``chaos`` bench at every corner and sample. Bench search tests (``tests/test_chaos_search.py``).

Review after the first transistor cut
-------------------------------------

The first cut met chaos at typical only. Its figures, and fourth-order Runge-Kutta runs of the equations with leak, static forcing K and seeded noise, were read against the plan, and the plan was revised. A reviewer who had no part in the revision then read it. Findings R9 to R18 and their status follow; R19 and R20 were found later, in the squarer bench and in the documents.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - R9
     - With integrators of 60 dB or more no fixed K keeps chaos. At a leak of 0.005 the chaotic window of K is 6 nA wide, at 0.0126 it is 12 nA, and at 0.025 there is none. Leak on INT1 alone leaves almost none.
     - serious
     - A designed equal leak of 0.012, set by a resistor across each integrator output as a ratio to its degeneration resistor, on a transconductor of at least 50 dB. Fixed in the circuit: eight rppd segments across each output give leaks of 0.0108 to 0.0125 at tt, 0.0081 to 0.0112 at slow and 0.0152 to 0.0159 at fast with the real loads. The transconductor reaches only 42 to 50 dB of its own gain, so about 0.005 of the leak is not a resistor ratio (open).
     - ``integrator`` bench (project row ``integrator_leak`` at every corner). Model hold tests at leaks of 0.008, 0.012 and 0.016 and at unequal leaks (``tests/test_model.py``).
   * - R10
     - The multiplier's zero-input output spread over 0.036 to 0.65 units in 30 samples, against ±0.019 units of hold DAC span, and two of four mismatch samples escaped at every code.
     - serious
     - A coarse trim DAC (``torrix_trim_dac``) at the multiplier's sum nodes, ahead of its output gain. Partly fixed. The 6-bit trim (0.0134 units a step at tt) reaches every one of 30 samples, but spans only ±3.0 sigma of the untrimmed output, and after the trim the residual moves with x1, so ``multiplier_zero`` misses in 29 of 30 samples (open).
     - ``multiplier`` bench with the rows ``multiplier_zero`` (after the trim) and ``multiplier_trim_range`` over 30 samples. ``function_mismatch``.
   * - R11
     - The integrators ran at 11.6 to 14.8 MHz with estimated loads, and the x1 spectrum peaked at 11.8 MHz against 15.6 MHz for the equations.
     - serious
     - Each integrator at 15.9 MHz within ±5 % at tt and ±20 % at the corners, loaded by its real following cells, the four matched within ±2 %. Fixed. With per-instance capacitors the unity-gain frequencies are 15.63 to 15.77 MHz at tt, 12.9 to 13.2 at slow and 18.5 to 18.9 at fast, matched within ±1.3 %.
     - ``integrator`` bench with the rows ``integrator_rate_match`` and ``integrator_unity``.
   * - R12
     - The hold's set point was chosen on the ideal plant. With the circuit's leaks Q settled at -0.160 to -0.129, and with noise valid held for 8,878 of 20,000 samples.
     - serious
     - Search for any bounded code, then track into the window. The set point is now 1/25, which lies mid-window on the leaky model at leaks of 0.008 to 0.016 (exceedance fractions of 0.039 to 0.045 there). Fixed on the model.
     - Model tests of 200,000 units from rst with the hold's own search. The transistor start-up run (``make hold-start``) is recorded in the README.
   * - R13
     - The sign-off took 100 minutes, because each chaos bench ran 18 search trials of 3 us.
     - serious
     - The chaos bench reads K from operating points with every state held, predicts the trim and fine codes, and runs one or two rounds of six 2 us trials around them. Fixed in the bench. The time of the whole ``.ci/run`` is in the README.
     - The run time of ``.ci/run`` recorded in the README.
   * - R14
     - CMP5 reads 0 and then sticks at 1 for escapes of either kind, so a successive approximation on it steps the wrong way.
     - serious
     - The trim code comes from the INT4-alone reading on CMP4, and the fine search sweeps up from a certainly low code to the first bounded trial. Fixed in the controller and the model.
     - Model tests at K of ±4.5 sigma and at the leak range. Controller bench (``tests/cases/hold_tb.sv``).
   * - R15
     - From the old preset (-0.006, 0.005, 0, 0) the orbit escapes within about 45 units, and with 0.32 mV of mixer offset, b1 at +4 % or one leak of 0.016 no code was chaotic from it.
     - serious
     - The preset is now (0.116, -0.038, -0.144, 0.011) on the attractor, with the twin 1 mV higher in x1. On the model the window stays 11 to 16 nA wide from both in the three cases. On transistors the presets must come through low impedance, because the reset switches carry each transconductor's current (see the design notes).
     - Model test of the window from the preset and its twin. ``chaos`` bench at every corner and sample.
   * - R16
     - A one-point reading of K weights the mixer's x2 offset and INT1's offset by tanh at the preset instead of the orbit's mean tanh, about -0.27, so the code lands 30 to 40 nA high at 1 mV of mixer offset.
     - serious
     - The chaos bench reads at two x1 presets (tanh -0.80 and +0.30), separates INT1's own leak, and reweights the tanh-weighted part by the model's mean tanh (-0.277 at a leak of 0.012). Fixed in the bench. At tt the circuit's bounded band still sat 30 to 60 LSB below the prediction, so the first round of trials reaches 75 LSB below it.
     - ``chaos`` bench, which prints the predicted and found codes side by side. ``tests/test_chaos_search.py`` checks the prediction on readings with a known answer.
   * - R17
     - CMP4's offset moves the trim target by 43 nA per mV, so a stream comparator of 8 mV sigma puts a die at 2 sigma outside the fine span.
     - serious
     - CMP4 is a ``torrix_comparator_hold`` like CMP5. Its 16x tails, needed to decide the fast states at all, leave 2.95 mV sigma against 2 mV, so this is open.
     - ``comparator_hold`` bench with the row ``cmp5_offset``, which holds CMP4 and CMP5 alike. ``function_mismatch``.
   * - R18
     - The block budgets added up to 517 uA against a claimed 500 uA and 40 uA of margin.
     - minor
     - Integrators at 50 uA each, 497 uA in all. Integrators at 48.9 uA each. The tanh cell (41.9 uA) and the multiplier (212.2 uA) are over their budgets, so ``supply_current`` is open.
     - ``supply_current`` and the README's table of currents by block.
   * - R19
     - The squarer bench held its output at 0.6 V; the sum node sits at 0.55 to 0.90 V, and channel-length modulation gave 6.47 % at fast.
     - serious
     - Output mirror cascoded from iref: 3.69 % at fast. Fixed.
     - ``squarer`` bench at the sum node.
   * - R20
     - The datasheet gave the presets and x_th as multiples of V_u, no CMP4 reference, and function_typical as met at tt, where run A turns periodic.
     - serious
     - Derivation and references written in. function_typical is open.
     - ``chaos`` bench at tt.
