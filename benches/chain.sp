* chain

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

* 100 ohm differential source
Vsp srcp 0 dc {vcc-0.02} ac 0.5
Vsn srcn 0 dc {vcc-0.02} ac -0.5
* The source resistors are noiseless so that the noise analysis sees the receiver alone.
Rsp srcp rxp 50 noisy=0
Rsn srcn rxn 50 noisy=0

* front end, offset trim at code 64
* wclk is held high, so each slave follows its master, and the code is read back below.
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

* gain chain
xchain inp inn lap lan vccl 0 bias la_chain
xwire_lap lap 0 cparasitic c=30f
xwire_lan lan 0 cparasitic c=30f

* thermometer, outside the IP (1 V at 27 C, 1 mV/K)
Ithermo 0 thermo 1m
Rthermo thermo 0 1k tc1=1e-3

* test currents for the loop gain of the second cell, off until the end
Ilx xchain.x2.xn xchain.x2.xp dc 0 ac 0
Ily xchain.x2.yn xchain.x2.yp dc 0 ac 0

* samplers held in track
* ckp sits 0.3 V above ckn at the clock level, so every master latch tracks lap/lan.
Vckp ckp 0 {vcc-0.85}
Vckn ckn 0 {vcc-1.15}
xs1 lap lan ckp ckn q1p q1n vcc 0 bias cml_latch units=10
xs2 lap lan ckp ckn q2p q2n vcc 0 bias cml_latch units=10
xs3 lap lan ckp ckn q3p q3n vcc 0 bias cml_latch units=10
xs4 lap lan ckp ckn q4p q4n vcc 0 bias cml_latch units=10

.control
set num_threads=1
op
set common = "$&v(vcc)"
let chain_icc_ma = -i(vccl)*1000
let total_icc_ma = -(i(vcc)+i(vccl))*1000
echo "chain_icc_ma = $&chain_icc_ma"
echo "total_icc_ma = $&total_icc_ma"
let dac_code = (v(xdac.c0) gt 0.6) + 2*(v(xdac.c1) gt 0.6) + 4*(v(xdac.c2) gt 0.6) + 8*(v(xdac.c3) gt 0.6) + 16*(v(xdac.c4) gt 0.6) + 32*(v(xdac.c5) gt 0.6) + 64*(v(xdac.c6) gt 0.6)
echo "dac_code = $&dac_code"
let dac_hold_ua = 0
foreach b 0 1 2 3 4 5
  let dac_hold_ua = max(dac_hold_ua, abs(v(xdac.xr{$b}.y))*1000)
end
let dac_hold_ua = max(dac_hold_ua, abs(v(vdd) - v(xdac.xr6.y))*1000)
echo "dac_hold_ua = $&dac_hold_ua"
let bias_core_ua = @n.xbias.xmp2.nsg13_lv_pmos[ids] / 4 * 1e6
echo "bias_core_ua = $&bias_core_ua"

* device stress in the chain
* Only the chain's own devices are listed. The front end and the samplers report theirs in their own benches.
set npnc = ( c1p c1n xp xn yp yn )
set npne = ( e1p e1n c1p c1n t2 t2 )
set sinks = ( e1p e1n d2 dfp dfn scb )
let worst_vce_v = 0
let worst_vds_v = 0
let least_vds_v = 10
foreach k 1 2 3 4
  foreach i 1 2 3 4 5 6
    let vq = v(xchain.x{$k}.$npnc[$i]) - v(xchain.x{$k}.$npne[$i])
    if vq > worst_vce_v
      let worst_vce_v = vq
    end
  end
  foreach side p n
    let vq = v(vccl) - v(xchain.s{$k}{$side})
    if vq > worst_vce_v
      let worst_vce_v = vq
    end
  end
  foreach i 1 2 3 4 5 6
    let vm = v(xchain.x{$k}.$sinks[$i])
    if vm > worst_vds_v
      let worst_vds_v = vm
    end
    if vm < least_vds_v
      let least_vds_v = vm
    end
  end
