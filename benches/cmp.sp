* kirbeta comparator offset testbench
.include ../ip/kb_cmp.sp
.include ../ip/kb_refmux.sp

* OPTIONS
* The trip point is resolved to 0.5 mV at 0.68 V. With the default reltol of 1e-3 it moved by
* 2 mV and some 1 mV decisions did not settle.
.option reltol=1e-4

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* STROBE
* One decision every 20 ns: the input steps 2 ns after stb falls and has 7 ns to settle.
Vstb stbsrc 0 PULSE(0 {vdd} 10n 1n 1n 9n 20n)
Rstb stbsrc stb 1k

* INPUT
* Two level sources take turns. sel moves the input from one to the other in 1 ns, 2 ns after
* stb falls, and the run below sets the idle one for the next strobe in the meantime.
Vlevela levela 0 DC 0
Vlevelb levelb 0 DC 0
Vsel sel 0 PULSE(0 1 22n 1n 1n 19n 40n)
Bdiff vd 0 V = v(levela)*(1 - v(sel)) + v(levelb)*v(sel)
Bip ipsrc 0 V = 0.68 + 0.5*v(vd)
Bin insrc 0 V = 0.68 - 0.5*v(vd)
* 33 kOhm is 1/gm of a follower at 30 uS, the output impedance seen by the comparator in the gap.
Rip ipsrc inp 33k
Rin insrc inn 33k
XWip inp vss cparasitic c=10f
XWin inn vss cparasitic c=10f

* THRESHOLD
Vth thsrc 0 DC 0.68
Rthp thsrc thp 10k
Rthn thsrc thn 10k
XWthp thp vss cparasitic c=10f
XWthn thn vss cparasitic c=10f

* REFERENCES
Vrefp vrefp 0 DC 1.00
Vrefn vrefn 0 DC 0.68

* DEVICE UNDER TEST
XCMP vdd vss inp inn thp thn stb d db kb_cmp

* LOAD
XMUX vdd vss vrefp vrefn d db vmp vmn kb_refmux
XWd d vss cparasitic c=10f
XWdb db vss cparasitic c=10f
XWvmp vmp vss cparasitic c=20f
XWvmn vmn vss cparasitic c=20f

.control
set num_threads=1
save d stb inp inn thp thn

* TRIP SEARCH
* Nine strobes halve the range of j, the first step of -40 + 0.25*j mV that gives d = 1, from 512
* steps to one. The run stops after each decision while the next level is set. The first strobe
* tries +0.25 mV, because the nominal comparator did not settle within 9 ns at 0 mV at ss_cold.
* The last two strobes sit 1 mV either side of the middle of the trip step, the one that flips d
* first. pa and pb keep a trace of earlier strobes, so the search reads one step above a rising
* staircase on about a third of the samples (10 of 30 at tt, schematic).
let supply = @vdd[dc]
let low = -95
let high = 417
let j = 161
let ok1 = 1
let level = 1m*(-40 + 0.25*j)
alter vlevela dc = $&level
let k = 0
let tstop = 20.5n
stop when time > $&tstop
tran 1n 220n 0 2n
while k lt 10
  let tread = 19n + 20n*k
  let dk = -1
  meas tran dk find v(d) at=$&tread
  if (dk lt -0.5) or ((dk gt 0.25*supply) and (dk lt 0.75*supply))
    let ok1 = 0
  end
  if k lt 9
    if dk gt 0.5*supply
      let high = j
    else
      let low = j
    end
    let j = floor((low + high)/2)
    let level = 1m*(-40 + 0.25*j)
  end
  if k eq 8
    let trip = -40.125 + 0.25*high
    let rising = 9
    let falling = 10
    if dk gt 0.5*supply
      let rising = 10
      let falling = 9
    end
    let level = 1m*(trip + 1)
    if rising eq 10
      let level = 1m*(trip - 1)
    end
  end
  if k eq 9
    let level = 1m*(trip - 1)
    if rising eq 10
      let level = 1m*(trip + 1)
    end
  end
  let k = k + 1
  if k % 2 eq 0
    alter vlevela dc = $&level
  else
    alter vlevelb dc = $&level
  end
  let tstop = 20.5n + 20n*k
  delete all
  if k lt 10
    stop when time > $&tstop
  end
  resume
