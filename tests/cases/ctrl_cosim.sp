kb_ctrl in d_cosim: phases, code and test stream through bridges

* STIMULUS
* Reset ends at 1 us and the first conversion decides from the next rising edge, so conversion
* c > 1 starts at 20.4 us + (c - 2) * 20 us; preset ends at the eighth rising edge, 6.8 us.
* cmp carries 0xd05a6b, b1 first, in conversion 3 and its complement in conversion 4,
* changing 50 ns after each rising edge.
vclk clk_src 0 PULSE(0 1.2 0.4u 1n 1n 399n 800n)
* The corner at 0.1 ns keeps the first time step short: d_cosim then reports the reset
* outputs within its 1 ns delay instead of warning about an output in the past.
vrst rst_src 0 PWL(0 0 0.1n 0 1.0u 0 1.001u 1.2)
vtm tm_src 0 1.2
vcmp cmp_src 0 PWL(
+ 0 0  41.25u 0  41.251u 1.2  42.85u 1.2  42.851u 0  43.65u 0
+ 43.651u 1.2  44.45u 1.2  44.451u 0  48.45u 0  48.451u 1.2  49.25u 1.2
+ 49.251u 0  50.05u 0  50.051u 1.2  51.65u 1.2  51.651u 0  52.45u 0
+ 52.451u 1.2  53.25u 1.2  53.251u 0  54.85u 0  54.851u 1.2  56.45u 1.2
+ 56.451u 0  57.25u 0  57.251u 1.2  58.05u 1.2  58.051u 0  58.85u 0
+ 58.851u 1.2  61.25u 1.2  61.251u 0  62.85u 0  62.851u 1.2  63.65u 1.2
+ 63.651u 0  64.45u 0  64.451u 1.2  68.45u 1.2  68.451u 0  69.25u 0
+ 69.251u 1.2  70.05u 1.2  70.051u 0  71.65u 0  71.651u 1.2  72.45u 1.2
+ 72.451u 0  73.25u 0  73.251u 1.2  74.85u 1.2  74.851u 0  76.45u 0
+ 76.451u 1.2  77.25u 1.2  77.251u 0  78.05u 0  78.051u 1.2  78.85u 1.2
+ 78.851u 0)

* source impedance and input load
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rtm tm_src test_mode 1k
rcmp cmp_src cmp 1k
cclk clk 0 10f
crst rst_n 0 10f
ctm test_mode 0 10f
ccmp cmp 0 10f

* CONTROLLER
* in_low equals in_high: a 0 -> x -> 1 input is two rising edges in Verilog.
ain [test_mode rst_n cmp clk] [d_test_mode d_rst_n d_cmp d_clk] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6

actrl [d_test_mode d_rst_n d_cmp d_clk]
+ [d_tvalid d_tdo d_valid
+  d_code23 d_code22 d_code21 d_code20 d_code19 d_code18 d_code17 d_code16
+  d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_preset d_stb_en d_ph_2 d_ph_1 d_ph_s] kbctrl
* @VVP@ stands for the compiled kb_ctrl_cosim; the test writes a copy with its path.
.model kbctrl d_cosim simulation="ivlng" sim_args=["@VVP@"]

aout [d_tvalid d_tdo d_valid
+  d_code23 d_code22 d_code21 d_code20 d_code19 d_code18 d_code17 d_code16
+  d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_preset d_stb_en d_ph_2 d_ph_1 d_ph_s]
+ [tvalid tdo valid
+  code23 code22 code21 code20 code19 code18 code17 code16
+  code15 code14 code13 code12 code11 code10 code9 code8
+  code7 code6 code5 code4 code3 code2 code1 code0
+  preset stb_en ph_2 ph_1 ph_s] to_volts
.model to_volts dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n

* output load
cph1 ph_1 0 10f
cph2 ph_2 0 10f
cphs ph_s 0 10f
cstb stb_en 0 10f

.control
set num_threads=1
tran 100n 81.2u

