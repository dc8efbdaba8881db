* kirbeta hold-node leakage testbench

* SUPPLY AND LEVELS
* Node i holds its common mode while phi1 drives the Cs and Cf top plates from o and the
* sample switch faces the input. Every switch on node i is off.
Vdd vdd 0 {vdd}
Vi ip 0 0.227
Vinp vinp 0 0.4
Vop op 0 0.75
Vvb1 vb1 0 0.3
Vvmp vmp 0 1.0
Voff off 0 0
Von on 0 {vdd}

* DUT
* The phi1 switches are on, so the top plates sit at o; the switches onto node i are off.
Xsc vdd 0 vinp vinp ip ip op op vb1 vmp vmp off on off on off on
+ on off on off off on off on kb_sc
Xbuf vdd 0 ip ip op op vt vcs vcs vcmn kb_buf
Vvt vt 0 0.53
Vvcs vcs 0 0.55
Vvcmn vcmn 0 0.3

.control
set num_threads=1
op
let total = i(vi)
echo "into node i, both sides joined: $&total A"
foreach device xsc.xsinp.xmn xsc.xsinp.xmd xsc.xsstp.xmn xsc.xsstp.xmd xsc.xsfip.xmn xsc.xsfip.xmd
  print @n.{$device}.nsg13_lv_nmos[ids] @n.{$device}.nsg13_lv_nmos[igs] @n.{$device}.nsg13_lv_nmos[igd] @n.{$device}.nsg13_lv_nmos[igb]
end
print @n.xbuf.xmfp.nsg13_lv_pmos[igs] @n.xbuf.xmfp.nsg13_lv_pmos[igd] @n.xbuf.xmfp.nsg13_lv_pmos[igb]
let leak_na = 1e9 * total / 2
echo "leak_na = $&leak_na"
.endc
.end
