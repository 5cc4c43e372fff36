* startup

* supplies and reference
* Each rail ramps in 1 us behind its source resistance. With up=1 every source stands at its level
* from t=0, for the operating point. tvdd, tref and tvcc set the order of the ramps.
.param up=0 tvdd=10n tref=10n tvcc=2u ramp=1u hold=0 thold=1.1u
Vddsrc vddsrc 0 PWL(0 {up*vdd} {tvdd} {up*vdd} {tvdd+ramp} {vdd})
Rdd vddsrc vdd 1
Vccsrc vccsrc 0 PWL(0 {up*vcc} {tvcc} {up*vcc} {tvcc+ramp} {vcc})
Rcc vccsrc vcc 0.5
Iref vdd iref PWL(0 {up*100u} {tref} {up*100u} {tref+ramp} 100u)
xbias iref bias vcc vdd 0 rx_bias

* bias core toward its running state
* Gmin and source stepping can leave a self-biased core on either side of its fold, so the
* operating point starts near the running state.
.nodeset v(xbias.vb)=0.76 v(xbias.pg)=0.6 v(xbias.e2)=0.055 v(xbias.k)=0.7 v(iref)=0.09 v(bias)=0.45

* core at rest
* A module's VDD can ramp over milliseconds, which gives the core no edge to start on, and leakage
* alone starts it only after tens of us. With hold=1 these switches keep the core at rest until
* thold, so that only the kick from iref can start it.
Vhold holdctl 0 PWL(0 {hold} {thold} {hold} {thold+1n} 0)
Shold_pg vdd xbias.pg holdctl 0 restswitch
Shold_vb xbias.vb 0 holdctl 0 restswitch
Shold_bias bias 0 holdctl 0 restswitch
.model restswitch sw vt=0.5 vh=0.1 ron=10 roff=1e15

* clock path on the bias net
* Stopped clocks, 0.6 V apart behind 50 ohm from VCC as the lane's clock sources stand, and the
* buffer fed at the CML level as the interpolator leaves it.
Vckp ckph vcc -0.1
Vckn cknh vcc -0.7
Rckp ckph ckp 50
Rckn cknh ckn 50
xclk ckp ckn cp cn vcc 0 bias clk_rx
xwire_cp cp 0 cparasitic c=20f
xwire_cn cn 0 cparasitic c=20f
Vpip piph vcc -0.1
Vpin pinh vcc -0.4
Rpip piph pip 300
Rpin pinh pin 300
xbuf pip pin bp bn vcc 0 bias clk_buf
xwire_bp bp 0 cparasitic c=30f
xwire_bn bn 0 cparasitic c=30f

* latch clocked by the buffer, data at the CML level
Vdp dph vcc -0.1
Vdn dnh vcc -0.4
Rdp dph dp 50
Rdn dnh dn 50
xlatch dp dn bp bn qp qn vcc 0 bias cml_latch units=10

* rest of the bias load
* The lane hangs about 800 tail units on the bias net. The cells above hold 70, and these units
* stand for the others with their drains at ground: the same gates with no current to carry.
XMload 0 bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=730

* disturbance
* 1 pC (1 mA for 1 ns) into the bias net once it has settled in the right order.
.param tkick=5.05u
Idist 0 bias PULSE(0 1m {tkick} 100p 100p 1n 1)

.control
set num_threads=1

* running point
alterparam up=1
reset
op
let bias_core_ua = @n.xbias.xmp2.nsg13_lv_pmos[ids] / 4 * 1e6
let bias_unit_ua = @n.xbias.xmdiode.nsg13_lv_nmos[ids] / 20 * 1e6
let kick_ua = @n.xbias.xms.nsg13_lv_nmos[ids] * 1e6
let copy_headroom_v = @n.xbias.xmp3.nsg13_lv_pmos[vds] - @n.xbias.xmp3.nsg13_lv_pmos[vdss]
let core_vbc_v = v(xbias.vb) - v(xbias.pg)
echo "bias_core_ua = $&bias_core_ua"
echo "bias_unit_ua = $&bias_unit_ua"
echo "kick_ua = $&kick_ua"
echo "copy_headroom_v = $&copy_headroom_v"
echo "core_vbc_v = $&core_vbc_v"
let bias_v = v(bias)
echo "bias_v = $&bias_v"
set bias_run = "$&bias_v"

