* pi

.param skew=0

* supplies and bias, ramped so the run can start from zero
Vcc vcc 0 PWL(0 0 0.2n {vcc})
Vdd vdd 0 PWL(0 0 0.2n {vdd})

* The run starts from zero because the operating point of the whole load does
* not converge. The bias net carries about 15 pF of gates, so we feed ten
* reference units with 1 mA. That gives the same gate voltage and settles in
* a few ns instead of 100.
Iref vdd bias 1m
XMref bias bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=10

* supply ammeters
Vmrx vcc vccrx 0
Vmpi vcc vccpi 0
Vmbuf vcc vccbuf 0
Vmdd vdd vddpi 0

* I and Q clocks, 50 ohm Thevenin, 0.6 Vpp from vcc - 0.7 to vcc - 0.1, 29 ps edges (10 to 90 %)
* Each clock is tanh(2.4 sin x) / tanh(2.4) of the 5 GHz phase x, given as its odd harmonics up to the
* seventh, one SIN source each in series; a1 to a7 are 0.3 V times its sine coefficients, as the lane
* program computes them (clock_coefficient in model/deck.cpp). SIN sources put no breakpoints in the
* run, where the corners of a PULSE source cut the time step after every edge. I crosses rising at
* 118.75 ps, Q 50 ps later plus the skew; the n clocks are the p clocks shifted by half a period.
.param a1=0.355748 a3=0.0711362 a5=0.0198421 a7=0.00575312
.param ti=118.75p
VIp1 sip1 0 SIN({vcc-0.4} {a1} 5e9 0 0 {-360*5e9*ti})
VIp3 sip3 sip1 SIN(0 {a3} 15e9 0 0 {-3*360*5e9*ti})
VIp5 sip5 sip3 SIN(0 {a5} 25e9 0 0 {-5*360*5e9*ti})
VIp7 sip sip5 SIN(0 {a7} 35e9 0 0 {-7*360*5e9*ti})
VIn1 sin1 0 SIN({vcc-0.4} {a1} 5e9 0 0 {180-360*5e9*ti})
VIn3 sin3 sin1 SIN(0 {a3} 15e9 0 0 {180-3*360*5e9*ti})
VIn5 sin5 sin3 SIN(0 {a5} 25e9 0 0 {180-5*360*5e9*ti})
VIn7 sin sin5 SIN(0 {a7} 35e9 0 0 {180-7*360*5e9*ti})
VQp1 sqp1 0 SIN({vcc-0.4} {a1} 5e9 0 0 {-360*5e9*(ti+50p+skew)})
VQp3 sqp3 sqp1 SIN(0 {a3} 15e9 0 0 {-3*360*5e9*(ti+50p+skew)})
VQp5 sqp5 sqp3 SIN(0 {a5} 25e9 0 0 {-5*360*5e9*(ti+50p+skew)})
VQp7 sqp sqp5 SIN(0 {a7} 35e9 0 0 {-7*360*5e9*(ti+50p+skew)})
VQn1 sqn1 0 SIN({vcc-0.4} {a1} 5e9 0 0 {180-360*5e9*(ti+50p+skew)})
VQn3 sqn3 sqn1 SIN(0 {a3} 15e9 0 0 {180-3*360*5e9*(ti+50p+skew)})
VQn5 sqn5 sqn3 SIN(0 {a5} 25e9 0 0 {180-5*360*5e9*(ti+50p+skew)})
VQn7 sqn sqn5 SIN(0 {a7} 35e9 0 0 {180-7*360*5e9*(ti+50p+skew)})
RIp sip ckip 50
RIn sin ckin 50
RQp sqp ckqp 50
RQn sqn ckqn 50

* word clock, first rising edge at 1 ns
Vw wclk 0 PULSE(0 {vdd} 0.975n 50p 50p 1.55n 3.2n)

