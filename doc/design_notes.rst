Design notes
============

Each entry is a failure met while the blocks were designed or assembled, with what caused it and how it was fixed. Figures come from schematic simulations at the typical corner unless a corner is named.

Integrators and damping cell
----------------------------

Plain input pair gave too little DC gain
   A degenerated NMOS pair with cascoded PMOS loads gave far less gain than the loads allow, because the pair's own output resistance at L = 0.5 um is low. Each input device became a self-cascode (a 1 um top device over a 0.5 um bottom one on the same gate), which raised the gain to 38 dB without another bias line.

Tail resistors left no headroom at the slow corner
   NMOS tail current sources with the input pair at vcm needed more than the 0.25 V left at 1.08 V and -20 C. Plain rppd tails fixed the headroom but let the output common mode follow the input common mode. INT3 and INT4, which feed each other, then latched with both outputs at a rail. The tails went back to current sources with L = 2 um, vcm was raised to follow the pair's gate-source voltage (a replica of four input fingers in the bias), and the CMFB now controls the whole load current.

CMFB offset from unequal drain voltages
   The CMFB pairs had the output halves' drains at vdd and the reference halves' drains on the load diode. DIBL then shifted the output common mode by about 30 mV. A matching diode (cmx) on the output halves gives both halves the same drain voltage.

CMFB phase margin with the load-mirror pole
   The common-mode loop crossed near the pole of the load mirror and missed the 45 degree margin. A 0.38 pF capacitor from each output to vss moves the crossing down, and the margin is now 51 to 62 degrees over the three corners.

Excess phase of INT1 broke the conservation
   The integrators met the 3 degree limit with 0.8 to 2.4 degrees at tt, yet a numerical integration of the equations with these lags found no hold code that keeps the ideal system in its chaotic band. Lag at INT1 is the worst, because x1 then trails the x2 that the multiplier sees, and half a degree there already narrows the band. A rppd of about 2 kOhm in series with each half of the floating capacitor places a zero near the non-dominant poles. The excess phase is now 0.07 to 0.40 degrees at tt, at most 1.98 degrees at the slow corner (a lead) and 0.91 degrees at the fast one, as magnitudes from the integrator bench.

Self-cascode gain short of 50 dB
   With equal W/L in both devices of the self-cascode, the bottom device sat deep in triode and the pair stopped at 38 dB. A narrow bottom device under a wide top one raised it to 46 dB. Reaching 50 dB needed a top twice as wide and as long, which put about 0.3 pF more on the previous integrator, more than INT3 can absorb while it drives two inputs. The pair's own output conductance therefore sets about 0.005 of the 0.012 leak, and the leak resistor the rest.

CMFB margin with longer loads
   Lengthening the PMOS loads to 1 um put their gate capacitance on the CMFB diode node, and the phase margin fell to 26 degrees. The loads went back to 0.5 um and the common-mode capacitors grew to 19 um, which gives at least 48 degrees at every corner and crossing.

a2 off in the integrator bench
   In the bench a2 ran from 0.445 to 0.593 over the corners, because the damping copy was fed from an ideal 10 uA source while the integrators were fed from torrix_bias. With copies that follow the bias it stays within 0.521 to 0.532.

Damping cell counted twice
   Splitting the damping cell into a reading half and a driving half in the bench counted its gate-drain capacitance twice, while in the core it sits on one x4 node. The bench now places the cell exactly as the core does and removes its transconductance from INT4's response with an identical copy.

INT4 leak at the fast corner
   The output conductance of the damping cell and the multiplier grows at fast and hot, and the multiplier's standing-current loop raised its share to about 0.4 uS. INT4's leak resistor is longer than the others' (1000 um segments against 400 um), which holds its leak at 0.0110 at tt and 0.0159 at fast.

Operating point at ff with wcs passives
   The integrator bench's operating point failed at one crossing, with the trouble in the bias loop. Running the open-output AC analysis first and a nodeset on the bias fixed it.

Tanh cell and multiplier
------------------------

Squarer reference left floating
   The first squarer netlist did not connect its reference input to the reference current, so the squarers had no defined I0. The reference is now fed by a PMOS copy of the mixer's reference.

