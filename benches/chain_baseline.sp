* chain_baseline

.include ../netlist/la_chain.spice

* supplies and bias
Vcc vcc 0 {vcc}
Vccl vccl 0 {vcc}
Vdd vdd 0 {vdd}
Iref vdd iref 100u
xbias iref bias vcc vdd 0 rx_bias

* bias core toward its running state
* Gmin and source stepping can leave a self-biased core on either side of its fold, so the
* operating point starts near the running state.
.nodeset v(xbias.vb)=0.76 v(xbias.pg)=0.6 v(xbias.e2)=0.055 v(xbias.k)=0.7 v(iref)=0.09 v(bias)=0.45

* Bench source, 50 ohm and 200 fF a side, 30 ps edges, 40 mVppd into a matched load. It sits at its
* common mode until 0.2 ns, so the operating point and every thermal node start balanced. Then come
* 51 bits of PRBS7 (isolated ones at bits 30, 34, 44 and 46), a run of 31 ones (bits 51 to 81) and a
* few more bits.
Vsp srcp 0 ac 0.5 PWL(0 {vcc-0.02} 0.18n {vcc-0.02} 0.215n {vcc-0.04} 0.785n {vcc-0.04} 0.815n
+ {vcc} 0.885n {vcc} 0.915n {vcc-0.04} 1.385n {vcc-0.04} 1.415n
+ {vcc} 1.585n {vcc} 1.615n {vcc-0.04} 1.985n {vcc-0.04} 2.015n
+ {vcc} 2.085n {vcc} 2.115n {vcc-0.04} 2.185n {vcc-0.04} 2.215n
+ {vcc} 2.285n {vcc} 2.315n {vcc-0.04} 2.585n {vcc-0.04} 2.615n
+ {vcc} 2.985n {vcc} 3.015n {vcc-0.04} 3.185n {vcc-0.04} 3.215n
+ {vcc} 3.285n {vcc} 3.315n {vcc-0.04} 3.585n {vcc-0.04} 3.615n
+ {vcc} 3.685n {vcc} 3.715n {vcc-0.04} 3.785n {vcc-0.04} 3.815n
+ {vcc} 3.985n {vcc} 4.015n {vcc-0.04} 4.185n {vcc-0.04} 4.215n
+ {vcc} 4.485n {vcc} 4.515n {vcc-0.04} 4.585n {vcc-0.04} 4.615n
+ {vcc} 4.685n {vcc} 4.715n {vcc-0.04} 4.785n {vcc-0.04} 4.815n
+ {vcc} 4.885n {vcc} 4.915n {vcc-0.04} 5.085n {vcc-0.04} 5.115n
+ {vcc} 5.185n {vcc} 5.215n {vcc-0.04} 5.285n {vcc-0.04} 5.315n
+ {vcc} 8.385n {vcc} 8.415n {vcc-0.04} 8.585n {vcc-0.04} 8.615n
+ {vcc} 8.685n {vcc} 8.715n {vcc-0.04} 8.885n {vcc-0.04} 8.915n
+ {vcc} 9.185n {vcc} 9.215n {vcc-0.04}
+ )
Vsn srcn 0 ac -0.5 PWL(0 {vcc-0.02} 0.18n {vcc-0.02} 0.215n {vcc} 0.785n {vcc} 0.815n
+ {vcc-0.04} 0.885n {vcc-0.04} 0.915n {vcc} 1.385n {vcc} 1.415n
+ {vcc-0.04} 1.585n {vcc-0.04} 1.615n {vcc} 1.985n {vcc} 2.015n
+ {vcc-0.04} 2.085n {vcc-0.04} 2.115n {vcc} 2.185n {vcc} 2.215n
+ {vcc-0.04} 2.285n {vcc-0.04} 2.315n {vcc} 2.585n {vcc} 2.615n
+ {vcc-0.04} 2.985n {vcc-0.04} 3.015n {vcc} 3.185n {vcc} 3.215n
+ {vcc-0.04} 3.285n {vcc-0.04} 3.315n {vcc} 3.585n {vcc} 3.615n
+ {vcc-0.04} 3.685n {vcc-0.04} 3.715n {vcc} 3.785n {vcc} 3.815n
+ {vcc-0.04} 3.985n {vcc-0.04} 4.015n {vcc} 4.185n {vcc} 4.215n
+ {vcc-0.04} 4.485n {vcc-0.04} 4.515n {vcc} 4.585n {vcc} 4.615n
+ {vcc-0.04} 4.685n {vcc-0.04} 4.715n {vcc} 4.785n {vcc} 4.815n
+ {vcc-0.04} 4.885n {vcc-0.04} 4.915n {vcc} 5.085n {vcc} 5.115n
+ {vcc-0.04} 5.185n {vcc-0.04} 5.215n {vcc} 5.285n {vcc} 5.315n
+ {vcc-0.04} 8.385n {vcc-0.04} 8.415n {vcc} 8.585n {vcc} 8.615n
+ {vcc-0.04} 8.685n {vcc-0.04} 8.715n {vcc} 8.885n {vcc} 8.915n
+ {vcc-0.04} 9.185n {vcc-0.04} 9.215n {vcc}
+ )
Rsp srcp rxp 50
Rsn srcn rxn 50
Csp rxp 0 200f
Csn rxn 0 200f

