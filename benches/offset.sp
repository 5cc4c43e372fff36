* offset

.include ../netlist/la_chain.spice

* supplies and bias
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vdd iref 100u
xbias iref bias vcc vdd 0 rx_bias

* quiet line, 50 ohm a side from vcc - 20 mV
* Vin moves the two sides apart symmetrically for the offset ramps and stays at zero for the trim.
Vcm cm 0 {vcc-0.02}
Vin srcp cm 0
Esn srcn cm cm srcp 1
Rsp srcp rxp 50
Rsn srcn rxn 50

* front end
xpadp rxp padp vcc 0 rx_esd_pad
xpadn rxn padn vcc 0 rx_esd_pad
xterm padp padn vcc 0 rx_term
xinput padp padn inp inn idacp idacn vcc vdd 0 bias rx_input
xdac code0 code1 code2 code3 code4 code5 code6 vdd idacp idacn vdd 0 bias offset_dac

* code lines and register state
* Each code line follows a 0 or 1 level source, so the control section can load any code with alter.
* wclk is held high. A register is bistable at dc, and a dc point across a clock edge lands on
* either state, so each master node is held through 1 kohm at the level that a rising wclk would
* give it. At the solution the holders carry no current (printed), and the lines are read back.
.param code=64
Vb0 b0 0 {floor(code / 1) - 2 * floor(code / 2)}
Vb1 b1 0 {floor(code / 2) - 2 * floor(code / 4)}
Vb2 b2 0 {floor(code / 4) - 2 * floor(code / 8)}
Vb3 b3 0 {floor(code / 8) - 2 * floor(code / 16)}
Vb4 b4 0 {floor(code / 16) - 2 * floor(code / 32)}
Vb5 b5 0 {floor(code / 32) - 2 * floor(code / 64)}
Vb6 b6 0 {floor(code / 64) - 2 * floor(code / 128)}
Bc0 code0 0 V = v(vdd) * v(b0)
Bc1 code1 0 V = v(vdd) * v(b1)
Bc2 code2 0 V = v(vdd) * v(b2)
Bc3 code3 0 V = v(vdd) * v(b3)
Bc4 code4 0 V = v(vdd) * v(b4)
Bc5 code5 0 V = v(vdd) * v(b5)
Bc6 code6 0 V = v(vdd) * v(b6)
Rhold0 xdac.xr0.y code0 1k
Rhold1 xdac.xr1.y code1 1k
Rhold2 xdac.xr2.y code2 1k
Rhold3 xdac.xr3.y code3 1k
Rhold4 xdac.xr4.y code4 1k
Rhold5 xdac.xr5.y code5 1k
Rhold6 xdac.xr6.y code6 1k

* sweep counter
Vstep step 0 0

* gain chain
xchain inp inn lap lan vcc 0 bias la_chain

* sampler bank as the load
* The decision is taken at the latch input, where a quiet line with noise gives a ones density of
* 50 % at the zero crossing. With a mismatch sample the chain stands saturated, and a solution with
* the samplers biased fails every stepping method, at the first operating point and again where a
* code or input step moves the chain through its crossing. The clocks are therefore held at zero,
* which leaves the samplers without tail current. Their own offset, a few mV at the latch input,
* is below 0.02 mV at the pad.
Vckp ckp 0 0
Vckn ckn 0 0
xd0 lap lan ckp ckn d0p d0n vcc 0 bias cml_latch units=10
xd180 lap lan ckp ckn d180p d180n vcc 0 bias cml_latch units=10
xe90 lap lan ckp ckn e90p e90n vcc 0 bias cml_latch units=10
xe270 lap lan ckp ckn e270p e270n vcc 0 bias cml_latch units=10
Bsum sum 0 v = v(lap) - v(lan)

* Every point is one resumed step of a paused dc sweep, so a code or input change converges from the
* last solution. Only a new temperature needs a fresh operating point.
.options noopiter itl2=200

