* kirbeta clock generator testbench
.include ../ip/kb_clkgen.sp
.include ../ip/kb_cmp.sp

* OPTIONS
* Edges are timed to tens of ps. With the default reltol of 1e-3 a single step spanned several
* gates at ff_hot and the interpolated crossings lost their order.
.option reltol=1e-4

* SUPPLIES
* The comparator and the bias diode have their own sources, so the supply figure is the clock
* generator's alone, including the charge of its switch-gate loads.
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Vss vss 0 0

* BIAS
Ibias vddb ibias 1u
Rbias vddb ibias 10meg
XMB ibias ibias vss vss sg13_lv_nmos w=8u l=4u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XWibias ibias vss cparasitic c=5f

* CONTROLLER PHASES
* phi2, sample, phi1, phi2, phi1, phi2, sample, phi1, phi2: 400 ns phases, 1 ns edges
Vph2 ph2src 0 PWL(0 {vdd} 400n {vdd} 401n 0 1600n 0 1601n {vdd} 2000n {vdd} 2001n 0 2400n 0 2401n {vdd} 2800n {vdd} 2801n 0 4000n 0 4001n {vdd})
Vphs phssrc 0 PWL(0 0 400n 0 401n {vdd} 1200n {vdd} 1201n 0 2800n 0 2801n {vdd} 3600n {vdd} 3601n 0)
Vph1 ph1src 0 PWL(0 0 1200n 0 1201n {vdd} 1600n {vdd} 1601n 0 2000n 0 2001n {vdd} 2400n {vdd} 2401n 0 3600n 0 3601n {vdd} 4000n {vdd} 4001n 0)
Vstben stbensrc 0 PWL(0 0 1200n 0 1201n {vdd} 1600n {vdd} 1601n 0 2000n 0 2001n {vdd} 2400n {vdd} 2401n 0 3600n 0 3601n {vdd} 4000n {vdd} 4001n 0)
Rph2 ph2src ph_2 1k
Rphs phssrc ph_s 1k
Rph1 ph1src ph_1 1k
Rstben stbensrc stb_en 1k

* DEVICE UNDER TEST
XCLK vdd vss ph_s ph_1 ph_2 stb_en ibias s_l s_lb s2_e s2_eb s2_l s2_lb p1_e p1_eb p1_l p1_lb p2_e p2_eb p2_l p2_lb stb kb_clkgen

* SWITCH GATE LOADS
* Two long-channel transmission gates a drive, up to 30 fF with wiring. The loads of the drives
* and of their complements return through separate zero-volt sources, whose positive current is
* the charge the loads take from the supply.
Vloadt loadt 0 0
Vloadc loadc 0 0
XWs_l s_l loadt cparasitic c=30f
XWs_lb s_lb loadc cparasitic c=30f
XWs2_e s2_e loadt cparasitic c=30f
XWs2_eb s2_eb loadc cparasitic c=30f
XWs2_l s2_l loadt cparasitic c=30f
XWs2_lb s2_lb loadc cparasitic c=30f
XWp1_e p1_e loadt cparasitic c=30f
XWp1_eb p1_eb loadc cparasitic c=30f
XWp1_l p1_l loadt cparasitic c=30f
XWp1_lb p1_lb loadc cparasitic c=30f
XWp2_e p2_e loadt cparasitic c=30f
XWp2_eb p2_eb loadc cparasitic c=30f
XWp2_l p2_l loadt cparasitic c=30f
XWp2_lb p2_lb loadc cparasitic c=30f

* STROBE LOAD
* A definite input keeps the comparator from sitting metastable through phi1.
Vop op 0 DC 0.69
Von on 0 DC 0.67
Vth th 0 DC 0.68
XCMP vddc vss op on th th stb d db kb_cmp
XWstb stb vss cparasitic c=10f
XWd d vss cparasitic c=30f
XWdb db vss cparasitic c=30f

* OPERATING POINT
* The gap timers feed back through every switch drive; without a start near phi2 the operating
* point needs source stepping and can fail.
.nodeset v(p2_e)={vdd} v(p2_l)={vdd} v(s2_e)={vdd} v(s2_l)={vdd} v(p1_e)=0 v(p1_l)=0 v(s_l)=0
.nodeset v(p2_eb)=0 v(p2_lb)=0 v(s2_eb)=0 v(s2_lb)=0 v(p1_eb)={vdd} v(p1_lb)={vdd} v(s_lb)={vdd} v(stb)=0

