* kirbeta buffer gain and headroom testbench

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 10meg
Vpreset preset 0 {vdd}

* DUT
Xbias vdd 0 ibias preset preset preset vrefn vcs vt vb1 kb_bias
Xbuf vdd 0 ip in op on vt vcs vcs ibias kb_buf

* LOAD AS IN PHI1
XCsp op 0 cap_cmim w=8.11u l=8.11u m=5
XCsn on 0 cap_cmim w=8.11u l=8.11u m=5
XCfp op 0 cap_cmim w=8.11u l=8.11u m=8
XCfn on 0 cap_cmim w=8.11u l=8.11u m=8
Xcmp vdd 0 op on vt vt 0 d db kb_cmp
Xmux vdd 0 vrefp vrefn d db vmp vmn kb_refmux
Vrefp vrefp 0 1.0
Vrefn vrefn 0 0.68

* INPUT
* The servo holds node i at the replica's gate level, so the sweep is centred there.
Vdiff diff 0 0
Ecm cm 0 xbias.vicm 0 1
Ep ipx cm diff 0 0.5
En inx cm diff 0 -0.5
Rp ipx ip 1k
Rn inx in 1k

* SETTLED LEVEL SERVO
* A second copy closes the servo through the averaged capacitor network (as in the stability
* testbench), so that its operating point gives the settled Vb1 and the margins of the servo and
* the Vb1 driver. The Cs bottom plates draw 2*Cs*f*(Vb1 - o + i) from vb1.
Vrun run 0 0
Vp1on p1on 0 {vdd}
* The driver and the sink run only while p1 is high, about 375 ns in 24 of the 25 cycles of a
* conversion, so the averaged model passes 0.45 of their current: Fduty takes 0.55 of what leaves
* the vb1 pin, and Cduty puts back that share of the 2 pF reservoir's current, which the pin also
* carries.
Xbias2 vdd 0 ibias2 run run p1on vrefn vcs2 vt2 vb12p kb_bias
Vdrv vb12p vb12 0
Fduty vb12 0 Vdrv 0.55
Cduty vb12 0 1.1p
Ibias2 vdd ibias2 1u
Rbias2 vdd ibias2 10meg
Xbuf2 vdd 0 ip2 in2 op2 on2 vt2 vcs2 vcs2 ibias2 kb_buf
Etarget icm2 0 vol='(0.5*(v(vt2) - v(vb12)) + 0.8*(2*v(vt2) - 0.84))/1.3'
Gload vb12 0 cur='1.25u*(v(vb12) - v(vt2) + v(icm2))'
Rp2 icm2 ip2 1k
Rn2 icm2 in2 1k

* HEADROOM PROBES
* Each probe is a copy of one buffer device whose terminals follow the buffer's nets through
* voltage sources, so it reports that device's vds and vdsat without loading it. The buffer is
* simulated from its extracted layout, whose devices are renumbered and cannot be probed.
.subckt kb_probe_p d g s b w=1u l=1u ng=1
Ed dc 0 d 0 1
Eg gc 0 g 0 1
Es sc 0 s 0 1
Eb bc 0 b 0 1
XM dc gc sc bc sg13_lv_pmos w={w} l={l} ng={ng}
.ends kb_probe_p

.subckt kb_probe_n d g s b w=1u l=1u ng=1
Ed dc 0 d 0 1
Eg gc 0 g 0 1
Es sc 0 s 0 1
Eb bc 0 b 0 1
XM dc gc sc bc sg13_lv_nmos w={w} l={l} ng={ng}
.ends kb_probe_n

