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
* Strobe k of a staircase sees start + k*step. Run 1 is coarse (-40 to +40 mV, 2 mV a strobe),
* run 2 fine (0.25 mV a strobe over the last coarse step and 1 mV either side). Run 3 sets
* mode to 0 and steps -5, +1, +5, -1 mV around the middle of the trip step found in run 2, so
* the two timed decisions see 1 +/- 0.125 mV.
Vmode mode 0 DC 1
Vstart start 0 DC -40m
Vstep step 0 DC 2m
Vtrim trim 0 DC 0
Vpat pat 0 PWL(0 -5m 22n -5m 23n 1m 42n 1m 43n 5m 62n 5m 63n -1m)
Bdiff vd 0 V = v(mode)*(v(start) + v(step)*(floor((time - 2n)/20n) - 1 + min(max(((time - 2n)/20n - floor((time - 2n)/20n))*20, 0), 1))) + (1 - v(mode))*(v(trim) + v(pat))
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

* COARSE STAIRCASE
tran 1n 825n 0 2n
let half = 0.5*vecmax(v(stb))
let dstart = -1
let tflip = -1
let dend = -1
meas tran dstart find v(d) at=19n
meas tran tflip when v(d)=$&half rise=1 from=19n
meas tran dend find v(d) at=819n
let ok1 = (dstart gt -0.5) and (dstart lt half) and (tflip gt 0) and (dend gt half)
let coarse = -40 + 2*floor((tflip - 10n)/20n)
set coarse = "$&coarse"
set coarse_ok = "$&ok1"

* FINE STAIRCASE
* Each tran opens a new plot, so the figures of run 1 travel as variables.
if $coarse_ok
  let low = 1m*($coarse - 3)
  alter vstart dc = $&low
  alter vstep dc = 0.25m
  tran 0.5n 425n 0 1n
  let half = 0.5*vecmax(v(stb))
  let dstart = -1
  let tflip = -1
  let dend = -1
  meas tran dstart find v(d) at=19n
  meas tran tflip when v(d)=$&half rise=1 from=19n
  meas tran dend find v(d) at=419n
  let ok1 = (dstart gt -0.5) and (dstart lt half) and (tflip gt 0) and (dend gt half)
end
if ok1
  let offset = $coarse - 3 + 0.25*floor((tflip - 10n)/20n)
  echo "offset_mv = $&offset"
else
  echo "error: d did not flip from 0 to 1 inside -40 to +40 mV, or not inside the fine step"
end

* DECISION TIME AND KICKBACK
* Kickback is the peak excursion of inp, inp - inn and thp - thn in the 10 ns after stb rises.
if ok1
  let trip = 1m*(offset - 0.125)
  alter vtrim dc = $&trip
  alter vmode dc = 0
  tran 0.1n 85n 0 0.5n
  let half = 0.5*vecmax(v(stb))
  let tstbr = -1
  let tdr = -1
  let tstbf = -1
  let tdf = -1
  meas tran tstbr when v(stb)=$&half rise=2
  meas tran tdr when v(d)=$&half rise=1 from=30n
  meas tran tstbf when v(stb)=$&half rise=4
  meas tran tdf when v(d)=$&half fall=1 from=70n
  let dlow = -1
  let dhigh = -1
  meas tran dlow find v(d) at=29n
  meas tran dhigh find v(d) at=69n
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
  meas tran ipre find v(inp) at=29.9n
  meas tran dpre find vdiff at=29.9n
  meas tran tpre find tdiff at=29.9n
  meas tran ipmax max v(inp) from=30n to=40n
  meas tran ipmin min v(inp) from=30n to=40n
  meas tran dmax max vdiff from=30n to=40n
  meas tran dmin min vdiff from=30n to=40n
  meas tran tmax max tdiff from=30n to=40n
  meas tran tmin min tdiff from=30n to=40n
  let ok2 = (tstbr gt 0) and (tdr gt tstbr) and (tdr lt 40n) and (tstbf gt 0) and (tdf gt tstbf) and (tdf lt 80n) and (dlow gt -0.5) and (dlow lt half) and (dhigh gt half) and (ipre gt 0) and (ipmax gt 0) and (ipmin gt 0) and (abs(dpre) lt 1) and (abs(tpre) lt 1) and (abs(dmax) lt 1) and (abs(dmin) lt 1) and (abs(tmax) lt 1) and (abs(tmin) lt 1)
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