end
if (high lt 1) or (high gt 320)
  let ok1 = 0
end
if ok1
  let offset = -40 + 0.25*high
  echo "offset_mv = $&offset"
else
  echo "error: a decision was not settled, or d did not flip from 0 to 1 inside -40 to +40 mV"
end

* DECISION TIME AND KICKBACK
* Kickback is the peak excursion of inp, inp - inn and thp - thn in the 10 ns after stb rises.
if ok1
  let half = 0.5*supply
  let trise = 10n + 20n*rising
  let tfall = 10n + 20n*falling
  let edge_rise = rising + 1
  let edge_fall = falling + 1
  let tstbr = -1
  let tdr = -1
  let tstbf = -1
  let tdf = -1
  meas tran tstbr when v(stb)=$&half rise=$&edge_rise
  meas tran tdr when v(d)=$&half rise=1 from=$&trise
  meas tran tstbf when v(stb)=$&half rise=$&edge_fall
  meas tran tdf when v(d)=$&half fall=1 from=$&tfall
  let tbefore = trise - 1n
  let dlow = -1
  meas tran dlow find v(d) at=$&tbefore
  let tbefore = tfall - 1n
  let dhigh = -1
  meas tran dhigh find v(d) at=$&tbefore
  let tbefore = trise - 0.1n
  let tafter = trise + 10n
  let ipre = -1
  let ipmax = -1
  let ipmin = -1
  let dpre = 10
  let tpre = 10
  let dmax = 10
  let dmin = 10
  let tmax = 10
  let tmin = 10
  let vdiff = v(inp) - v(inn)
  let tdiff = v(thp) - v(thn)
  meas tran ipre find v(inp) at=$&tbefore
  meas tran dpre find vdiff at=$&tbefore
  meas tran tpre find tdiff at=$&tbefore
  meas tran ipmax max v(inp) from=$&trise to=$&tafter
  meas tran ipmin min v(inp) from=$&trise to=$&tafter
  meas tran dmax max vdiff from=$&trise to=$&tafter
  meas tran dmin min vdiff from=$&trise to=$&tafter
  meas tran tmax max tdiff from=$&trise to=$&tafter
  meas tran tmin min tdiff from=$&trise to=$&tafter
  let ok2 = (tstbr gt 0) and (tdr gt tstbr) and (tdr lt trise + 10n) and (tstbf gt 0) and (tdf gt tstbf) and (tdf lt tfall + 10n) and (dlow gt -0.5) and (dlow lt half) and (dhigh gt half) and (ipre gt 0) and (ipmax gt 0) and (ipmin gt 0) and (abs(dpre) lt 1) and (abs(tpre) lt 1) and (abs(dmax) lt 1) and (abs(dmin) lt 1) and (abs(tmax) lt 1) and (abs(tmin) lt 1)
  if ok2
    let rise = 1e9*(tdr - tstbr)
    let fall = 1e9*(tdf - tstbf)
    let decision = rise
    if fall gt rise
      let decision = fall
    end
    let kick = 1e3*(ipmax - ipre)
    if ipre - ipmin gt ipmax - ipre
      let kick = 1e3*(ipre - ipmin)
    end
    let kickdiff = 1e3*(dmax - dpre)
    if dpre - dmin gt dmax - dpre
      let kickdiff = 1e3*(dpre - dmin)
    end
    let kickth = 1e3*(tmax - tpre)
    if tpre - tmin gt tmax - tpre
      let kickth = 1e3*(tpre - tmin)
    end
    echo "decision_ns = $&decision"
    echo "kickback_mv = $&kick"
    echo "kickback_diff_mv = $&kickdiff"
    echo "kickback_th_mv = $&kickth"
  else
    echo "error: no decision within 10 ns at 1 mV beyond the trip point"
  end
end
.endc
.end