Zero-input output of the multiplier
   The form s(i1+i2) - s(i1) - s(i2) + s(0) left the standing current of four squarers, each near I0, to cancel after a large output gain. A fifth squarer at zero input now sets the sum-node pedestal as a replica, so its moderate-inversion excess tracks the others over the corners.

Tanh offset moved by the drain voltages
   With an area ratio of exactly 3.0, b3 came out low, because the two sides of the pair sit at different drain voltages. An area ratio of 3.5 gives b3 = 0.557 at tt and stays within ±0.02 at the slow and fast corners.

Gain lost at the sum nodes
   In the fast multiplier the sum-node diodes first ran at about 1.7 uA, and the output conductance of the squarer outputs and pedestals took about 30 % of the signal, so b1 came out near 1.0. A larger standing current at the sum nodes and cascoded diodes restored b1 = 1.99.

Output mirror ratio off with short channels
   With short-channel mirrors the diodes and the output devices sat at different drain voltages, which put the output ratio about 18 % off and later left a 20 uA common-mode error. Cascoded diodes on the bias used by the outputs, and regulated NMOS cascodes on both output paths, fixed it.

Multiplier output conductance
   The output conductance at each x4 node was about 1.9 uS, because the intrinsic gain of these devices is only 20 to 30 at any length. Regulated cascodes on the NMOS side brought it to 0.13 to 0.18 uS. The PMOS side has no headroom for regulation and keeps a plain cascode.

x2 passed through the multiplier under mismatch
   With mismatch the multiplier adds a term c x2 to the x4 rate that tanh does not weight and no static trim can cancel. The multiplier bench prints c as x2_feed_units, the slope of the output against x2 where the fitted tanh crosses zero. Over 30 samples at tt its sigma is 0.160 (worst -0.363). RK4 runs of the leaky equations from the preset keep a chaotic window for c down to -0.133, but from -0.134 every K escapes within 22 to 26 units, as the mismatch samples of the chaos bench do. Positive c up to +1.0 only moves the window to lower K. Single samples rerun with groups of devices free of mismatch traced c to the gain error between the two copies of each V-I mirror diode (sigma about 0.10) and to the squarers' reference loops (about 0.11). V-I mirrors of 3/0.5 um in two fingers, with the lead capacitors retuned, cut the sigma to 0.126, but together with the bias current cut the whole circuit at tt then escaped within 0.23 us at 9 of 12 codes, so the mirrors are unchanged. The same runs showed b1 spreading with a sigma of 0.23 under mismatch, and the window closes between b1 = 2.1 and 2.2, so b1's spread is a second cause.

Lead that depended on the operating point
   A capacitor between internal nodes of the tanh cell gave phase lead that moved with x1 (+12 to +25 degrees at x1 = -0.1 V). Resistor-capacitor leads on the gates of the mirror diodes replaced it, because their zero does not move with the operating point.

Short channels at the slow corner
   Short-channel tanh and squarer devices had too high a threshold at ss and -20 C. The tanh tail fell to 0.014 V and the squarer reference rose to 1.0 V. Both went back to L = 1 um.

Pedestal mirror low at the slow corner
   The pedestal mirror of the squarer read 10 % low at the slow corner because its fingers had a different width from the reference's. Every squarer device now uses 0.5 um fingers.

Booster gain
   The NMOS output gain came out 10 instead of 7, because the booster load was mirrored from a reference diode of another length. The load now matches the diode's length and finger width.

Trim search speed
   Each operating point after a change of the trim code restarted with gmin stepping, so 127 codes took 50 s. The multiplier bench now counts through every code with pulse sources in one transient and reads each 100 ns slot at its end, with a settling check at 75 ns.

wrdata after a transient
   Scalars written with wrdata in a transient's plot were padded to the whole time scale. The bench runs setplot new before it writes the chosen code and the code sweep.

Tanh tail at the slow corner
   At ss, -20 C and 1.08 V the two weak-inversion stacks left the tail at 65 mV against a saturation voltage of 105 mV. The tail current fell 21 % and b1 fell to 1.69. Doubling the stack widths restores about 0.1 V.

