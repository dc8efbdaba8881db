.subckt kb_cmp vdd vss inp inn thp thn stb d db

* TAIL
* The tail is weak on purpose. At each strobe the pairs' sources fall from about 0.6 V and pull
* the gates down through Cgs. A 1u/0.13u tail kicked inp by 230 mV; this one kicks it by 87 mV at
* tt and 69 mV at ss_cold (cmp bench, schematic, 33 kOhm source) for 3.0 and 4.4 ns decisions.
* The inputs still sag more than the threshold (10 kOhm), so the threshold pair carries more
* current and its mismatch counts 1.7 times (20 mV gate-offset sensitivity runs, schematic, tt).
XMT tail stb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ L=0.5u: a few uA, keeps the pairs near weak inversion

* INPUT PAIRS
XM1A pa inp tail vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ WL=6 um^2: 1.6 mV a device, 4.4 mV over the four with the 1.7 weight
XM2A pa thn tail vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ equal to XM1A, so thp = thn on one node cancels
XM1B pb inn tail vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ mirror of XM1A
XM2B pb thp tail vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ mirror of XM2A

* LATCH
* pa and pb are not precharged: they start at vdd less one threshold, which cut the decision
* time by 10%. They keep a trace of the previous decision, worth at most one 0.25 mV step of the
* cmp bench's search.
XM3A sa sb pa vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ WL=1 um^2: its 3.9 mV enters the offset at 0.28
XM3B sb sa pb vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of XM3A
XM4A sa sb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same size as XM3A: its 2.2 mV matters less than the NMOS half
XM4B sb sa vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of XM4A

* PRECHARGE
XM5A sa stb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ W=0.5u: resets 15 fF well inside a 10 ns low phase
XM5B sb stb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of XM5A

* BUFFERS
* Two inverters keep the SR latch's state-dependent load off the latch nodes, so every decision
* starts from the same load whatever the last one was.
XM7A ra sa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small: loads the latch node by about 1 fF
XM8A ra sa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, as XM7A
XM7B rb sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of XM7A
XM8B rb sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of XM8A
XM9A ta ra vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ second stage, same size
XM10A ta ra vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ second stage, same size
XM9B tb rb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of XM9A
XM10B tb rb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of XM10A

* SR LATCH
XM11A qa ta vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NAND pull-up: drives one inverter and the other NAND
XM12A qa qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XM11A
XM13A qa ta na vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair at 0.5u against one 0.5u pull-up
XM14A na qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XM13A
XM11B qb tb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of XM11A
XM12B qb qa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of XM12A
XM13B qb tb nb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of XM13A
XM14B nb qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of XM14A

* OUTPUT DRIVERS
XM15A d qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ W=2u: 40 fF (mux gates, bridge, wire) in about 0.3 ns at ss_cold
XM16A d qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the PMOS width for equal edges
XM15B db qa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of XM15A
XM16B db qa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of XM16A

.ends kb_cmp
