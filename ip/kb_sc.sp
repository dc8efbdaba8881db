.subckt kb_sc vdd vss vinp vinn ip in op on vb1 vmp vmn s_l s_lb s2_e s2_eb s2_l s2_lb p1_e p1_eb p1_l p1_lb p2_e p2_eb p2_l p2_lb

* POSITIVE SIDE
XChp ip vss cap_cmim w=8.11u l=8.11u m=5 $ 0.5 pF: holds X(n); kT/Ch is 129 uV differential
XCsp cspt cspb cap_cmim w=8.11u l=8.11u m=5 $ 0.5 pF: Ch = Cs keeps the level shift balanced at 1.08 V
XCfp cfpt cfpb cap_cmim w=8.11u l=8.11u m=8 $ 0.8 pF: beta = 1.8 at unity gain
XSinp vinp ip s_l s_lb vdd vss kb_sc_swi $ sample
XSstp cspt ip s2_e s2_eb vdd vss kb_sc_swi $ Cs top to i
XSsop op cspt p1_e p1_eb vdd vss kb_sc_tgt $ Cs top to o
XMsbp cspb s2_l vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Cs bottom to vss: 1.5 kOhm at 0 V
XMsvp cspb p1_lb vb1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Cs bottom to vb1: Vsg 0.9 V, 2 kOhm
XSfop op cfpt p1_e p1_eb vdd vss kb_sc_tgt $ Cf top to o
XSfip cfpt ip p2_e p2_eb vdd vss kb_sc_swi $ Cf top to i
XSfmp vmp cfpb p1_l p1_lb vdd vss kb_sc_tgo $ Cf bottom to VM
XSfbp cfpb op p2_l p2_lb vdd vss kb_sc_tgo $ Cf bottom to o
XWip ip vss cparasitic c=4f
XWop op vss cparasitic c=6f
XWcspt cspt vss cparasitic c=2f
XWcfpt cfpt vss cparasitic c=2f

* NEGATIVE SIDE
XChn in vss cap_cmim w=8.11u l=8.11u m=5 $ 0.5 pF: holds X(n); kT/Ch is 129 uV differential
XCsn csnt csnb cap_cmim w=8.11u l=8.11u m=5 $ 0.5 pF: Ch = Cs keeps the level shift balanced at 1.08 V
XCfn cfnt cfnb cap_cmim w=8.11u l=8.11u m=8 $ 0.8 pF: beta = 1.8 at unity gain
XSinn vinn in s_l s_lb vdd vss kb_sc_swi $ sample
XSstn csnt in s2_e s2_eb vdd vss kb_sc_swi $ Cs top to i
XSson on csnt p1_e p1_eb vdd vss kb_sc_tgt $ Cs top to o
XMsbn csnb s2_l vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Cs bottom to vss: 1.5 kOhm at 0 V
XMsvn csnb p1_lb vb1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Cs bottom to vb1: Vsg 0.9 V, 2 kOhm
XSfon on cfnt p1_e p1_eb vdd vss kb_sc_tgt $ Cf top to o
XSfin cfnt in p2_e p2_eb vdd vss kb_sc_swi $ Cf top to i
XSfmn vmn cfnb p1_l p1_lb vdd vss kb_sc_tgo $ Cf bottom to VM
XSfbn cfnb on p2_l p2_lb vdd vss kb_sc_tgo $ Cf bottom to o
XWin in vss cparasitic c=4f
XWon on vss cparasitic c=6f
XWcsnt csnt vss cparasitic c=2f
XWcfnt cfnt vss cparasitic c=2f
.ends kb_sc

* SWITCHES
* Top plates carry the charge that reaches node i, so their switches open first, on the early phases,
* while the far plate is still driven; the bottom plates follow a few ns later. A switch on node i
* has a half-width dummy that takes back the half of its channel charge landing on i. The switches
* from o to the top plates get no dummy, because a dummy that is on during phi2 adds a moving
* capacitance to Cs'; they use L = 0.3u instead, which halves their charge at the same on-resistance.
.subckt kb_sc_swi a b en enb vdd vss
XMn a en b vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ node i stays under 0.45 V: NMOS alone, 6 kOhm at 0.43 V ss_cold
XMd b enb b vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dummy: takes back the half that lands on b
.ends kb_sc_swi

.subckt kb_sc_tgt a b en enb vdd vss
XMn a en b vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.52 to 0.84 V: both halves needed; Ron is flat in L from 0.3u to 0.5u
XMp a enb b vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS width; 7 kOhm worst at 0.6 V ss_cold
.ends kb_sc_tgt

.subckt kb_sc_tgo a b en enb vdd vss
XMn a en b vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.52 to 1 V: both halves needed, 7 kOhm worst at 0.6 V ss_cold
XMp a enb b vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS width for the weaker hole mobility
.ends kb_sc_tgo