Xpfp 0 ip op op kb_probe_p w=18u l=1u ng=3
Xpfn 0 in on on kb_probe_p w=18u l=1u ng=3
Xpcp op vcs vdd vdd kb_probe_p w=12.5u l=2u ng=5
Xpcn on vcs vdd vdd kb_probe_p w=12.5u l=2u ng=5
Xpa1 xbuf.xa xbuf.vsense xbuf.tail 0 kb_probe_n w=2u l=1u
Xpa2 vcs vt xbuf.tail 0 kb_probe_n w=2u l=1u
Xpa3 xbuf.xa xbuf.xa vdd vdd kb_probe_p w=1u l=2u
Xpa4 vcs xbuf.xa vdd vdd kb_probe_p w=1u l=2u
Xpat xbuf.tail ibias 0 0 kb_probe_n w=4u l=4u

.control
set num_threads=1

* SERVO AND VB1 DRIVER AT THEIR SETTLED POINT
op
let vb1_settled = v(vb12)
let icm_settled = v(icm2)
let vt_settled = v(vt2)
let vsv_settled = v(xbias2.vsv)
let idd = -i(vdd) - @ibias[current] - @ibias2[current]
echo "settled: vb1 $&vb1_settled V, icm $&icm_settled V, vt $&vt_settled V, vsv $&vsv_settled V"
print @n.xbias2.xmpa.nsg13_lv_pmos[vds] @n.xbias2.xmpa.nsg13_lv_pmos[vdss] @n.xbias2.xmpa.nsg13_lv_pmos[ids] @n.xbias2.xmn3.nsg13_lv_nmos[ids] @n.xbias2.xmr.nsg13_lv_pmos[ids] @n.xbias2.xmp0.nsg13_lv_pmos[ids] @n.xbias2.xmn2.nsg13_lv_nmos[ids] @n.xbias2.xmn0.nsg13_lv_nmos[ids]
let servo_margin = 10
let servo_margin = min(servo_margin, @n.xbias2.xms1.nsg13_lv_nmos[vds] - @n.xbias2.xms1.nsg13_lv_nmos[vdss])
let servo_margin = min(servo_margin, @n.xbias2.xms2.nsg13_lv_nmos[vds] - @n.xbias2.xms2.nsg13_lv_nmos[vdss])
let servo_margin = min(servo_margin, @n.xbias2.xmn2.nsg13_lv_nmos[vds] - @n.xbias2.xmn2.nsg13_lv_nmos[vdss])
let servo_margin = min(servo_margin, @n.xbias2.xmn3.nsg13_lv_nmos[vds] - @n.xbias2.xmn3.nsg13_lv_nmos[vdss])
let servo_margin = min(servo_margin, @n.xbias2.xms3.nsg13_lv_pmos[vds] - @n.xbias2.xms3.nsg13_lv_pmos[vdss])
let servo_margin = min(servo_margin, @n.xbias2.xms4.nsg13_lv_pmos[vds] - @n.xbias2.xms4.nsg13_lv_pmos[vdss])
let servo_margin = min(servo_margin, @n.xbias2.xmpa.nsg13_lv_pmos[vds] - @n.xbias2.xmpa.nsg13_lv_pmos[vdss])
let servo_margin = min(servo_margin, @n.xbias2.xmr.nsg13_lv_pmos[vds] - @n.xbias2.xmr.nsg13_lv_pmos[vdss])
let servo_margin = min(servo_margin, @n.xbias2.xmf.nsg13_lv_pmos[vds] - @n.xbias2.xmf.nsg13_lv_pmos[vdss])
let servo_margin = min(servo_margin, @n.xbias2.xmp0.nsg13_lv_pmos[vds] - @n.xbias2.xmp0.nsg13_lv_pmos[vdss])
let servo_margin_mv = 1000 * servo_margin
print @n.xbias2.xmn3.nsg13_lv_nmos[vds] @n.xbias2.xmn3.nsg13_lv_nmos[vdss] @n.xbias2.xms2.nsg13_lv_nmos[vds] @n.xbias2.xms2.nsg13_lv_nmos[vdss] @n.xbias2.xms4.nsg13_lv_pmos[vds] @n.xbias2.xms4.nsg13_lv_pmos[vdss] @n.xbias2.xmn2.nsg13_lv_nmos[vds] @n.xbias2.xmn2.nsg13_lv_nmos[vdss]
echo "servo and Vb1 driver: least margin $&servo_margin_mv mV"
set servo_margin = "$&servo_margin"