* Three words to settle, codes 0 to 63 one a word, then the steps 15-16, 31-32,
* 47-48 and 63-0 at words 69, 71, 73 and 75. The lines change 1 ns ahead of the
* word clock edge and 20 ps apart, so the register must line them up.
Vs0 ls0 0 PWL(0 {vdd} 60.80n {vdd} 60.85n 0 163.20n 0 163.25n {vdd} 220.80n {vdd} 220.85n
+ 0 233.60n 0 233.65n {vdd})
Vs1 ls1 0 PWL(0 {vdd} 112.02n {vdd} 112.07n 0 214.42n 0 214.47n {vdd} 227.22n {vdd} 227.27n
+ 0 240.02n 0 240.07n {vdd})
Vu0 lu0 0 PWL(0 0 12.84n 0 12.89n {vdd} 112.04n {vdd} 112.09n 0 115.24n 0 115.29n
+ {vdd} 227.24n {vdd} 227.29n 0 230.44n 0 230.49n {vdd} 240.04n {vdd} 240.09n 0)
Vu1 lu1 0 PWL(0 0 16.06n 0 16.11n {vdd} 108.86n {vdd} 108.91n 0 118.46n 0 118.51n
+ {vdd} 211.26n {vdd} 211.31n 0 214.46n 0 214.51n {vdd} 224.06n {vdd} 224.11n 0 230.46n
+ 0 230.51n {vdd} 236.86n {vdd} 236.91n 0)
Vu2 lu2 0 PWL(0 0 19.20n 0 19.25n {vdd} 105.60n {vdd} 105.65n 0 121.60n 0 121.65n
+ {vdd} 208.00n {vdd} 208.05n 0 214.40n 0 214.45n {vdd} 224.00n {vdd} 224.05n 0 230.40n
+ 0 230.45n {vdd} 236.80n {vdd} 236.85n 0)
Vu3 lu3 0 PWL(0 0 22.42n 0 22.47n {vdd} 102.42n {vdd} 102.47n 0 124.82n 0 124.87n
+ {vdd} 204.82n {vdd} 204.87n 0 214.42n 0 214.47n {vdd} 224.02n {vdd} 224.07n 0 230.42n
+ 0 230.47n {vdd} 236.82n {vdd} 236.87n 0)
Vu4 lu4 0 PWL(0 0 25.64n 0 25.69n {vdd} 99.24n {vdd} 99.29n 0 128.04n 0 128.09n {vdd} 201.64n
+ {vdd} 201.69n 0 214.44n 0 214.49n {vdd} 224.04n {vdd} 224.09n 0 230.44n 0 230.49n
+ {vdd} 236.84n {vdd} 236.89n 0)
Vu5 lu5 0 PWL(0 0 28.86n 0 28.91n {vdd} 96.06n {vdd} 96.11n 0 131.26n 0 131.31n {vdd} 198.46n
+ {vdd} 198.51n 0 214.46n 0 214.51n {vdd} 224.06n {vdd} 224.11n 0 230.46n 0 230.51n
+ {vdd} 236.86n {vdd} 236.91n 0)
Vu6 lu6 0 PWL(0 0 32.00n 0 32.05n {vdd} 92.80n {vdd} 92.85n 0 134.40n 0 134.45n {vdd} 195.20n
+ {vdd} 195.25n 0 214.40n 0 214.45n {vdd} 224.00n {vdd} 224.05n 0 230.40n 0 230.45n
+ {vdd} 236.80n {vdd} 236.85n 0)
Vu7 lu7 0 PWL(0 0 35.22n 0 35.27n {vdd} 89.62n {vdd} 89.67n 0 137.62n 0 137.67n {vdd} 192.02n
+ {vdd} 192.07n 0 214.42n 0 214.47n {vdd} 224.02n {vdd} 224.07n 0 230.42n 0 230.47n
+ {vdd} 236.82n {vdd} 236.87n 0)
Vu8 lu8 0 PWL(0 0 38.44n 0 38.49n {vdd} 86.44n {vdd} 86.49n 0 140.84n 0 140.89n {vdd} 188.84n
+ {vdd} 188.89n 0 214.44n 0 214.49n {vdd} 224.04n {vdd} 224.09n 0 230.44n 0 230.49n
+ {vdd} 236.84n {vdd} 236.89n 0)
Vu9 lu9 0 PWL(0 0 41.66n 0 41.71n {vdd} 83.26n {vdd} 83.31n 0 144.06n 0 144.11n {vdd} 185.66n
+ {vdd} 185.71n 0 214.46n 0 214.51n {vdd} 224.06n {vdd} 224.11n 0 230.46n 0 230.51n
+ {vdd} 236.86n {vdd} 236.91n 0)
Vu10 lu10 0 PWL(0 0 44.80n 0 44.85n {vdd} 80.00n {vdd} 80.05n 0 147.20n 0 147.25n
+ {vdd} 182.40n {vdd} 182.45n 0 214.40n 0 214.45n {vdd} 224.00n {vdd} 224.05n 0 230.40n
+ 0 230.45n {vdd} 236.80n {vdd} 236.85n 0)
Vu11 lu11 0 PWL(0 0 48.02n 0 48.07n {vdd} 76.82n {vdd} 76.87n 0 150.42n 0 150.47n
+ {vdd} 179.22n {vdd} 179.27n 0 214.42n 0 214.47n {vdd} 224.02n {vdd} 224.07n 0 230.42n
+ 0 230.47n {vdd} 236.82n {vdd} 236.87n 0)
Vu12 lu12 0 PWL(0 0 51.24n 0 51.29n {vdd} 73.64n {vdd} 73.69n 0 153.64n 0 153.69n
+ {vdd} 176.04n {vdd} 176.09n 0 214.44n 0 214.49n {vdd} 224.04n {vdd} 224.09n 0 230.44n
+ 0 230.49n {vdd} 236.84n {vdd} 236.89n 0)
Vu13 lu13 0 PWL(0 0 54.46n 0 54.51n {vdd} 70.46n {vdd} 70.51n 0 156.86n 0 156.91n
+ {vdd} 172.86n {vdd} 172.91n 0 214.46n 0 214.51n {vdd} 224.06n {vdd} 224.11n 0 230.46n
+ 0 230.51n {vdd} 236.86n {vdd} 236.91n 0)
Vu14 lu14 0 PWL(0 0 57.60n 0 57.65n {vdd} 67.20n {vdd} 67.25n 0 160.00n 0 160.05n
+ {vdd} 169.60n {vdd} 169.65n 0 214.40n 0 214.45n {vdd} 224.00n {vdd} 224.05n 0 230.40n
+ 0 230.45n {vdd} 236.80n {vdd} 236.85n 0)
Vu15 lu15 0 PWL(0 0 60.82n 0 60.87n {vdd} 64.02n {vdd} 64.07n 0 163.22n 0 163.27n
+ {vdd} 166.42n {vdd} 166.47n 0 220.82n 0 220.87n {vdd} 224.02n {vdd} 224.07n 0 233.62n
+ 0 233.67n {vdd} 236.82n {vdd} 236.87n 0)