end
set drvc = ( cp cn )
set drve = ( ep en )
set drvo = ( lan lap )
foreach i 1 2
  let vq = v(xchain.x5.$drvc[$i]) - v(xchain.x5.$drve[$i])
  if vq > worst_vce_v
    let worst_vce_v = vq
  end
  let vq = v($drvo[$i]) - v(xchain.x5.$drvc[$i])
  if vq > worst_vce_v
    let worst_vce_v = vq
  end
  let vm = v(xchain.x5.$drve[$i])
  if vm > worst_vds_v
    let worst_vds_v = vm
  end
  if vm < least_vds_v
    let least_vds_v = vm
  end
end

* cascode base to collector, positive when forward-biased
let worst_cascode_vbc_v = -1
foreach k 1 2 3 4
  foreach side p n
    let vq = v(xchain.x{$k}.cb) - v(xchain.x{$k}.x{$side})
    if vq > worst_cascode_vbc_v
      let worst_cascode_vbc_v = vq
    end
  end
end
foreach side p n
  let vq = v(xchain.x5.cb) - v(la{$side})
  if vq > worst_cascode_vbc_v
    let worst_cascode_vbc_v = vq
  end
end
echo "worst_vce_v = $&worst_vce_v"
echo "worst_vds_v = $&worst_vds_v"
echo "least_vds_v = $&least_vds_v"
echo "worst_cascode_vbc_v = $&worst_cascode_vbc_v"

* small-signal response, pad to sampler input
ac dec 40 10e6 100e9
let gdb = db(mag((v(lap)-v(lan))/(v(padp)-v(padn))))
let adb = db(mag((v(lap)-v(lan))/(v(inp)-v(inn))))
* The gain is read at 100 MHz. Below about 50 MHz the HBT self-heating model pulls it down by a few dB,
* which PRBS7 at 10 GBd (lowest line 79 MHz) barely sees.
meas ac gain_db find gdb at=100e6
meas ac la_chain_gain_db find adb at=100e6
meas ac peak_db max gdb
let corner_db = gain_db - 3
meas ac bandwidth when gdb=corner_db fall=1
let bandwidth_ghz = bandwidth/1e9
let peaking_db = peak_db - gain_db
echo "gain_db = $&gain_db"
echo "la_chain_gain_db = $&la_chain_gain_db"
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "peaking_db = $&peaking_db"
let gain_ratio = 10^(gain_db/20)

* noise at the latch input over the band, referred to the pad by the gain at 100 MHz
noise v(lap,lan) Vsp dec 20 10e6 100e9
let input_noise_mv = onoise_total/ac1.gain_ratio*1000
echo "input_noise_mv = $&input_noise_mv"

* loop gain of the second cell
* A differential test current goes into x and then into y at 100 MHz with the input quiet. The two
* solutions give the half-circuit conductances at x and y and the transconductance of XQ5/XQ6, and
* the loop gain is that transconductance times the transimpedance from y back to x.
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @ilx[acmag] = 1
ac lin 1 100e6 100e6
let vx1 = (v(xchain.x2.xp) - v(xchain.x2.xn))/2
let vy1 = (v(xchain.x2.yp) - v(xchain.x2.yn))/2
alter @ilx[acmag] = 0
alter @ily[acmag] = 1
ac lin 1 100e6 100e6
let vx2 = (v(xchain.x2.xp) - v(xchain.x2.xn))/2
let vy2 = (v(xchain.x2.yp) - v(xchain.x2.yn))/2
let det = real(ac2.vx1*vy2 - vx2*ac2.vy1)
let g_xx = real(vy2)/det
let g_xy = real(vx2)/det
let g_yy = real(ac2.vx1)/det
let gm_tia = g_xy - real(ac2.vy1)/det
let cell_loop_gain = gm_tia*g_xy/(g_xx*g_yy - g_xy*g_xy)
echo "cell_loop_gain = $&cell_loop_gain"

