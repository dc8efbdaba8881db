.subckt kb_buf vdd vss ip in op on vt vcs vcg vcmn

* FOLLOWERS
* Bulk tied to source removes the body effect, so the gain is set by gds alone.
XMfp vss ip op op sg13_lv_pmos w=18u l=1u ng=3 as=2.04p ad=2.04p ps=16.04u pd=16.04u $ 2.5 uA: gm 48 to 59 uS over the corners, floor 30 uS
XMfn vss in on on sg13_lv_pmos w=18u l=1u ng=3 as=2.04p ad=2.04p ps=16.04u pd=16.04u $ matched to XMfp, drawn apart for mismatch

* CURRENT SOURCES
* vcg is joined to vcs one level up; the stability testbench opens the loop there.
XMcp op vcg vdd vdd sg13_lv_pmos w=12.5u l=2u ng=5 as=0.85p ad=0.85p ps=7.38u pd=7.38u $ five bias units, 2.5 uA
XMcn on vcg vdd vdd sg13_lv_pmos w=12.5u l=2u ng=5 as=0.85p ad=0.85p ps=7.38u pd=7.38u $ same as XMcp

* COMMON-MODE SENSE
XRsp op vsense vss rhigh w=0.5u l=368u $ 1 MOhm: costs 1.7% of gain against 1/gm of 17 kOhm
XRsn on vsense vss rhigh w=0.5u l=368u $ same as XRsp

* COMMON-MODE AMPLIFIER
XMa1 xa vsense tail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion at 0.25 uA, gm about 6 uS
XMa2 vcs vt tail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as XMa1
XMa3 xa xa vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load, long L for output resistance
XMa4 vcs xa vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMa3
XMat tail vcmn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ quarter of the bias input: 0.25 uA
XCc vcs vdd cap_cmim w=11.5u l=11.5u $ 200 fF: dominant pole of the common-mode loop

.ends kb_buf
