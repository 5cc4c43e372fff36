* clock

* supplies and bias, VDD and iref ahead of VCC
Vcc vcc 0 PWL(0 0 0.5n 0 0.7n {vcc})
Vdd vdd 0 PWL(0 0 0.2n {vdd})
Iref vdd iref 100u
xbias iref bias vcc vdd 0 rx_bias

* bias core toward its running state
* The core starts from this guess under uic too, and at slow and 0 C the demux bench
* compared start-up bits without it.
.nodeset v(xbias.vb)=0.76 v(xbias.pg)=0.6 v(xbias.e2)=0.055 v(xbias.k)=0.7 v(iref)=0.09 v(bias)=0.45

* thermometer outside the IP, 1 kohm with tc1 = 1e-3 on 1 mA, for the runs at 0 and 100 C
Ithermo 0 thermo 1m
Rthermo thermo 0 1k tc1=1e-3

* I and Q clocks, 50 ohm Thevenin, 0.6 Vpp from vcc - 0.7 to vcc - 0.1, 29 ps edges, as in the
* interpolator bench. I crosses rising at 118.75 ps and Q 50 ps later. The sources stand on vcc, as the
* terminated clock lines do, so nothing drives a base above an unpowered collector during the ramp.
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

* word clock at 1.6 ns, rising at 1 ns and every 1.6 ns after
Vw wclk 0 PULSE(0 {vdd} 0.975n 50p 50p 0.75n 1.6n)

* Codes 0, 8, 16 ... 56 and 0 again, loaded at 4.2 ns and every 1.6 ns after, the lines moving
* 0.6 ns ahead of their edge. The last code stands from 17 ns to the end. Units 0 to 7 and 8 to 15
* move together, so two sources serve them.
Vs0 ls0 0 PWL(0 {vdd} 6.80n {vdd} 6.85n 0 13.20n 0 13.25n {vdd})
Vs1 ls1 0 PWL(0 {vdd} 10.00n {vdd} 10.05n 0 16.40n 0 16.45n {vdd})
Vlow lulow 0 PWL(0 0 5.20n 0 5.25n {vdd} 10.00n {vdd} 10.05n 0 11.60n 0 11.65n {vdd} 16.40n {vdd}
+ 16.45n 0)
Vhigh luhigh 0 PWL(0 0 6.80n 0 6.85n {vdd} 8.40n {vdd} 8.45n 0 13.20n 0 13.25n {vdd} 14.80n {vdd}
+ 14.85n 0)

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
xpid ip in qp qn ls0 ls1 lulow lulow lulow lulow lulow lulow lulow lulow
+ luhigh luhigh luhigh luhigh luhigh luhigh luhigh luhigh wclk pdp pdn vcc vdd 0 bias pi
xwire_pdp pdp 0 cparasitic c=8f
xwire_pdn pdn 0 cparasitic c=8f
xbufd pdp pdn ckdp ckdn vcc 0 bias clk_buf
xwire_ckdp ckdp 0 cparasitic c=30f
xwire_ckdn ckdn 0 cparasitic c=30f

* data clock load: the twelve latches of the sampler bank and the first divider
Vhp hp vcc -0.05
Vhn hn vcc -0.35
xl1 hp hn ckdn ckdp l1p l1n vcc 0 bias cml_latch units=10
xl2 hp hn ckdp ckdn l2p l2n vcc 0 bias cml_latch units=10
xl3 hp hn ckdn ckdp l3p l3n vcc 0 bias cml_latch units=10
xl4 hp hn ckdp ckdn l4p l4n vcc 0 bias cml_latch units=10
xl5 hp hn ckdn ckdp l5p l5n vcc 0 bias cml_latch units=10
xl6 hp hn ckdp ckdn l6p l6n vcc 0 bias cml_latch units=10
xl7 hp hn ckdn ckdp l7p l7n vcc 0 bias cml_latch units=10
xl8 hp hn ckdp ckdn l8p l8n vcc 0 bias cml_latch units=10
xl9 hp hn ckdn ckdp l9p l9n vcc 0 bias cml_latch units=10
xl10 hp hn ckdp ckdn l10p l10n vcc 0 bias cml_latch units=10
xl11 hp hn ckdn ckdp l11p l11n vcc 0 bias cml_latch units=10
xl12 hp hn ckdp ckdn l12p l12n vcc 0 bias cml_latch units=10
xdiv2a ckdn ckdp c2p c2n vcc 0 bias cml_div2
xwire_c2p c2p 0 cparasitic c=25f
xwire_c2n c2n 0 cparasitic c=25f

