* clock_mismatch

* supplies and bias, VDD and iref ahead of VCC
Vcc vcc 0 PWL(0 0 0.5n 0 0.7n {vcc})
Vdd vdd 0 PWL(0 0 0.2n {vdd})
Iref vdd iref 100u
xbias iref bias vcc vdd 0 rx_bias
.nodeset v(xbias.vb)=0.76 v(xbias.pg)=0.6 v(xbias.e2)=0.055 v(xbias.k)=0.7 v(iref)=0.09 v(bias)=0.45

* I and Q clocks as in the interpolator bench, ideal, so every duty-cycle error comes from the cells
.param a1=0.355748 a3=0.0711362 a5=0.0198421 a7=0.00575312
.param ti=118.75p tq=168.75p
VIp1 sip1 vcc SIN(-0.4 {a1} 5e9 0 0 {-360*5e9*ti})
VIp3 sip3 sip1 SIN(0 {a3} 15e9 0 0 {-3*360*5e9*ti})
VIp5 sip5 sip3 SIN(0 {a5} 25e9 0 0 {-5*360*5e9*ti})
VIp7 sip sip5 SIN(0 {a7} 35e9 0 0 {-7*360*5e9*ti})
VIn1 sin1 vcc SIN(-0.4 {a1} 5e9 0 0 {180-360*5e9*ti})
VIn3 sin3 sin1 SIN(0 {a3} 15e9 0 0 {180-3*360*5e9*ti})
VIn5 sin5 sin3 SIN(0 {a5} 25e9 0 0 {180-5*360*5e9*ti})
VIn7 sin sin5 SIN(0 {a7} 35e9 0 0 {180-7*360*5e9*ti})
VQp1 sqp1 vcc SIN(-0.4 {a1} 5e9 0 0 {-360*5e9*tq})
VQp3 sqp3 sqp1 SIN(0 {a3} 15e9 0 0 {-3*360*5e9*tq})
VQp5 sqp5 sqp3 SIN(0 {a5} 25e9 0 0 {-5*360*5e9*tq})
VQp7 sqp sqp5 SIN(0 {a7} 35e9 0 0 {-7*360*5e9*tq})
VQn1 sqn1 vcc SIN(-0.4 {a1} 5e9 0 0 {180-360*5e9*tq})
VQn3 sqn3 sqn1 SIN(0 {a3} 15e9 0 0 {180-3*360*5e9*tq})
VQn5 sqn5 sqn3 SIN(0 {a5} 25e9 0 0 {180-5*360*5e9*tq})
VQn7 sqn sqn5 SIN(0 {a7} 35e9 0 0 {180-7*360*5e9*tq})
RIp sip ckip 50
RIn sin ckin 50
RQp sqp ckqp 50
RQn sqn ckqn 50

* word clock, rising at 2 ns and every 2 ns after
Vw wclk 0 PULSE(0 {vdd} 1.975n 50p 50p 0.95n 2n)

* Codes 0, 16, 32 and 48, loaded at 4, 6, 8 and 10 ns, the lines moving 0.6 ns ahead of their
* edge. Each of these codes puts the whole interpolator current through one quadrant pair, so
* the four windows see every pair of pi and both clock receivers alone.
Vs0 ls0 0 PWL(0 {vdd} 5.40n {vdd} 5.45n 0 9.40n 0 9.45n {vdd})
Vs1 ls1 0 PWL(0 {vdd} 7.40n {vdd} 7.45n 0)
Vunit lunit 0 PWL(0 0 5.40n 0 5.45n {vdd} 7.40n {vdd} 7.45n 0 9.40n 0 9.45n {vdd})

* clock receivers and wire to both interpolators
xclki ckip ckin ip in vcc 0 bias clk_rx
xclkq ckqp ckqn qp qn vcc 0 bias clk_rx
xwire_ip ip 0 cparasitic c=20f
xwire_in in 0 cparasitic c=20f
xwire_qp qp 0 cparasitic c=20f
xwire_qn qn 0 cparasitic c=20f

* edge interpolator inputs, one pair on and one idle per phase
xqei1 vcc ip tei 0 npn13G2 Nx=2
xqei2 vcc in tei 0 npn13G2 Nx=2
xqei3 vcc ip tej 0 npn13G2 Nx=2
xqei4 vcc in tej 0 npn13G2 Nx=2
xqeq1 vcc qp teq 0 npn13G2 Nx=2
xqeq2 vcc qn teq 0 npn13G2 Nx=2
xqeq3 vcc qp ter 0 npn13G2 Nx=2
xqeq4 vcc qn ter 0 npn13G2 Nx=2
xmei tei bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=16
xmej tej bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xmeq teq bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=16
xmer ter bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1

* data interpolator and clock buffer
xpid ip in qp qn ls0 ls1 lunit lunit lunit lunit lunit lunit lunit lunit
+ lunit lunit lunit lunit lunit lunit lunit lunit wclk pdp pdn vcc vdd 0 bias pi
xwire_pdp pdp 0 cparasitic c=8f
xwire_pdn pdn 0 cparasitic c=8f
xbufd pdp pdn ckdp ckdn vcc 0 bias clk_buf
xwire_ckdp ckdp 0 cparasitic c=30f
xwire_ckdn ckdn 0 cparasitic c=30f

