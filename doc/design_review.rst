Design review
=============

The plan was reviewed twice before and during the first transistor cut. Each finding is a case that fails in the plan as first written, with its fix and the test or run that covers it. Findings R1 to R8 came from the review of the architecture. Findings S1 to S6 came from a second review of the plan and the specification, made by reading and hand calculation, and were then checked against the blocks as far as they are built.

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
