* kirbeta supply power testbench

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
* Conversion 2, the first one shown, runs from 20.4 to 40.4 us.
Vclock clocksrc 0 pulse(0 {vdd} 0.4u 1n 1n 399n 800n)
Rclock clocksrc clk 100
Vreset resetsrc 0 pwl(0 0 0.1n 0 1u 0 1.001u {vdd})
Rreset resetsrc rst_n 100
Rtest 0 test_mode 100

* INPUT
Vinp inpsrc 0 0.35
Vinn innsrc 0 0.15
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
save vsupply#branch vdd
tran 20n 40.4u 0 20n uic

* An aborted transient leaves a short record, over which avg still returns a number.
let reached = time[length(time) - 1]
if reached < 40.39u
  echo "error: the transient stopped at $&reached s"
else
  meas tran supply_current avg vsupply#branch from=20.4u to=40.4u
  meas tran supply_voltage avg v(vdd) from=20.4u to=40.4u
  let analog_uw = -1e6 * supply_current * supply_voltage
  echo "analog_uw = $&analog_uw"
end
.endc
.end