.control
set num_threads=1
save ph_1 stb s_l s_lb s2_e s2_eb s2_l s2_lb p1_e p1_eb p1_l p1_lb p2_e p2_eb p2_l p2_lb vdd#branch vloadt#branch vloadc#branch
tran 1n 4100n 0 50n
let half = 0.5*vecmax(v(ph_1))
let fails = 0
let gap1 = 1
let gap2 = 1
let gaps = 1
let early = 1
let skew = 0
let stbrise = 0
let stbwait = 1
let stbwidth = 1
let stblead = 1

* Each transition lists the switches that open, those that close and those that must not move.
* A switch counts as open once both its drive and complement have crossed half the supply, and
* as closed once the first of them has.

* SAMPLE AND PHI2 TO PHI1
foreach edge 1200 2000 3600
  let from = $edge*1n
  let to = from + 100n
  if $edge eq 2000
    set opening = ( p2_e p2_l s2_e s2_l )
    set still = ( s_l )
  else
    set opening = ( s2_e s2_l s_l )
    set still = ( p2_e p2_l )
  end
  let lastopen = 0
  let firstclose = 1
  foreach sig $opening
    let tx = -1
    let ty = -1
    meas tran tx when v($sig)=$&half fall=1 from=$&from to=$&to
    meas tran ty when v({$sig}b)=$&half rise=1 from=$&from to=$&to
    let fails = fails + (tx lt 0) + (ty lt 0)
    let open_$sig = (tx gt ty) ? tx : ty
    let lastopen = (open_$sig gt lastopen) ? open_$sig : lastopen
  end
  foreach sig p1_e p1_l
    let tx = -1
    let ty = -1
    meas tran tx when v($sig)=$&half rise=1 from=$&from to=$&to
    meas tran ty when v({$sig}b)=$&half fall=1 from=$&from to=$&to
    let fails = fails + (tx lt 0) + (ty lt 0)
    let close_$sig = (tx lt ty) ? tx : ty
    let firstclose = (close_$sig lt firstclose) ? close_$sig : firstclose
  end
  foreach sig $still
    let high = 10
    meas tran high max v($sig) from=$&from to=$&to
    let fails = fails + (high gt 0.1*2*half)
  end
  let gap1 = (firstclose - lastopen lt gap1) ? firstclose - lastopen : gap1
  if $edge eq 2000
    let lead = open_p2_l - open_p2_e
    let early = (lead lt early) ? lead : early
  else
    let lead = open_s_l - open_s2_e
    let early = (lead lt early) ? lead : early
  end
  let lead = open_s2_l - open_s2_e
  let early = (lead lt early) ? lead : early
  let lag = abs(close_p1_l - close_p1_e)
  let skew = (lag gt skew) ? lag : skew
  let tph = -1
  let tstb = -1
  let tend = -1
  meas tran tph when v(ph_1)=$&half rise=1 from=$&from to=$&to
  meas tran tstb when v(stb)=$&half rise=1 from=$&from to=$&to
  meas tran tend when v(stb)=$&half fall=1 from=$&from to=$&to
  let fails = fails + (tph lt 0) + (tstb lt 0) + (tend lt 0) + (tstb lt lastopen) + (tend gt firstclose)
  let stbrise = (tstb - tph gt stbrise) ? tstb - tph : stbrise
  let stbwait = (tstb - lastopen lt stbwait) ? tstb - lastopen : stbwait
  let stbwidth = (tend - tstb lt stbwidth) ? tend - tstb : stbwidth
  let stblead = (firstclose - tend lt stblead) ? firstclose - tend : stblead
end

* PHI1 TO PHI2
foreach edge 1600 2400 4000
  let from = $edge*1n
  let to = from + 100n
  let lastopen = 0
  let firstclose = 1
  foreach sig p1_e p1_l
    let tx = -1
    let ty = -1
    meas tran tx when v($sig)=$&half fall=1 from=$&from to=$&to
    meas tran ty when v({$sig}b)=$&half rise=1 from=$&from to=$&to
    let fails = fails + (tx lt 0) + (ty lt 0)
    let open_$sig = (tx gt ty) ? tx : ty
    let lastopen = (open_$sig gt lastopen) ? open_$sig : lastopen
  end
  foreach sig p2_e p2_l s2_e s2_l
    let tx = -1
    let ty = -1
    meas tran tx when v($sig)=$&half rise=1 from=$&from to=$&to
    meas tran ty when v({$sig}b)=$&half fall=1 from=$&from to=$&to
    let fails = fails + (tx lt 0) + (ty lt 0)
    let close_$sig = (tx lt ty) ? tx : ty
    let firstclose = (close_$sig lt firstclose) ? close_$sig : firstclose
  end
  foreach sig s_l stb
    let high = 10
    meas tran high max v($sig) from=$&from to=$&to
    let fails = fails + (high gt 0.1*2*half)
  end
  let gap2 = (firstclose - lastopen lt gap2) ? firstclose - lastopen : gap2
  let lead = open_p1_l - open_p1_e
  let early = (lead lt early) ? lead : early
  let lag = abs(close_p2_l - close_p2_e)
  let skew = (lag gt skew) ? lag : skew
  let lag = abs(close_s2_l - close_s2_e)
  let skew = (lag gt skew) ? lag : skew