.control
set num_threads=1
save v(step) v(padp) v(padn) v(sum)
save v(xdac.c0) v(xdac.c1) v(xdac.c2) v(xdac.c3) v(xdac.c4) v(xdac.c5) v(xdac.c6)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
save v(xdac.xr0.y) v(xdac.xr1.y) v(xdac.xr2.y) v(xdac.xr3.y) v(xdac.xr4.y) v(xdac.xr5.y) v(xdac.xr6.y)
set lines_wrong = 0
set ramp_failed = 0
set offsets = ( )
set code_list = ( )
let coarse_step = 1e-3
let design_step_mv = 0.5
let points = 0
let hold_worst = 0

* jobs
* Each entry is ten times the temperature plus the kind: 3 measures the offset at the code held,
* 1 searches the code with the input quiet. So: untrimmed offset, trim and trimmed offset at 27 C,
* trim at 0 C, offset at 100 C with that code, trim at 100 C, offset at 0 C with that code.
set code = 64
set searches = 0
set temperature_now = -1
foreach job 273 271 273 1 1003 1001 3
  let kind = $job - 10 * floor($job / 10)
  let temperature = floor($job / 10)
  set kind = "$&kind"
  set temperature = "$&temperature"

  * fresh operating point at a new temperature
  if $temperature ne $temperature_now
    alterparam code = $code
    reset
    option temp = $temperature
    destroy all
    delete all
    alter vin dc = 0
    stop when v(step) gt -1
    dc vstep 0 100000 1
    let points = points + 1
    let last = length(v(step)) - 1
    set temperature_now = $temperature
  end

  * code search
  * The first search starts where the untrimmed offset and the design step of the DAC put the null,
  * a later one at the code held, and each walks one code at a time to the sign change of the latch-input
  * output. Of the two codes either side of the change, the one with the smaller output is
  * kept, which is where the ones density is nearer 50 %. A search that reaches an end of the range
  * keeps that end. The code moves at most four codes a point, because a larger step of the DAC
  * current does not converge from the last solution and falls back on a fresh operating point.
  if $kind eq 1
    let target = $code
    if $searches eq 0
      let target = 64 - floor($offsets[1] / design_step_mv + 0.5)
      if target lt 0
        let target = 0
      end
      if target gt 127
        let target = 127
      end
    end
    let found = -1
    let direction = 0
    let previous_code = -1
    let previous_sum = 0
    let now_code = $code
    while found lt 0
      let move = target - now_code
      if move gt 4
        let move = 4
      end
      if move lt -4
        let move = -4
      end
      let now_code = now_code + move
      set trial = "$&now_code"
      foreach bit 0 1 2 3 4 5 6
        let level = floor($trial / 2^$bit) - 2 * floor($trial / 2^($bit + 1))
        alter vb$bit dc = $&level
      end
      resume
      let points = points + 1
      if now_code eq target
        let last = length(v(step)) - 1
        let now = v(sum)[last]
        if direction eq 0
          let direction = 1
          if now gt 0
            let direction = -1
          end
        else
          if now * previous_sum le 0
            let found = now_code
            if abs(previous_sum) lt abs(now)
              let found = previous_code
            end
          end
        end
        let previous_code = now_code
        let previous_sum = now
        let target = now_code + direction
        if (found lt 0) and ((target lt 0) or (target gt 127))
          let found = now_code
        end
      end
    end
    set code = "$&found"
    set code_list = ( $code_list $code )
    let count = $searches + 1
    set searches = "$&count"
  end

  * load the code held
  foreach bit 0 1 2 3 4 5 6
    let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    alter vb$bit dc = $&level
  end
  resume
  let points = points + 1
  let last = length(v(step)) - 1
  let read = (v(xdac.c0)[last] gt 0.6) + 2 * (v(xdac.c1)[last] gt 0.6) + 4 * (v(xdac.c2)[last] gt 0.6)
  let read = read + 8 * (v(xdac.c3)[last] gt 0.6) + 16 * (v(xdac.c4)[last] gt 0.6)
  let read = read + 32 * (v(xdac.c5)[last] gt 0.6) + 64 * (v(xdac.c6)[last] gt 0.6)
  if read ne $code
    set lines_wrong = 1
  end
  foreach bit 0 1 2 3 4 5 6
    let hold = abs(v(xdac.xr{$bit}.y)[last] - v(code{$bit})[last]) / 1e3
    if hold gt hold_worst
      let hold_worst = hold
    end
  end

  * input offset at the code held
  * The input steps 1 mV at a time toward the sign change of the latch-input voltage, then six halvings
  * close in on it, and the pad voltage is interpolated between the last two points either side.
  * The ramp gives up at 60 mV at the pad.
  if $kind eq 3
    let start = v(sum)[last]
    let rate = coarse_step
    if start gt 0
      let rate = -coarse_step
    end
    let x = 0
    let x_before = 0
    let count = 0
    let going = 1
    while going
      let x_before = x
      let x = x + rate
      alter vin dc = $&x
      resume
      let points = points + 1
      let count = count + 1
      let last = length(v(step)) - 1
      if v(sum)[last] * start le 0
        let going = 0
      end
      if count ge 60
        let going = 0
        set ramp_failed = 1
      end
    end
    let x_same = x_before
    let x_other = x
    let halving = 0
    while halving lt 6
      let x = (x_same + x_other) / 2
      alter vin dc = $&x
      resume
      let points = points + 1
      let last = length(v(step)) - 1
      if v(sum)[last] * start gt 0
        let x_same = x
      else
        let x_other = x
      end
      let halving = halving + 1
    end
    alter vin dc = $&x_same
    resume
    let last = length(v(step)) - 1
    let pad_same = v(padp)[last] - v(padn)[last]
    let sum_same = v(sum)[last]
    alter vin dc = $&x_other
    resume
    let last = length(v(step)) - 1
    let pad_other = v(padp)[last] - v(padn)[last]
    let sum_other = v(sum)[last]
    let points = points + 2
    let null = pad_same + (pad_other - pad_same) * sum_same / (sum_same - sum_other)
    let offset_mv = -1000 * null
    set offsets = ( $offsets $&offset_mv )
    alter vin dc = 0
    resume
    let points = points + 1
  end
