* Node i couples 7 fF a side to the Cf plates in the drawn array.
.subckt kb_sc vdd vss vinp vinn ip in op on vb1 vmp vmn s_l s_lb s2_e s2_eb s2_l s2_lb p1_e p1_eb p1_l p1_lb

* POSITIVE SIDE
XChp ip vss cap_cmim w=8.11u l=8.11u m=5 $ 0.5 pF: holds X(n); kT/Ch is 129 uV differential
XCsp cspt cspb cap_cmim w=8.11u l=8.11u m=5 $ 0.5 pF: Ch = Cs keeps the level shift balanced at 1.08 V
XCfp cfpt cfpb cap_cmim w=8.11u l=8.11u m=8 $ 0.8 pF: beta = 1.8 at unity gain
XSinp vinp ip s_l s_lb vdd vss kb_sc_swi $ sample
XSstp cspt ip s2_e s2_eb vdd vss kb_sc_swi $ Cs top to i
XSsop op cspt p1_e p1_eb vdd vss kb_sc_tgt $ Cs top to o
XMsbp cspb s2_l vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Cs bottom to vss: 1.5 kOhm at 0 V
XSsvp vb1 cspb p1_l p1_lb vdd vss kb_sc_tgo $ Cs bottom to vb1: Vb1 settles from 0.32 to 0.86 V over the corners, across the dead band
XSfop op cfpt p1_e p1_eb vdd vss kb_sc_tgt $ Cf top to o
XSfip cfpt ip s2_e s2_eb vdd vss kb_sc_swi $ Cf top to i in sample and phi2: Cf never floats, so no earlier conversion's charge couples onto the held input
XSfmp vmp cfpb p1_l p1_lb vdd vss kb_sc_tgo $ Cf bottom to VM
XSfbp cfpb op s2_l s2_lb vdd vss kb_sc_tgo $ Cf bottom to o in sample and phi2, as its top switch

* NEGATIVE SIDE
XChn in vss cap_cmim w=8.11u l=8.11u m=5 $ 0.5 pF: holds X(n); kT/Ch is 129 uV differential
XCsn csnt csnb cap_cmim w=8.11u l=8.11u m=5 $ 0.5 pF: Ch = Cs keeps the level shift balanced at 1.08 V
XCfn cfnt cfnb cap_cmim w=8.11u l=8.11u m=8 $ 0.8 pF: beta = 1.8 at unity gain
XSinn vinn in s_l s_lb vdd vss kb_sc_swi $ sample
XSstn csnt in s2_e s2_eb vdd vss kb_sc_swi $ Cs top to i
XSson on csnt p1_e p1_eb vdd vss kb_sc_tgt $ Cs top to o
XMsbn csnb s2_l vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Cs bottom to vss: 1.5 kOhm at 0 V
XSsvn vb1 csnb p1_l p1_lb vdd vss kb_sc_tgo $ Cs bottom to vb1: Vb1 settles from 0.32 to 0.86 V over the corners, across the dead band
XSfon on cfnt p1_e p1_eb vdd vss kb_sc_tgt $ Cf top to o
XSfin cfnt in s2_e s2_eb vdd vss kb_sc_swi $ Cf top to i in sample and phi2: Cf never floats, so no earlier conversion's charge couples onto the held input
XSfmn vmn cfnb p1_l p1_lb vdd vss kb_sc_tgo $ Cf bottom to VM
XSfbn cfnb on s2_l s2_lb vdd vss kb_sc_tgo $ Cf bottom to o in sample and phi2, as its top switch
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
XMn a en b vss sg13_lv_nmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ o spans 0.36 to 0.85 V over the corners: both halves needed
XMp a enb b vdd sg13_lv_pmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ twice the NMOS width; as narrow as 10 kOhm at ss_cold allows
.ends kb_sc_tgt

.subckt kb_sc_tgo a b en enb vdd vss
XMn a en b vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.52 to 1 V: both halves needed, 7 kOhm worst at 0.6 V ss_cold
XMp a enb b vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS width for the weaker hole mobility
.ends kb_sc_tgo
