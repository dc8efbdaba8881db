.subckt kb_bias vdd vss ibias preset ph_s p1 vrefn vcs vt vb1

* NMOS MIRROR
XMn0 ibias ibias vss vss sg13_lv_nmos w=8u l=4u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ takes ibias (1 uA); weak inversion keeps every copy's Vdsat near 0.1 V
XMn1 vcsn ibias vss vss sg13_lv_nmos w=7.6u l=4u as=2.58p ad=2.58p ps=15.88u pd=15.88u $ 0.6 uA unit, so that the followers keep 2.5 uA at ss_cold; its high Vds adds a third
XMn2 xst ibias vss vss sg13_lv_nmos w=0.5u l=14u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 9 nA: servo tail, sets its crossover
XMst xs presetb xsu vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ servo off while the preset loop runs
* The servo also stops in the sample cycle, where node i follows the input and nothing corrects
* what it would integrate: a clock stopped in sample would otherwise wind it up.
XMss xsu idleb xst vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ servo off in sample
XGi idleb ph_s presetb vdd vss kb_bias_nand
XMn3 vbs ibias vss vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ sink of 0.5 to 0.7 uA while p1 is high: Vb1 needs a pull-down where it sits below the follower's Vsg
XWn ibias vss cparasitic c=5f

* PMOS UNIT
XMp0 vcsn vcsn vdd vdd sg13_lv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ one unit: 0.5 uA at the current sources' density; vcsn is the nominal vcs

* REPLICA FOLLOWER
* Its gate sits at a third of vrefn, so Vt is the input common-mode target plus the follower's Vsg
* at the follower's own current density.
XMr vt vcsn vdd vdd sg13_lv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ one unit
XMf vss vicm vt vt sg13_lv_pmos w=3.6u l=1u as=1.22p ad=1.22p ps=7.88u pd=7.88u $ a fifth of a follower at a fifth of its current
XRd1 vrefn vd1 vss rhigh w=0.5u l=400u $ three equal segments: 0.227 V at every corner
XRd2 vd1 vicm vss rhigh w=0.5u l=400u $ same as XRd1
XRd3 vicm vss vss rhigh w=0.5u l=400u $ same as XRd1
XCt vt vss cap_cmim w=11.5u l=11.5u $ 200 fF: takes the comparator's kick on vtout

* LEVEL SERVO
* Integrates vcs against the unit diode so that the common-mode loop settles at nominal current.
XMs1 xsa vcsn xs vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion
XMs2 vsv vcs xs vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as XMs1
XMs3 xsa xsa vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror load; narrow and long, as 1/2 um kept only 50 mV over Vdsat at 9 nA at ff_hot
XMs4 vsv xsa vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMs3
XCsv vsz vdd cap_cmim w=36.4u l=36.4u $ 2 pF
XRz1 vsv vsm vss rhigh w=0.5u l=94u $ with XRz2 1.5 MOhm: the zero cancels the pole of Vb1 (2 pF against the 0.8 MOhm of the Cs plates)
XRz2 vsm vsz vss rhigh w=0.5u l=376u $ four fifths of the zero resistor

* PRESET
* While preset is high a second pair on the servo's mirror holds Vb1 at the charge balance's own
* level, 4.28*Vt - 2.81*vrefn (the cycle average of the settled converter at the three corners),
* through a divider that draws current only during preset. It drives vsv through XRz1, so XCsv ends
* at the level that the servo needs and the hand-over leaves no step. While reset parks the loop in
* sample (preset and ph_s both high) XCsv is held at the unit diode's gate, so the trim after reset
* starts from the same point whatever the supply ramp and the reset's length.
XMpt pt ptg vss vss sg13_lv_nmos w=2.4u l=5u as=0.82p ad=0.82p ps=5.48u pd=5.48u $ 0.12 uA tail: slews XCsv at 60 mV/us
XMps ptail preset pt vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tail on during preset only
* After preset the tail's gate is grounded as well: a nanoamp through the pair at ff_hot offsets the
* 9 nA servo by tens of mV.
XMgn ptg preset ibias vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail gate to the mirror
XMgo ptg presetb vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail gate grounded
XMp1 xsa tap ptail vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long for the integrator's dc gain; Vb1 high pulls xsa down and raises vsv
XMp2 vsv vt ptail vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as XMp1
XRt1 vb1 tap vss rhigh w=0.5u l=940u $ 3 MOhm: Vb1's weight 1/4.28
XRt2 tap tv vss rhigh w=0.5u l=335u $ R1/2.81: vrefn's weight 2.81/4.28
XRt3 tap tg vss rhigh w=0.5u l=2009u $ R1/0.468 to vss
XMtv tv preset vrefn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ divider open after preset
XMtvp tv presetb vrefn vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS half for vrefn near 0.7 V
XMtg tg preset vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMtv
* XRz2 is shorted during preset, so that the preset loop's zero sits at 0.3 MOhm and XCsv follows
* it in well under a microsecond.
XMzn vsm preset vsz vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few tens of kOhm against 1.2 MOhm
XMzp vsm presetb vsz vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS half carries it near vdd
XMhn vsz hold vcsn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds XCsv against the preset pair's full 0.12 uA within a few mV
XMhp vsz holdb vcsn vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS half carries it near vdd
XIpb presetb preset vdd vss kb_bias_inv
XGh holdb preset ph_s vdd vss kb_bias_nand
XIh hold holdb vdd vss kb_bias_inv

* VB1 DRIVER
* The Cs bottom plates take Vb1 only while p1 (the late phi1 that connects them) is high, so the
* driver runs then only. Vb1 holds its end-of-phi1 level through phi2 and the sample cycle, and
* XMpa's least Vsd is set by the plates' own level instead of the top of a 0.2 V recharge ramp.
* Through reset, which parks the plates, both run all the time under the preset loop.
XMpa pd vsv vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the 4/2 um of a driver that ran all cycle: the same mean gm at under half duty
XMpgp vb1 drvb pd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch on XMpa's drain, sized for a few mV at 3 uA near 0.9 V
XMpgn vb1 drv pd vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS half: Vb1 spans 0.3 to 0.95 V over the corners
XMsg vb1 drv vbs vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sink with the driver
XGd drvb p1 hold vdd vss kb_bias_nor
XId drv drvb vdd vss kb_bias_inv
XCb1 vb1 vss cap_cmim w=36.4u l=36.4u $ 2 pF reservoir for the Cs bottom plates
.ends kb_bias

.subckt kb_bias_inv y a vdd vss
XMp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum logic
XMn y a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum logic
.ends kb_bias_inv

.subckt kb_bias_nand y a b vdd vss
XMpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum logic
XMpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum logic
XMna y a mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ series pair at twice the width
XMnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ same as XMna
.ends kb_bias_nand

.subckt kb_bias_nor y a b vdd vss
XMpa m a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ series pair at twice the width
XMpb y b m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ same as XMpa
XMna y a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum logic
XMnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum logic
.ends kb_bias_nor
