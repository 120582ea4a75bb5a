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

Lead that depended on the operating point
   A capacitor between internal nodes of the tanh cell gave phase lead that moved with x1 (+12 to +25 degrees at x1 = -0.1 V). Resistor-capacitor leads on the gates of the mirror diodes replaced it, because their zero does not move with the operating point.

Short channels at the slow corner
   Short-channel tanh and squarer devices had too high a threshold at ss and -20 C. The tanh tail fell to 0.014 V and the squarer reference rose to 1.0 V. Both went back to L = 1 um.

Pedestal mirror low at the slow corner
   The pedestal mirror of the squarer read 10 % low at the slow corner because its fingers had a different width from the reference's. Every squarer device now uses 0.5 um fingers.

Booster gain
   The NMOS output gain came out 10 instead of 7, because the booster load was mirrored from a reference diode of another length. The load now matches the diode's length and finger width.

Comparators and hold
--------------------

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

Chaos bench
-----------

Runs ended before the kick window
   The chaos bench measured from the last fall of the preset. When the hold saw an escape and preset the states again, the release moved past the start of the runs' kick window and the bench stopped with an error, so the sign-off had no figures at all. The bench now measures from the first release, reports each later preset as a restart, and keeps its figures, so an escape shows as a missed row with its values.

Code search picked a periodic orbit
   The first search took the code that kept the states longest from the rails. Many codes hold for the whole trial, and with the integrators' leak the orbit is periodic above the lowest of them. With an ideal multiplier in the core, the chosen code (+7) held 10 us but the kicked twin separated by only 0.11 of the swing. The search now brackets the codes by escape type, closes in on the low edge of the held codes, and takes the held code with the widest x1 swing.

Stream 1 held 86 ones in 100 bits
   The stream references sat at zero for every state. The ideal chaotic orbit spends 63 % of its time at x1 > 0, and the circuit's orbit 86 % of the first 100 samples, so stream 1 missed the 20 to 80 window. The references now sit at the medians of the ideal orbit from the model (x1 = 0.07, x2 = -0.03, x3 = 0, x4 = 0.045), and stream 1 holds 58 ones.
