* kirbeta clock generator testbench
.include ../ip/kb_clkgen.sp
.include ../ip/kb_cmp.sp
.include ../ip/kb_sc.sp

* OPTIONS
* Edges are timed to tens of ps. With the default reltol of 1e-3 a single step spanned several
* gates at ff_hot and the interpolated crossings lost their order.
.option reltol=1e-4

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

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
XCLK vdd vss ph_s ph_1 ph_2 stb_en s_l s_lb s2_e s2_eb s2_l s2_lb p1_e p1_eb p1_l p1_lb stb kb_clkgen

* SWITCH GATE LOADS
* The generator drives the array it serves: kb_sc itself, with its signal nodes held at node i's
* level (inputs and i) and at o's (o, Vb1 and VM), and 10 fF a line for the wiring between them.
Vlo lo 0 DC 0.23
Vhi hi 0 DC 0.7
XSC vdd vss lo lo lo lo hi hi hi hi hi s_l s_lb s2_e s2_eb s2_l s2_lb
+ p1_e p1_eb p1_l p1_lb kb_sc
XWs_l s_l vss cparasitic c=10f
XWs_lb s_lb vss cparasitic c=10f
XWs2_e s2_e vss cparasitic c=10f
XWs2_eb s2_eb vss cparasitic c=10f
XWs2_l s2_l vss cparasitic c=10f
XWs2_lb s2_lb vss cparasitic c=10f
XWp1_e p1_e vss cparasitic c=10f
XWp1_eb p1_eb vss cparasitic c=10f
XWp1_l p1_l vss cparasitic c=10f
XWp1_lb p1_lb vss cparasitic c=10f

* STROBE LOAD
* A definite input keeps the comparator from sitting metastable through phi1.
Vop op 0 DC 0.69
Von on 0 DC 0.67
Vth th 0 DC 0.68
XCMP vdd vss op on th th stb d db kb_cmp
XWstb stb vss cparasitic c=10f
XWd d vss cparasitic c=30f
XWdb db vss cparasitic c=30f

* OPERATING POINT
* The enables feed back through every switch drive; without a start near phi2 the operating
* point needs source stepping and can fail.
.nodeset v(s2_e)={vdd} v(s2_l)={vdd} v(p1_e)=0 v(p1_l)=0 v(s_l)=0
.nodeset v(s2_eb)=0 v(s2_lb)=0 v(p1_eb)={vdd} v(p1_lb)={vdd} v(s_lb)={vdd} v(stb)=0

.control
set num_threads=1
save ph_1 stb s_l s_lb s2_e s2_eb s2_l s2_lb p1_e p1_eb p1_l p1_lb vdd#branch
tran 1n 4100n 0 50n
let half = 0.5*vecmax(v(ph_1))
let fails = 0
let gap = 1
let early = 1
let skew = 0
let stbrise = 0
let stbwidth = 1
let stblead = 1

* SAMPLE TO PHI1
foreach edge 1200 3600
  let from = $edge*1n
  let to = from + 100n
  let lastopen = 0
  let firstclose = 1
  foreach sig s2_e s2_l s_l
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
  let gap = (firstclose - lastopen lt gap) ? firstclose - lastopen : gap
  let lead = open_s2_l - open_s2_e
  let early = (lead lt early) ? lead : early
  let lead = open_s_l - open_s2_e
  let early = (lead lt early) ? lead : early
  let lag = abs(close_p1_l - close_p1_e)
  let skew = (lag gt skew) ? lag : skew
  let tph = -1
  let tstb = -1
  meas tran tph when v(ph_1)=$&half rise=1 from=$&from to=$&to
  meas tran tstb when v(stb)=$&half rise=1 from=$&from to=$&to
  let tend = -1
  meas tran tend when v(stb)=$&half fall=1 from=$&from to=$&to
  let fails = fails + (tph lt 0) + (tstb lt 0) + (tend lt 0) + (tstb lt lastopen) + (tend gt firstclose)
  let stbrise = (tstb - tph gt stbrise) ? tstb - tph : stbrise
  let stbwidth = (tend - tstb lt stbwidth) ? tend - tstb : stbwidth
  let stblead = (firstclose - tend lt stblead) ? firstclose - tend : stblead
