* offset

.include ../netlist/la_chain.spice

* supplies and bias
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vdd iref 100u
xbias iref bias vcc vdd 0 rx_bias

* bias core toward its running state
* Gmin and source stepping can leave a self-biased core on either side of its fold, so the
* operating point starts near the running state.
.nodeset v(xbias.vb)=0.76 v(xbias.pg)=0.6 v(xbias.e2)=0.055 v(xbias.k)=0.7 v(iref)=0.09 v(bias)=0.45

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
.param bit0={floor(code / 1) - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)}
.param bit5={floor(code / 32) - 2 * floor(code / 64)}
.param bit6={floor(code / 64) - 2 * floor(code / 128)}
Vb0 b0 0 {bit0}
Vb1 b1 0 {bit1}
Vb2 b2 0 {bit2}
Vb3 b3 0 {bit3}
Vb4 b4 0 {bit4}
Vb5 b5 0 {bit5}
Vb6 b6 0 {bit6}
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

* gain chain
xchain inp inn lap lan vcc 0 bias la_chain
Bsum sum 0 v = v(lap) - v(lan)

* The sampler bank is left out. With its clocks held at zero its tails carry no current, so it loads
* lap/lan with nothing at dc, but its emitter nodes then float on leakage, and a fresh operating point
* with them failed every stepping method in 9 of 20 samples. The decision is still taken at the latch
* input, where a quiet line with noise gives a ones density of 50 % at the zero crossing.

* sweep counter, the stop condition of every paused sweep
Vstep step 0 0

* thermometer, outside the IP
* A resumed dc temp point need not run at the temperature that the sweep prints, so every point
* that the bench reads is checked on this resistor (1 V at 27 C, 1 mV/K).
Ithermo 0 thermo 1m
Rthermo thermo 0 1k tc1=1e-3

.options noopiter itl2=200

.control
set num_threads=1
save v(step) v(padp) v(padn) v(sum) v(inp) v(inn)
save v(xdac.c0) v(xdac.c1) v(xdac.c2) v(xdac.c3) v(xdac.c4) v(xdac.c5) v(xdac.c6)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
save v(xdac.xr0.y) v(xdac.xr1.y) v(xdac.xr2.y) v(xdac.xr3.y) v(xdac.xr4.y) v(xdac.xr5.y) v(xdac.xr6.y)
save v(thermo)
save v(xinput.fp) v(xinput.fn) v(xinput.cp) v(xinput.cn) v(xchain.x5.cp) v(xchain.x5.cn)
save v(xchain.s1p) v(xchain.s1n) v(xchain.s2p) v(xchain.s2n) v(xchain.s3p) v(xchain.s3n) v(xchain.s4p) v(xchain.s4n)
save v(xchain.x1.c1p) v(xchain.x1.c1n) v(xchain.x2.c1p) v(xchain.x2.c1n) v(xchain.x3.c1p) v(xchain.x3.c1n) v(xchain.x4.c1p) v(xchain.x4.c1n)
save v(xchain.x1.xp) v(xchain.x1.xn) v(xchain.x2.xp) v(xchain.x2.xn) v(xchain.x3.xp) v(xchain.x3.xn) v(xchain.x4.xp) v(xchain.x4.xn)
save v(xchain.x1.yp) v(xchain.x1.yn) v(xchain.x2.yp) v(xchain.x2.yn) v(xchain.x3.yp) v(xchain.x3.yn) v(xchain.x4.yp) v(xchain.x4.yn)
set lines_wrong = 0
set ramp_failed = 0
set point_failed = 0
set offsets = ( )
set code_list = ( )
let design_step_mv = 0.5
let front_gain = 3
let points = 0
let fresh_points = 0
let hold_worst = 0
set thermometer_wrong = 0
let thermometer_read = vector(3) * 0
let thermometer_error = vector(3) * 0 - 1
let landed = 0
let pair_vbc = vector(6) * 0 - 1

