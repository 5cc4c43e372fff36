* carry

.include ../netlist/la_chain.spice

* supplies and bias
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vdd iref 100u
xbias iref bias vcc vdd 0 rx_bias
.nodeset v(xbias.vb)=0.76 v(xbias.pg)=0.6 v(xbias.e2)=0.055 v(xbias.k)=0.7 v(iref)=0.09 v(bias)=0.45

* carry under test
* Each run starts at code base, steps to base + 1 on the wclk edge at 1 ns and back on the edge at 3 ns.
.param base=63

* Bench source, 50 ohm and 200 fF a side, 30 ps edges, 40 mVppd into a matched load, 50 bits of PRBS7
Vdata data 0 PWL(0 1 85p 1 115p -1 585p -1 615p 1 785p 1 815p -1 1185p -1 1215p 1 1285p 1 1315p -1
+ 1385p -1 1415p 1 1485p 1 1515p -1 1785p -1 1815p 1 2185p 1 2215p -1 2385p -1 2415p 1 2485p 1 2515p
+ -1 2785p -1 2815p 1 2885p 1 2915p -1 2985p -1 3015p 1 3185p 1 3215p -1 3385p -1 3415p 1 3685p 1
+ 3715p -1 3785p -1 3815p 1 3885p 1 3915p -1 3985p -1 4015p 1 4085p 1 4115p -1 4285p -1 4315p 1 4785p
+ 1 4815p -1 4885p -1 4915p 1)
Vcmp cm0p 0 {vcc - 0.02} ac 0.5
Vcmn cm0n 0 {vcc - 0.02} ac -0.5
Vtrimp cmp cm0p 0
Vtrimn cmn cm0n 0
Esp srcp cmp data 0 0.02
Esn srcn cmn data 0 -0.02
Rsp srcp rxp 50
Rsn srcn rxn 50
Csp rxp 0 200f
Csn rxn 0 200f

* front end
* The DAC current is measured where it enters rx_input. Itest is the ac probe for the conversion of
* that current to an input-referred voltage.
xpadp rxp padp vcc 0 rx_esd_pad
xpadn rxn padn vcc 0 rx_esd_pad
xterm padp padn vcc 0 rx_term
xinput padp padn inp inn sump sumn vcc vdd 0 bias rx_input
Vprobep sump idacp 0
Vproben sumn idacn 0
Itest sump sumn dc 0 ac 0
xdac code0 code1 code2 code3 code4 code5 code6 wclk idacp idacn vdd 0 bias offset_dac
xwire_inp inp 0 cparasitic c=8f
xwire_inn inn 0 cparasitic c=8f
xwire_dacp idacp 0 cparasitic c=10f
xwire_dacn idacn 0 cparasitic c=10f

* word clock, high at the start, rising edges at 1 ns and 2.2 ns
* word clock, high at the start, rising edges at 1 ns and 3 ns
Vwclk wclk 0 PWL(0 {vdd} 0.475n {vdd} 0.525n 0 0.975n 0 1.025n {vdd} 1.975n {vdd} 2.025n 0 2.975n 0
+ 3.025n {vdd})

* code lines, moved while wclk is high
.param lo0={floor(base / 1) - 2 * floor(base / 2)}
.param lo1={floor(base / 2) - 2 * floor(base / 4)}
.param lo2={floor(base / 4) - 2 * floor(base / 8)}
.param lo3={floor(base / 8) - 2 * floor(base / 16)}
.param lo4={floor(base / 16) - 2 * floor(base / 32)}
.param lo5={floor(base / 32) - 2 * floor(base / 64)}
.param lo6={floor(base / 64) - 2 * floor(base / 128)}
.param hi0={floor((base + 1) / 1) - 2 * floor((base + 1) / 2)}
.param hi1={floor((base + 1) / 2) - 2 * floor((base + 1) / 4)}
.param hi2={floor((base + 1) / 4) - 2 * floor((base + 1) / 8)}
.param hi3={floor((base + 1) / 8) - 2 * floor((base + 1) / 16)}
.param hi4={floor((base + 1) / 16) - 2 * floor((base + 1) / 32)}
.param hi5={floor((base + 1) / 32) - 2 * floor((base + 1) / 64)}
.param hi6={floor((base + 1) / 64) - 2 * floor((base + 1) / 128)}
Vcode0 code0 0 PWL(0 {vdd*lo0} 0.2n {vdd*lo0} 0.25n {vdd*hi0} 1.5n {vdd*hi0} 1.55n {vdd*lo0})
Vcode1 code1 0 PWL(0 {vdd*lo1} 0.2n {vdd*lo1} 0.25n {vdd*hi1} 1.5n {vdd*hi1} 1.55n {vdd*lo1})
Vcode2 code2 0 PWL(0 {vdd*lo2} 0.2n {vdd*lo2} 0.25n {vdd*hi2} 1.5n {vdd*hi2} 1.55n {vdd*lo2})
Vcode3 code3 0 PWL(0 {vdd*lo3} 0.2n {vdd*lo3} 0.25n {vdd*hi3} 1.5n {vdd*hi3} 1.55n {vdd*lo3})
Vcode4 code4 0 PWL(0 {vdd*lo4} 0.2n {vdd*lo4} 0.25n {vdd*hi4} 1.5n {vdd*hi4} 1.55n {vdd*lo4})
Vcode5 code5 0 PWL(0 {vdd*lo5} 0.2n {vdd*lo5} 0.25n {vdd*hi5} 1.5n {vdd*hi5} 1.55n {vdd*lo5})
Vcode6 code6 0 PWL(0 {vdd*lo6} 0.2n {vdd*lo6} 0.25n {vdd*hi6} 1.5n {vdd*hi6} 1.55n {vdd*lo6})