* clock receivers and wire to both interpolators
XRI ckip ckin ip in vccrx 0 bias clk_rx
XRQ ckqp ckqn qp qn vcc 0 bias clk_rx
XCwip ip 0 cparasitic c=20f
XCwin in 0 cparasitic c=20f
XCwqp qp 0 cparasitic c=20f
XCwqn qn 0 cparasitic c=20f

* edge interpolator inputs, one pair on and one idle per phase
XQei1 vcc ip tei 0 npn13G2 Nx=2
XQei2 vcc in tei 0 npn13G2 Nx=2
XQei3 vcc ip tej 0 npn13G2 Nx=2
XQei4 vcc in tej 0 npn13G2 Nx=2
XQeq1 vcc qp teq 0 npn13G2 Nx=2
XQeq2 vcc qn teq 0 npn13G2 Nx=2
XQeq3 vcc qp ter 0 npn13G2 Nx=2
XQeq4 vcc qn ter 0 npn13G2 Nx=2
XMei tei bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=16
XMej tej bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMeq teq bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=16
XMer ter bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1

* data interpolator and clock buffer
XPI ip in qp qn ls0 ls1 lu0 lu1 lu2 lu3 lu4 lu5 lu6 lu7 lu8 lu9 lu10 lu11 lu12 lu13 lu14 lu15
+ wclk pop pon vccpi vddpi 0 bias pi
XCwpp pop 0 cparasitic c=10f
XCwpn pon 0 cparasitic c=10f
XCB pop pon ckdp ckdn vccbuf 0 bias clk_buf