* front end, offset trim at code 64
xpadp rxp padp vcc 0 rx_esd_pad
xpadn rxn padn vcc 0 rx_esd_pad
xterm padp padn vcc 0 rx_term
xinput padp padn inp inn idacp idacn vcc vdd 0 bias rx_input
xdac 0 0 0 0 0 0 vdd vdd idacp idacn vdd 0 bias offset_dac
* Each register's master node is held at its code's level through 1 kohm as well as set there. The
* operating point can fall back on gmin stepping, whose shunts wipe a static latch, and node sets
* alone lost bit 6 at 0 C. At the solution the holders carry no current.
.nodeset v(xdac.xr0.x)={vdd} v(xdac.xr0.y)=0 v(xdac.xr0.z)={vdd} v(xdac.c0)=0 v(xdac.c0b)={vdd}
.nodeset v(xdac.xr1.x)={vdd} v(xdac.xr1.y)=0 v(xdac.xr1.z)={vdd} v(xdac.c1)=0 v(xdac.c1b)={vdd}
.nodeset v(xdac.xr2.x)={vdd} v(xdac.xr2.y)=0 v(xdac.xr2.z)={vdd} v(xdac.c2)=0 v(xdac.c2b)={vdd}
.nodeset v(xdac.xr3.x)={vdd} v(xdac.xr3.y)=0 v(xdac.xr3.z)={vdd} v(xdac.c3)=0 v(xdac.c3b)={vdd}
.nodeset v(xdac.xr4.x)={vdd} v(xdac.xr4.y)=0 v(xdac.xr4.z)={vdd} v(xdac.c4)=0 v(xdac.c4b)={vdd}
.nodeset v(xdac.xr5.x)={vdd} v(xdac.xr5.y)=0 v(xdac.xr5.z)={vdd} v(xdac.c5)=0 v(xdac.c5b)={vdd}
.nodeset v(xdac.xr6.x)=0 v(xdac.xr6.y)={vdd} v(xdac.xr6.z)=0 v(xdac.c6)={vdd} v(xdac.c6b)=0
Rhold0 xdac.xr0.y 0 1k noisy=0
Rhold1 xdac.xr1.y 0 1k noisy=0
Rhold2 xdac.xr2.y 0 1k noisy=0
Rhold3 xdac.xr3.y 0 1k noisy=0
Rhold4 xdac.xr4.y 0 1k noisy=0
Rhold5 xdac.xr5.y 0 1k noisy=0
Rhold6 xdac.xr6.y vdd 1k noisy=0
xwire_inp inp 0 cparasitic c=8f
xwire_inn inn 0 cparasitic c=8f
xwire_dacp idacp 0 cparasitic c=10f
xwire_dacn idacn 0 cparasitic c=10f

* thermometer, outside the IP (1 V at 27 C, 1 mV/K)
Ithermo 0 thermo 1m
Rthermo thermo 0 1k tc1=1e-3

* gain chain
xchain inp inn lap lan vccl 0 bias la_chain
xwire_lap lap 0 cparasitic c=30f
xwire_lan lan 0 cparasitic c=30f

* samplers held in track
Vckp ckp 0 {vcc-0.85}
Vckn ckn 0 {vcc-1.15}
xs1 lap lan ckp ckn q1p q1n vcc 0 bias cml_latch units=10
xs2 lap lan ckp ckn q2p q2n vcc 0 bias cml_latch units=10
xs3 lap lan ckp ckn q3p q3n vcc 0 bias cml_latch units=10
xs4 lap lan ckp ckn q4p q4n vcc 0 bias cml_latch units=10

.control
set num_threads=1
op
let bias_core_ua = @n.xbias.xmp2.nsg13_lv_pmos[ids] / 4 * 1e6
echo "bias_core_ua = $&bias_core_ua"

* gain from pad to sampler input, 1 MHz to 1 GHz
ac dec 20 1e6 2e9
let gdb = db(mag((v(lap)-v(lan))/(v(padp)-v(padn))))
meas ac gain_1mhz_db find gdb at=1e6
meas ac gain_10mhz_db find gdb at=10e6
meas ac gain_100mhz_db find gdb at=100e6
meas ac gain_1ghz_db find gdb at=1e9
meas ac gain_top_db max gdb from=1e6 to=1e9
meas ac gain_bottom_db min gdb from=1e6 to=1e9
let gain_spread_db = gain_top_db - gain_bottom_db
echo "gain_1mhz_db = $&gain_1mhz_db"
echo "gain_10mhz_db = $&gain_10mhz_db"
echo "gain_100mhz_db = $&gain_100mhz_db"
echo "gain_1ghz_db = $&gain_1ghz_db"
echo "gain_spread_db = $&gain_spread_db"

