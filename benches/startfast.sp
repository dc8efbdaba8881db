* kirbeta start-up testbench: fast supply ramp and a one-cycle reset

* SUPPLY, REFERENCES AND BIAS
* A 0.5 us supply ramp with the references and the bias current following it.
Vsupply vdd 0 pwl(0 0 0.5u {vdd})
Erefp refp 0 vdd 0 {1.0/vdd}
Erefn refn 0 vdd 0 {0.68/vdd}
Rrefp refp vrefp 1k
Rrefn refn vrefn 1k
Ibias vdd ibias 1u
Rbias vdd ibias 10meg
Rth vtout vth 1k
Cth vth 0 100f

* CLOCK AND CONTROL
* Reset covers the ramp and is released within the next clock cycle, at 1.1 us. The first
* conversion decides from 1.2 us, with preset held for its first eight cycles, and the second
* and third start at 20.4 and 40.4 us; the third is the settled reference.
Vclock clocksrc 0 pulse(0 {vdd} 0.4u 1n 1n 399n 800n)
Rclock clocksrc clk 100
Vreset resetsrc 0 pwl(0 0 1.1u 0 1.101u {vdd})
Rreset resetsrc rst_n 100
Rtest 0 test_mode 100

* INPUT
* A mid-scale input at the 0.25 V common mode, following the supply
Einp inpsrc 0 vdd 0 {0.325/vdd}
Einn innsrc 0 vdd 0 {0.175/vdd}
Rinp inpsrc vinp 1k
Rinn innsrc vinn 1k

* DUT
Xdut vdd 0 vinp vinn vrefp vrefn vth vth ibias vtout clk rst_n test_mode
+ code23 code22 code21 code20 code19 code18 code17 code16
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ valid tdo tvalid kb_top

.include ip/kb_top.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Node voltages for the settling and the preset hand-over; the margins of the Vb1 driver and of
* the servo's two output devices (positive Vds over Vdsat, as PSP gives them) for the last
* conversion, read where each device conducts.
save vdd xdut.op xdut.on xdut.vb1 xdut.ip xdut.in xdut.xbias.vsv xdut.xbias.vsz xdut.preset
+ xdut.xbias.drv xdut.xbias.idleb
+ @n.xdut.xbias.xmpa.nsg13_lv_pmos[vds] @n.xdut.xbias.xmpa.nsg13_lv_pmos[vdss]
+ @n.xdut.xbias.xms2.nsg13_lv_nmos[vds] @n.xdut.xbias.xms2.nsg13_lv_nmos[vdss]
+ @n.xdut.xbias.xms4.nsg13_lv_pmos[vds] @n.xdut.xbias.xms4.nsg13_lv_pmos[vdss]
tran 20n 60.5u 0 20n uic
let ocm = (v(xdut.op) + v(xdut.on)) / 2
let icm = (v(xdut.ip) + v(xdut.in)) / 2
let vb1 = v(xdut.vb1)
let vsv = v(xdut.xbias.vsv)
let vsz = v(xdut.xbias.vsz)
let preset = v(xdut.preset)
let drv = v(xdut.xbias.drv)
let servo = v(xdut.xbias.idleb) * (v(vdd) - v(xdut.preset))
let mpa = @n.xdut.xbias.xmpa.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmpa.nsg13_lv_pmos[vdss]
let ms2 = @n.xdut.xbias.xms2.nsg13_lv_nmos[vds] - @n.xdut.xbias.xms2.nsg13_lv_nmos[vdss]
let ms4 = @n.xdut.xbias.xms4.nsg13_lv_pmos[vds] - @n.xdut.xbias.xms4.nsg13_lv_pmos[vdss]
let supply = v(vdd)
wrdata startup.dat ocm icm vb1 vsv vsz preset drv servo mpa ms2 ms4 supply
.endc
.end