* data clock load: nine sampler latches, first divider, wire
Vdp dpat 0 {vcc-0.05}
Vdn dnat 0 {vcc-0.35}
XL0 dpat dnat ckdn ckdp lq0p lq0n vcc 0 bias cml_latch units=10
XL1 dpat dnat ckdp ckdn lq1p lq1n vcc 0 bias cml_latch units=10
XL2 dpat dnat ckdp ckdn lq2p lq2n vcc 0 bias cml_latch units=10
XL3 dpat dnat ckdn ckdp lq3p lq3n vcc 0 bias cml_latch units=10
XL4 dpat dnat ckdp ckdn lq4p lq4n vcc 0 bias cml_latch units=10
XL5 dpat dnat ckdn ckdp lq5p lq5n vcc 0 bias cml_latch units=10
XL6 dpat dnat ckdp ckdn lq6p lq6n vcc 0 bias cml_latch units=10
XL7 dpat dnat ckdn ckdp lq7p lq7n vcc 0 bias cml_latch units=10
XL8 dpat dnat ckdp ckdn lq8p lq8n vcc 0 bias cml_latch units=10
XD1 ckdn ckdp c2p c2n vcc 0 bias cml_div2
XCwlp ckdp 0 cparasitic c=65f
XCwln ckdn 0 cparasitic c=65f
XCwcp c2p 0 cparasitic c=20f
XCwcn c2n 0 cparasitic c=20f

.control
set num_threads=1
save v(sip) v(sin) v(ckip) v(ckin) v(ckdp) v(ckdn) v(ip) v(in) v(c2p) v(c2n) i(vmrx) i(vmpi) i(vmbuf) i(vmdd)
+ v(pon) v(pop) v(vcc) v(xcb.sn) v(xcb.sp) v(xd1.da) v(xd1.db) v(xd1.fn) v(xd1.fp) v(xd1.ha)
+ v(xd1.hb) v(xd1.m1n) v(xd1.m1p) v(xd1.m2n) v(xd1.m2p) v(xd1.ta) v(xd1.tb) v(xpi.t0) v(xpi.t1)
+ v(xpi.t10) v(xpi.t11) v(xpi.t12) v(xpi.t13) v(xpi.t14) v(xpi.t15) v(xpi.t2) v(xpi.t3)
+ v(xpi.t4) v(xpi.t5) v(xpi.t6) v(xpi.t7) v(xpi.t8) v(xpi.t9) v(xpi.ti) v(xpi.tin) v(xpi.tip)
+ v(xpi.tq) v(xpi.tqn) v(xpi.tqp) v(xpi.xn) v(xpi.xp) v(xri.cn) v(xri.cp) v(xri.fn) v(xri.fp)
+ v(xri.tail) v(xri.tsink)
let nruns = 2
let result = vector(12)*0
let lsb = 200p/64
let run = 0
while run lt nruns
* second run with Q 5 ps late
  if run eq 1
    alterparam skew=5p
    reset
  end
