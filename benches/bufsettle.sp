* kirbeta buffer settling testbench

* SUPPLY, REFERENCES AND BIAS
* The supply ramps from zero so that the latch starts from a defined state.
Vsupply vdd 0 pwl(0 0 0.5u {vdd})
Vrefp refp 0 1.0
Vrefn refn 0 0.68
Rrefp refp vrefp 1k
Rrefn refn vrefn 1k
Ibias vdd ibias 1u
Rbias vdd ibias 10meg
Vpreset presetsrc 0 pwl(0 0 0.5u {vdd})
Rpreset presetsrc preset 100
Rth vtout vth 1k
Cth vth 0 100f

* PHASES
* Sample until 4 us, then phi1 for t1 and phi2 for t2; the comparator decides in the gap before
* phi1 as in the converter. Each run holds its phase long enough to give the final value, which
* is read 1.2 us after the phase starts: later the held node droops by about 0.2 mV per us.
.param t1=1.5u t2=1.5u
Vphs phssrc 0 pwl(0 0 0.5u {vdd} 4u {vdd} 4.001u 0)
Vph1 ph1src 0 pwl(0 0 4u 0 4.001u {vdd} {4u+t1} {vdd} {4.001u+t1} 0)
Vph2 ph2src 0 pwl(0 0 {4u+t1} 0 {4.001u+t1} {vdd} {4u+t1+t2} {vdd} {4.001u+t1+t2} 0)
Rphs phssrc ph_s 100
Rph1 ph1src ph_1 100
Rph2 ph2src ph_2 100

* INPUT
* X(1) just above the threshold: the decision s = +1 then gives the largest kick on o at
* both phases and the largest residue step, from about 0 to -Cf*Vr/D.
Vinp inpsrc 0 0.255
Vinn innsrc 0 0.245
Rinp inpsrc vinp 1k
Rinn innsrc vinn 1k

* DUT
Xbias vdd 0 ibias preset vcs vt vtout vb1 kb_bias
Xbuf vdd 0 ip in op on vt vcs vcs ibias kb_buf
Xsc vdd 0 vinp vinn ip in op on vb1 vmp vmn s_l s_lb s2_e s2_eb s2_l s2_lb
+ p1_e p1_eb p1_l p1_lb p2_e p2_eb p2_l p2_lb kb_sc
Xcmp vdd 0 op on vth vth stb d db kb_cmp
Xmux vdd 0 vrefp vrefn d db vmp vmn kb_refmux
Xclk vdd 0 ph_s ph_1 ph_2 ph_1 s_l s_lb s2_e s2_eb s2_l s2_lb
+ p1_e p1_eb p1_l p1_lb p2_e p2_eb p2_l p2_lb stb kb_clkgen

.control
set num_threads=1
save op on d

* PHI1 HELD FOR 4 US
tran 1n 5.3u uic
let vo = v(op) - v(on)
meas tran phi1_early find vo at=4.4u
meas tran phi1_late find vo at=5.2u
meas tran decision find v(d) at=4.2u
let phi1_error = 1000 * abs(phi1_early - phi1_late)
set phi1_error = "$&phi1_error"

* PHI1 400 NS, PHI2 HELD FOR 4 US
alterparam t1=0.4u
reset
tran 1n 5.7u uic
let vo = v(op) - v(on)
meas tran phi2_early find vo at=4.8u
meas tran phi2_late find vo at=5.6u
let error_mv = 1000 * abs(phi2_early - phi2_late)
echo "error_mv = $&error_mv"
echo "phi1_error_mv = $phi1_error"
.endc
.end
