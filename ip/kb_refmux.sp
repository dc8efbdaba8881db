.subckt kb_refmux vdd vss vrefp vrefn d db vmp vmn

* VMP
XN1 vrefp d vmp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ helps only below 0.6 V, the PMOS carries the 0.68 V level
XP1 vrefp db vmp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ W=6u: 2.5 kOhm at 0.68 V and 0.5 kOhm at 1.00 V, ss_cold (schematic, DC)
XN2 vrefn db vmp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XN1
XP2 vrefn d vmp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as XP1

* VMN
XN3 vrefn d vmn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XN1
XP3 vrefn db vmn vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as XP1
XN4 vrefp db vmn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XN1
XP4 vrefp d vmn vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as XP1

.ends kb_refmux