* data clock load: eight latches of the sampler bank, the first divider and the probed clock pair
Vhp hp vcc -0.05
Vhn hn vcc -0.35
xl1 hp hn ckdn ckdp l1p l1n vcc 0 bias cml_latch units=10
xl2 hp hn ckdp ckdn l2p l2n vcc 0 bias cml_latch units=10
xl3 hp hn ckdp ckdn l3p l3n vcc 0 bias cml_latch units=10
xl4 hp hn ckdn ckdp l4p l4n vcc 0 bias cml_latch units=10
xl5 hp hn ckdp ckdn l5p l5n vcc 0 bias cml_latch units=10
xl6 hp hn ckdn ckdp l6p l6n vcc 0 bias cml_latch units=10
xl7 hp hn ckdp ckdn l7p l7n vcc 0 bias cml_latch units=10
xl8 hp hn ckdn ckdp l8p l8n vcc 0 bias cml_latch units=10
xdiv2a ckdn ckdp c2p c2n vcc 0 bias cml_div2
xwire_c2p c2p 0 cparasitic c=25f
xwire_c2n c2n 0 cparasitic c=25f

* The ninth latch is D0's master, written out as its clock pair (XQ5, XQ6 and the tail of
* cml_latch) with an ammeter in each collector. The instant its two currents are equal is when
* the sampler switches, so the offset of this pair counts as it does in the sampler bank.
* The collectors sit where the track and hold emitters would, about VCC - 0.95 V.
* If cml_latch's clock pair changes, this copy must change with it.
Vpc pcol vcc -0.95
Vtrack pcol ptrack 0
Vhold pcol phold 0
xprobe5 ptrack ckdn ptail 0 npn13G2 Nx=1
xprobe6 phold ckdp ptail 0 npn13G2 Nx=1
xprobetail ptail bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=10

.options method=gear rshunt=1e12

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn) v(pdp) v(pdn) v(ckdp) v(ckdn) i(vtrack) i(vhold)
tran 2p 11.9n uic

let iclock = v(ip) - v(in)
let qclock = v(qp) - v(qn)
let piout = v(pdp) - v(pdn)
let ckd = v(ckdp) - v(ckdn)
let sampler = i(vhold) - i(vtrack)

* Duty-cycle error over two periods: half the difference of high and low time, that is how far
* the falling crossing sits from half a period after the rising one. A phase that is still
* moving slowly shifts high and low time alike and cancels.
compose codes values 0 16 32 48
compose starts values 5n 7n 9n 11n
let receiver = vector(4)*0
let interpolator = vector(4)*0
let buffer = vector(4)*0
let pair = vector(4)*0
let k = 0
while k lt 4
  let tstart = starts[k]
  if (k eq 0) or (k eq 2)
    let wave = iclock
  else
    let wave = qclock
  end
  meas tran tr1 when wave=0 rise=1 from=$&tstart
  meas tran tf1 when wave=0 fall=1 from=tr1
  meas tran tr2 when wave=0 rise=1 from=tf1
  meas tran tf2 when wave=0 fall=1 from=tr2
  meas tran tr3 when wave=0 rise=1 from=tf2
  let receiver[k] = (2*tf1 + 2*tf2 - tr1 - 2*tr2 - tr3)/4/100p
  let wave = piout
  meas tran tr1 when wave=0 rise=1 from=$&tstart
  meas tran tf1 when wave=0 fall=1 from=tr1
  meas tran tr2 when wave=0 rise=1 from=tf1
  meas tran tf2 when wave=0 fall=1 from=tr2
  meas tran tr3 when wave=0 rise=1 from=tf2
  let interpolator[k] = (2*tf1 + 2*tf2 - tr1 - 2*tr2 - tr3)/4/100p
  let wave = ckd
  meas tran tr1 when wave=0 rise=1 from=$&tstart
  meas tran tf1 when wave=0 fall=1 from=tr1
  meas tran tr2 when wave=0 rise=1 from=tf1
  meas tran tf2 when wave=0 fall=1 from=tr2
  meas tran tr3 when wave=0 rise=1 from=tf2
  let buffer[k] = (2*tf1 + 2*tf2 - tr1 - 2*tr2 - tr3)/4/100p
  let wave = sampler
  meas tran tr1 when wave=0 rise=1 from=$&tstart
  meas tran tf1 when wave=0 fall=1 from=tr1
  meas tran tr2 when wave=0 rise=1 from=tf1
  meas tran tf2 when wave=0 fall=1 from=tr2
  meas tran tr3 when wave=0 rise=1 from=tf2
  let pair[k] = (2*tf1 + 2*tf2 - tr1 - 2*tr2 - tr3)/4/100p
  let code = codes[k]
  let r = receiver[k]
  let p = interpolator[k]
  let b = buffer[k]
  let s = pair[k]
  echo "code $&code: duty-cycle error in UI at clk_rx $&r, pi $&p, clk_buf $&b, sampler pair $&s"
  let k = k + 1
end

* worst code, with its sign so the samples give a spread about their mean
let worst = 0
let k = 0
while k lt 4
  if abs(pair[k]) gt abs(worst)
    let worst = pair[k]
  end
  let k = k + 1
end
let clock_duty_error_ui = worst
echo "duty_error_ui = $&clock_duty_error_ui"
.endc

.end