Gm reference for b1
   The integrator's Gm stays within 76.5 to 78.2 uS over the corners while the mixer's degenerated Gm2 follows rppd by ±9 %. b1 and the zero-input output are therefore referred to an integrator's Gm measured in the same run, not to a fixed 80 uS.

b1 drifted over the corners
   The standing current of the sum nodes took up the shortfall of the input currents against the squarer pedestals, so it fell to 1.25 uA at the slow corner and compressed b1 (1.95 slow, 2.19 fast). A loop now compares half copies of the two sum-node diodes with a copy of the replica's input diode and sets the pedestals, which holds the mean standing current near 0.8 s(0). With the degeneration re-centred, b1 was 2.000, 2.034 and 2.039 at tt, slow and fast. The loop cost about 47 uA, and with it the whole circuit at tt escaped at every code within 0.5 us, so it was taken out again; the cascoded squarer output later brought b1 within its row (see below).

Crossover under mismatch
   The standing current was a small difference of large squarer and pedestal currents, so in some mismatch samples the output stage entered crossover, where b1 fell to 1.54 and the lag reached 21 degrees. The standing-current loop removed the crossover (the lag stayed within -7 to -1 degrees over 30 samples), but b1 still spread from 1.64 to 2.26 from several mismatch terms of 3 to 4 % each. The loop was taken out again (see above); with the cascoded squarer output the lag from x1 spreads from -31 to -0.3 degrees and b1 from 1.60 to 2.61 over 30 samples at tt.

Trim span short of 4.5 sigma
   At 0.0112 units a step, six bits reach ±0.70 units, while the untrimmed zero-input output spreads with a sigma of 0.24 units, so the span covers about ±2.9 sigma. The row on the trim range is met in 29 of 30 samples. Eight bits, or half the spread, would be needed for 4.5 sigma. With the cascoded squarer output and the 0.82 uA reference the step is 0.0134 units and the reach ±0.85 units, against a sigma of 0.28 units, about ±3.0 sigma (multiplier bench, 30 samples at tt).

