.subckt kb_clkgen vdd vss ph_s ph_1 ph_2 stb_en ibias s_l s_lb s2_e s2_eb s2_l s2_lb p1_e p1_eb p1_l p1_lb p2_e p2_eb p2_l p2_lb stb

* GATES
.subckt kb_clkgen_drv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ W=2u: 30 fF of switch gates in about 0.3 ns at ss_cold
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the PMOS width for equal edges
.ends kb_clkgen_drv

* y rises a few ns after a rises and falls with it. A mirror leg discharges x, so the delay
* follows the bias current.
.subckt kb_clkgen_late a y bias vdd vss cx=1.14u
XMP x a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ recharges x in about 0.1 ns
XMN x a m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch: negligible drop at 1 uA
XMI m bias vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ W/L of the bias diode (8u/4u, two in parallel): 1 uA
XC x vss cap_cmim w={cx} l={cx} $ 2 fF at the smallest MIM, about as much again from the gates on x
XSP y x vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L=0.3u: small crowbar current on the ramp, 2 fF on x
XSN y x vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XSP, strong enough to close the late switch with the early one
.ends kb_clkgen_late

* BIAS
* Each mirror leg turns on and off with its ramp and moves its channel charge onto the gate net.
* Legs of 1u/4u fed straight from ibias stepped the bias line by up to 24 mV (clkgen bench, tt).
* Behind the resistor and capacitor the legs move it by about 1 mV.
XRB ibias ib vss rhigh w=0.5u l=170u $ 500 kOhm
XCB ib vss cap_cmim w=8.2u l=8.2u $ 100 fF: 50 ns with XRB

* PHI1 GAP
* n1 ramps down at 1 uA once phi1 is asked for and the Cs, phi2 and sample switches are all open.
* d1 rises at the sense trip point, and phi1 closes one late delay later, which leaves the strobe
* time to fall first.
XT1PA n1 ph_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ recharges n1 within 0.5 ns
XT1PB n1 s2_lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XT1PA
XT1PC n1 p2_lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XT1PA
XT1PD n1 s_lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XT1PA
XT1NA n1 s2_lb t1a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series switch: negligible drop at 1 uA
XT1NB t1a p2_lb t1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XT1NA
XT1NC t1b s_lb t1c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XT1NA
XT1ND t1c ph_1 m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XT1NA
XT1I m1 ib vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as the late delay's leg
XC1 n1 vss cap_cmim w=4u l=4u $ 24 fF: strobe window of at least 15 ns at ff_hot
XS1P d1 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sense: L=0.5u keeps the crowbar current small on the slow ramp
XS1N d1 n1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XS1P, trip point near 0.4 of the supply
XS1BP w1 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ second stage: a sharp edge for the strobe gate
XS1BN w1 d1 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XS1BP
XLD1 d1 p1_c ib vdd vss kb_clkgen_late cx=2u
XD1 p1_c p1_eb vdd vss kb_clkgen_drv
XD1E p1_eb p1_e vdd vss kb_clkgen_drv
XL1 p1_eb p1_y ib vdd vss kb_clkgen_late
XD1L p1_y p1_l vdd vss kb_clkgen_drv
XD1LB p1_l p1_lb vdd vss kb_clkgen_drv

* PHI2 AND CS GAP
* Cs stays on i and vss from phi2 through sample, so its gap waits for phi1 alone.
XI1P ph1b ph_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives two small gates
XI1N ph1b ph_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XI1P
XT2PA n2 ph1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XT1PA
XT2PB n2 p1_lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XT1PA
XT2NA n2 p1_lb t2a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XT1NA
XT2NB t2a ph1b m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XT1NA
XT2I m2 ib vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XT1I
XF2 m2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ feedback: ends the ramp once d2 rises, for a sharp edge into the drivers
XC2 n2 vss cap_cmim w=3.8u l=3.8u $ 22 fF: gap of at least 15 ns at ff_hot
XS2P d2 n2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XS1P
XS2N d2 n2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XS1N
XG2PA p2_c ph_2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NAND into one driver
XG2PB p2_c d2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XG2PA
XG2NA p2_c d2 g2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair as wide as the pull-ups
XG2NB g2 ph_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XG2NA
XD2 p2_c p2_e vdd vss kb_clkgen_drv
XD2E p2_e p2_eb vdd vss kb_clkgen_drv
XL2 p2_eb p2_y ib vdd vss kb_clkgen_late
XD2L p2_y p2_l vdd vss kb_clkgen_drv
XD2LB p2_l p2_lb vdd vss kb_clkgen_drv
XDS2 d2 s2_eb vdd vss kb_clkgen_drv
XDS2E s2_eb s2_e vdd vss kb_clkgen_drv
* The Cs late switch opens last, so the strobe can wait for s2_lb alone.
XLS2 s2_eb s2_y ib vdd vss kb_clkgen_late cx=1.4u
XDS2L s2_y s2_l vdd vss kb_clkgen_drv
XDS2LB s2_l s2_lb vdd vss kb_clkgen_drv

* SAMPLE GAP
XTSPA ns ph_s vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XT1PA
XTSPB ns p2_lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XT1PA
XTSPC ns p1_lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XT1PA
XTSNA ns p2_lb tsa vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XT1NA
XTSNB tsa p1_lb tsb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XT1NA
XTSNC tsb ph_s ms vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XT1NA
XTSI ms ib vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XT1I
XFS ms ds vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XF2
XCS ns vss cap_cmim w=3.8u l=3.8u $ 22 fF, as XC2
XSSP ds ns vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XS1P
XSSN ds ns vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XS1N
XISP s_c ds vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one late delay
XISN s_c ds vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XISP
XLS s_c s_y ib vdd vss kb_clkgen_late
XDSL s_y s_l vdd vss kb_clkgen_drv
XDSLB s_l s_lb vdd vss kb_clkgen_drv

* STROBE
* stb rises once the Cs late switch has opened and falls when n1 passes the sense trip point, a
* late delay before phi1's first switch closes, so the comparator is back in precharge before Cs and Cf meet
* node o. Held through phi1, the latch was flipped by that kick.
XSTPA stbb stb_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up
XSTPB stbb s2_lb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XSTPA
XSTPC stbb w1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XSTPA
XSTNA stbb stb_en st1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series stack
XSTNB st1 s2_lb st2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XSTNA
XSTNC st2 w1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XSTNA
XSTP stb stbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 12 fF of strobe load in about 0.3 ns
XSTN stb stbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the PMOS width

.ends kb_clkgen
