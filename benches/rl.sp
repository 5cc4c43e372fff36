* rl

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* 100 ohm differential port
Vsp sp 0 dc {vcc-0.02} ac 0.5
Vsn sn 0 dc {vcc-0.02} ac 0.5 180
Rsp sp padp 50
Rsn sn padn 50

* front end, offset DAC at code 32
* wclk is held high. With the clock stopped there, the register's floating nodes settle by leakage
* to q = d in the kit's models, so the operating point sees the code on the lines (read back below).
Xpadp padp corep vcc 0 rx_esd_pad
Xpadn padn coren vcc 0 rx_esd_pad
Xterm corep coren vcc 0 rx_term
Xin corep coren outp outn idacp idacn vcc vdd 0 bias rx_input
Xdac 0 0 0 0 0 vdd vdd idacp idacn vdd 0 bias offset_dac
* DAC register at code 32. Its flip-flops hold their state on dynamic nodes, so each operating point
* (the ac analysis makes its own) gets node sets at the code's levels.
.nodeset v(xdac.xr0.x)={vdd} v(xdac.xr0.y)=0 v(xdac.xr0.z)={vdd} v(xdac.c0)=0 v(xdac.c0b)={vdd}
.nodeset v(xdac.xr1.x)={vdd} v(xdac.xr1.y)=0 v(xdac.xr1.z)={vdd} v(xdac.c1)=0 v(xdac.c1b)={vdd}
.nodeset v(xdac.xr2.x)={vdd} v(xdac.xr2.y)=0 v(xdac.xr2.z)={vdd} v(xdac.c2)=0 v(xdac.c2b)={vdd}
.nodeset v(xdac.xr3.x)={vdd} v(xdac.xr3.y)=0 v(xdac.xr3.z)={vdd} v(xdac.c3)=0 v(xdac.c3b)={vdd}
.nodeset v(xdac.xr4.x)={vdd} v(xdac.xr4.y)=0 v(xdac.xr4.z)={vdd} v(xdac.c4)=0 v(xdac.c4b)={vdd}
.nodeset v(xdac.xr5.x)=0 v(xdac.xr5.y)={vdd} v(xdac.xr5.z)=0 v(xdac.c5)={vdd} v(xdac.c5b)=0
Xbias iref bias vcc vdd 0 rx_bias

* first gain cell input and its wire
XCop outp 0 cparasitic c=30f
XCon outn 0 cparasitic c=30f

.control
set num_threads=1

op

* npn collector to emitter
let vce = vector(11)
let vce[0] = v(vcc) - v(xin.fp)
let vce[1] = v(vcc) - v(xin.fn)
let vce[2] = v(xin.cp) - v(xin.ep)
let vce[3] = v(xin.cn) - v(xin.en)
let vce[4] = v(xin.ln) - v(xin.cp)
let vce[5] = v(xin.lp) - v(xin.cn)
let vce[6] = v(xin.cp) - v(idacp)
let vce[7] = v(xin.cn) - v(idacn)
let vce[8] = v(vcc) - v(outp)
let vce[9] = v(vcc) - v(outn)
let vce[10] = v(xin.db) - v(xin.dx)
let worst_vce = vecmax(vce)

* sg13_lv drain to source
let vds = vector(36)
let vds[0] = v(xin.sfp)
let vds[1] = v(xin.sfn)
let vds[2] = v(xin.ep)
let vds[3] = v(xin.en)
let vds[4] = v(xin.sop)
let vds[5] = v(xin.son)
let vds[6] = v(xin.scb)
let vds[7] = v(iref)
let vds[8] = v(xdac.t0)
let vds[9] = v(xdac.t1)
let vds[10] = v(xdac.t2)
let vds[11] = v(xdac.t3)
let vds[12] = v(xdac.t4)
let vds[13] = v(xdac.t5)
let vds[14] = v(xdac.t6)
let vds[15] = abs(v(idacp) - v(xdac.t0))
let vds[16] = abs(v(idacp) - v(xdac.t1))
let vds[17] = abs(v(idacp) - v(xdac.t2))
let vds[18] = abs(v(idacp) - v(xdac.t3))
let vds[19] = abs(v(idacp) - v(xdac.t4))
let vds[20] = abs(v(idacp) - v(xdac.t5))
let vds[21] = abs(v(idacn) - v(xdac.t0))
let vds[22] = abs(v(idacn) - v(xdac.t1))
let vds[23] = abs(v(idacn) - v(xdac.t2))
let vds[24] = abs(v(idacn) - v(xdac.t3))
let vds[25] = abs(v(idacn) - v(xdac.t4))
let vds[26] = abs(v(idacn) - v(xdac.t5))
let vds[27] = abs(v(idacn) - v(xdac.t6))
let vds[28] = v(xdac.c0b)
let vds[29] = v(xdac.c5b)
let vds[30] = v(vdd) - v(xdac.c0b)
let vds[31] = v(vdd) - v(xdac.c5b)
let vds[32] = v(xdac.c1b)
let vds[33] = v(xdac.c2b)
let vds[34] = v(xdac.c3b)
let vds[35] = v(xdac.c4b)
let worst_vds = vecmax(vds)
echo "worst_vce_v = $&worst_vce"
echo "worst_vds_v = $&worst_vds"
let dac_code = (v(xdac.c0) gt 0.6) + 2*(v(xdac.c1) gt 0.6) + 4*(v(xdac.c2) gt 0.6) + 8*(v(xdac.c3) gt 0.6) + 16*(v(xdac.c4) gt 0.6) + 32*(v(xdac.c5) gt 0.6)
echo "dac_code = $&dac_code"

* differential impedance and return loss
* The differential current is half the difference of the two pad currents, so an unequal pair of
* halves reads as it is and not through the positive side alone.
ac dec 200 50e6 10e9
let zd = (v(padp) - v(padn)) / (((v(sp) - v(padp)) - (v(sn) - v(padn))) / 100)
let rl = -db((zd - 100) / (zd + 100))
let above = real(frequency) gt 5.001e9
let worst_band = vecmin(rl + 1000 * above)
let worst_all = vecmin(rl)
let term = real(zd[0]) / 2
echo "return_loss_db = $&worst_band"
echo "return_loss_10ghz_db = $&worst_all"
echo "term_ohm = $&term"

* capacitance a side at 1 GHz
ac lin 1 1e9 1e9
let zd = (v(padp) - v(padn)) / (((v(sp) - v(padp)) - (v(sn) - v(padn))) / 100)
let cap = 1e15 * 2 * imag(1 / zd) / (2 * pi * real(frequency))
echo "pad_cap_ff = $&cap"
.endc

.end