* integration as in the lane and the sampler-to-word deck
.options method=gear rshunt=1e12

.control
set num_threads=1
save v(ckip) v(ckin) v(ip) v(in) v(pdp) v(pdn) v(ckdp) v(ckdn) v(c2p) v(c2n) v(wclk)
+ v(thermo) v(ckqp) v(ckqn) v(qp) v(qn) v(hp) v(hn) v(l1p) v(l1n) v(xl1.track) v(xl1.hold) v(xclki.cn)
+ v(xclki.cp) v(xclkq.cn) v(xclkq.cp) v(xpid.xn) v(xpid.xp) v(xdiv2a.m1p) v(xdiv2a.m1n) v(xdiv2a.m2p)
+ v(xdiv2a.m2n) v(xdiv2a.ha) v(xdiv2a.da) v(xdiv2a.hb) v(xdiv2a.db)
let hot = 0
tran 5p 22.4n uic
let iclock = v(ckip) - v(ckin)
let ckd = v(ckdp) - v(ckdn)

* phase of each code late in its word
compose codes values 0 8 16 24 32 40 48 56 0
let count = length(codes)
let phase = vector(count)*0
let k = 0
while k lt count
  let tstart = 4.2n + k*1.6n + 0.8n
  meas tran tref when iclock=0 rise=1 from=$&tstart
  meas tran tout when ckd=0 rise=1 from=$&tref
  let phase[k] = tout - tref
  let k = k + 1
end

* unwrap against the ideal slope, then INL over one turn and the spacing of codes 16 apart
let p = phase - 200p*floor((phase - phase[0] - codes*3.125p + 100p)/200p)
let turn = p[0, 7]
let turn_codes = codes[0, 7]
let cm = mean(turn_codes)
let pm = mean(turn)
let slope = mean((turn_codes - cm)*(turn - pm))/mean((turn_codes - cm)^2)
let inl_ui = vecmax(abs(turn - pm - slope*(turn_codes - cm)))/100p
let spacing = vector(8)*0
let k = 0
while k lt 8
  let j = k + 2 - 8*floor((k + 2)/8)
  let spacing[k] = turn[j] + 200p*floor((k + 2)/8) - turn[k] - 50p
  let k = k + 1
end
let spacing_ui = vecmax(abs(spacing))/100p
let again = phase[8] - phase[0]
let repeat_ps = abs(again - 200p*floor((again + 100p)/200p))/1p
let slope_ps = slope/1p
echo "inl_ui = $&inl_ui"
echo "spacing_ui = $&spacing_ui"
echo "code_slope_ps = $&slope_ps"
echo "repeat_ps = $&repeat_ps"

* data clock edges in ten divider cycles with the code standing still, which must be 20
let c2 = v(c2p) - v(c2n)
let above = ckd gt 0
let points = length(above)
let rising = (above[1, points - 1] - above[0, points - 2]) gt 0
let later = time[1, points - 1]
meas tran tfirst when c2=0 rise=1 from=17.6n
meas tran tlast when c2=0 rise=11 from=17.6n
let window = (later gt tfirst)*(later le tlast)
let divider_ratio = mean(rising*window)*(points - 1)/10
echo "divider_ratio = $&divider_ratio"

* The same over 24 cycles while the code jumps 8 steps a word, a 25 ps phase step that the logic never
* makes. It is printed as a margin and holds no row.
meas tran tfirst when c2=0 rise=1 from=5n
meas tran tlast when c2=0 rise=25 from=5n
let window = (later gt tfirst)*(later le tlast)
let divider_ratio_jumps = mean(rising*window)*(points - 1)/24
echo "divider_ratio_jumps = $&divider_ratio_jumps"