* jobs
* Each entry is ten times the temperature plus the kind: 3 measures the offset at the code held,
* 1 searches the code with the input quiet. So: untrimmed offset, trim and trimmed offset at 27 C,
* trim at 0 C, offset at 100 C with that code, trim at 100 C, offset at 0 C with that code.
set code = 64
set searches = 0
let temperature_now = -1
let dac_now = 64
let x = 0
foreach job 273 271 273 1 1003 1001 3
  if $point_failed eq 1
    break
  end
  let kind = $job - 10 * floor($job / 10)
  let temperature = floor($job / 10)
  set kind = "$&kind"

  * search set-up
  * The first search starts where the untrimmed offset and the design step of the DAC put the null,
  * a later one at the code held, and each walks one code at a time to the sign change of the
  * latch-input voltage. Of the two codes either side of the change, the one with the smaller
  * output is kept, which is where the ones density is nearer 50 %. A search that reaches an end of
  * the range keeps that end.
  let target = $code
  if ($kind eq 1) and ($searches eq 0)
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
  let searching = $kind eq 1
  let first = 1
  while first or searching
    let first = 0

    * fresh start
    * A new temperature, or a code step away from 27 C, starts a paused temperature sweep afresh
    * with the code as the default of the code lines and the input quiet. Resumed points run at
    * the option temperature, 1 mK under the target, but only because the kit's HBT models hold
    * temper expressions, which make ngspice set every device to the option temperature at each
    * resume. The thermometer checks it. A fresh point at 100 C fails direct Newton even for one
    * diode-connected npn13G2, and a single continuation step from 27 C to 100 C lost two of 20
    * samples, so the 100 C sweep runs its first nine points from 27 C in steps of 9 K (a sweep from
    * 28 C with the options at 100 C lost its first point in one sample). A code step at 100 C from
    * the last point can fail every stepping method, in one sample down to ngspice's transient
    * operating point, while the fresh start holds. At 0 C a resumed point fails Newton more often
    * than not and falls back on gmin stepping, so a fresh start there is a single point, and values
    * are read at the last point through a mask that also serves a vector of one point.
    if (temperature ne temperature_now) or ((target ne dac_now) and (temperature ne 27))
      set fresh_code = "$&target"
      alterparam code = $fresh_code
      reset
      let below = temperature - 0.001
      option temp = $&below
      destroy all
      delete all
      let x = 0
      if temperature gt 27
        stop after 9
        dc temp 27 1000 9
        stop when v(step) gt -1
        resume
        resume
        let expected = 11
        let landed = 9
      else
        stop when v(step) gt -1
        dc temp $&below 1000 0.001
        let expected = 1
        let landed = 0
      end
      let points = points + expected

      * lost start
      * A run that lost its first point has no vectors, and a test on their length is then false
      * whatever it compares, so the count starts at zero and keeps it when the length is missing.
      let solved = 0
      let solved = length(v(sum))
      if solved ne expected
        set point_failed = 1
      end

      * landing on the thermometer
      * A code step at 100 C starts afresh and drops the sweep before the job ends, so its landing is
      * read here as well as at the end of the job.
      let landing_error = vecmax(abs(27 + (v(thermo) - 1) / 1e-3 - temperature) * (vector(solved) ge landed))
      if landing_error gt 0.1
        set thermometer_wrong = 1
      end
      let fresh_points = fresh_points + 1
      let temperature_now = temperature
      let dac_now = target
    end

    * code step at 27 C
    * Most code steps fail Newton from the last point and fall back on gmin stepping, about the cost
    * of 13 continuation points.
    if target ne dac_now
      set trial = "$&target"
      foreach bit 0 1 2 3 4 5 6
        let level = floor($trial / 2^$bit) - 2 * floor($trial / 2^($bit + 1))
        alter vb$bit dc = $&level
      end
      let before = length(v(sum))
      resume
      if length(v(sum)) eq before
        set point_failed = 1
      end
      let points = points + 1
      let dac_now = target
    end

    * next code
    * At 0 C and 100 C the code found is left for the fresh start of the next job. A lost point ends
    * the search, because its vectors are gone and the search would never end.
    if (found ge 0) or ($point_failed eq 1)
      let searching = 0
    end
    if searching
      let points_now = length(v(sum))
      let at_last = (vector(points_now) eq (points_now - 1)) * points_now
      let now = mean(v(sum) * at_last)
      if direction eq 0
        let direction = 1
        if now gt 0
          let direction = -1
        end
      else
        if now * previous_sum le 0
          let found = target
          if abs(previous_sum) lt abs(now)
            let found = previous_code
          end
        end
      end
      let previous_code = target
      let previous_sum = now
      let target = target + direction
      if (found lt 0) and ((target lt 0) or (target gt 127))
        let found = previous_code
      end
      if found ge 0
        let target = found
        if temperature ne 27
          let searching = 0
        end
      end
    end
  end
  if $kind eq 1
    set code = "$&found"
    set code_list = ( $code_list $code )
    let count = $searches + 1
    set searches = "$&count"
  end

  * lines read back
  let points_now = length(v(sum))
  let at_last = (vector(points_now) eq (points_now - 1)) * points_now
  let read = 0
  foreach bit 0 1 2 3 4 5 6
    let read = read + 2^$bit * (mean(v(xdac.c{$bit}) * at_last) gt 0.6)
    let hold = abs(mean(v(xdac.xr{$bit}.y) * at_last) - mean(v(code{$bit}) * at_last)) / 1e3
    if hold gt hold_worst
      let hold_worst = hold
    end
  end
  if read ne dac_now
    set lines_wrong = 1
  end

  * input offset at the code held
  * The input walks toward the sign change of the latch-input voltage, 1 mV a point near the
  * predicted null, then four halvings close in on it to 62.5 uV, well inside the chain's linear
  * range, and the pad voltage is interpolated between the last two points either side. The walk
  * gives up after 60 points.
  if $kind eq 3
    let start = mean(v(sum) * at_last)
    let sense = 1
    if start gt 0
      let sense = -1
    end
    let pad_same = mean(v(padp) * at_last) - mean(v(padn) * at_last)
    let sum_same = start
    let x_same = x
    let count = 0
    let going = 1
    while going
      let null_guess = x - (mean(v(inp) * at_last) - mean(v(inn) * at_last)) / front_gain
      let ahead = sense * (null_guess - x)
      let x = x + sense * 1e-3
      if ahead gt 4e-3
        let x = null_guess - sense * 3e-3
      end
      alter vin dc = $&x
      let before = length(v(sum))
      resume
      if length(v(sum)) eq before
        set point_failed = 1
      end
      let points = points + 1
      let count = count + 1
      let points_now = length(v(sum))
      let at_last = (vector(points_now) eq (points_now - 1)) * points_now
      if mean(v(sum) * at_last) * start le 0
        let going = 0
      else
        let x_same = x
        let pad_same = mean(v(padp) * at_last) - mean(v(padn) * at_last)
        let sum_same = mean(v(sum) * at_last)
      end
      if count ge 60
        let going = 0
        set ramp_failed = 1
      end
    end
    let x_other = x
    let pad_other = mean(v(padp) * at_last) - mean(v(padn) * at_last)
    let sum_other = mean(v(sum) * at_last)
    while abs(x_other - x_same) gt 7e-5
      let x = (x_same + x_other) / 2
      alter vin dc = $&x
      let before = length(v(sum))
      resume
      if length(v(sum)) eq before
        set point_failed = 1
      end
      let points = points + 1
      let points_now = length(v(sum))
      let at_last = (vector(points_now) eq (points_now - 1)) * points_now
      if mean(v(sum) * at_last) * start gt 0
        let x_same = x
        let pad_same = mean(v(padp) * at_last) - mean(v(padn) * at_last)
        let sum_same = mean(v(sum) * at_last)
      else
        let x_other = x
        let pad_other = mean(v(padp) * at_last) - mean(v(padn) * at_last)
        let sum_other = mean(v(sum) * at_last)
      end
    end
    let null = pad_same + (pad_other - pad_same) * sum_same / (sum_same - sum_other)
    let offset_mv = -1000 * null
    set offsets = ( $offsets $&offset_mv )
    let x = 0
    alter vin dc = 0
    let before = length(v(sum))
    resume
    if length(v(sum)) eq before
      set point_failed = 1
    end
    let points = points + 1
  end

  * thermometer at every point since the sweep landed
  let points_now = length(v(sum))
  let landed_mask = vector(points_now) ge landed
  let reading = 27 + (v(thermo) - 1) / 1e-3
  let high = vecmax(reading * landed_mask - 1000 * (1 - landed_mask))
  let low = vecmin(reading * landed_mask + 1000 * (1 - landed_mask))
  let farthest = high
  if abs(low - temperature) gt abs(high - temperature)
    let farthest = low
  end
  let slot = (temperature gt 0) + (temperature gt 27)
  if abs(farthest - temperature) gt thermometer_error[slot]
    let thermometer_error[slot] = abs(farthest - temperature)
    let thermometer_read[slot] = farthest
  end

  * pair base to collector, positive when forward-biased
  * Input pair, cell pairs and driver pair at 0 C in the first three entries, at 100 C in the last.
  if temperature ne 27
    let at_last = (vector(points_now) eq (points_now - 1)) * points_now
    let first = 3 * (temperature gt 27)
    let vq = vector(2)
    let vq[0] = mean((v(xinput.fp) - v(xinput.cp)) * at_last)
    let vq[1] = mean((v(xinput.fn) - v(xinput.cn)) * at_last)
    let pair_vbc[first] = vecmax(vq) * (vecmax(vq) gt pair_vbc[first]) + pair_vbc[first] * (vecmax(vq) le pair_vbc[first])
    let vq = vector(16)
    let vq[0] = mean((v(inp) - v(xchain.x1.c1p)) * at_last)
    let vq[1] = mean((v(inn) - v(xchain.x1.c1n)) * at_last)
    let i = 2
    foreach k 1 2 3
      let vq[i] = mean((v(xchain.s{$k}p) - v(xchain.x{$k}.c1p)) * at_last)
      let vq[i + 1] = mean((v(xchain.s{$k}n) - v(xchain.x{$k}.c1n)) * at_last)
      let i = i + 2
    end
    foreach k 1 2 3 4
      let vq[i] = mean((v(xchain.x{$k}.xp) - v(xchain.x{$k}.yp)) * at_last)
      let vq[i + 1] = mean((v(xchain.x{$k}.xn) - v(xchain.x{$k}.yn)) * at_last)
      let i = i + 2
    end
    let pair_vbc[first + 1] = vecmax(vq) * (vecmax(vq) gt pair_vbc[first + 1]) + pair_vbc[first + 1] * (vecmax(vq) le pair_vbc[first + 1])
    let vq = vector(2)
    let vq[0] = mean((v(xchain.s4p) - v(xchain.x5.cp)) * at_last)
    let vq[1] = mean((v(xchain.s4n) - v(xchain.x5.cn)) * at_last)
    let pair_vbc[first + 2] = vecmax(vq) * (vecmax(vq) gt pair_vbc[first + 2]) + pair_vbc[first + 2] * (vecmax(vq) le pair_vbc[first + 2])
  end
