* kirbeta drawn core: buffer gain loaded by the switched-capacitor network in phi1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 10meg
Vpreset preset 0 {vdd}
.include ip/kb_bias.sp
Xbias vdd 0 ibias preset preset preset vrefn vcs vt vb1 kb_bias

* CORE
Xbuf vdd 0 ip in op on vt vcs vcs ibias kb_buf
Xsc vdd 0 vinp vinn ip in op on vb1 vmp vmn s_l s_lb s2_e s2_eb s2_l s2_lb
+ p1_e p1_eb p1_l p1_lb kb_sc

* PHASES HELD IN PHI1
Vhigh high 0 {vdd}
Rp1e high p1_e 1k
Rp1l high p1_l 1k
Rp1eb p1_eb 0 1k
Rp1lb p1_lb 0 1k
Rsl s_l 0 1k
Rs2e s2_e 0 1k
Rs2l s2_l 0 1k
Rslb high s_lb 1k
Rs2eb high s2_eb 1k
Rs2lb high s2_lb 1k

* REFERENCES AND INPUTS
Vrefp vrefp 0 1.0
Vrefn vrefn 0 0.68
Rvmp vrefp vmp 1k
Rvmn vrefn vmn 1k
Vin vin 0 0.25
Rvinp vin vinp 1k
Rvinn vin vinn 1k

* The servo holds node i at the replica's common mode, so the sweep is centred there.
Vdiff diff 0 0
Ecm cm 0 xbias.vicm 0 1
Ep ipx cm diff 0 0.5
En inx cm diff 0 -0.5
Rp ipx ip 1k
Rn inx in 1k

.control
set num_threads=1
save op on ip in xbuf.vsense xbuf.tail xbuf.xa

* RESIDUE RANGE
dc vdiff -0.36 0.36 0.005
let vo = v(op) - v(on)
let vi = v(ip) - v(in)
let gain = deriv(vo) / deriv(vi)
let gain_min = vecmin(gain[2,length(gain)-3])
let gain_max = vecmax(gain[2,length(gain)-3])
echo "largest gain $&gain_max"
echo "gain_min = $&gain_min"

* INNER NODES AT ZERO INPUT
meas dc vsense_v find v(xbuf.vsense) at=0
meas dc tail_v find v(xbuf.tail) at=0
meas dc xa_v find v(xbuf.xa) at=0
echo "vsense_v = $&vsense_v"
echo "tail_v = $&tail_v"
echo "xa_v = $&xa_v"
.endc
.end
