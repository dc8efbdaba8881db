.subckt kb_bias vdd vss ibias preset vrefn vcs vt vb1

* NMOS MIRROR
XMn0 ibias ibias vss vss sg13_lv_nmos w=8u l=4u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ takes ibias (1 uA); weak inversion keeps every copy's Vdsat near 0.1 V
XMn1 vcsn ibias vss vss sg13_lv_nmos w=7.6u l=4u as=2.58p ad=2.58p ps=15.88u pd=15.88u $ 0.6 uA unit, so that the followers keep 2.5 uA at ss_cold; its high Vds adds a third
XMn2 xs ibias vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 12 nA: servo tail, sets its crossover
XMn3 vb1 ibias vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.25 uA sink: Vb1 needs a pull-down where it sits below the follower's Vsg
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
XMs3 xsa xsa vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
XMs4 vsv xsa vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMs3
XCsv vsz vdd cap_cmim w=36.4u l=36.4u $ 2 pF
XRz vsv vsz vss rhigh w=0.5u l=470u $ 1.5 MOhm: its zero cancels the pole of Vb1 (2 pF against the 0.8 MOhm of the Cs plates)

* PRESET
* For the first cycles after reset vsv is tied to the unit diode while the loop runs, so the pass
* device starts at the sink current plus the Cs bottom plates' load at tt; the servo trims the rest.
XMpsn vsv preset vcsn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ preset gate
XMpsp vsv presetb vcsn vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS half carries it near vdd
XIpb presetb preset vdd vss kb_bias_inv

* VB1 DRIVER
XMpa vb1 vsv vdd vdd sg13_lv_pmos w=2.75u l=2u as=0.94p ad=0.94p ps=6.18u pd=6.18u $ 1.1 units: 0.55 uA at preset
XCb1 vb1 vss cap_cmim w=36.4u l=36.4u $ 2 pF reservoir for the Cs bottom plates
.ends kb_bias

.subckt kb_bias_inv y a vdd vss
XMp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum logic
XMn y a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum logic
.ends kb_bias_inv
