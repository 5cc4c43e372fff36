* chain

.include ../netlist/la_chain.spice

* supplies and bias
Vcc vcc 0 {vcc}
Vccl vccl 0 {vcc}
Vdd vdd 0 {vdd}
Iref vdd iref 100u
xbias iref bias vcc vdd 0 rx_bias

* 100 ohm differential source
Vsp srcp 0 dc {vcc-0.02} ac 0.5
Vsn srcn 0 dc {vcc-0.02} ac -0.5
Rsp srcp rxp 50
Rsn srcn rxn 50

* front end, offset trim at code 32
* wclk is held high. With the clock stopped there, the register's floating nodes settle by leakage
* to q = d in the kit's models, so the operating point sees the code on the lines (read back below).
xpadp rxp padp vcc 0 rx_esd_pad
xpadn rxn padn vcc 0 rx_esd_pad
xterm padp padn vcc 0 rx_term
xinput padp padn inp inn idacp idacn vcc vdd 0 bias rx_input
xdac 0 0 0 0 0 vdd vdd idacp idacn vdd 0 bias offset_dac
* DAC register at code 32. Its flip-flops hold their state on dynamic nodes, so each operating point
* (the ac analysis makes its own) gets node sets at the code's levels.
.nodeset v(xdac.xr0.x)={vdd} v(xdac.xr0.y)=0 v(xdac.xr0.z)={vdd} v(xdac.c0)=0 v(xdac.c0b)={vdd}
.nodeset v(xdac.xr1.x)={vdd} v(xdac.xr1.y)=0 v(xdac.xr1.z)={vdd} v(xdac.c1)=0 v(xdac.c1b)={vdd}
.nodeset v(xdac.xr2.x)={vdd} v(xdac.xr2.y)=0 v(xdac.xr2.z)={vdd} v(xdac.c2)=0 v(xdac.c2b)={vdd}
.nodeset v(xdac.xr3.x)={vdd} v(xdac.xr3.y)=0 v(xdac.xr3.z)={vdd} v(xdac.c3)=0 v(xdac.c3b)={vdd}
.nodeset v(xdac.xr4.x)={vdd} v(xdac.xr4.y)=0 v(xdac.xr4.z)={vdd} v(xdac.c4)=0 v(xdac.c4b)={vdd}
.nodeset v(xdac.xr5.x)=0 v(xdac.xr5.y)={vdd} v(xdac.xr5.z)=0 v(xdac.c5)={vdd} v(xdac.c5b)=0
xwire_inp inp 0 cparasitic c=8f
xwire_inn inn 0 cparasitic c=8f
xwire_dacp idacp 0 cparasitic c=10f
xwire_dacn idacn 0 cparasitic c=10f

* gain chain
xchain inp inn lap lan vccl 0 bias la_chain
xwire_lap lap 0 cparasitic c=30f
xwire_lan lan 0 cparasitic c=30f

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
let chain_icc_ma = -i(vccl)*1000
let total_icc_ma = -(i(vcc)+i(vccl))*1000
echo "chain_icc_ma = $&chain_icc_ma"
echo "total_icc_ma = $&total_icc_ma"
let dac_code = (v(xdac.c0) gt 0.6) + 2*(v(xdac.c1) gt 0.6) + 4*(v(xdac.c2) gt 0.6) + 8*(v(xdac.c3) gt 0.6) + 16*(v(xdac.c4) gt 0.6) + 32*(v(xdac.c5) gt 0.6)
echo "dac_code = $&dac_code"

* device stress in the chain
* Only the chain's own devices are listed. The front end and the samplers report theirs in their own benches.
set npnc = ( c1p c1n xp xn yp yn )
set npne = ( e1p e1n c1p c1n t2 t2 )
set sinks = ( e1p e1n d2 dfp dfn )
let worst_vce_v = 0
let worst_vds_v = 0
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
  foreach i 1 2 3 4 5
    let vm = v(xchain.x{$k}.$sinks[$i])
    if vm > worst_vds_v
      let worst_vds_v = vm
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
end
echo "worst_vce_v = $&worst_vce_v"
echo "worst_vds_v = $&worst_vds_v"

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
.endc
.end