end

* figures
* A run whose lines did not hold the code, or whose ramp found no sign change, prints no figure.
if ($lines_wrong eq 1) or ($ramp_failed eq 1)
  echo "offset bench: lines wrong $lines_wrong, ramp failed $ramp_failed"
else
  let untrimmed_mv = $offsets[1]
  let trimmed_mv = abs($offsets[2])
  let trimmed_hot_mv = abs($offsets[3])
  let trimmed_cold_mv = abs($offsets[4])
  let dac_step_mv = 0
  if $code_list[1] ne 64
    let dac_step_mv = ($offsets[2] - $offsets[1]) / ($code_list[1] - 64)
  end
  let bias_core_ua = @n.xbias.xmp2.nsg13_lv_pmos[ids] / 4 * 1e6
  echo "bias_core_ua = $&bias_core_ua"
  echo "untrimmed_mv = $&untrimmed_mv"
  echo "trimmed_mv = $&trimmed_mv"
  echo "trimmed_hot_mv = $&trimmed_hot_mv"
  echo "trimmed_cold_mv = $&trimmed_cold_mv"
  echo "trim_code = $code_list[1]"
  echo "cold_code = $code_list[2]"
  echo "hot_code = $code_list[3]"
  echo "dac_step_mv = $&dac_step_mv"
  let hold_ua = 1e6 * hold_worst
  echo "register_hold_ua = $&hold_ua"
  echo "points = $&points"
end
.endc
.end