* phases over conversion 2 (starts at 20.4 us)
meas tran ph_1_cycle0_high find v(ph_1) at=20.6u
meas tran ph_1_cycle1_high find v(ph_1) at=21.4u
meas tran ph_1_cycle1_low find v(ph_1) at=21.8u
meas tran ph_1_cycle24_high find v(ph_1) at=39.8u
meas tran ph_1_cycle24_low find v(ph_1) at=40.2u
meas tran ph_2_cycle1_low find v(ph_2) at=21.8u
meas tran ph_2_cycle0_low find v(ph_2) at=21u
meas tran ph_s_cycle0 find v(ph_s) at=21u
meas tran ph_s_cycle1 find v(ph_s) at=21.4u
meas tran stb_en_cycle5_high find v(stb_en) at=24.6u
meas tran preset_start find v(preset) at=10n
meas tran preset_in_reset find v(preset) at=0.9u
meas tran preset_held find v(preset) at=6.4u
meas tran preset_running find v(preset) at=7.2u
meas tran ph_1_avg avg v(ph_1) from=20.4u to=40.4u
meas tran ph_2_avg avg v(ph_2) from=20.4u to=40.4u
meas tran ph_1_rise_delay trig v(clk) val=0.6 rise=1 td=23.5u targ v(ph_1) val=0.6 rise=1 td=23.5u
meas tran ph_1_fall_delay trig v(clk) val=0.6 fall=1 td=23.5u targ v(ph_1) val=0.6 fall=1 td=23.5u
meas tran ph_2_rise_delay trig v(clk) val=0.6 fall=1 td=23.5u targ v(ph_2) val=0.6 rise=1 td=23.5u
echo ph_1_cycle0_high = $&ph_1_cycle0_high
echo ph_1_cycle1_high = $&ph_1_cycle1_high
echo ph_1_cycle1_low = $&ph_1_cycle1_low
echo ph_1_cycle24_high = $&ph_1_cycle24_high
echo ph_1_cycle24_low = $&ph_1_cycle24_low
echo ph_2_cycle1_low = $&ph_2_cycle1_low
echo ph_2_cycle0_low = $&ph_2_cycle0_low
echo ph_s_cycle0 = $&ph_s_cycle0
echo ph_s_cycle1 = $&ph_s_cycle1
echo stb_en_cycle5_high = $&stb_en_cycle5_high
echo preset_start = $&preset_start
echo preset_in_reset = $&preset_in_reset
echo preset_held = $&preset_held
echo preset_running = $&preset_running
echo ph_1_avg = $&ph_1_avg
echo ph_2_avg = $&ph_2_avg
echo ph_1_rise_delay = $&ph_1_rise_delay
echo ph_1_fall_delay = $&ph_1_fall_delay
echo ph_2_rise_delay = $&ph_2_rise_delay

* valid and code: conversion 1 hidden at 20.8 us, conversion 3 at 60.8 us, conversion 4 at 80.8 us
meas tran valid_guard find v(valid) at=20.8u
meas tran valid_first find v(valid) at=60.8u
meas tran valid_after find v(valid) at=61.6u
meas tran valid_second find v(valid) at=80.8u
echo valid_guard = $&valid_guard
echo valid_first = $&valid_first
echo valid_after = $&valid_after
echo valid_second = $&valid_second

foreach bit 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let level = -1
  meas tran level find v(code$bit) at=20.8u
  echo code_guard_$bit = $&level
  let level = -1
  meas tran level find v(code$bit) at=60.8u
  echo code_first_$bit = $&level
  let level = -1
  meas tran level find v(code$bit) at=80.8u
  echo code_second_$bit = $&level
end

* test stream of conversion 3, cycle k of conversion 4 at 60.8 us + k * 0.8 us
meas tran tvalid_cycle0 find v(tvalid) at=60.8u
echo tvalid_cycle0 = $&tvalid_cycle0
let t = 61.6u
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let level = -1
  meas tran level find v(tvalid) at=$&t
  echo tvalid_cycle$k = $&level
  let level = -1
  meas tran level find v(tdo) at=$&t
  echo tdo_cycle$k = $&level
  let t = t + 0.8u
end
.endc

.end