save op on ip in
+ @n.xpfp.xm.nsg13_lv_pmos[vds] @n.xpfp.xm.nsg13_lv_pmos[vdss]
+ @n.xpfn.xm.nsg13_lv_pmos[vds] @n.xpfn.xm.nsg13_lv_pmos[vdss]
+ @n.xpcp.xm.nsg13_lv_pmos[vds] @n.xpcp.xm.nsg13_lv_pmos[vdss]
+ @n.xpcn.xm.nsg13_lv_pmos[vds] @n.xpcn.xm.nsg13_lv_pmos[vdss]
+ @n.xpa1.xm.nsg13_lv_nmos[vds] @n.xpa1.xm.nsg13_lv_nmos[vdss]
+ @n.xpa2.xm.nsg13_lv_nmos[vds] @n.xpa2.xm.nsg13_lv_nmos[vdss]
+ @n.xpa3.xm.nsg13_lv_pmos[vds] @n.xpa3.xm.nsg13_lv_pmos[vdss]
+ @n.xpa4.xm.nsg13_lv_pmos[vds] @n.xpa4.xm.nsg13_lv_pmos[vdss]
+ @n.xpat.xm.nsg13_lv_nmos[vds] @n.xpat.xm.nsg13_lv_nmos[vdss]

* RESIDUE RANGE
* |X| <= M = 0.34 V differential at A = 0.95, so the sweep covers 0.36 V either way.
dc vdiff -0.36 0.36 0.005
let vo = v(op) - v(on)
let vi = v(ip) - v(in)
let gain = deriv(vo) / deriv(vi)
let margin = $servo_margin
let margin = min(margin, vecmin(@n.xpfp.xm.nsg13_lv_pmos[vds] - @n.xpfp.xm.nsg13_lv_pmos[vdss]))
let margin = min(margin, vecmin(@n.xpfn.xm.nsg13_lv_pmos[vds] - @n.xpfn.xm.nsg13_lv_pmos[vdss]))
let margin = min(margin, vecmin(@n.xpcp.xm.nsg13_lv_pmos[vds] - @n.xpcp.xm.nsg13_lv_pmos[vdss]))
let margin = min(margin, vecmin(@n.xpcn.xm.nsg13_lv_pmos[vds] - @n.xpcn.xm.nsg13_lv_pmos[vdss]))
let margin = min(margin, vecmin(@n.xpa1.xm.nsg13_lv_nmos[vds] - @n.xpa1.xm.nsg13_lv_nmos[vdss]))
let margin = min(margin, vecmin(@n.xpa2.xm.nsg13_lv_nmos[vds] - @n.xpa2.xm.nsg13_lv_nmos[vdss]))
let margin = min(margin, vecmin(@n.xpa3.xm.nsg13_lv_pmos[vds] - @n.xpa3.xm.nsg13_lv_pmos[vdss]))
let margin = min(margin, vecmin(@n.xpa4.xm.nsg13_lv_pmos[vds] - @n.xpa4.xm.nsg13_lv_pmos[vdss]))
let margin = min(margin, vecmin(@n.xpat.xm.nsg13_lv_nmos[vds] - @n.xpat.xm.nsg13_lv_nmos[vdss]))
let gain_min = vecmin(gain[2,length(gain)-3])
let sat_margin_mv = 1000 * margin
let gain_max = vecmax(gain[2,length(gain)-3])
let ilow = v(ip)[0]
let ihigh = v(ip)[length(vi)-1]
let olow = v(op)[0]
let ohigh = v(op)[length(vo)-1]
echo "range: ip from $&ilow to $&ihigh V, op from $&olow to $&ohigh V, largest gain $&gain_max"
echo "gain_min = $&gain_min"
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
