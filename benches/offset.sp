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

* code lines, code 32 to start
* wclk is held high, where the register's floating nodes settle by leakage to q = d. Every
* evaluation reads the registered lines back, because mismatch could move that balance.
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vc4 code4 0 0
Vc5 code5 0 {vdd}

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

* Each code needs a fresh operating point. With the code lines changed, a dc point that starts from
* the last solution does not converge, because the register's floating nodes have to flip through
* leakage, and ngspice falls back to gmin stepping anyway (about 2 s a point).
.options noopiter

.control
set num_threads=1
save v(vdd) v(padp) v(padn) v(sum)
save v(xdac.c0) v(xdac.c1) v(xdac.c2) v(xdac.c3) v(xdac.c4) v(xdac.c5)
op
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"
destroy all
set lines_wrong = 0

* binary search on the sign of the decision, input quiet
let found = 0
let bit = 32
while bit ge 1
  let trial = found + bit
  let rest = trial
  foreach line vc0 vc1 vc2 vc3 vc4 vc5
    let level = $vdd_level * (rest - 2 * floor(rest / 2))
    alter $line dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let read = (v(xdac.c0) gt 0.6) + 2 * (v(xdac.c1) gt 0.6) + 4 * (v(xdac.c2) gt 0.6)
  let read = read + 8 * (v(xdac.c3) gt 0.6) + 16 * (v(xdac.c4) gt 0.6) + 32 * (v(xdac.c5) gt 0.6)
  let decision = v(sum)
  set read = "$&read"
  set decision = "$&decision"
  destroy all
  if $read ne trial
    set lines_wrong = 1
  end
  if $decision lt 0
    let found = trial
  end
  let bit = bit / 2
end
set trim_code = "$&found"

* input offset at code 32, then at the code found
* The input ramps from zero until the summed output changes sign, and the pad voltage is
* interpolated there. A ramp that reaches 25 mV at the pad without a sign change voids the run.
set offsets = ( )
foreach code 32 $trim_code
  let rest = $code
  foreach line vc0 vc1 vc2 vc3 vc4 vc5
    let level = $vdd_level * (rest - 2 * floor(rest / 2))
    alter $line dc = $&level
    let rest = floor(rest / 2)
  end
  alter vin dc = 0
  op
  let read = (v(xdac.c0) gt 0.6) + 2 * (v(xdac.c1) gt 0.6) + 4 * (v(xdac.c2) gt 0.6)
  let read = read + 8 * (v(xdac.c3) gt 0.6) + 16 * (v(xdac.c4) gt 0.6) + 32 * (v(xdac.c5) gt 0.6)
  let decision = v(sum)
  set read = "$&read"
  set decision = "$&decision"
  destroy all
  if $read ne $code
    set lines_wrong = 1
  end
  if $decision lt 0
    stop when v(sum) gt 0
    dc vin 0 0.05 2e-4
  else
    stop when v(sum) lt 0
    dc vin 0 -0.05 -2e-4
  end
  delete all
  let pad = v(padp) - v(padn)
  meas dc null find pad when sum=0
  let offset_mv = -1000 * null
  set offsets = ( $offsets $&offset_mv )
  destroy all
end

* figures
* A run whose lines did not hold the code prints no figure.
if $lines_wrong eq 1
  echo "offset bench: the DAC lines did not hold the code"
else
  let untrimmed_mv = $offsets[1]
  let trimmed_mv = abs($offsets[2])
  let step_mv = 0
  if $trim_code ne 32
    let step_mv = ($offsets[2] - $offsets[1]) / ($trim_code - 32)
  end
  echo "untrimmed_mv = $&untrimmed_mv"
  echo "trimmed_mv = $&trimmed_mv"
  echo "trim_code = $trim_code"
  echo "dac_step_mv = $&step_mv"
end
.endc
.end
