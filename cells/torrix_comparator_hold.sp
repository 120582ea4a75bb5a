* Torrix hold comparator
.subckt torrix_comparator_hold vdd vss clk inp inn refp refn q

* local bias
* always-on long PMOS gives about 0.36 uA without a megaohm resistor
XMPR nb vss vdd vdd sg13_lv_pmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* diode, long for tail matching
XMNR nb nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preamp tails, 16x the reference each
* The x1 and x4 states swing by hundreds of millivolts within one clock period, and smaller tails
* left the preamp slewing, so that decisions in a 7 MHz test ran half wrong.
XMTA sa nb vss vss sg13_lv_nmos w=16u l=4u ng=8 as=3.06p ad=2.72p ps=23.8u pd=21.44u
XMTB sb nb vss vss sg13_lv_nmos w=16u l=4u ng=8 as=3.06p ad=2.72p ps=23.8u pd=21.44u

* differential difference input pairs
* Pair A compares inp with refp and pair B refn with inn, so each pair sits near zero input at the
* threshold and a gain mismatch between the pairs only scales the common-mode gap to the references.
* 16 um2 each, four times the stream comparator's area for half its offset
* 2 um wide to hold the gate-drain overlap that carries the kick back to the input
XM1 dn inp sa vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 dp refp sa vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 dn refn sb vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 dp inn sb vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preamp loads
* diodes in moderate inversion keep the output common mode near vdd-0.5 V
* Their mismatch refers to the input almost one to one, because they carry the input current at a
* similar gm/I, so they take the input devices' 16 um2.
XML1 dn dn vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML2 dp dp vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross pair at 0.7 of the diodes raises the gain about threefold and cannot latch
XMX1 dn dp vdd vdd sg13_lv_pmos w=1.4u l=8u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMX2 dp dn vdd vdd sg13_lv_pmos w=1.4u l=8u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* latch tail
XMT p clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch inputs
* 4 um2 brings their offset, divided by the preamp gain, near 0.6 mV
XMI1 x dp p vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2 y dn p vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
