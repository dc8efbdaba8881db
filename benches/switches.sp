* kirbeta signal switch on-resistance testbench

* SUPPLY AND PHASES
* Every phase is a DC level here, set between the sweeps below.
Vdd vdd 0 {vdd}
Vsl s_l 0 0
Vs2e s2_e 0 0
Vs2l s2_l 0 0
Vp1e p1_e 0 0
Vp1l p1_l 0 0
Bslb s_lb 0 v = {vdd} - v(s_l)
Bs2eb s2_eb 0 v = {vdd} - v(s2_e)
Bs2lb s2_lb 0 v = {vdd} - v(s2_l)
Bp1eb p1_eb 0 v = {vdd} - v(p1_e)
Bp1lb p1_lb 0 v = {vdd} - v(p1_l)

* DUT
* One end of each path sits 1 mV above the swept level, the other at it; node i is
* the low end for the sample switch and the high end for the top-plate paths.
Vlevel level 0 0.3
Vstep high level 1m
Vin vinp level 1m
Vip ip level 0
Vop op level 0
Vvm vmp high 0
Vvinn vinn 0 0.25
Vinn in 0 0.25
Von on 0 0.7
Vvmn vmn 0 0.84
Vvb1 vb1 level 1m
Vbottom xsc.cspb level 0
* Each top plate is held at the swept level, so that every top-plate switch is read alone: the two
* switches of a side to i share s2_e and the two to o share p1_e.
Vcstop xsc.cspt level 0
Vcftop xsc.cfpt level 0
Xsc vdd 0 vinp vinn ip in op on vb1 vmp vmn s_l s_lb s2_e s2_eb s2_l s2_lb
+ p1_e p1_eb p1_l p1_lb kb_sc

* REFERENCE MUX
Vd d 0 {vdd}
Vdb db 0 0
Vrp vrefp high 0
Vrn vrefn 0 0.68
Vmux muxp level 0
Xmux vdd 0 vrefp vrefn d db muxp muxn kb_refmux

.control
set num_threads=1
let gate_on = @vdd[dc]

* SAMPLE SWITCH, REFERENCE MUX AND CS BOTTOM TO VB1
* One sweep serves the paths whose measured currents cannot mix.
alter vsl dc = $&gate_on
alter vp1e dc = $&gate_on
alter vp1l dc = $&gate_on
dc vlevel 0 1.0 0.01
let r_sample = 1m / abs(i(vin))
let worst = vecmax(r_sample[0,45])
echo "sample switch: $&worst Ohm worst from 0 to 0.45 V"
set r1 = "$&worst"

* REFERENCE MUX FROM 0.68 V
let r_mux = 1m / abs(i(vrp))
let worst_mux = vecmax(r_mux[68,100])
echo "reference mux: $&worst_mux Ohm"
set r8 = "$&worst_mux"

* CS BOTTOM TO VB1
* The bottom plate is held at the swept level and Vb1 1 mV above it. Vb1 settles between 0.32
* and 0.86 V over the corners (bufgain), so the path is read from 0.2 to 0.95 V.
let r_vb1 = 1m / abs(i(vbottom))
let worst_vb1 = vecmax(r_vb1[20,95])
echo "Cs bottom to Vb1: $&worst_vb1 Ohm"
set r9 = "$&worst_vb1"
alter vsl dc = 0
alter vin dc = 0

* CF BOTTOM PATH: VM FROM 0.68 V, O FROM 0.3 V
* Cf's bottom switch to o is on s2_l, which also ties the Cs bottom plate to vss; that current
* flows in Vbottom, which this sweep does not read.
alter vs2l dc = $&gate_on
dc vlevel 0 1.0 0.01
let i_path = abs(i(vvm))
let r_bottom_vm = (v(vmp) - v(xsc.cfpb)) / i_path
let r_bottom_o = (v(xsc.cfpb) - v(op)) / i_path
let worst_vm = vecmax(r_bottom_vm[68,100])
let worst_o = vecmax(r_bottom_o[30,100])
echo "Cf bottom to VM: $&worst_vm Ohm, Cf bottom to o: $&worst_o Ohm"
set r6 = "$&worst_vm"
set r7 = "$&worst_o"
alter vs2l dc = 0
alter vp1l dc = 0
alter vp1e dc = 0

* TOP PLATES TO I
* Node i reaches 0.05 to 0.41 V and node o 0.36 to 0.85 V over the three corners (bufgain), so
* the i side is read from 0 to 0.45 V and the o side from 0.3 to 1 V.
alter vip dc = 1m
alter vs2e dc = $&gate_on
dc vlevel 0 1.0 0.01
let r_top_cs = 1m / abs(i(vcstop))
let r_top_cf = 1m / abs(i(vcftop))
let worst_cs = vecmax(r_top_cs[0,45])
let worst_cf = vecmax(r_top_cf[0,45])
echo "Cs top to i: $&worst_cs Ohm, Cf top to i: $&worst_cf Ohm"
set r2 = "$&worst_cs"
set r4 = "$&worst_cf"
alter vs2e dc = 0
alter vip dc = 0

* TOP PLATES TO O
alter vcstop dc = 1m
alter vcftop dc = 1m
alter vp1e dc = $&gate_on
dc vlevel 0 1.0 0.01
let r_top_cs = 1m / abs(i(vcstop))
let r_top_cf = 1m / abs(i(vcftop))
let worst_cs = vecmax(r_top_cs[30,100])
let worst_cf = vecmax(r_top_cf[30,100])
echo "Cs top to o: $&worst_cs Ohm, Cf top to o: $&worst_cf Ohm"
set r3 = "$&worst_cs"
set r5 = "$&worst_cf"
let ron = max(max(max(max($r1, $r2), max($r3, $r4)), max(max($r5, $r6), max($r7, $r8))), $r9)

let ron_kohm = ron / 1k
echo "ron_kohm = $&ron_kohm"
.endc
.end
