* rl

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* 100 ohm differential port
Vsp sp 0 dc {vcc-0.02} ac 0.5
Vsn sn 0 dc {vcc-0.02} ac 0.5 180
Rsp sp padp 50
Rsn sn padn 50

* front end, offset DAC at code 64
* wclk is held high, where each register's slave follows its master and the master holds by its
* keeper. The operating point here always falls back on gmin stepping, whose shunts wipe a static
* latch, so each master node is held at its code's level through 1 kohm. At the solution the
* holders carry no current (printed), and the lines are read back below.
Xpadp padp corep vcc 0 rx_esd_pad
Xpadn padn coren vcc 0 rx_esd_pad
Xterm corep coren vcc 0 rx_term
Xin corep coren outp outn idacp idacn vcc vdd 0 bias rx_input
Xdac 0 0 0 0 0 0 vdd vdd idacp idacn vdd 0 bias offset_dac
Rhold0 xdac.xr0.y 0 1k
Rhold1 xdac.xr1.y 0 1k
Rhold2 xdac.xr2.y 0 1k
Rhold3 xdac.xr3.y 0 1k
Rhold4 xdac.xr4.y 0 1k
Rhold5 xdac.xr5.y 0 1k
Rhold6 xdac.xr6.y vdd 1k
Xbias iref bias vcc vdd 0 rx_bias

* bias core toward its running state
* Gmin and source stepping can leave a self-biased core on either side of its fold, so the
* operating point starts near the running state.
.nodeset v(xbias.vb)=0.76 v(xbias.pg)=0.6 v(xbias.e2)=0.055 v(xbias.k)=0.7 v(iref)=0.09 v(bias)=0.45

* thermometer, outside the IP (1 V at 27 C, 1 mV/K)
Ithermo 0 thermo 1m
Rthermo thermo 0 1k tc1=1e-3

* first gain cell and its wire
XWop outp 0 cparasitic c=8f
XWon outn 0 cparasitic c=8f
Xload outp outn loadp loadn vcc 0 bias ch_cell

.control
set num_threads=1

op
set common = "$&v(vcc)"
let bias_core_ua = @n.xbias.xmp2.nsg13_lv_pmos[ids] / 4 * 1e6
echo "bias_core_ua = $&bias_core_ua"

* npn collector to emitter
let vce = vector(11)
let vce[0] = v(vcc) - v(xin.fp)
let vce[1] = v(vcc) - v(xin.fn)
let vce[2] = v(xin.cp) - v(xin.e)
let vce[3] = v(xin.cn) - v(xin.e)
let vce[4] = v(xin.ln) - v(xin.cp)
let vce[5] = v(xin.lp) - v(xin.cn)
let vce[6] = v(xin.cp) - v(idacp)
let vce[7] = v(xin.cn) - v(idacn)
let vce[8] = v(vcc) - v(outp)
let vce[9] = v(vcc) - v(outn)
let vce[10] = v(xin.db) - v(xin.dx)
let worst_vce = vecmax(vce)

* cascodes, base to collector
let vbc = vector(2)
let vbc[0] = v(xin.cb) - v(xin.ln)
let vbc[1] = v(xin.cb) - v(xin.lp)
let worst_vbc = vecmax(vbc)

* sg13_lv drain to source
let vds = vector(23)
let vds[0] = v(xin.sfp)
let vds[1] = v(xin.sfn)
let vds[2] = v(xin.e)
let vds[3] = v(xin.sop)
let vds[4] = v(xin.son)
let vds[5] = v(xin.scb)
let vds[6] = v(iref)
let vds[7] = v(xdac.pr)
let vds[8] = v(vdd) - v(xdac.g)
let vds[9] = v(xdac.g)
let vds[10] = v(idacp)
let vds[11] = v(idacn)
let vds[12] = v(vdd) - v(idacn)
let sources = vector(8)
let k = 0
foreach bit 0 1 2 3 4 5 6 7
  let sources[k] = v(xdac.t{$bit})
  let vds[k + 13] = sources[k]
  let k = k + 1
end
let vds[21] = v(idacp) - vecmin(sources)
let vds[22] = v(idacn) - vecmin(sources)
let worst_vds = vecmax(vds)

* lowest sink drain
let sinks = vector(5)
let sinks[0] = v(xin.sfp)
let sinks[1] = v(xin.sfn)
let sinks[2] = v(xin.e)
let sinks[3] = v(xin.sop)
let sinks[4] = v(xin.son)
let lowest_sink = vecmin(sinks)
let highest_sink = vecmax(sinks)

