* kirbeta loop-constant fit testbench

* SUPPLY, REFERENCES AND BIAS
* The supply ramps from zero: the latches and the d_cosim start from a defined state.
Vsupply vdd 0 pwl(0 0 0.5u {vdd})
Vrefp refp 0 1.0
Vrefn refn 0 0.68
Rrefp refp vrefp 1k
Rrefn refn vrefn 1k
Ibias vdd ibias 1u
Rbias vdd ibias 10meg
Rth vtout vth 1k
Cth vth 0 100f

* CLOCK AND CONTROL
* Rising edges at 0.4 us + k * 0.8 us. Reset ends at 1 us and the first conversion decides
* from 1.2 us, so conversion c > 1 starts at 20.4 us + (c - 2) * 20 us; the controller hides
* the first.
Vclock clocksrc 0 pulse(0 {vdd} 0.4u 1n 1n 399n 800n)
Rclock clocksrc clk 100
Vreset resetsrc 0 pwl(0 0 0.1n 0 1u 0 1.001u {vdd})
Rreset resetsrc rst_n 100
Vtest testsrc 0 {0*vdd}
Rtest testsrc test_mode 100

* INPUT
* Five inputs in conversions 2 to 6, each changing halfway through the conversion before.
Vinp inpsrc 0 pwl(0 0.3850 30.4u 0.3850 30.41u 0.1350 50.4u 0.1350 50.41u 0.2750 70.4u 0.2750 70.41u 0.3350 90.4u 0.3350 90.41u 0.1950)
Vinn innsrc 0 pwl(0 0.1150 30.4u 0.1150 30.41u 0.3650 50.4u 0.3650 50.41u 0.2250 70.4u 0.2250 70.41u 0.1650 90.4u 0.1650 90.41u 0.3050)
Rinp inpsrc vinp 1k
Rinn innsrc vinn 1k

* DUT
Xdut vdd 0 vinp vinn vrefp vrefn vth vth ibias vtout clk rst_n test_mode
+ code23 code22 code21 code20 code19 code18 code17 code16
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ valid tdo tvalid kb_top

.include ip/kb_top.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.ip xdut.in xdut.op xdut.on xdut.d
tran 20n 120.5u 0 20n uic
wrdata loop.dat v(xdut.ip) v(xdut.in) v(xdut.op) v(xdut.on) v(xdut.d)
let points = length(v(xdut.d))
echo "loop_points = $&points"
.endc
.end
