.subckt kb_clkgen vdd vss ph_s ph_1 ph_2 stb_en s_l s_lb s2_e s2_eb s2_l s2_lb p1_e p1_eb p1_l p1_lb stb

* GATES
.subckt kb_clkgen_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ W=1u: twice the NMOS for equal edges into a few fF
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ W=0.5u: internal nodes only
.ends kb_clkgen_inv

.subckt kb_clkgen_drv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ W=2u: 30 fF of switch gates in about 0.3 ns at ss_cold
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the PMOS width for equal edges
.ends kb_clkgen_drv

* Slow edges come out of the delays: a long channel keeps the crowbar current near 1 uA.
.subckt kb_clkgen_slowinv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L=2u: limits crowbar current on a 20 ns edge
XMN y a vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ L=2u, minimum W: trip point near mid-supply
.ends kb_clkgen_slowinv

.subckt kb_clkgen_slowinvhigh a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.9u l=2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ three times the slow inverter's pull-up: trips near 0.6 of the supply
XMN y a vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as kb_clkgen_slowinv
.ends kb_clkgen_slowinvhigh

.subckt kb_clkgen_nand2 a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the inverter's pull-up
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMPA
XMNA y a m vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair at twice the inverter's width
XMNB m b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMNA
.ends kb_clkgen_nand2

.subckt kb_clkgen_nor2 a b y vdd vss
XMPA m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair at twice the inverter's width
XMPB y b m vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as XMPA
XMNA y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as the inverter's pull-down
XMNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMNA
.ends kb_clkgen_nor2

.subckt kb_clkgen_nand3 a b c y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the inverter's pull-up
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMPA
XMPC y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMPA
XMNA y a m1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ series stack at three times the inverter's width
XMNB m1 b m2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same as XMNA
XMNC m2 c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same as XMNA
.ends kb_clkgen_nand3

* DELAYS
* c follows en, but rises only after the RC of n has passed the slow inverter's trip point.
.subckt kb_clkgen_close en c vdd vss
XI1 en enb vdd vss kb_clkgen_inv
XMP r enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a few kOhm, negligible beside the resistor
XR n r vss rhigh w=0.5u l=130u $ 384 kOhm with 50 fF: gap 20 ns at tt, 30 ns at ss_cold, 12 ns at ff_hot (clkgen bench)
XMN n enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ W=1u: discharges the 50 fF in well under 1 ns
XC n vss cap_cmim w=5.8u l=5.8u $ 50 fF
XI2 n nb vdd vss kb_clkgen_slowinv
XI3 nb g vdd vss kb_clkgen_inv
XG en g cb vdd vss kb_clkgen_nand2
XI4 cb c vdd vss kb_clkgen_inv
.ends kb_clkgen_close

* As kb_clkgen_close, with w falling partway through the gap: a low-threshold inverter on n trips
* near 0.4 V, and the slow inverter here trips high, so w leads c by a few ns at every corner.
.subckt kb_clkgen_closetap en c w vdd vss
XI1 en enb vdd vss kb_clkgen_inv
XMP r enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a few kOhm, negligible beside the resistor
XR n r vss rhigh w=0.5u l=130u $ as kb_clkgen_close
XMN n enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as kb_clkgen_close
XC n vss cap_cmim w=5.8u l=5.8u $ 50 fF
XI2 n nb vdd vss kb_clkgen_slowinvhigh
XI3 nb g vdd vss kb_clkgen_inv
XG en g cb vdd vss kb_clkgen_nand2
XI4 cb c vdd vss kb_clkgen_inv
XMWP w n vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up: trip point near 0.4 V
XMWN w n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong pull-down
.ends kb_clkgen_closetap

* Opens with c.
.subckt kb_clkgen_early c e eb vdd vss
XG c vss yb vdd vss kb_clkgen_nor2
XD1 yb e vdd vss kb_clkgen_drv
XD2 e eb vdd vss kb_clkgen_drv
.ends kb_clkgen_early

* Closes with c through the same gates as the early drive, and opens 3 ns later.
.subckt kb_clkgen_late c l lb vdd vss
XR c m vss rppd w=0.5u l=142u $ 73 kOhm with 50 fF: 3.3 ns at tt, 2.7 to 4.5 ns at the corners (clkgen bench)
XC m vss cap_cmim w=5.8u l=5.8u $ 50 fF
XI1 m mb vdd vss kb_clkgen_inv
XI2 mb dl vdd vss kb_clkgen_inv
XG c dl yb vdd vss kb_clkgen_nor2
XD1 yb l vdd vss kb_clkgen_drv
XD2 l lb vdd vss kb_clkgen_drv
.ends kb_clkgen_late

* PHI1 ENABLE
* The complements rise last, so the s2 and sample switches count as open only once both have risen.
XOPEN s2_lb s_lb open2b vdd vss kb_clkgen_nand2
XIO open2b open2 vdd vss kb_clkgen_inv
XN1 ph_1 open2 en1b vdd vss kb_clkgen_nand2
XI1 en1b en1 vdd vss kb_clkgen_inv

* SAMPLE OR PHI2 ENABLE
* ph_2 falls as ph_s rises. The NOR's parallel pull-downs keep idle2 low through the crossing,
* so s2 stays closed from phi2 into sample.
XO ph_2 ph_s idle2 vdd vss kb_clkgen_nor2
XENS2 idle2 p1_l ens2 vdd vss kb_clkgen_nor2

* SAMPLE ENABLE
* Sample follows phi2, whose switches stay closed into it, so it waits only for the phi1 switches
* to open, on p1_lb, which rises last.
XNS ph_s p1_lb ensb vdd vss kb_clkgen_nand2
XIS ensb ens vdd vss kb_clkgen_inv

* GAPS
XC1 en1 c1 early1 vdd vss kb_clkgen_closetap
XCS2 ens2 cs2 vdd vss kb_clkgen_close
XCS ens cs vdd vss kb_clkgen_close

* SWITCH DRIVES
XE1 c1 p1_e p1_eb vdd vss kb_clkgen_early
XL1 c1 p1_l p1_lb vdd vss kb_clkgen_late
XES2 cs2 s2_e s2_eb vdd vss kb_clkgen_early
XLS2 cs2 s2_l s2_lb vdd vss kb_clkgen_late
XLS cs s_l s_lb vdd vss kb_clkgen_late

* STROBE
* stb is a window in the gap before phi1: it rises two gates after open2 and falls once the phi1
* delay is about half run, so the comparator is back in precharge before Cs and Cf meet o. Held
* through phi1, the latch was flipped by that 0.14 V kick (dc bench, tt), and the SR latch keeps
* the decision through phi1 instead.
XIS1 open2 open2n vdd vss kb_clkgen_inv
XIS2 open2n open2d vdd vss kb_clkgen_inv
XST stb_en open2d early1 stbb vdd vss kb_clkgen_nand3
XDST stbb stb vdd vss kb_clkgen_drv

.ends kb_clkgen