* register state at the operating point
* A register is bistable at dc and gmin stepping can wipe it, so each master node is held at its line
* through 1 kohm for the operating point only. The holders carry no current at the solution and are
* gone from the first time step.
.nodeset v(xdac.xr0.x)={vdd*(1-lo0)} v(xdac.xr0.y)={vdd*lo0} v(xdac.xr0.z)={vdd*(1-lo0)}
.nodeset v(xdac.xr1.x)={vdd*(1-lo1)} v(xdac.xr1.y)={vdd*lo1} v(xdac.xr1.z)={vdd*(1-lo1)}
.nodeset v(xdac.xr2.x)={vdd*(1-lo2)} v(xdac.xr2.y)={vdd*lo2} v(xdac.xr2.z)={vdd*(1-lo2)}
.nodeset v(xdac.xr3.x)={vdd*(1-lo3)} v(xdac.xr3.y)={vdd*lo3} v(xdac.xr3.z)={vdd*(1-lo3)}
.nodeset v(xdac.xr4.x)={vdd*(1-lo4)} v(xdac.xr4.y)={vdd*lo4} v(xdac.xr4.z)={vdd*(1-lo4)}
.nodeset v(xdac.xr5.x)={vdd*(1-lo5)} v(xdac.xr5.y)={vdd*lo5} v(xdac.xr5.z)={vdd*(1-lo5)}
.nodeset v(xdac.xr6.x)={vdd*(1-lo6)} v(xdac.xr6.y)={vdd*lo6} v(xdac.xr6.z)={vdd*(1-lo6)}
Bhold0 xdac.xr0.y code0 I = (v(xdac.xr0.y) - v(code0)) / 1k * (1 - u(time))
Bhold1 xdac.xr1.y code1 I = (v(xdac.xr1.y) - v(code1)) / 1k * (1 - u(time))
Bhold2 xdac.xr2.y code2 I = (v(xdac.xr2.y) - v(code2)) / 1k * (1 - u(time))
Bhold3 xdac.xr3.y code3 I = (v(xdac.xr3.y) - v(code3)) / 1k * (1 - u(time))
Bhold4 xdac.xr4.y code4 I = (v(xdac.xr4.y) - v(code4)) / 1k * (1 - u(time))
Bhold5 xdac.xr5.y code5 I = (v(xdac.xr5.y) - v(code5)) / 1k * (1 - u(time))
Bhold6 xdac.xr6.y code6 I = (v(xdac.xr6.y) - v(code6)) / 1k * (1 - u(time))

* gain chain
xchain inp inn lap lan vcc 0 bias la_chain
xwire_lap lap 0 cparasitic c=30f
xwire_lan lan 0 cparasitic c=30f

* samplers held in track
Vckp ckp 0 {vcc-0.85}
Vckn ckn 0 {vcc-1.15}
xs1 lap lan ckp ckn q1p q1n vcc 0 bias cml_latch units=10
xs2 lap lan ckp ckn q2p q2n vcc 0 bias cml_latch units=10
xs3 lap lan ckp ckn q3p q3n vcc 0 bias cml_latch units=10
xs4 lap lan ckp ckn q4p q4n vcc 0 bias cml_latch units=10

.options noinit

.control
set num_threads=1