end

* thermometer readings
* A run with any point read more than 0.1 C off its temperature is void.
let thermometer_0c = thermometer_read[0]
let thermometer_27c = thermometer_read[1]
let thermometer_100c = thermometer_read[2]
echo "thermometer_0c = $&thermometer_0c"
echo "thermometer_27c = $&thermometer_27c"
echo "thermometer_100c = $&thermometer_100c"
if (vecmax(thermometer_error) gt 0.1) or (vecmin(thermometer_error) lt 0)
  set thermometer_wrong = 1
end

* figures
* A run whose lines did not hold the code, whose ramp found no sign change, that lost a point or whose
* thermometer was off prints no figure.
if ($lines_wrong eq 1) or ($ramp_failed eq 1) or ($point_failed eq 1) or ($thermometer_wrong eq 1)
  echo "offset bench: lines wrong $lines_wrong, ramp failed $ramp_failed, point failed $point_failed, thermometer wrong $thermometer_wrong"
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
  let input_pair_vbc_0c_v = pair_vbc[0]
  let cell_pair_vbc_0c_v = pair_vbc[1]
  let driver_pair_vbc_0c_v = pair_vbc[2]
  let input_pair_vbc_100c_v = pair_vbc[3]
  let cell_pair_vbc_100c_v = pair_vbc[4]
  let driver_pair_vbc_100c_v = pair_vbc[5]
  echo "input_pair_vbc_0c_v = $&input_pair_vbc_0c_v"
  echo "cell_pair_vbc_0c_v = $&cell_pair_vbc_0c_v"
  echo "driver_pair_vbc_0c_v = $&driver_pair_vbc_0c_v"
  echo "input_pair_vbc_100c_v = $&input_pair_vbc_100c_v"
  echo "cell_pair_vbc_100c_v = $&cell_pair_vbc_100c_v"
  echo "driver_pair_vbc_100c_v = $&driver_pair_vbc_100c_v"
  let pair_vbc_0c_v = vecmax(pair_vbc[0,2])
  let pair_vbc_100c_v = vecmax(pair_vbc[3,5])
  echo "pair_vbc_0c_v = $&pair_vbc_0c_v"
  echo "pair_vbc_100c_v = $&pair_vbc_100c_v"
  echo "points = $&points"
  echo "fresh_points = $&fresh_points"
end

* CPU time of this run in ticks of 10 ms, read from /proc because rusage has no CPU figure
echo "user cpu ticks of this run:"
shell cat /proc/self/stat | xargs -n1 | awk NR==4 | xargs -I P cat /proc/P/stat | xargs -n1 | awk NR==4 | xargs -I N cat /proc/N/stat | xargs -n1 | awk NR==14
.endc
.end