* The step limit stays at the 5 ps print step: with 10 ps the typical run stopped at 5.9 ns after the
* HBT model's temperature limiting function received NaN in the divider.
  if run eq 0
    tran 5p 243.2n uic
  else
    tran 5p 215.6n uic
  end
  let iref = v(ckip) - v(ckin)
  let ckd = v(ckdp) - v(ckdn)

* data clock phase of every code, taken 2.2 ns into its word
  let phase = vector(64)*0
  let w = 0
  while w lt 64
    let tstart = 12.8n + w*3.2n
    meas tran tref when iref=0 rise=1 from=$&tstart
    meas tran tout when ckd=0 rise=1 from=$&tref
    let phase[w] = tout - tref
    let w = w + 1
  end

* unwrap against the ideal slope and fit a straight line
  let codes = vector(64)
  let p = phase - 200p*floor((phase - phase[0] - codes*lsb + 100p)/200p)
  let cm = mean(codes)
  let pm = mean(p)
  let slope = mean((codes - cm)*(p - pm))/mean((codes - cm)^2)
  let fit = pm + slope*(codes - cm)
  let pnext = vector(64)*0
  let pshift = vector(64)*0
  let c = 0
  while c lt 64
    let cnext = c + 1 - 64*floor((c + 1)/64)
    let cshift = c + 16 - 64*floor((c + 16)/64)
    let pnext[c] = p[cnext] + 200p*floor((c + 1)/64)
    let pshift[c] = p[cshift] + 200p*floor((c + 16)/64)
    let c = c + 1
  end
  let inl = vecmax(abs(p - fit))/100p
  let dnl = vecmax(abs(pnext - p - slope))/100p
  let spacing = vecmax(abs(pshift - p - 50p))/100p
  echo "skew case $&run: inl $&inl dnl $&dnl spacing $&spacing slope $&slope"
  if inl gt result[0]
    let result[0] = inl
  end
  if dnl gt result[1]
    let result[1] = dnl
  end
  if spacing gt result[2]
    let result[2] = spacing
  end
  if run eq 0
    let ptable = (p - p[0])/1p
    print ptable
  end
  if run eq 0

* code steps with skewed lines while the divider runs
    let c2 = v(c2p) - v(c2n)
    let worst = 0
    let slips = 0
    let e = 69
    while e le 75
      let tedge = 1n + e*3.2n
      let tbefore = tedge - 1n
      let tafter = tedge + 1.5n
      meas tran tr0 when iref=0 rise=1 from=$&tbefore
      let i = 1
      while i le 15
        meas tran tc when ckd=0 rise=$&i from=$&tbefore
        let ph = tc - tr0
        let ph = ph - 200p*floor(ph/200p)
        if i eq 1
          let ph0 = ph
        end
        let dph = ph - ph0
        let dph = abs(dph - 200p*floor((dph + 100p)/200p))/lsb
        if dph gt worst
          let worst = dph
        end
        let i = i + 1
      end
      meas tran tdb when c2=0 rise=1 from=$&tbefore
      meas tran tda when c2=0 rise=1 from=$&tafter
      let db = tdb - tr0 - 400p*floor((tdb - tr0)/400p)
      let da = tda - tr0 - 400p*floor((tda - tr0)/400p)
      let dd = da - db
      let dd = abs(dd - 400p*floor((dd + 200p)/400p))
      if dd gt 100p
        let slips = slips + 1
      end
      echo "step at word $&e: worst $&worst codes, divider moved $&dd"
      let e = e + 2
    end
    let result[3] = worst
    let result[4] = slips

