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
xdac code0 code1 code2 code3 code4 code5 vdd idacp idacn vdd 0 bias offset_dac

* code lines
* wclk is held high, where the register's floating nodes settle by leakage to q = d. Every
* operating point reads the registered lines back, because mismatch could move that balance.
.param code=32
Vc0 code0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vc1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vc2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vc3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vc4 code4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vc5 code5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

* register start state
* Without these node sets the operating point of some mismatch samples fails every stepping method,
* because the register's floating nodes give Newton almost nothing to hold on to.
.nodeset v(xdac.xr0.x) = {vdd * (1 - (floor(code / 1) - 2 * floor(code / 2)))} v(xdac.xr0.y) = {vdd * (floor(code / 1) - 2 * floor(code / 2))}
.nodeset v(xdac.xr0.z) = {vdd * (1 - (floor(code / 1) - 2 * floor(code / 2)))} v(xdac.c0) = {vdd * (floor(code / 1) - 2 * floor(code / 2))} v(xdac.c0b) = {vdd * (1 - (floor(code / 1) - 2 * floor(code / 2)))}
.nodeset v(xdac.xr1.x) = {vdd * (1 - (floor(code / 2) - 2 * floor(code / 4)))} v(xdac.xr1.y) = {vdd * (floor(code / 2) - 2 * floor(code / 4))}
.nodeset v(xdac.xr1.z) = {vdd * (1 - (floor(code / 2) - 2 * floor(code / 4)))} v(xdac.c1) = {vdd * (floor(code / 2) - 2 * floor(code / 4))} v(xdac.c1b) = {vdd * (1 - (floor(code / 2) - 2 * floor(code / 4)))}
.nodeset v(xdac.xr2.x) = {vdd * (1 - (floor(code / 4) - 2 * floor(code / 8)))} v(xdac.xr2.y) = {vdd * (floor(code / 4) - 2 * floor(code / 8))}
.nodeset v(xdac.xr2.z) = {vdd * (1 - (floor(code / 4) - 2 * floor(code / 8)))} v(xdac.c2) = {vdd * (floor(code / 4) - 2 * floor(code / 8))} v(xdac.c2b) = {vdd * (1 - (floor(code / 4) - 2 * floor(code / 8)))}
.nodeset v(xdac.xr3.x) = {vdd * (1 - (floor(code / 8) - 2 * floor(code / 16)))} v(xdac.xr3.y) = {vdd * (floor(code / 8) - 2 * floor(code / 16))}
.nodeset v(xdac.xr3.z) = {vdd * (1 - (floor(code / 8) - 2 * floor(code / 16)))} v(xdac.c3) = {vdd * (floor(code / 8) - 2 * floor(code / 16))} v(xdac.c3b) = {vdd * (1 - (floor(code / 8) - 2 * floor(code / 16)))}
.nodeset v(xdac.xr4.x) = {vdd * (1 - (floor(code / 16) - 2 * floor(code / 32)))} v(xdac.xr4.y) = {vdd * (floor(code / 16) - 2 * floor(code / 32))}
.nodeset v(xdac.xr4.z) = {vdd * (1 - (floor(code / 16) - 2 * floor(code / 32)))} v(xdac.c4) = {vdd * (floor(code / 16) - 2 * floor(code / 32))} v(xdac.c4b) = {vdd * (1 - (floor(code / 16) - 2 * floor(code / 32)))}
.nodeset v(xdac.xr5.x) = {vdd * (1 - (floor(code / 32) - 2 * floor(code / 64)))} v(xdac.xr5.y) = {vdd * (floor(code / 32) - 2 * floor(code / 64))}
.nodeset v(xdac.xr5.z) = {vdd * (1 - (floor(code / 32) - 2 * floor(code / 64)))} v(xdac.c5) = {vdd * (floor(code / 32) - 2 * floor(code / 64))} v(xdac.c5b) = {vdd * (1 - (floor(code / 32) - 2 * floor(code / 64)))}

* sweep counter
Vstep step 0 0

* gain chain
xchain inp inn lap lan vcc 0 bias la_chain

* samplers held in track
* The decision is the summed track output of the two data samplers. A quiet line with noise gives
* the ones density of both, and the sum crosses zero where that density is 50 %.
Vckp ckp 0 {vcc-0.85}
Vckn ckn 0 {vcc-1.15}
xd0 lap lan ckp ckn d0p d0n vcc 0 bias cml_latch units=10
xd180 lap lan ckp ckn d180p d180n vcc 0 bias cml_latch units=10
xe90 lap lan ckp ckn e90p e90n vcc 0 bias cml_latch units=10
xe270 lap lan ckp ckn e270p e270n vcc 0 bias cml_latch units=10
Bsum sum 0 v = v(d0p) - v(d0n) + v(d180p) - v(d180n)

