* kirbeta buffer gain and headroom testbench

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 10meg
Vpreset preset 0 {vdd}

* DUT
Xbias vdd 0 ibias preset vcs vt vtout vb1 kb_bias
Xbuf vdd 0 ip in op on vt vcs vcs ibias kb_buf

* LOAD AS IN PHI1
XCsp op 0 cap_cmim w=8.11u l=8.11u m=5
XCsn on 0 cap_cmim w=8.11u l=8.11u m=5
XCfp op 0 cap_cmim w=8.11u l=8.11u m=8
XCfn on 0 cap_cmim w=8.11u l=8.11u m=8
Xcmp vdd 0 op on vtout vtout 0 d db kb_cmp
Xmux vdd 0 vrefp vrefn d db vmp vmn kb_refmux
Vrefp vrefp 0 1.0
Vrefn vrefn 0 0.68

* INPUT
* The servo holds node i at the replica's common mode, so the sweep is centred there.
Vdiff diff 0 0
Ecm cm 0 xbias.vicm1 0 1
Ep ipx cm diff 0 0.5
En inx cm diff 0 -0.5
Rp ipx ip 1k
Rn inx in 1k

.control
set num_threads=1
save op on ip in
+ @n.xbuf.xmfp.nsg13_lv_pmos[vds] @n.xbuf.xmfp.nsg13_lv_pmos[vdss]
+ @n.xbuf.xmfn.nsg13_lv_pmos[vds] @n.xbuf.xmfn.nsg13_lv_pmos[vdss]
+ @n.xbuf.xmcp.nsg13_lv_pmos[vds] @n.xbuf.xmcp.nsg13_lv_pmos[vdss]
+ @n.xbuf.xmcn.nsg13_lv_pmos[vds] @n.xbuf.xmcn.nsg13_lv_pmos[vdss]
+ @n.xbuf.xma1.nsg13_lv_nmos[vds] @n.xbuf.xma1.nsg13_lv_nmos[vdss]
+ @n.xbuf.xma2.nsg13_lv_nmos[vds] @n.xbuf.xma2.nsg13_lv_nmos[vdss]
+ @n.xbuf.xmat.nsg13_lv_nmos[vds] @n.xbuf.xmat.nsg13_lv_nmos[vdss]

* RESIDUE RANGE
* |X| <= M = 0.34 V differential at A = 0.95, so the sweep covers 0.36 V either way.
dc vdiff -0.36 0.36 0.005
let vo = v(op) - v(on)
let vi = v(ip) - v(in)
let gain = deriv(vo) / deriv(vi)
let margin = vecmin(@n.xbuf.xmfp.nsg13_lv_pmos[vds] - @n.xbuf.xmfp.nsg13_lv_pmos[vdss])
let margin = min(margin, vecmin(@n.xbuf.xmfn.nsg13_lv_pmos[vds] - @n.xbuf.xmfn.nsg13_lv_pmos[vdss]))
let margin = min(margin, vecmin(@n.xbuf.xmcp.nsg13_lv_pmos[vds] - @n.xbuf.xmcp.nsg13_lv_pmos[vdss]))
let margin = min(margin, vecmin(@n.xbuf.xmcn.nsg13_lv_pmos[vds] - @n.xbuf.xmcn.nsg13_lv_pmos[vdss]))
let margin = min(margin, vecmin(@n.xbuf.xma1.nsg13_lv_nmos[vds] - @n.xbuf.xma1.nsg13_lv_nmos[vdss]))
let margin = min(margin, vecmin(@n.xbuf.xma2.nsg13_lv_nmos[vds] - @n.xbuf.xma2.nsg13_lv_nmos[vdss]))
let margin = min(margin, vecmin(@n.xbuf.xmat.nsg13_lv_nmos[vds] - @n.xbuf.xmat.nsg13_lv_nmos[vdss]))
let gain_min = vecmin(gain[2,length(gain)-3])
let sat_margin_mv = 1000 * margin
let gain_max = vecmax(gain[2,length(gain)-3])
let ilow = vi[0]
let ihigh = vi[length(vi)-1]
let olow = vo[0]
let ohigh = vo[length(vo)-1]
echo "range: i from $&ilow to $&ihigh V, o from $&olow to $&ohigh V, largest gain $&gain_max"
echo "gain_min = $&gain_min"
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