* the 31-bit run
tran 2p 9.5n 0 2p
let pad = v(padp) - v(padn)
let latch = v(lap) - v(lan)

* delay from the pad to the latch input, at the edge into the run
let tedge = 0.2n + 51*100p - 50p
meas tran tpad when pad=0 rise=1 from=$&tedge
meas tran tlatch when latch=0 rise=1 from=$&tedge
let delay = tlatch - tpad

* levels at bit centres as the latch input sees them
let tiso = 0.2n + 46.5*100p + delay
let tthird = 0.2n + 53.5*100p + delay
let tend = 0.2n + 81.5*100p + delay
meas tran level_isolated find latch at=$&tiso
meas tran level_third find latch at=$&tthird
meas tran level_end find latch at=$&tend
let baseline_shift_mv = (level_end - level_third)/1m
let run_to_isolated_mv = (level_end - level_isolated)/1m

* crossing slope out of the run, to put the shift in time
let tout = 0.2n + 82*100p - 50p
meas tran tfall when latch=0 fall=1 from=$&tout
let tbefore = tfall - 5p
let tafter = tfall + 5p
meas tran vbefore find latch at=$&tbefore
meas tran vafter find latch at=$&tafter
let slope_mv_per_ps = (vbefore - vafter)/10/1m
let baseline_shift_ui = abs(baseline_shift_mv)/slope_mv_per_ps/100
let delay_ps = delay/1p
echo "delay_ps = $&delay_ps"
let level_isolated_mv = level_isolated/1m
let level_third_mv = level_third/1m
let level_end_mv = level_end/1m
echo "level_isolated_mv = $&level_isolated_mv"
echo "level_third_mv = $&level_third_mv"
echo "level_end_mv = $&level_end_mv"
echo "baseline_shift_mv = $&baseline_shift_mv"
echo "run_to_isolated_mv = $&run_to_isolated_mv"
echo "slope_mv_per_ps = $&slope_mv_per_ps"
echo "baseline_shift_ui = $&baseline_shift_ui"

* pair base to collector at 0 C and 100 C, positive when forward-biased
* The source is quiet at t = 0, so these operating points hold the quiet input with self-heating on,
* and the samplers stay in track.
foreach celsius 0 100
  option temp = $celsius
  op
  let vq = vector(2)
  let vq[0] = v(xinput.fp) - v(xinput.cp)
  let vq[1] = v(xinput.fn) - v(xinput.cn)
  let input_vbc = vecmax(vq)
  let vq = vector(16)
  let vq[0] = v(inp) - v(xchain.x1.c1p)
  let vq[1] = v(inn) - v(xchain.x1.c1n)
  let i = 2
  foreach k 1 2 3
    let vq[i] = v(xchain.s{$k}p) - v(xchain.x{$k}.c1p)
    let vq[i + 1] = v(xchain.s{$k}n) - v(xchain.x{$k}.c1n)
    let i = i + 2
  end
  foreach k 1 2 3 4
    let vq[i] = v(xchain.x{$k}.xp) - v(xchain.x{$k}.yp)
    let vq[i + 1] = v(xchain.x{$k}.xn) - v(xchain.x{$k}.yn)
    let i = i + 2
  end
  let cell_vbc = vecmax(vq)
  let vq = vector(2)
  let vq[0] = v(xchain.s4p) - v(xchain.x5.cp)
  let vq[1] = v(xchain.s4n) - v(xchain.x5.cn)
  let driver_vbc = vecmax(vq)
  let vq = vector(24)
  let i = 0
  foreach j 1 2 3 4
    let vq[i] = v(lap) - v(q{$j}n)
    let vq[i + 1] = v(lan) - v(q{$j}p)
    let vq[i + 2] = v(q{$j}p) - v(q{$j}n)
    let vq[i + 3] = v(q{$j}n) - v(q{$j}p)
    let vq[i + 4] = v(ckp) - v(xs{$j}.track)
    let vq[i + 5] = v(ckn) - v(xs{$j}.hold)
    let i = i + 6
  end
  let sampler_vbc = vecmax(vq)
  let thermometer = 27 + (v(thermo) - 1) / 1e-3
  echo "thermometer_{$celsius}c = $&thermometer"
  if abs(thermometer - $celsius) gt 0.1
    echo "chain_baseline bench: thermometer off at $celsius C, no pair figure"
  else
    echo "input_pair_vbc_{$celsius}c_v = $&input_vbc"
    echo "cell_pair_vbc_{$celsius}c_v = $&cell_vbc"
    echo "driver_pair_vbc_{$celsius}c_v = $&driver_vbc"
    echo "sampler_pair_vbc_{$celsius}c_v = $&sampler_vbc"
    let vq = vector(4)
    let vq[0] = input_vbc
    let vq[1] = cell_vbc
    let vq[2] = driver_vbc
    let vq[3] = sampler_vbc
    let worst = vecmax(vq)
    echo "pair_vbc_{$celsius}c_v = $&worst"
  end
end
.endc
.end