end

* PHI2 TO SAMPLE
* Cs stays on i and vss: s2 must not open.
foreach edge 400 2800
  let from = $edge*1n
  let to = from + 100n
  let lastopen = 0
  let firstclose = 1
  foreach sig p2_e p2_l
    let tx = -1
    let ty = -1
    meas tran tx when v($sig)=$&half fall=1 from=$&from to=$&to
    meas tran ty when v({$sig}b)=$&half rise=1 from=$&from to=$&to
    let fails = fails + (tx lt 0) + (ty lt 0)
    let open_$sig = (tx gt ty) ? tx : ty
    let lastopen = (open_$sig gt lastopen) ? open_$sig : lastopen
  end
  let tx = -1
  let ty = -1
  meas tran tx when v(s_l)=$&half rise=1 from=$&from to=$&to
  meas tran ty when v(s_lb)=$&half fall=1 from=$&from to=$&to
  let fails = fails + (tx lt 0) + (ty lt 0)
  let firstclose = (tx lt ty) ? tx : ty
  foreach sig s2_e s2_l
    let low = -1
    let high = 10
    meas tran low min v($sig) from=$&from to=$&to
    meas tran high max v({$sig}b) from=$&from to=$&to
    let fails = fails + (low lt 0.9*2*half) + (high gt 0.1*2*half)
  end
  foreach sig p1_e p1_l stb
    let high = 10
    meas tran high max v($sig) from=$&from to=$&to
    let fails = fails + (high gt 0.1*2*half)
  end
  let gaps = (firstclose - lastopen lt gaps) ? firstclose - lastopen : gaps
  let lead = open_p2_l - open_p2_e
  let early = (lead lt early) ? lead : early
end

* SUPPLY
* One clock cycle, phi2 then phi1, from just before the phi1 to phi2 edge at 1600 ns.
let iavg = 1
let iloadt = -1
let iloadc = -1
let ichargt = 0.5*(i(vloadt) + abs(i(vloadt)))
let ichargc = 0.5*(i(vloadc) + abs(i(vloadc)))
meas tran iavg avg vdd#branch from=1590n to=2390n
meas tran iloadt avg ichargt from=1590n to=2390n
meas tran iloadc avg ichargc from=1590n to=2390n
let fails = fails + (iavg ge 0) + (iloadt lt 0) + (iloadc lt 0)
let supply = -1e6*iavg
let load = 1e6*(iloadt + iloadc)

echo "fails = $&fails"
if fails eq 0
  let gapns = 1e9*min(gap1, min(gap2, gaps))
  let gap1ns = 1e9*gap1
  let gap2ns = 1e9*gap2
  let gapsns = 1e9*gaps
  let earlyns = 1e9*early
  let skewns = 1e9*skew
  let stbrisens = 1e9*stbrise
  let stbwaitns = 1e9*stbwait
  let stbwidthns = 1e9*stbwidth
  let stbleadns = 1e9*stblead
  echo "gap_ns = $&gapns"
  echo "gap_phi1_ns = $&gap1ns"
  echo "gap_phi2_ns = $&gap2ns"
  echo "gap_sample_ns = $&gapsns"
  echo "early_ns = $&earlyns"
  echo "skew_ns = $&skewns"
  echo "stb_rise_ns = $&stbrisens"
  echo "stb_wait_ns = $&stbwaitns"
  echo "stb_width_ns = $&stbwidthns"
  echo "stb_lead_ns = $&stbleadns"
  echo "supply_ua = $&supply"
  echo "load_ua = $&load"
else
  echo "error: $&fails measures did not run or found the phases out of order"
end
.endc
.end
