* kirbeta common-mode loop stability testbench

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 10meg
Vpreset preset 0 {vdd}
Xbias vdd 0 ibias preset preset preset vrefn vcs vt vb1 kb_bias

* DUT
* The loop opens between the amplifier output vcs and the current-source gates vcg. The
* inductor closes it at DC; vcs keeps its own load through a copy of the two gates.
Xbuf vdd 0 ip in op on vt vcs vcg ibias kb_buf
Lbreak vcs vcg 1g
Cinject vcg inject 1
Vinject inject 0 dc 0 ac 1
XMgp vdd vcs vdd vdd sg13_lv_pmos w=12.5u l=2u ng=5 as=0.85p ad=0.85p ps=7.38u pd=7.38u
XMgn vdd vcs vdd vdd sg13_lv_pmos w=12.5u l=2u ng=5 as=0.85p ad=0.85p ps=7.38u pd=7.38u

* LOAD AS IN PHI1
XCsp op 0 cap_cmim w=8.11u l=8.11u m=5
XCsn on 0 cap_cmim w=8.11u l=8.11u m=5
XCfp op 0 cap_cmim w=8.11u l=8.11u m=8
XCfn on 0 cap_cmim w=8.11u l=8.11u m=8
Xcmp vdd 0 op on vt vt 0 d db kb_cmp
Xmux vdd 0 vrefp vrefn d db vmp vmn kb_refmux
Vrefp vrefp 0 1.0
Vrefn vrefn 0 0.68

* INPUT AT THE SERVO'S COMMON MODE
Ecm cm 0 xbias.vicm 0 1
Rp cm ip 1k
Rn cm in 1k

* LEVEL SERVO
* A second copy runs with the servo on and the common-mode loop closed. The loop opens at vb1;
* the capacitor network between vb1 and node i is replaced by its averaged model:
*   icm(n+1) = a*icm(n) + (1 - a)*(Cs*(Vt - Vb1) + Cf*(2*Vt - VMcm))/(Cs + Cf),  a = (Ch + Cp)/(Ch + Cp + Cs + Cf)
* a = 0.29 per 800 ns cycle is a 0.65 us time constant, and the result reaches node i half a
* cycle late. The Cs bottom plates draw 2*Cs*f*(Vb1 - o + i) from vb1, a load of 0.8 MOhm.
Vrun run 0 0
Vp1on p1on 0 {vdd}
* The driver and the sink run only while p1 is high, about 375 ns in 24 of the 25 cycles of a
* conversion, so the averaged model passes 0.45 of their current: Fduty2 takes 0.55 of what leaves
* the vb1 pin, and Cduty2 puts back that share of the 2 pF reservoir's current, which the pin also
* carries.
Xbias2 vdd 0 ibias2 run run p1on vrefn vcs2 vt2 vb12p kb_bias
Vdrv2 vb12p vb12 0
Fduty2 vb12 0 Vdrv2 0.55
Cduty2 vb12 0 1.1p
Ibias2 vdd ibias2 1u
Rbias2 vdd ibias2 10meg
Xbuf2 vdd 0 ip2 in2 op2 on2 vt2 vcs2 vcs2 ibias2 kb_buf
Gload vb12 0 cur='1.25u*(v(vb12) - v(vt2) + v(icm2))'
Lservo vb12 vb1model 1g
Cservo vb1model injectservo 1
Vservo injectservo 0 dc 0 ac 1
Etarget target 0 vol='(0.5*(v(vt2) - v(vb1model)) + 0.8*(2*v(vt2) - 0.84))/1.3'
Rcycle target slow 650k
Ccycle slow 0 1p
Ebuffer buffered 0 slow 0 1
Tdelay buffered 0 late 0 z0=1k td=0.4u
Rdelay late 0 1k
Elate icm2 0 late 0 1
Rp2 icm2 ip2 1k
Rn2 icm2 in2 1k
XCsp2 op2 0 cap_cmim w=8.11u l=8.11u m=5
XCsn2 on2 0 cap_cmim w=8.11u l=8.11u m=5
XCfp2 op2 0 cap_cmim w=8.11u l=8.11u m=8
XCfn2 on2 0 cap_cmim w=8.11u l=8.11u m=8

* PRESET LOOP
* A third copy runs with preset high and the loop out of sample, as in the eight cycles after
* reset, with the plates' averaged load on vb1. Its loop closes inside kb_bias, so it is driven
* at the divider's reference: with u = 0.6565*vrefn - Vt at the pair's input and k = 0.2340 the
* divider's weight of Vb1, the closed-loop response H = vb1/u gives the loop gain L = -k*H/(1 + k*H).
Vpre3 pre3 0 {vdd}
Vrun3 run3 0 0
* Its driver runs in phi1 as after reset, averaged as in the second copy.
Xbias3 vdd 0 ibias3 pre3 run3 pre3 vrefn3 vcs3 vt3 vb13p kb_bias
Vdrv3 vb13p vb13 0
Fduty3 vb13 0 Vdrv3 0.55
Cduty3 vb13 0 1.1p
Ibias3 vdd ibias3 1u
Rbias3 vdd ibias3 10meg
Vrefn3 vrefn3 0 dc 0.68 ac 1
Vcs3 vcs3 0 {vdd/2}
Gload3 vb13 0 cur='1.25u*(v(vb13) - v(vt3) + 0.227)'

.control
set num_threads=1
ac dec 40 100 1g

* COMMON-MODE FEEDBACK
let loop = -v(vcs) / v(vcg)
let mag = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac cmfb_unity when mag=1 fall=1
meas ac cmfb_phase find phase when mag=1 fall=1
let cmfb_gain = mag[0]
let cmfb_margin = 180 + cmfb_phase
echo "common-mode feedback: dc gain $&cmfb_gain, unity at $&cmfb_unity Hz, margin $&cmfb_margin deg"

* SERVO
let loop = -v(vb12) / v(vb1model)
let mag = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac servo_unity when mag=1 fall=1
meas ac servo_phase find phase when mag=1 fall=1
let servo_gain = mag[0]
let servo_margin = 180 + servo_phase
echo "level servo: dc gain $&servo_gain, unity at $&servo_unity Hz, margin $&servo_margin deg"

* PRESET LOOP
let u = 0.6565 * v(vrefn3) - v(vt3)
let h = v(vb13) / u
let loop = -0.2340 * h / (1 + 0.2340 * h)
let mag = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac preset_unity when mag=1 fall=1
meas ac preset_phase find phase when mag=1 fall=1
let preset_gain = mag[0]
let preset_margin = 180 + preset_phase
echo "preset loop: dc gain $&preset_gain, unity at $&preset_unity Hz, margin $&preset_margin deg"

let pm_deg = min(cmfb_margin, min(servo_margin, preset_margin))
echo "pm_deg = $&pm_deg"
.endc
.end