* supplies and edges into the interpolator
    let core = i(vmrx) - (v(ckip) - v(sip))/50 - (v(ckin) - v(sin))/50
    meas tran irx avg core from=12.8n to=214n
    meas tran ipi avg i(vmpi) from=12.8n to=214n
    meas tran ibuf avg i(vmbuf) from=12.8n to=214n
    meas tran idd avg i(vmdd) from=12.8n to=214n
    let ckq = v(ip) - v(in)
    meas tran qmax max ckq from=20n to=22n
    meas tran qmin min ckq from=20n to=22n
    let q10 = qmin + 0.1*(qmax - qmin)
    let q90 = qmin + 0.9*(qmax - qmin)
    meas tran t10 when ckq=$&q10 rise=1 from=20n
    meas tran t90 when ckq=$&q90 rise=1 from=t10
    let result[5] = irx
    let result[6] = ipi
    let result[7] = ibuf
    let result[8] = idd
    let result[9] = t90 - t10

* device stress
    let worst_vce = 0
    let across = v(xri.cn) - v(xri.tail)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xri.cp) - v(xri.tail)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(vcc) - v(ip)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(vcc) - v(in)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xpi.xn) - v(xpi.tip)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xpi.xp) - v(xpi.tip)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xpi.xn) - v(xpi.tin)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xpi.xp) - v(xpi.tin)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xpi.xn) - v(xpi.tqp)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xpi.xp) - v(xpi.tqp)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xpi.xn) - v(xpi.tqn)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xpi.xp) - v(xpi.tqn)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(pon) - v(xpi.xn)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(pop) - v(xpi.xp)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(vcc) - v(ckdp)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(vcc) - v(ckdn)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xd1.m1p) - v(xd1.da)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xd1.m1n) - v(xd1.da)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xd1.m1p) - v(xd1.ha)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xd1.m1n) - v(xd1.ha)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xd1.da) - v(xd1.ta)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xd1.ha) - v(xd1.ta)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xd1.m2p) - v(xd1.db)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xd1.m2n) - v(xd1.db)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xd1.m2p) - v(xd1.hb)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xd1.m2n) - v(xd1.hb)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xd1.db) - v(xd1.tb)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(xd1.hb) - v(xd1.tb)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(vcc) - v(c2p)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let across = v(vcc) - v(c2n)
    meas tran stress max across from=2n
    if stress gt worst_vce
      let worst_vce = stress
    end
    let worst_vds = 0
    let across = v(xri.tsink)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xri.fp)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xri.fn)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xcb.sp)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xcb.sn)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xd1.ta)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xd1.tb)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xd1.fp)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xd1.fn)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.tip) - v(xpi.ti)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.tin) - v(xpi.ti)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.tqp) - v(xpi.tq)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.tqn) - v(xpi.tq)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.ti)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.tq)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t0)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t1)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t2)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t3)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t4)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t5)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t6)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t7)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t8)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t9)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t10)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t11)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t12)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t13)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t14)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let across = v(xpi.t15)
    meas tran stress max across from=2n
    if stress gt worst_vds
      let worst_vds = stress
    end
    let result[10] = worst_vce
    let result[11] = worst_vds
  end
  let run = run + 1
end

let inl_ui = result[0]
let dnl_ui = result[1]
let spacing_ui = result[2]
let step_codes = result[3]
let divider_slips = result[4]
let vcc_clk_rx_ma = result[5]/1m
let vcc_pi_ma = result[6]/1m
let vcc_clk_buf_ma = result[7]/1m
let vdd_pi_ma = result[8]/1m
let edge_ps = result[9]/1p
let worst_vce_v = result[10]
let worst_vds_v = result[11]
echo "inl_ui = $&inl_ui"
echo "dnl_ui = $&dnl_ui"
echo "spacing_ui = $&spacing_ui"
echo "step_codes = $&step_codes"
echo "divider_slips = $&divider_slips"
echo "vcc_clk_rx_ma = $&vcc_clk_rx_ma"
echo "vcc_pi_ma = $&vcc_pi_ma"
echo "vcc_clk_buf_ma = $&vcc_clk_buf_ma"
echo "vdd_pi_ma = $&vdd_pi_ma"
echo "clock_edge_ps = $&edge_ps"
echo "worst_vce_v = $&worst_vce_v"
echo "worst_vds_v = $&worst_vds_v"
.endc

.end
