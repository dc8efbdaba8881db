.subckt kb_bias vdd vss ibias preset vcs vt vtout vb1

* NMOS MIRROR
XMn0 ibias ibias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ takes ibias (1 uA); long L for matching
XMn1 vcsn ibias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA into the PMOS unit diode
XMn2 xs ibias vss vss sg13_lv_nmos w=0.15u l=48u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ about 13 nA: servo tail, sets its slow gm
XWn ibias vss cparasitic c=5f

* PMOS UNIT
XMp0 vcsn vcsn vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one unit: 1 uA at the follower current density; vcsn is the nominal vcs

* REPLICA FOLLOWERS
* Each copies one follower at a third of its current; the gate sits on its drain, which rhigh lifts to the
* input common-mode target, so Vt = I*R + Vsg tracks the follower's Vsg.
XMr1 vt vcsn vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one unit
XMf1 vicm1 vicm1 vt vt sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one finger of the follower
XR1 vicm1 vss vss rhigh w=0.5u l=73u $ 200 kOhm: 0.2 V target for node i
XMr2 vtout vcsn vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one unit
XMf2 vicm2 vicm2 vtout vtout sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one finger of the follower
XR2 vicm2 vss vss rhigh w=0.5u l=73u $ 200 kOhm, as XR1

* LEVEL SERVO
* Integrates vcs against the unit diode so that the common-mode loop settles at nominal current.
XMs1 xsa vcsn xs vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 7 nA a side, gm about 0.2 uS
XMs2 vsv vcs xs vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as XMs1
XMs3 xsa xsa vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
XMs4 vsv xsa vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMs3
XCsv vsv vdd cap_cmim w=51.6u l=51.6u $ 4 pF: servo crossover near 30 kHz, under the network's 0.65 us lag

* PRESET
* While the phases are stopped the servo loop is open, so it is held at the unit diode's gate voltage.
XMpsn vsv preset vcsn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ preset gate; vcsn sits mid-rail at 0.77 V
XMpsp vsv presetb vcsn vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS half carries it near vdd
XIpb presetb preset vdd vss kb_bias_inv

* VB1 DRIVER
XMpa vb1 vsv vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ two units: 2 uA at preset
XMld vb1 vb1 vss vss sg13_lv_nmos w=0.15u l=6u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ strong inversion: 0.9 V at 2 uA
XCb1 vb1 vss cap_cmim w=36.4u l=36.4u $ 2 pF reservoir for the Cs bottom plates
.ends kb_bias

.subckt kb_bias_inv y a vdd vss
XMp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum logic
XMn y a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ minimum logic
.ends kb_bias_inv