end

* PHI2 TO PHI1
foreach edge 2000
  let from = $edge*1n
  let to = from + 100n
  let lastopen = 0
  let firstclose = 1
  foreach sig s2_e s2_l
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
  let gap = (firstclose - lastopen lt gap) ? firstclose - lastopen : gap
  let lead = open_s2_l - open_s2_e
  let early = (lead lt early) ? lead : early
  let lag = abs(close_p1_l - close_p1_e)
  let skew = (lag gt skew) ? lag : skew
  let tph = -1
  let tstb = -1
  meas tran tph when v(ph_1)=$&half rise=1 from=$&from to=$&to
  meas tran tstb when v(stb)=$&half rise=1 from=$&from to=$&to
  let tend = -1
  meas tran tend when v(stb)=$&half fall=1 from=$&from to=$&to
  let fails = fails + (tph lt 0) + (tstb lt 0) + (tend lt 0) + (tstb lt lastopen) + (tend gt firstclose)
  let stbrise = (tstb - tph gt stbrise) ? tstb - tph : stbrise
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
  foreach sig s2_e s2_l
    let tx = -1
    let ty = -1
    meas tran tx when v($sig)=$&half rise=1 from=$&from to=$&to
    meas tran ty when v({$sig}b)=$&half fall=1 from=$&from to=$&to
    let fails = fails + (tx lt 0) + (ty lt 0)
    let close_$sig = (tx lt ty) ? tx : ty
    let firstclose = (close_$sig lt firstclose) ? close_$sig : firstclose
  end
  let gap = (firstclose - lastopen lt gap) ? firstclose - lastopen : gap
  let lead = open_p1_l - open_p1_e
  let early = (lead lt early) ? lead : early
  let lag = abs(close_s2_l - close_s2_e)
  let skew = (lag gt skew) ? lag : skew
  let tph = -1
  let tstb = -1
  meas tran tph when v(ph_1)=$&half fall=1 from=$&from to=$&to
  let high = 10
  meas tran high max v(stb) from=$&from to=$&to
  let fails = fails + (tph lt 0) + (high gt 0.1*2*half)
end

* PHI2 TO SAMPLE
* No switch opens here. The sample switch closes, and Cs stays on i and vss: s2 must not open.
foreach edge 400 2800
  let from = $edge*1n
  let to = from + 100n
  let tx = -1
  let ty = -1
  meas tran tx when v(s_l)=$&half rise=1 from=$&from to=$&to
  meas tran ty when v(s_lb)=$&half fall=1 from=$&from to=$&to
  let fails = fails + (tx lt 0) + (ty lt 0)
  foreach sig s2_e s2_l
    let low = -1
    let high = 10
    meas tran low min v($sig) from=$&from to=$&to
    meas tran high max v({$sig}b) from=$&from to=$&to
    let fails = fails + (low lt 0.9*2*half) + (high gt 0.1*2*half)
  end
end

* SUPPLY
let iavg = 1
meas tran iavg avg vdd#branch from=400n to=4000n
let fails = fails + (iavg ge 0)
let supply = -1e6*iavg*2*half

if fails eq 0
  let gapns = 1e9*gap
  let earlyns = 1e9*early
  let stbns = 1e9*stbrise
  let stbwidthns = 1e9*stbwidth
  let stbleadns = 1e9*stblead
  let skewns = 1e9*skew
  echo "gap_ns = $&gapns"
  echo "early_ns = $&earlyns"
  echo "stb_ns = $&stbns"
  echo "stb_width_ns = $&stbwidthns"
  echo "stb_lead_ns = $&stbleadns"
  echo "close_skew_ns = $&skewns"
  echo "supply_uw = $&supply"
else
  echo "error: $&fails sequence checks failed or did not run"
end
.endc
.end