* stress nodes
* npn collector and emitter, sg13_lv NMOS drains to ground and PMOS drains below VDD
set npnc = ( xbias.pg xclk.cn xclk.cp vcc vcc vcc vcc qn qp qn qp xlatch.track xlatch.hold )
set npne = ( xbias.e2 xclk.tail xclk.tail cp cn bp bn xlatch.track xlatch.track xlatch.hold xlatch.hold xlatch.tail xlatch.tail )
set nmosd = ( iref xbias.pg xbias.k bias xclk.tsink xclk.fp xclk.fn xbuf.sp xbuf.sn xlatch.tail )
set pmosd = ( xbias.vb xbias.pg xbias.k bias )

set name = ( right wrong )
alterparam up=0
foreach order 1 2
  set tag = $name[$order]
  if $order = 1
    alterparam tvdd=10n
    alterparam tref=10n
    alterparam tvcc=2u
  else
    alterparam tvdd=2u
    alterparam tref=2u
    alterparam tvcc=10n
  end
  reset
  tran 1n 5.2u 0 2n

  * end level against the running point
  * A core that never starts settles too, at its dead level, so every figure is taken against the
  * level of the running operating point and not against where the run ends.
  let run_level = $bias_run
  meas tran bias_end find v(bias) at=5u
  let end_error_pct = 100 * abs(bias_end - run_level) / run_level
  echo "{$tag}_end_error_pct = $&end_error_pct"

  * settling from the end of the last ramp
  * A net still outside the band at 5 us gets the whole window, which no settle row passes. Such a
  * net may never have crossed into the band, so the crossing is only measured on one that ends in it.
  let settle_ns = 1e9 * (5e-6 - 3.01e-6)
  if end_error_pct <= 1
    let band = abs(v(bias) - run_level) - 0.01 * run_level
    meas tran last_out when band=0 cross=last to=5u
    let settle_ns = 1e9 * (last_out - 3.01e-6)
    if settle_ns < 0
      let settle_ns = 0
    end
  end
  echo "{$tag}_settle_ns = $&settle_ns"

  let worst_vce = vecmax(v(xbias.vb))
  foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13
    let vq = vecmax(v($npnc[$i]) - v($npne[$i]))
    if vq > worst_vce
      let worst_vce = vq
    end
  end
  let worst_vds = 0
  foreach node $nmosd
    let vm = vecmax(v($node))
    if vm > worst_vds
      let worst_vds = vm
    end
  end
  foreach node $pmosd
    let vm = vecmax(v(vdd) - v($node))
    if vm > worst_vds
      let worst_vds = vm
    end
  end
  let vds_ratio = worst_vds / vecmax(v(vddsrc))
  echo "{$tag}_worst_vce_v = $&worst_vce"
  echo "{$tag}_worst_vds_v = $&worst_vds"
  echo "{$tag}_vds_vdd_ratio = $&vds_ratio"

  * recovery from the disturbance
  * Taken against the running level, and a net outside the band at the end of the run gets the
  * whole window, because its last band crossing is where it left.
  if $order = 1
    let band = abs(v(bias) - run_level) - 0.01 * run_level
    meas tran back_in when band=0 cross=last from=5.05u
    meas tran bias_last find v(bias) at=5.19u
    let disturb_settle_ns = 1e9 * (back_in - 5.05e-6)
    if abs(bias_last - run_level) > 0.01 * run_level
      let disturb_settle_ns = 1e9 * (5.19e-6 - 5.05e-6)
    end
    echo "disturb_settle_ns = $&disturb_settle_ns"
  end
end

* start from rest on the kick
* VDD ramps with the core held at rest, and iref follows once the hold is off. VCC stays down, as
* the power-up order has it, and because its ramp can start a dead core by coupling at fast and 100 C.
alterparam hold=1
alterparam tvdd=10n
alterparam thold=1.1u
alterparam tref=1.2u
alterparam tvcc=10u
reset
tran 1n 4u 0 2n
let run_level = $bias_run
meas tran bias_rest find v(bias) at=3.9u
let rest_error_pct = 100 * abs(bias_rest - run_level) / run_level
echo "rest_end_error_pct = $&rest_error_pct"
let rest_start_ns = 1e9 * (3.9e-6 - 1.2e-6)
if rest_error_pct <= 1
  let band = abs(v(bias) - run_level) - 0.01 * run_level
  meas tran rest_out when band=0 cross=last to=3.9u
  let rest_start_ns = 1e9 * (rest_out - 1.2e-6)
end
echo "rest_start_ns = $&rest_start_ns"
.endc
.end