* swing and edges at the interpolator input and at the latches
let ckq = v(ip) - v(in)
meas tran qmax max ckq from=12n to=14n
meas tran qmin min ckq from=12n to=14n
let q10 = qmin + 0.1*(qmax - qmin)
let q90 = qmin + 0.9*(qmax - qmin)
meas tran t10 when ckq=$&q10 rise=1 from=12n
meas tran t90 when ckq=$&q90 rise=1 from=t10
let clock_edge_ps = (t90 - t10)/1p
meas tran dmax max ckd from=12n to=14n
meas tran dmin min ckd from=12n to=14n
let d20 = dmin + 0.2*(dmax - dmin)
let d80 = dmin + 0.8*(dmax - dmin)
meas tran t20 when ckd=$&d20 rise=1 from=12n
meas tran t80 when ckd=$&d80 rise=1 from=t20
let ckd_edge_ps = (t80 - t20)/1p
let ckd_swing_mv = (dmax - dmin)/2/1m
echo "clock_edge_ps = $&clock_edge_ps"
echo "ckd_edge_ps = $&ckd_edge_ps"
echo "ckd_swing_mv = $&ckd_swing_mv"

* Base-collector voltage of the switching pairs at 0 and 100 C, at code 0. option temp holds
* until the next reset, so each run reads the thermometer and prints nothing if it is more than
* 0.1 C off its target.
while hot lt 2
  if hot eq 0
    option temp=0
  else
    option temp=100
  end
  tran 5p 6n uic
  meas tran vthermo avg v(thermo) from=4n to=6n
  let reading = 27 + (vthermo - 1)/1m
  let target = 100*hot
  if hot eq 0
    echo "thermometer_cold_c = $&reading"
  else
    echo "thermometer_hot_c = $&reading"
  end
  if abs(reading - target) le 0.1

  * clk_rx input pairs
    let worst = -1
    let across = v(ckip) - v(xclki.cn)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(ckin) - v(xclki.cp)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(ckqp) - v(xclkq.cn)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(ckqn) - v(xclkq.cp)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    if hot eq 0
      echo "vbc_clk_rx_cold_v = $&worst"
    else
      echo "vbc_clk_rx_hot_v = $&worst"
    end

  * pi quadrant pairs
    let worst = -1
    let across = v(ip) - v(xpid.xn)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(in) - v(xpid.xp)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(ip) - v(xpid.xp)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(in) - v(xpid.xn)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(qp) - v(xpid.xn)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(qn) - v(xpid.xp)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(qp) - v(xpid.xp)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(qn) - v(xpid.xn)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    if hot eq 0
      echo "vbc_pi_cold_v = $&worst"
    else
      echo "vbc_pi_hot_v = $&worst"
    end

  * one sampler latch
    let worst = -1
    let across = v(hp) - v(l1n)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(hn) - v(l1p)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(l1p) - v(l1n)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(l1n) - v(l1p)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(ckdn) - v(xl1.track)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(ckdp) - v(xl1.hold)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    if hot eq 0
      echo "vbc_latch_cold_v = $&worst"
    else
      echo "vbc_latch_hot_v = $&worst"
    end

  * first divider
    let worst = -1
    let across = v(xdiv2a.m2n) - v(xdiv2a.m1n)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(xdiv2a.m2p) - v(xdiv2a.m1p)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(xdiv2a.m1p) - v(xdiv2a.m1n)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(xdiv2a.m1n) - v(xdiv2a.m1p)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(ckdn) - v(xdiv2a.ha)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(ckdp) - v(xdiv2a.da)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(xdiv2a.m1n) - v(xdiv2a.m2p)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(xdiv2a.m1p) - v(xdiv2a.m2n)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(xdiv2a.m2n) - v(xdiv2a.m2p)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(xdiv2a.m2p) - v(xdiv2a.m2n)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(ckdn) - v(xdiv2a.db)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    let across = v(ckdp) - v(xdiv2a.hb)
    meas tran stress max across from=4n
    let worst = worst + (stress - worst)*(stress gt worst)
    if hot eq 0
      echo "vbc_div2_cold_v = $&worst"
    else
      echo "vbc_div2_hot_v = $&worst"
    end
  else
    echo "the thermometer is off its target, so no base-collector figures at this temperature"
  end
  let hot = hot + 1
end
.endc

.end
