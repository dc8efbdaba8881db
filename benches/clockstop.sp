* kirbeta clock stop testbench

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
* from 1.2 us; the controller hides it and converts the known input next. The clock then stops
* low for 20 us in the sample cycle of the third conversion, from 40.85 to 60.85 us, and resumes
* with the edge at 61.2 us. Every later edge is 20 us behind the dc bench's, so the third and
* fourth words load at 80.4 and 100.4 us.
Vclockrun clockrun 0 pulse(0 {vdd} 0.4u 1n 1n 399n 800n)
Vgate gate 0 pwl(0 1 40.85u 1 40.851u 0 60.85u 0 60.851u 1)
Bclock clocksrc 0 v = v(clockrun) * v(gate)
Rclock clocksrc clk 100
Vreset resetsrc 0 pwl(0 0 0.1n 0 1u 0 1.001u {vdd})
Rreset resetsrc rst_n 100
Vtest testsrc 0 {0*vdd}
Rtest testsrc test_mode 100

* INPUT
* The known input until 30.4 us, then the input of the stopped conversion until 70.4 us, then the
* input of the one after it.
Vinp inpsrc 0 pwl(0 0.3850 30.4u 0.3850 30.41u 0.2550 70.4u 0.2550 70.41u 0.3500)
Vinn innsrc 0 pwl(0 0.1150 30.4u 0.1150 30.41u 0.2450 70.4u 0.2450 70.41u 0.1500)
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
save vdd valid tvalid tdo code23 code22 code21 code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 20n 101.5u 0 20n uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
set one = 1
set zero = 0
echo "kb_vr 0.32" > words.txt
* Loop constants of the extracted core from make loopfit at tt (A 0.9799, beta 1.6953, node i read at the end of phi2).
echo "kb_loop cs_par 73.56e-15" >> words.txt
echo "kb_loop inject 8.62e-15" >> words.txt
echo "kb_loop g_in 0.9949" >> words.txt

* WORDS FROM THE CODE REGISTER
set names = ( known stopped after )
compose reads values 41.4u 81.4u 101.4u
compose pulses values 40.8u 80.8u 100.8u
let inputs = vector(3)
let inputs[0] = 0.27
let inputs[1] = 0.01
let inputs[2] = 0.2
let n = 0
foreach name $names
  let t = reads[n]
  let tp = pulses[n]
  let seen = -1
  meas tran seen find v(valid) at=$&tp
  set word = ""
  set broken = 0
  foreach k 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v(code$k) at=$&t
    if level < 0
      set broken = 1
    end
    if level > half
      set word = "$word$one"
    else
      set word = "$word$zero"
    end
  end
  if seen < half
    set broken = 1
  end
  let vin = inputs[n]
  if $broken = 0
    echo "kb_word $name $&vin $word" >> words.txt
  else
    echo "no valid word for $name" >> words.txt
  end
  let n = n + 1
end
.endc
.end