* pair base to collector at 0 C and 100 C, positive when forward-biased
* Each temperature solves the quiet input and the chain limited either way, 20 mV a side at the
* source. The samplers stay in track, so their hold pairs carry no current here. Results are kept
* in variables because every op starts a new plot.
foreach celsius 0 100
  option temp = $celsius
  set input_vbc = -1
  set cell_vbc = -1
  set driver_vbc = -1
  set sampler_vbc = -1
  foreach tilt 0 0.02 -0.02
    let level_p = $common - 0.02 + $tilt
    let level_n = $common - 0.02 - $tilt
    alter vsp dc = $&level_p
    alter vsn dc = $&level_n
    op
    let vq = vector(3) * 0 + $input_vbc
    let vq[1] = v(xinput.fp) - v(xinput.cp)
    let vq[2] = v(xinput.fn) - v(xinput.cn)
    let worst = vecmax(vq)
    set input_vbc = "$&worst"
    let vq = vector(17) * 0 + $cell_vbc
    let vq[1] = v(inp) - v(xchain.x1.c1p)
    let vq[2] = v(inn) - v(xchain.x1.c1n)
    let vq[3] = v(xchain.s1p) - v(xchain.x2.c1p)
    let vq[4] = v(xchain.s1n) - v(xchain.x2.c1n)
    let vq[5] = v(xchain.s2p) - v(xchain.x3.c1p)
    let vq[6] = v(xchain.s2n) - v(xchain.x3.c1n)
    let vq[7] = v(xchain.s3p) - v(xchain.x4.c1p)
    let vq[8] = v(xchain.s3n) - v(xchain.x4.c1n)
    let i = 9
    foreach k 1 2 3 4
      let vq[i] = v(xchain.x{$k}.xp) - v(xchain.x{$k}.yp)
      let vq[i + 1] = v(xchain.x{$k}.xn) - v(xchain.x{$k}.yn)
      let i = i + 2
    end
    let worst = vecmax(vq)
    set cell_vbc = "$&worst"
    let vq = vector(3) * 0 + $driver_vbc
    let vq[1] = v(xchain.s4p) - v(xchain.x5.cp)
    let vq[2] = v(xchain.s4n) - v(xchain.x5.cn)
    let worst = vecmax(vq)
    set driver_vbc = "$&worst"
    let vq = vector(25) * 0 + $sampler_vbc
    let i = 1
    foreach j 1 2 3 4
      let vq[i] = v(lap) - v(q{$j}n)
      let vq[i + 1] = v(lan) - v(q{$j}p)
      let vq[i + 2] = v(q{$j}p) - v(q{$j}n)
      let vq[i + 3] = v(q{$j}n) - v(q{$j}p)
      let vq[i + 4] = v(ckp) - v(xs{$j}.track)
      let vq[i + 5] = v(ckn) - v(xs{$j}.hold)
      let i = i + 6
    end
    let worst = vecmax(vq)
    set sampler_vbc = "$&worst"
  end
  let thermometer = 27 + (v(thermo) - 1) / 1e-3
  echo "thermometer_{$celsius}c = $&thermometer"
  if abs(thermometer - $celsius) gt 0.1
    echo "chain bench: thermometer off at $celsius C, no pair figure"
  else
    echo "input_pair_vbc_{$celsius}c_v = $input_vbc"
    echo "cell_pair_vbc_{$celsius}c_v = $cell_vbc"
    echo "driver_pair_vbc_{$celsius}c_v = $driver_vbc"
    echo "sampler_pair_vbc_{$celsius}c_v = $sampler_vbc"
    let vq = vector(4)
    let vq[0] = $input_vbc
    let vq[1] = $cell_vbc
    let vq[2] = $driver_vbc
    let vq[3] = $sampler_vbc
    let worst = vecmax(vq)
    echo "pair_vbc_{$celsius}c_v = $&worst"
  end
end
.endc
.end
