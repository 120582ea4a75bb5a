* Torrix hold comparator
.subckt torrix_comparator_hold vdd vss clk inp inn refp refn q

* local bias
* always-on long PMOS gives about 0.36 uA without a megaohm resistor
XMPR nb vss vdd vdd sg13_lv_pmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* diode, long for tail matching
XMNR nb nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* first stage tails, 5x the reference each
* 1.8 uA a tail gives a fixed 18 ns decision delay on 200 mV swings at 7.3 MHz
XMTA sa nb vss vss sg13_lv_nmos w=5u l=4u ng=5 as=1.7p ad=1.7p ps=13.4u pd=13.4u
XMTB sb nb vss vss sg13_lv_nmos w=5u l=4u ng=5 as=1.7p ad=1.7p ps=13.4u pd=13.4u

* differential difference input pairs
* Pair A compares inp with refp and pair B refn with inn, so each pair sits near zero input at the
* threshold and a gain mismatch between the pairs only scales the common-mode gap to the references.
* 48 um2 each for 0.56 mV sigma a device, 1.1 mV for the four
* wide and short to stay near weak inversion at 0.9 uA, where gm/I is highest
XM1 dn inp sa vss sg13_lv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2 dp refp sa vss sg13_lv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM3 dn refn sb vss sg13_lv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM4 dp inn sb vss sg13_lv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* first stage loads
* Poly resistors clamp the swing to one tail current times 250 kohm and hold no state, so the stage
* recovers from a full swing in a fixed time. Each carries both tails, which would halve the gain of
* diode loads. The gain is about 4.3 and the resistors add almost no offset.
XRL1 vdd dn vss rppd w=0.5u l=480u b=0
XRL2 vdd dp vss rppd w=0.5u l=480u b=0

* second stage tail, 3x the reference
XMTC sc nb vss vss sg13_lv_nmos w=3u l=4u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u

* second stage pair
* It keeps the latch off the first stage, whose 12 um wide inputs pass any swing on dn and dp back
* to the input nodes. Driven straight from the latch, dn and dp moved by 150 mV at each clock edge,
* which gave a 2.7 mV kick on 0.8 pF.
* 4 um wide for a small gate-drain overlap, 4 um2 for about 0.6 mV sigma referred to the input
XM5 ep dn sc vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 en dp sc vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage loads
* diodes in strong inversion set a gain near 2 with little gate capacitance on ep and en
XML3 ep ep vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4 en en vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch tail
XMT p clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch inputs
* 1 um2 is enough behind a preamp gain near 9 and keeps the kick on the second stage small
XMI1 x ep p vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2 y en p vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* regenerative pairs
XMN1 la lb x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 lb la y vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 la lb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 lb la vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge
XMR1 la clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 lb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3 x clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR4 y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch buffers
* The set-reset latch loads its two inputs unequally, depending on its state, which gave 3 mV of
* hysteresis, so la and lb drive equal inverters first.
XMBA ia la vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBB ia la vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBC ib lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBD ib lb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output NOR latch, set by ia and reset by ib
XMS1 ns ib vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 q qb ns vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 q ib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS4 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS5 nr ia vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 qb q nr vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 qb ia vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS8 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
CWnb nb vss 2f
CWsa sa vss 2f
CWsb sb vss 2f
CWdn dn vss 3f
CWdp dp vss 3f
CWsc sc vss 1f
CWep ep vss 2f
CWen en vss 2f
CWp p vss 2f
CWx x vss 1f
CWy y vss 1f
CWla la vss 2f
CWlb lb vss 2f
CWia ia vss 1f
CWib ib vss 1f
CWq q vss 2f
CWqb qb vss 2f
CWns ns vss 0.5f
CWnr nr vss 0.5f
.ends torrix_comparator_hold