Squarer output copy rose with the sum-node voltage
   The squarer bench held the output at 0.6 V, but in the multiplier the gain-2 output mirror drives the sum node, which sits at 0.55 to 0.90 V over the corners against 0.2 to 0.5 V on its diode mn1. Channel-length modulation raised the copy with its drain voltage. With the bench's output following the sum node of a multiplier at zero input, the first cell gave 3.35, 1.10 and 6.47 % at tt, slow and fast against the limit of 5 %. The same surplus had pushed b1 to 2.19 at fast, and because the replica's output sat lower than the sum nodes (0.60 against 0.71 V at tt) it also made part of the sum-node standing current. A cascode whose gate sits at iref, two gate-source drops up, now holds the drain of mout at that of mn1 at zero input and within 0.11 V across the input, and mn2 went from 2.1 to 2.45 um to set i_ob(0) to I0 again. The error is now 2.92, 2.92 and 3.69 % at tt, slow and fast.

   The cascode took three more changes. Without the surplus the standing current fell from 2.41 to 1.96 uA at tt, the phase from x1 spread down to -52 degrees over 30 mismatch samples (-21 before), and the whole circuit at tt reached a rail at the code its search found. The pedestals now copy 19/12 of the replica instead of 13/8, which gives 2.36 uA. With that alone the sum nodes carried less drain capacitance than before and the multiplier lagged by only 5.6 and 1.6 degrees from x1 and x2 at tt, and the whole circuit again reached a rail. The lead capacitors went from 85 to 64 fF, which restores the lag of 7.6 and 3.8 degrees with which the codes had been found, and the whole circuit at tt then met the three diverge rows. The untrimmed zero-input output also spread further (largest 1.03 times the trim's reach over 30 samples), so the trim DAC's reference source went from 1 to 1.05 um, 0.82 uA (largest 0.98 of the reach). That source moves K by nanoamps even at trim code 0, and it decided the whole-circuit rows by chance. Of seventeen widths from 1.0 to 1.35 um, five met the three diverge rows at tt (1.0, 1.05, 1.1, 1.2 and 1.3 um); the others reached a rail or fell below a late swing ratio of 0.5 (0.467 at 1.15 um). Of those five, slow kept its rail margin and late swing only at 1.05 and 1.3 um, and 1.05 um also diverged there in 1.11 us. b1 is now 2.027, 2.050 and 2.074 at tt, slow and fast. All figures are schematic runs of the squarer, multiplier and chaos benches.

Comparators and hold
--------------------

Hold comparators never decided in the whole circuit
   In the whole circuit CMP4 and CMP5 held q low on every sample, while their own bench passed. Their preamps ran on 0.72 uA tails with 32 um2 inputs and 36 um2 diode loads and a cross pair, so with states that swing by hundreds of millivolts within a clock period the preamp saturated and recovered with a delay that depended on its history. A ±200 mV sine at 7.3 MHz was decided wrong half the time. Tails of 16 times the local reference with 16 um2 inputs and loads decide that sine without error against the input 19 ns earlier, like the stream comparator, and this cell is the one in use. It costs 11 uA a comparator, an offset sigma of 2.95 mV against 2 mV, and a kickback of 1.1 mV at tt.

Two-stage hold comparator changed the orbit
   A preamp with rppd loads, 48 um2 inputs on 1.8 uA tails and a small second stage reached 1.55 mV offset sigma and 0.17 to 0.19 mV kickback at tt, with correct decisions. With it in the whole circuit, however, no hold code at tt met function_typical and both diverge rows together (codes -31.78 to -66.0 tried in runs A to C), while the 16x-tail cell meets all of them at -51.78. The difference was not traced in the time available, so the 16x-tail cell was kept and the offset row is open.

Preamp gain below one with diode loads
   In the two-pair preamp each load carries both tails, so diode loads without the cross pair gave a gain of only 0.4 to 0.9. Resistor loads gave 4.3 in the two-stage version.

Timestep too small in comparator mismatch samples
   In the comparator benches, 2 of 30 mismatch samples stopped with "timestep too small" at the clock node. The kickback comparator's inputs sat exactly on its threshold, so its latch was close to metastable at every decision, and in some samples it still hung at the next clock edge. Its inputs now sit 20 mV off the threshold. The clock is a pulse with 100 ps edges through 100 Ohm, as in the whole circuit, and the output latch carries its wire loads. Those two changes alone did not fix it.

CMP5 offset above its budget
   CMP5 reached 2.04 mV sigma, because its PMOS loads and cross pair run at about the same gm/I as the input pair, so their mismatch counts almost fully at the input. Longer loads and cross pair and wider latch inputs bring it to 1.68 mV.

Model noise not following the seed
   The model's noise drew from the simulator's own random generator rather than the one that +seed sets, so two runs with one seed differed. It now uses its own seeded generator, and a test checks seed repeatability and that the noise reaches all four states.

Search result below the band
   The last search trial accepts a code at which Q settles near -0.133 without an escape, so the sweep stops below the band. The bias added to the result is now 1/4 LSB. 1/8 LSB left tracking to start below the band, and 1/2 LSB overshoots with no leak.

The fine sweep stopped on the escape edge
   On the model with a leak of 0.012, the first bounded trial of the fine sweep (code -23) escaped about 45 samples into tracking, so the hold restarted every 1,300 samples. The chaotic window sits right on the low escape edge, and slow escapes outlast a 150-sample trial. The controller now adds 2 LSB to the first bounded code before it tracks, which places the orbit inside the window.

Set point chosen on the ideal plant
   On the leaky model, from the attractor preset, the exceedance fraction of x_th at mid-window is 0.039 to 0.047 for leaks of 0.008 to 0.016, so 1/32 fell in the upper part of the window. The set point is now 1/25, checked against the Lyapunov exponent at all three leaks.

Trim search left a one-sided residual
   The successive approximation keeps the highest trim code that reads low, so the error it leaves fell between -1 and 0 trim steps. The fine DAC is held half a trim step below zero during the reading, which centres the residual on zero inside the fine span.

Whole circuit
-------------

Presets missed the attractor through the reset switches
   With the preset moved to a point on the attractor, (0.116, -0.038, -0.144, 0.011), the held states of the first-cut circuit read (0.029, -0.089, -0.054, 0.093) at tt, and every trial escaped within 0.25 us of release. Each transconductor drives Gm times its held input into its neighbour's node, up to 4.6 uA at x3 = -0.144, and the minimum-size reset switches and the 1 kOhm preset sources left tens of millivolts across them. Reset switches of 12 um (NMOS) and 24 um (PMOS) and 100 Ohm preset sources hold (0.112, -0.049, -0.142, 0.023), whose Q equals the preset's to 1e-4, because the remaining error lies along the flow.

The states escape at every hold code
   At tt the whole circuit left the preset with a growing oscillation and ran to a rail within 0.7 to 2.1 us for every bypass code from -60 to +255 (runs of the chaos bench's run A with the hold tracking from the given code). Low codes end in a growing oscillation and high codes in a monotonic run of x1 to the positive rail, so no code lies between the two failures. An AC run of the tanh cell and the multiplier found the cause: the multiplier's output at 15.9 MHz had fallen to 7 % of its low-frequency value and lagged by 158 degrees, because of squarer devices of L = 4 um at 2.5 uA and a gain-40 output mirror on diodes carrying well under 2 uA. The nonlinear term that folds the trajectory therefore never acted at the oscillator's frequencies.

Whole circuit escaped at every code with the standing-current loop
   A standing-current loop in the mixer held b1 at 2.000, 2.034 and 2.039 over the corners in the multiplier bench. In the whole circuit at tt, however, every trial from code -92 to +8 escaped to the positive rail within 0.3 to 1.1 us, while the mixer without the loop had held codes from about -45 to -75. The cause was not found in the time available, and the loop was taken out again.

Chaos bench
-----------

Runs ended before the kick window
   The chaos bench measured from the last fall of the preset. When the hold saw an escape and preset the states again, the release moved past the start of the runs' kick window and the bench stopped with an error, so the sign-off had no figures at all. The bench now measures from the first release, reports each later preset as a restart, and keeps its figures, so an escape shows as a missed row with its values.

Code search picked a periodic orbit
   The first search took the code that kept the states longest from the rails. Many codes hold for the whole trial, and with the integrators' leak the orbit is periodic above the lowest of them. With an ideal multiplier in the core, the chosen code (+7) held 10 us but the kicked twin separated by only 0.11 of the swing. The search now brackets the codes by escape type, closes in on the low edge of the held codes, and takes the held code with the widest x1 swing.

Escape type read from the lowest x1
   From the attractor preset the first swing of x1 reaches about -0.2 whatever the code, so the bench classed every escape as a low one and searched upwards, away from the band that held. A code too high lets x1 itself run to the positive rail, while a low escape ends with another state at a rail and x1 moderate, so the bench now reads x1 at the escape (above 1.0 unit is a high escape).

Widest swing chose an orbit next to the escape edge
   Near the escape edge some trials held for their whole length while x1 swung from rail to rail (3 to 4 units), and the widest-swing rule chose one of them (-78.96 at tt), which then escaped in runs A to C. The bench then took the held code whose settled swing was nearest the chaotic orbit's 0.8 units.

Code at the edge of the held band
   With the two-stage hold comparator, the swing rule took -31.78 at tt, 2.9 LSB from a code that escaped, and runs A to C escaped there. Taking the held code farthest from every escape (-51.78) gave a periodic orbit (kicked-twin separation 0.018). With the 16x-tail comparator the swing rule takes -51.78, where every row at tt is met.

Mismatch samples escaped at every code
   In all four mismatch samples every trial escaped within 0.09 to 0.31 us (9 to 31 units), from code -125 to +229 around the predicted trim, to the positive rail in two samples and the negative in two. An offset of K within the fine span needs hundreds of units to move Q that far, so these escapes are not set by the hold codes. A likely cause, not yet confirmed on the whole circuit, is the mismatch of the multiplier's V-I mirrors: they leak x2 into the sum-node difference with about 12 uS rms over 30 seeds (a side run of the multiplier alone), which adds a linear x4' term of about 0.15 x2 and moves the oscillator's eigenvalues. The bench now stops after the first round in that case.

Sign-off over its time limit
   The whole sign-off took 2868 s, against 40 minutes for all of CI. Seven chaos benches ran at once, and in the four mismatch samples every trial and all three runs went on for their whole length after the states had reached a rail, swinging between the rails and the presets. Each run now carries an escape flag on every state node and on the preset, and ngspice stops the run when it rises. The flag must be saved, because ngspice tests a stop condition only on saved vectors; without the save line no run stopped. A mismatch sample's bench fell from about 25 to 6 processor-minutes, and the tt figures did not move. Three whole runs of .ci/run in fresh clones then took 36.2, 30.4 and 28.9 min (make check 2169, 1823 and 1730 s).

No chaotic code at the slow corner
   At slow every code that held gave a periodic orbit of 0.31 to 0.41 units, and 3 us trials at codes down to 0.1 LSB apart at the escape edge found chaos only as a transient that escaped within 0.1 to 1 us. The equations with each transconductor compressed as measured at slow (incremental Gm 0.27 at ±220 mV) keep a chaotic window of about 0.0001 units in K, one fine LSB, against 0.0004 with linear integrators. The integrators' linearity is listed as unmet. At the slow corner the escapes from codes below the held band also end with x1 at the positive rail, so the bench's escape type reads them as high and its second round starts 10 LSB above the low escape; the fine trials cover that gap.

No chaotic window at the fast corner
   At fast the held trials swing from rail to rail. b1 is 2.19 there, and the equations with b1 = 2.19 have no chaotic window at any K: the orbit is periodic from K = -0.00035 to +0.00075 and escapes below. The window closes between b1 = 2.1 and 2.2, so the fast corner waited for b1 within its ±4 %. With the squarer's output cascoded b1 is 2.074 at fast, and the held orbit at the found code -13.38 still swings from rail to rail, so b1 was not the only cause; the other is not found yet.

Supply cut moved the orbit at tt
   Bias outputs of 2.5 uA, with the receiving reference diodes made of five series pairs at the same density, cut the bias cell from 91.8 to 30.6 uA and the whole circuit to 542.8 uA at tt, with every block figure at tt within 0.2 %. The search then took -53.2, whose run A was chaotic for 3 us and then settled on a periodic orbit (kicked-twin separation 0.036). Run for 7 us, one of the four codes that had held its 1.5 us trial stayed chaotic, one became periodic and two escaped, so the bench's short trials cannot tell a chaotic transient from chaos. The cut was not kept, and the search is listed as open.

Reading lines split by solver notes
   A reading run printed 'reading ' and then, on the next lines, the gmin-stepping notes that ngspice writes to stderr, before the rest of the echo. The bench now writes stderr to a file of its own, so every echo line stays whole.

Start-up run could not start
   make hold-start stopped before its first run twice. Its deck took the run template of the chaos bench without the escape lines that the template gained, and once those were given, ngspice could not find the kit's PSP model, because the run folder had no .spiceinit: the sign-off writes one for its own benches, and this target runs outside it. benches/standalone.py now writes the corner header, the .spiceinit and the cell netlist for both runs outside the sign-off, the start-up run and the extracted-core run, and the start-up run gives its runs no escape stop, because the hold's own search restarts after each escape.

Start-up run escaped after 40 us of tracking
   The first complete start-up run at tt reached valid 110.9 us after the logic reset, at trim 0 and fine -77 LSB, and held the orbit off the rails for 40 us while the tracking moved the fine code between -76 and -80. The x1 swing then grew from 175 to 252 mV and the states reached a rail, so the tracked orbit drifted towards the escape edge. The run's own read-out had taken the kicked-twin separation over a fixed 3 us after the kick, across that escape, and printed 0.71; it now reads the twin only until run A reaches a rail and prints how long the orbit was kept after valid. The cause of the drift has not been traced; no second start-up run has been made. It stays listed.

Stream 1 held 86 ones in 100 bits
   The stream references sat at zero for every state. The ideal chaotic orbit spends 63 % of its time at x1 > 0, and the circuit's orbit 86 % of the first 100 samples, so stream 1 missed the 20 to 80 window. The references now sit at the medians of the ideal orbit from the model (x1 = 0.07, x2 = -0.03, x3 = 0, x4 = 0.045), and stream 1 holds 58 ones.

ngspice crashed on the widened logic vectors
   With the post-processor's outputs added to the logic's output vector, the chaos bench gave the bridge to analog 24 digital inputs and 20 analog outputs, and ngspice stopped with a segmentation fault before it printed anything. The bridge now lists only the outputs that drive the circuit, and the post-processor's stream inputs are tied low in the transistor benches, so their runs keep the event times of the circuit alone.

Sign-off at its time limit
   With the model, agreement, logic and flow benches added, two runs of .ci/run on the same benches took 36.4 and 40.0 minutes, against 40 for all of CI. The chaos bench at fast ended last both times, after every other bench had finished and left cores idle for about 5.5 minutes, because at the start about forty ngspice runs shared the eight cores. The new benches now run at a lower priority, so their work moves into that idle time.

Layout
------

Implant spacing between PMOS units
   Each PMOS unit drew its own pSD, 0.14 um from its neighbour's (pSD.b). One pSD band now covers all units between two taps.

Metal area at the MIM plates
   Single via stacks to the MIM plates left Metal2 to Metal4 pieces under their minimum area (M2.d to M4.d). The stacks are now 2 by 2.

Latch-up spacing in long rows
   Rows of 40 um or more had taps at their ends only (LU.a, LU.b). Taps are now mirrored at least every 15 um.

Wire loads refused by LVS
   The estimated wire-load capacitors of the schematics count as ideal elements in LVS. The layout script writes a copy of each cell without them, which LVS reads, while the whole-circuit benches keep simulating the schematics with their estimates.

Extracted wiring far above the estimates
   The extracted wiring on the key nodes was 5 to 18 times the schematics' estimates (tanh tail 72 fF against 3 fF, sum nodes 36 and 48 fF against 5 fF), and the multiplier bench on the extracted cells gave a lag from x1 at 15.9 MHz of 23.7 degrees at tt against 7.4 on the schematic (15.1 against 3.9 from x2). Three causes: every net that spans two rows ran a Metal1 spine at the cell's left edge, so each of its Metal2 tracks reached across the whole cell to that edge; fingers of the tanh stack were drawn one by one, which doubled the drain junctions on the mirror nodes dp and dn; and the sum-node tracks ran beside each other and beside the tail. Removing the wiring of one node group at a time in the extracted netlist traced about 8 degrees to dp and dn and 9 to the sum nodes. The layout script now routes each such net on a Metal3 spine beside its stubs, keeps an empty track on each side of the quiet nets (dp, dn, the sum nodes and the squarer's input and output), and lets neighbouring fingers of those nets share the drain. The wiring fell from 471.1 to 416.9 fF in the tanh cell, from 642.8 to 482.3 fF in the mixer and from 52.6 to 43.0 fF in the squarer, with 22 and 25 fF on the sum nodes and 29 fF on dn. The lag fell to 14.0 degrees from x1 and 9.4 from x2 (multiplier bench on the extracted cells at tt, `signoff sim` on a configuration with the layout keys; schematic values unchanged). That is still about twice the schematic's, so the whole-circuit benches stay on the schematics (next entry).

Lead networks could not be retuned for the extracted core
   The leads are resistor-capacitor networks on the gates of the mirror diodes, which make each diode look inductive. With the node capacitance doubled, their resonance fell from 42 to 29 MHz (AC sweeps of the multiplier bench's circuit from 159 kHz to 300 MHz), so more lead brings more gain near the orbit's frequency, and less lead more lag. Each attempt below ran the chaos bench at tt on the extracted cells (Magic's netlist, one device a finger), (2) to (4) on the redrawn layout:
   (1) the leads as designed, on the first layout: every code escaped within 1.2 us.
   (2) leads retuned for phase (tanh lead resistor 149.5 um, sum-node lead resistor 182 um, x2 lead capacitor 5.95 um square): lag 7.0 and 1.8 degrees, but gain at 15.9 MHz 1.73 and 1.39 against 1.27 and 1.13 on the schematic. Codes -16 to +8 held with x1 swings of 0.1 to 0.45 units, and the run at -10.35 was periodic (kicked-twin separation 0.009, late swing ratio 0.34, no active stream).
   (3) less lead (sum-node lead resistor 162.5 um, x2 lead capacitor 5.65 um square): lag 11.3 and 4.0 degrees; every code escaped within 0.6 us.
   (4) the sum nodes' output mirror at L = 0.13 um, which halves the gate load on the sum nodes, and the x2 degeneration at 65.5 um to bring b1 back to 2.042: lag 9.2 and 4.3 degrees, gain 1.40 and 1.18. Codes -60 to -43 held with swings of 0.55 to 0.88 units, as on the schematic, but the run at -48.92 diverged from its twin in 2.76 us and then reached a rail (three restarts), and runs at -52, -55 and -58 alone reached a rail 5.7, 8.1 and 4.4 us after release. The same mirror with less lead (tanh 117 um, sum node 123.5 um) held codes +8 to +14 with swings of 0.37 units only. The short mirror also raised b1 at fast from 2.187 to 2.236 with the old degeneration, and was not kept.
   The sum node's speed is set by its diode's transconductance against the gate of the gain-8 output device, so a core that matches the schematic's response needs a different gain plan (for example gain 4 at the output with twice the squarer output current, about 40 uA more) rather than another lead. It stays listed.

Merged fingers simulated a different core
   Magic writes each finger as a device, so the extracted core has 478 transistors against 95 in the schematics, and run A of the chaos bench at tt took 905 and 714 processor-seconds in attempts (2) and (4) against 431 on the schematics; by estimate the whole sign-off on the extracted core would take about twice the present 29 minutes. Merging parallel fingers into one device with ng fingers halved run A (413 s), but the kit's PSP model gives a ten-finger device 19 % less drain capacitance with ng = 10 than as ten devices (30.97 against 38.15 fF at 100 MHz), so the merged core lagged 1.3 degrees less from x1, held a different band of codes (-33 to +8) and its run reached a rail. Merging with m = 10 matched ten devices on one transistor but gave the tanh cell 3 degrees more lag than its separate fingers. Neither was kept.

Model and logic
---------------

The model never reached valid on the measured coefficients
   On the coefficients that the block benches measure (model bench, schematic blocks), the hold's own search never asserted valid within 40,000 samples at tt, slow or fast. The multiplier's lag from x1 (7.45 degrees at 15.9 MHz at tt), carried as a pure delay, is enough alone. In model runs of 2,000 samples from the preset on the tt coefficients, with the codes held at zero and no noise, every K from -0.006 to +0.028 escaped within 16 samples, a lag of 3 degrees left a bounded band from K = -0.001 to 0, and no lag a band from -0.002 to at least +0.0005. The circuit at tt holds a chaotic orbit with the same lag, so a delay does not describe the lead-compensated tanh path, whose gain at 15.9 MHz is 1.27 times its low-frequency gain. This stays listed in signoff/pending until the model carries the measured response of that path rather than its phase alone.

Multiplier output noise against the chaotic window
   The .noise runs of the model bench give the multiplier an output current noise of 55 pA/sqrt(Hz) at 15.9 MHz at tt, 25 times the input-referred noise of an integrator (30 nV/sqrt(Hz) at 80 uS), because the sum-node noise of five squarers reaches x4 through the output gain of 8. Referred to the model this is 0.042 units a sample on x4 against 0.0018 on x1, and noise on the x4 rate moves Q directly. With that noise alone the model's hold never asserted valid. The noise in the architecture's window table was 0.0008 units a sample. A gain plan with less output gain, which the extracted core also asks for, would lower it in proportion; ngspice transients carry no noise, so the transistor benches cannot show this.

Logic bench on the ideal model escaped
   The logic bench first ran the model on its defaults, which are the ideal equations without leak, and the orbit escaped after 19 valid samples, so the post-processor saw only ones. The bench now runs the model with the designed leak of 0.012 and a noise of 0.0008 units a sample, which gives 18,000 valid samples of the hold's own search.

Clock tree timed without parasitics
   The tree builder names its buffers and nets after the clock port din[0], and the final read_spef could not find those names, so the whole clock tree was timed without parasitics (432 warnings). The post-CTS hook now renames them, and the flow bench fails when any SPEF name is not found.