echo "worst_vce_v = $&worst_vce"
echo "worst_cascode_vbc_v = $&worst_vbc"
echo "worst_vds_v = $&worst_vds"
echo "lowest_sink_v = $&lowest_sink"
echo "highest_sink_v = $&highest_sink"
let out_cm = (v(outp) + v(outn)) / 2
let load_cm = (v(loadp) + v(loadn)) / 2
echo "output_cm_v = $&out_cm"
echo "chain_cm_v = $&load_cm"
let dac_code = (v(xdac.c0) gt 0.6) + 2*(v(xdac.c1) gt 0.6) + 4*(v(xdac.c2) gt 0.6) + 8*(v(xdac.c3) gt 0.6)
let dac_code = dac_code + 16*(v(xdac.c4) gt 0.6) + 32*(v(xdac.c5) gt 0.6) + 64*(v(xdac.c6) gt 0.6)
echo "dac_code = $&dac_code"
let hold = vector(7)
foreach bit 0 1 2 3 4 5
  let hold[$bit] = abs(v(xdac.xr{$bit}.y))
end
let hold[6] = abs(v(vdd) - v(xdac.xr6.y))
let hold_ua = 1e6 * vecmax(hold) / 1e3
echo "register_hold_ua = $&hold_ua"

* differential impedance and return loss
* The differential current is half the difference of the two pad currents, so an unequal pair of
* halves reads as it is and not through the positive side alone.
ac dec 200 50e6 100e9
let zd = (v(padp) - v(padn)) / (((v(sp) - v(padp)) - (v(sn) - v(padn))) / 100)
let rl = -db((zd - 100) / (zd + 100))
let above = real(frequency) gt 5.001e9
let beyond = real(frequency) gt 10.001e9
let worst_band = vecmin(rl + 1000 * above)
let worst_all = vecmin(rl + 1000 * beyond)
let term = real(zd[0]) / 2
echo "return_loss_db = $&worst_band"
echo "return_loss_10ghz_db = $&worst_all"
echo "term_ohm = $&term"

* input stage gain and bandwidth, pad to the first cell
let gain = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
let gain_low = gain[0]
let edge = 0
let k = 0
while (edge eq 0) and (k lt length(gain) - 1)
  if gain[k + 1] lt gain_low - 3
    let edge = real(frequency[k]) + (real(frequency[k + 1]) - real(frequency[k])) * (gain[k] - gain_low + 3) / (gain[k] - gain[k + 1])
  end
  let k = k + 1
end
let input_bandwidth_ghz = edge / 1e9
echo "input_gain_db = $&gain_low"
echo "input_bandwidth_ghz = $&input_bandwidth_ghz"

* capacitance a side at 1 GHz
ac lin 1 1e9 1e9
let zd = (v(padp) - v(padn)) / (((v(sp) - v(padp)) - (v(sn) - v(padn))) / 100)
let cap = 1e15 * 2 * imag(1 / zd) / (2 * pi * real(frequency))
echo "pad_cap_ff = $&cap"

* pair base to collector at 0 C and 100 C, positive when forward-biased
* Each temperature solves the quiet input and 20 mV a side at the source either way. Results are
* kept in variables because every op starts a new plot.
foreach celsius 0 100
  option temp = $celsius
  set input_vbc = -1
  set cell_vbc = -1
  foreach tilt 0 0.02 -0.02
    let level_p = $common - 0.02 + $tilt
    let level_n = $common - 0.02 - $tilt
    alter vsp dc = $&level_p
    alter vsn dc = $&level_n
    op
    let vq = vector(3) * 0 + $input_vbc
    let vq[1] = v(xin.fp) - v(xin.cp)
    let vq[2] = v(xin.fn) - v(xin.cn)
    let worst = vecmax(vq)
    set input_vbc = "$&worst"
    let vq = vector(5) * 0 + $cell_vbc
    let vq[1] = v(outp) - v(xload.c1p)
    let vq[2] = v(outn) - v(xload.c1n)
    let vq[3] = v(xload.xp) - v(xload.yp)
    let vq[4] = v(xload.xn) - v(xload.yn)
    let worst = vecmax(vq)
    set cell_vbc = "$&worst"
  end
  let thermometer = 27 + (v(thermo) - 1) / 1e-3
  echo "thermometer_{$celsius}c = $&thermometer"
  if abs(thermometer - $celsius) gt 0.1
    echo "rl bench: thermometer off at $celsius C, no pair figure"
  else
    echo "input_pair_vbc_{$celsius}c_v = $input_vbc"
    echo "cell_pair_vbc_{$celsius}c_v = $cell_vbc"
    let vq = vector(2)
    let vq[0] = $input_vbc
    let vq[1] = $cell_vbc
    let worst = vecmax(vq)
    echo "pair_vbc_{$celsius}c_v = $&worst"
  end
end
.endc

.end