* input-referred volts per ampere of DAC current
* Itest pulls 1 A from sump into sumn, a differential DAC current of 2 A.
op
ac lin 1 100e6 100e6
let front_gain = mag((v(inp) - v(inn))/(v(padp) - v(padn)))
alter @vcmp[acmag] = 0
alter @vcmn[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 100e6 100e6
let transfer = mag(v(inp) - v(inn))/2/ac1.front_gain
let transfer_mv_per_ua = transfer*1e-3
echo "transfer_mv_per_ua = $&transfer_mv_per_ua"
set transfer = "$&transfer"

set errors = 0
set worst_area = 0
set worst_peak = 0
set least_margin = 1
set worst_step = 0
set worst_gate = 0
foreach base 15 31 63 95
  alterparam base = $base
  reset
  op
  let trim = -(i(vprobep) - i(vproben))*$transfer
  let trim_mv = trim*1e3
  echo "line_trim_{$base}_mv = $&trim_mv"
  alter @vtrimp[dc] = $&trim
  let trim = -trim
  alter @vtrimn[dc] = $&trim
  tran 1p 5n 0 2p

  let dac = i(vprobep) - i(vproben)
  let latch = v(lap) - v(lan)

  * glitch at each step, the excursion outside the band between the settled levels
  meas tran level_base avg dac from=0.6n to=1n
  meas tran level_step avg dac from=2.5n to=3n
  meas tran level_back avg dac from=4.5n to=4.98n
  let top = level_base*(level_base ge level_step) + level_step*(level_step gt level_base)
  let bottom = level_base + level_step - top
  let outside = (dac gt top)*(dac - top) + (dac lt bottom)*(bottom - dac)
  meas tran up_area integ outside from=1n to=3n
  meas tran up_peak max outside from=1n to=3n
  let top = level_back*(level_back ge level_step) + level_step*(level_step gt level_back)
  let bottom = level_back + level_step - top
  let outside = (dac gt top)*(dac - top) + (dac lt bottom)*(bottom - dac)
  meas tran down_area integ outside from=3n to=4.98n
  meas tran down_peak max outside from=3n to=4.98n
  let up_mvns = up_area*$transfer*1e12
  let down_mvns = down_area*$transfer*1e12
  let up_peak_mv = up_peak*$transfer*1e3
  let down_peak_mv = down_peak*$transfer*1e3
  let step_mv = abs(level_step - level_base)*$transfer*1e3
  let next = $base + 1
  set next = "$&next"
  echo "glitch_{$base}_{$next}_mvns = $&up_mvns"
  echo "glitch_{$next}_{$base}_mvns = $&down_mvns"
  echo "peak_{$base}_{$next}_mv = $&up_peak_mv"
  echo "peak_{$next}_{$base}_mv = $&down_peak_mv"
  echo "step_{$base}_mv = $&step_mv"
  let worst = $worst_area
  let worst = worst*(worst ge up_mvns) + up_mvns*(up_mvns gt worst)
  let worst = worst*(worst ge down_mvns) + down_mvns*(down_mvns gt worst)
  set worst_area = "$&worst"
  let worst = $worst_peak
  let worst = worst*(worst ge up_peak_mv) + up_peak_mv*(up_peak_mv gt worst)
  let worst = worst*(worst ge down_peak_mv) + down_peak_mv*(down_peak_mv gt worst)
  set worst_peak = "$&worst"
  let worst = $worst_step
  let worst = worst*(worst ge step_mv) + step_mv*(step_mv gt worst)
  set worst_step = "$&worst"

  * highest switch gate, the register outputs of each pair
  let gate = 0
  foreach b 0 1 2 3 4 5 6
    meas tran top_p max v(xdac.c{$b})
    meas tran top_n max v(xdac.c{$b}b)
    let gate = gate*(gate ge top_p) + top_p*(top_p gt gate)
    let gate = gate*(gate ge top_n) + top_n*(top_n gt gate)
  end
  let gate = gate/v(vdd)[0]
  let worst = $worst_gate
  let worst = worst*(worst ge gate) + gate*(gate gt worst)
  set worst_gate = "$&worst"

  * delay from the source to the latch input at the first edge
  meas tran data_cross when v(data)=0 cross=1
  meas tran latch_cross when latch=0 cross=1 from=$&data_cross
  let delay = latch_cross - data_cross

  * decisions at the bit centres, as the latch input carries them
  let errors = $errors
  let margin = $least_margin
  let k = 2
  while k lt 50
    let instant = k*100p + 50p + delay
    if instant lt 4.98n
      let sent_instant = k*100p + 50p
      meas tran sent find v(data) at=$&sent_instant
      meas tran decision find latch at=$&instant
      let signed = decision*sent
      if signed lt 0
        let errors = errors + 1
      end
      if signed lt margin
        let margin = signed
      end
    end
    let k = k + 1
  end
  let run_errors = errors - $errors
  echo "errors_{$base} = $&run_errors"
  set errors = "$&errors"
  set least_margin = "$&margin"
  let delay_ps = delay/1p
  echo "delay_{$base}_ps = $&delay_ps"
end

let carry_errors = $errors
let glitch_area_mvns = $worst_area
let glitch_peak_mv = $worst_peak
let latch_margin_mv = $least_margin*1e3
let dac_step_mv = $worst_step
let gate_vdd_ratio = $worst_gate
echo "carry_errors = $&carry_errors"
echo "glitch_area_mvns = $&glitch_area_mvns"
echo "glitch_peak_mv = $&glitch_peak_mv"
echo "latch_margin_mv = $&latch_margin_mv"
echo "dac_step_mv = $&dac_step_mv"
echo "gate_vdd_ratio = $&gate_vdd_ratio"
.endc
.end
