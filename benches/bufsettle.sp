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
Vpreset presetsrc 0 pwl(0 0 0.5u {vdd} 7600n {vdd} 7601n 0)
Rpreset presetsrc preset 100
Rth vtout vth 1k
Cth vth 0 100f

* PHASES
* Sample until 2 us, then 25 free cycles of phi1 and phi2 in which the level servo settles at the
* corner's own levels. Preset covers the sample and the first seven cycles, as after a reset.
* Sample again from 22 us, then phi1 for t1 and phi2 for t2, and the comparator decides in the
* gap before phi1 as in the converter. phi2 is held long enough to give the final value, which is
* read 1.2 us after phi2 rises. Later the held node droops by about 0.2 mV per us.
.param t1=0.4u t2=1.5u
Vphs phssrc 0 pwl(0 0 0.5u {vdd} 2000n {vdd} 2001n 0 22001n 0 22002n {vdd} 24000n {vdd} 24001n 0)
Vph1 ph1src 0 pwl(0 0 2000n 0 2001n {vdd} 2400n {vdd} 2401n 0 2800n 0 2801n {vdd} 3200n {vdd} 3201n 0
+ 3600n 0 3601n {vdd} 4000n {vdd} 4001n 0 4400n 0 4401n {vdd} 4800n {vdd} 4801n 0 5200n 0
+ 5201n {vdd} 5600n {vdd} 5601n 0 6000n 0 6001n {vdd} 6400n {vdd} 6401n 0 6800n 0
+ 6801n {vdd} 7200n {vdd} 7201n 0 7600n 0 7601n {vdd} 8000n {vdd} 8001n 0 8400n 0
+ 8401n {vdd} 8800n {vdd} 8801n 0 9200n 0 9201n {vdd} 9600n {vdd} 9601n 0 10000n 0
+ 10001n {vdd} 10400n {vdd} 10401n 0 10800n 0 10801n {vdd} 11200n {vdd} 11201n 0 11600n 0
+ 11601n {vdd} 12000n {vdd} 12001n 0 12400n 0 12401n {vdd} 12800n {vdd} 12801n 0 13200n 0
+ 13201n {vdd} 13600n {vdd} 13601n 0 14000n 0 14001n {vdd} 14400n {vdd} 14401n 0 14800n 0
+ 14801n {vdd} 15200n {vdd} 15201n 0 15600n 0 15601n {vdd} 16000n {vdd} 16001n 0 16400n 0
+ 16401n {vdd} 16800n {vdd} 16801n 0 17200n 0 17201n {vdd} 17600n {vdd} 17601n 0 18000n 0
+ 18001n {vdd} 18400n {vdd} 18401n 0 18800n 0 18801n {vdd} 19200n {vdd} 19201n 0 19600n 0
+ 19601n {vdd} 20000n {vdd} 20001n 0 20400n 0 20401n {vdd} 20800n {vdd} 20801n 0 21200n 0
+ 21201n {vdd} 21600n {vdd} 21601n 0 24000n 0 {24.0u+1n} {vdd} {24.0u+t1} {vdd}
+ {24.0u+1n+t1} 0)
Vph2 ph2src 0 pwl(0 0 2400n 0 2401n {vdd} 2800n {vdd} 2801n 0 3200n 0 3201n {vdd} 3600n {vdd} 3601n 0
+ 4000n 0 4001n {vdd} 4400n {vdd} 4401n 0 4800n 0 4801n {vdd} 5200n {vdd} 5201n 0 5600n 0
+ 5601n {vdd} 6000n {vdd} 6001n 0 6400n 0 6401n {vdd} 6800n {vdd} 6801n 0 7200n 0
+ 7201n {vdd} 7600n {vdd} 7601n 0 8000n 0 8001n {vdd} 8400n {vdd} 8401n 0 8800n 0
+ 8801n {vdd} 9200n {vdd} 9201n 0 9600n 0 9601n {vdd} 10000n {vdd} 10001n 0 10400n 0
+ 10401n {vdd} 10800n {vdd} 10801n 0 11200n 0 11201n {vdd} 11600n {vdd} 11601n 0 12000n 0
+ 12001n {vdd} 12400n {vdd} 12401n 0 12800n 0 12801n {vdd} 13200n {vdd} 13201n 0 13600n 0
+ 13601n {vdd} 14000n {vdd} 14001n 0 14400n 0 14401n {vdd} 14800n {vdd} 14801n 0 15200n 0
+ 15201n {vdd} 15600n {vdd} 15601n 0 16000n 0 16001n {vdd} 16400n {vdd} 16401n 0 16800n 0
+ 16801n {vdd} 17200n {vdd} 17201n 0 17600n 0 17601n {vdd} 18000n {vdd} 18001n 0 18400n 0
+ 18401n {vdd} 18800n {vdd} 18801n 0 19200n 0 19201n {vdd} 19600n {vdd} 19601n 0 20000n 0
+ 20001n {vdd} 20400n {vdd} 20401n 0 20800n 0 20801n {vdd} 21200n {vdd} 21201n 0 21600n 0
+ 21601n {vdd} 22000n {vdd} 22001n 0 {24.0u+t1} 0 {24.0u+1n+t1} {vdd} {24.0u+t1+t2} {vdd}
+ {24.0u+1n+t1+t2} 0)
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
Xbias vdd 0 ibias preset ph_s p1_l vrefn vcs vtout vb1 kb_bias
Xbuf vdd 0 ip in op on vtout vcs vcs ibias kb_buf
Xsc vdd 0 vinp vinn ip in op on vb1 vmp vmn s_l s_lb s2_e s2_eb s2_l s2_lb
+ p1_e p1_eb p1_l p1_lb kb_sc
Xcmp vdd 0 op on vth vth stb d db kb_cmp
Xmux vdd 0 vrefp vrefn d db vmp vmn kb_refmux
Xclk vdd 0 ph_s ph_1 ph_2 ph_1 s_l s_lb s2_e s2_eb s2_l s2_lb
+ p1_e p1_eb p1_l p1_lb stb kb_clkgen

.control
set num_threads=1
save op on d ip in vb1

* PHI1 400 NS, PHI2 HELD FOR 1.5 US
tran 1n 25.7u uic
let vo = v(op) - v(on)
let icm = (v(ip) + v(in)) / 2
meas tran vb1_start find v(vb1) at=21.2u
meas tran vb1_end find v(vb1) at=22u
meas tran icm_start find icm at=21.15u
meas tran icm_end find icm at=21.95u
meas tran decision find v(d) at=24.2u
echo "servo: vb1 $&vb1_start to $&vb1_end V and node i common mode $&icm_start to $&icm_end V over the last free cycle"
meas tran phi2_early find vo at=24.8u
meas tran phi2_late find vo at=25.6u
let error_mv = 1000 * abs(phi2_early - phi2_late)
echo "error_mv = $&error_mv"
.endc
.end