* Each code is a fresh operating point (3 to 6 s) after alterparam and reset. Inside a paused dc
* sweep a code change does not converge from the last solution, because the register's floating
* nodes must flip through leakage. Input steps of 0.4 mV do converge in a few iterations, so each
* null is found by ramping the input one resumed point at a time.
.options noopiter

.control
set num_threads=1
save v(step) v(padp) v(padn) v(sum)
save v(xdac.c0) v(xdac.c1) v(xdac.c2) v(xdac.c3) v(xdac.c4) v(xdac.c5)
set lines_wrong = 0
set ramp_failed = 0
set offsets = ( )
let ramp_step = 4e-4
let design_step_mv = 0.5

* jobs
* Each entry is ten times the temperature plus the kind: 3 measures the offset at the code held,
* 1 searches the code with the input quiet. So: untrimmed offset, trim and trimmed offset at 27 C,
* trim at 0 C, offset at 100 C with that code, trim at 100 C, offset at 0 C with that code.
set code = 32
set searches = 0
set code_list = ( )
foreach job 273 271 273 1 1003 1001 3
  let kind = $job - 10 * floor($job / 10)
  let temperature = floor($job / 10)
  set kind = "$&kind"
  set temperature = "$&temperature"

  * codes to visit
  * The first search starts where the untrimmed offset and the design step of the DAC put the null,
  * a later one at the code held, and each walks one code at a time to the sign change. Of the two
  * codes either side of the change, the one with the smaller summed output is kept, which is where
  * the ones density is nearer 50 %.
  let trial = $code
  if ($kind eq 1) and ($searches eq 0)
    let trial = 32 - floor($offsets[1] / design_step_mv + 0.5)
    if trial lt 0
      let trial = 0
    end
    if trial gt 63
      let trial = 63
    end
  end
  let found = -1
  let direction = 0
  let previous_code = -1
  let previous_sum = 0
  while found lt 0
    set trial = "$&trial"
    alterparam code = $trial
    reset
    option temp = $temperature
    destroy all
    delete all
    stop when v(step) gt -1
    dc vstep 0 100000 1
    resume
    let last = length(v(step)) - 1
    let read = (v(xdac.c0)[last] gt 0.6) + 2 * (v(xdac.c1)[last] gt 0.6) + 4 * (v(xdac.c2)[last] gt 0.6)
    let read = read + 8 * (v(xdac.c3)[last] gt 0.6) + 16 * (v(xdac.c4)[last] gt 0.6) + 32 * (v(xdac.c5)[last] gt 0.6)
    if read ne $trial
      set lines_wrong = 1
    end
    let now = v(sum)[last]
    set now = "$&now"
    if $kind eq 3
      let found = $trial
    else
      if direction eq 0
        let direction = 1
        if $now gt 0
          let direction = -1
        end
      else
        if $now * previous_sum le 0
          let found = $trial
          if abs(previous_sum) lt abs($now)
            let found = previous_code
          end
        end
      end
      let previous_code = $trial
      let previous_sum = $now
      let trial = $trial + direction
      if (found lt 0) and ((trial lt 0) or (trial gt 63))
        let found = previous_code
      end
    end
  end
  set code = "$&found"
  if $kind eq 1
    set code_list = ( $code_list $code )
    let count = $searches + 1
    set searches = "$&count"
  end

  * input offset at the code held
  * A search can end on the code before the last one visited, so the path is solved again there.
  * The input ramps from zero until the summed output changes sign, and the pad voltage is
  * interpolated between the last two points. The ramp gives up at 30 mV at the pad.
  if $kind eq 3
    let start = $now
    let rate = ramp_step
    if start gt 0
      let rate = -ramp_step
    end
    let x = 0
    let points = 0
    let going = 1
    while going
      let x = x + rate
      alter vin dc = $&x
      resume
      let points = points + 1
      let last = length(v(step)) - 1
      if v(sum)[last] * start le 0
        let going = 0
        let before = last - 1
        let pad_end = v(padp)[last] - v(padn)[last]
        let pad_before = v(padp)[before] - v(padn)[before]
        let null = pad_before + (pad_end - pad_before) * v(sum)[before] / (v(sum)[before] - v(sum)[last])
        let offset_mv = -1000 * null
        set offsets = ( $offsets $&offset_mv )
      end
      if points ge 150
        let going = 0
        set ramp_failed = 1
      end
    end
    alter vin dc = 0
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
  if $code_list[1] ne 32
    let dac_step_mv = ($offsets[2] - $offsets[1]) / ($code_list[1] - 32)
  end
  echo "untrimmed_mv = $&untrimmed_mv"
  echo "trimmed_mv = $&trimmed_mv"
  echo "trimmed_hot_mv = $&trimmed_hot_mv"
  echo "trimmed_cold_mv = $&trimmed_cold_mv"
  echo "trim_code = $code_list[1]"
  echo "cold_code = $code_list[2]"
  echo "hot_code = $code_list[3]"
  echo "dac_step_mv = $&dac_step_mv"
end
.endc
.end
