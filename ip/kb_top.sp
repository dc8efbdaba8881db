.subckt kb_top vdd vss vinp vinn vrefp vrefn vthp vthn ibias vtout clk rst_n test_mode
+ code23 code22 code21 code20 code19 code18 code17 code16
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ valid tdo tvalid

* ANALOG
Xbias vdd vss ibias preset ph_s p1_l vrefn vcs vtout vb1 kb_bias
Xbuf vdd vss ip in op on vtout vcs vcs ibias kb_buf
Xsc vdd vss vinp vinn ip in op on vb1 vmp vmn s_l s_lb s2_e s2_eb s2_l s2_lb
+ p1_e p1_eb p1_l p1_lb kb_sc
Xcmp vdd vss op on vthp vthn stb d db kb_cmp
Xmux vdd vss vrefp vrefn d db vmp vmn kb_refmux
Xclk vdd vss ph_s ph_1 ph_2 stb_en s_l s_lb s2_e s2_eb s2_l s2_lb
+ p1_e p1_eb p1_l p1_lb stb kb_clkgen

* WIRE LOADS
XWvb1 vb1 vss cparasitic c=10f
XWvmp vmp vss cparasitic c=8f
XWvmn vmn vss cparasitic c=8f
XWd d vss cparasitic c=5f

* CONTROLLER
* The thresholds sit at half the logic supply with no hysteresis band, because a
* 0 -> x -> 1 input is two rising edges to the Verilog model.
Ain [test_mode rst_n d clk] [d_test_mode d_rst_n d_cmp d_clk] kb_logic_in
.model kb_logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}

Actrl [d_test_mode d_rst_n d_cmp d_clk]
+ [d_tvalid d_tdo d_valid
+ d_code23 d_code22 d_code21 d_code20 d_code19 d_code18 d_code17 d_code16
+ d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_preset d_stb_en d_ph_2 d_ph_1 d_ph_s] kb_ctrl
.model kb_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kb_ctrl.vvp"]

Aout [d_tvalid d_tdo d_valid
+ d_code23 d_code22 d_code21 d_code20 d_code19 d_code18 d_code17 d_code16
+ d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_preset d_stb_en d_ph_2 d_ph_1 d_ph_s]
+ [tvalid tdo valid
+ code23 code22 code21 code20 code19 code18 code17 code16
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ preset stb_en ph_2 ph_1 ph_s] kb_logic_out
.model kb_logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
.ends kb_top
