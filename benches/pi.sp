* pi

.param skew=0

* supplies and bias, VDD and iref ahead of VCC
* The run starts from zero because the operating point fails once the nine latches
* and the divider load the data clock. Without them, and with self-heating off, the
* clock path and its static registers converge.
* The tails take their bias from rx_bias as in the lane, so each unit carries the core's
* own current at the corner (about 113 uA at slow), not a stand-in 100 uA.
Vcc vcc 0 PWL(0 0 0.5n 0 0.7n {vcc})
Vdd vdd 0 PWL(0 0 0.2n {vdd})
Iref vdd iref 100u
xbias iref bias vcc vdd 0 rx_bias
.nodeset v(xbias.vb)=0.76 v(xbias.pg)=0.6 v(xbias.e2)=0.055 v(xbias.k)=0.7 v(iref)=0.09 v(bias)=0.45

* thermometer outside the IP, 1 kohm with tc1 = 1e-3 on 1 mA, for the runs at 0 and 100 C
Ithermo 0 thermo 1m
Rthermo thermo 0 1k tc1=1e-3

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
* The sources stand on vcc, as the terminated clock lines do, so nothing drives a base above an
* unpowered collector during the ramp.
.param a1=0.355748 a3=0.0711362 a5=0.0198421 a7=0.00575312
.param ti=118.75p
VIp1 sip1 vcc SIN(-0.4 {a1} 5e9 0 0 {-360*5e9*ti})
VIp3 sip3 sip1 SIN(0 {a3} 15e9 0 0 {-3*360*5e9*ti})
VIp5 sip5 sip3 SIN(0 {a5} 25e9 0 0 {-5*360*5e9*ti})
VIp7 sip sip5 SIN(0 {a7} 35e9 0 0 {-7*360*5e9*ti})
VIn1 sin1 vcc SIN(-0.4 {a1} 5e9 0 0 {180-360*5e9*ti})
VIn3 sin3 sin1 SIN(0 {a3} 15e9 0 0 {180-3*360*5e9*ti})
VIn5 sin5 sin3 SIN(0 {a5} 25e9 0 0 {180-5*360*5e9*ti})
VIn7 sin sin5 SIN(0 {a7} 35e9 0 0 {180-7*360*5e9*ti})
VQp1 sqp1 vcc SIN(-0.4 {a1} 5e9 0 0 {-360*5e9*(ti+50p+skew)})
VQp3 sqp3 sqp1 SIN(0 {a3} 15e9 0 0 {-3*360*5e9*(ti+50p+skew)})
VQp5 sqp5 sqp3 SIN(0 {a5} 25e9 0 0 {-5*360*5e9*(ti+50p+skew)})
VQp7 sqp sqp5 SIN(0 {a7} 35e9 0 0 {-7*360*5e9*(ti+50p+skew)})
VQn1 sqn1 vcc SIN(-0.4 {a1} 5e9 0 0 {180-360*5e9*(ti+50p+skew)})
VQn3 sqn3 sqn1 SIN(0 {a3} 15e9 0 0 {180-3*360*5e9*(ti+50p+skew)})
VQn5 sqn5 sqn3 SIN(0 {a5} 25e9 0 0 {180-5*360*5e9*(ti+50p+skew)})
VQn7 sqn sqn5 SIN(0 {a7} 35e9 0 0 {180-7*360*5e9*(ti+50p+skew)})
RIp sip ckip 50
RIn sin ckin 50
RQp sqp ckqp 50
RQn sqn ckqn 50

* Word clock and lines. The word clock loads code 0 from 1 ns. From 7 ns codes 0 to
* 63 follow one a word, in words of 0.9 ns, 1.2 ns for the codes that move a
* three-unit line (1, 17, 33, 49) and 2.2 ns for those that move a sign (16, 32, 48),
* which is where each phase has settled at slow. The code steps 15-16, 31-32, 47-48
* and 63-0 then come at the real 3.2 ns word from 73.2 ns, two words apart. Lines
* change ahead of their edge and 20 ps apart, so the register must line them up.
Vw wclk 0 PWL(0n 0 0.975n 0 1.025n {vdd} 1.425n {vdd} 1.475n 0 1.875n 0 1.925n {vdd}
+ 2.325n {vdd} 2.375n 0 2.775n 0 2.825n {vdd} 3.225n {vdd} 3.275n 0 3.675n 0 3.725n {vdd}
+ 4.125n {vdd} 4.175n 0 4.575n 0 4.625n {vdd} 5.025n {vdd} 5.075n 0 5.475n 0 5.525n {vdd}
+ 5.925n {vdd} 5.975n 0 6.375n 0 6.425n {vdd} 6.825n {vdd} 6.875n 0 6.975n 0 7.025n {vdd}
+ 7.425n {vdd} 7.475n 0 7.875n 0 7.925n {vdd} 8.475n {vdd} 8.525n 0 9.075n 0 9.125n {vdd}
+ 9.525n {vdd} 9.575n 0 9.975n 0 10.025n {vdd} 10.425n {vdd} 10.475n 0 10.875n 0 10.925n {vdd}
+ 11.325n {vdd} 11.375n 0 11.775n 0 11.825n {vdd} 12.225n {vdd} 12.275n 0 12.675n 0
+ 12.725n {vdd} 13.125n {vdd} 13.175n 0 13.575n 0 13.625n {vdd} 14.025n {vdd} 14.075n 0
+ 14.475n 0 14.525n {vdd} 14.925n {vdd} 14.975n 0 15.375n 0 15.425n {vdd} 15.825n {vdd}
+ 15.875n 0 16.275n 0 16.325n {vdd} 16.725n {vdd} 16.775n 0 17.175n 0 17.225n {vdd}
+ 17.625n {vdd} 17.675n 0 18.075n 0 18.125n {vdd} 18.525n {vdd} 18.575n 0 18.975n 0
+ 19.025n {vdd} 19.425n {vdd} 19.475n 0 19.875n 0 19.925n {vdd} 20.325n {vdd} 20.375n 0
+ 20.775n 0 20.825n {vdd} 21.225n {vdd} 21.275n 0 21.675n 0 21.725n {vdd} 22.775n {vdd}
+ 22.825n 0 23.875n 0 23.925n {vdd} 24.475n {vdd} 24.525n 0 25.075n 0 25.125n {vdd}
+ 25.525n {vdd} 25.575n 0 25.975n 0 26.025n {vdd} 26.425n {vdd} 26.475n 0 26.875n 0
+ 26.925n {vdd} 27.325n {vdd} 27.375n 0 27.775n 0 27.825n {vdd} 28.225n {vdd} 28.275n 0
+ 28.675n 0 28.725n {vdd} 29.125n {vdd} 29.175n 0 29.575n 0 29.625n {vdd} 30.025n {vdd}
+ 30.075n 0 30.475n 0 30.525n {vdd} 30.925n {vdd} 30.975n 0 31.375n 0 31.425n {vdd}
+ 31.825n {vdd} 31.875n 0 32.275n 0 32.325n {vdd} 32.725n {vdd} 32.775n 0 33.175n 0
+ 33.225n {vdd} 33.625n {vdd} 33.675n 0 34.075n 0 34.125n {vdd} 34.525n {vdd} 34.575n 0
+ 34.975n 0 35.025n {vdd} 35.425n {vdd} 35.475n 0 35.875n 0 35.925n {vdd} 36.325n {vdd}
+ 36.375n 0 36.775n 0 36.825n {vdd} 37.225n {vdd} 37.275n 0 37.675n 0 37.725n {vdd}
+ 38.775n {vdd} 38.825n 0 39.875n 0 39.925n {vdd} 40.475n {vdd} 40.525n 0 41.075n 0
+ 41.125n {vdd} 41.525n {vdd} 41.575n 0 41.975n 0 42.025n {vdd} 42.425n {vdd} 42.475n 0
+ 42.875n 0 42.925n {vdd} 43.325n {vdd} 43.375n 0 43.775n 0 43.825n {vdd} 44.225n {vdd}
+ 44.275n 0 44.675n 0 44.725n {vdd} 45.125n {vdd} 45.175n 0 45.575n 0 45.625n {vdd}
+ 46.025n {vdd} 46.075n 0 46.475n 0 46.525n {vdd} 46.925n {vdd} 46.975n 0 47.375n 0
+ 47.425n {vdd} 47.825n {vdd} 47.875n 0 48.275n 0 48.325n {vdd} 48.725n {vdd} 48.775n 0
+ 49.175n 0 49.225n {vdd} 49.625n {vdd} 49.675n 0 50.075n 0 50.125n {vdd} 50.525n {vdd}
+ 50.575n 0 50.975n 0 51.025n {vdd} 51.425n {vdd} 51.475n 0 51.875n 0 51.925n {vdd}
+ 52.325n {vdd} 52.375n 0 52.775n 0 52.825n {vdd} 53.225n {vdd} 53.275n 0 53.675n 0
+ 53.725n {vdd} 54.775n {vdd} 54.825n 0 55.875n 0 55.925n {vdd} 56.475n {vdd} 56.525n 0
+ 57.075n 0 57.125n {vdd} 57.525n {vdd} 57.575n 0 57.975n 0 58.025n {vdd} 58.425n {vdd}
+ 58.475n 0 58.875n 0 58.925n {vdd} 59.325n {vdd} 59.375n 0 59.775n 0 59.825n {vdd}
+ 60.225n {vdd} 60.275n 0 60.675n 0 60.725n {vdd} 61.125n {vdd} 61.175n 0 61.575n 0
+ 61.625n {vdd} 62.025n {vdd} 62.075n 0 62.475n 0 62.525n {vdd} 62.925n {vdd} 62.975n 0
+ 63.375n 0 63.425n {vdd} 63.825n {vdd} 63.875n 0 64.275n 0 64.325n {vdd} 64.725n {vdd}
+ 64.775n 0 65.175n 0 65.225n {vdd} 65.625n {vdd} 65.675n 0 66.075n 0 66.125n {vdd}
+ 66.525n {vdd} 66.575n 0 66.975n 0 67.025n {vdd} 67.425n {vdd} 67.475n 0 67.875n 0
+ 67.925n {vdd} 68.325n {vdd} 68.375n 0 68.775n 0 68.825n {vdd} 69.225n {vdd} 69.275n 0
+ 69.975n 0 70.025n {vdd} 71.575n {vdd} 71.625n 0 73.175n 0 73.225n {vdd} 74.775n {vdd}
+ 74.825n 0 76.375n 0 76.425n {vdd} 77.975n {vdd} 78.025n 0 79.575n 0 79.625n {vdd}
+ 81.175n {vdd} 81.225n 0 82.775n 0 82.825n {vdd} 84.375n {vdd} 84.425n 0 85.975n 0
+ 86.025n {vdd} 87.575n {vdd} 87.625n 0 89.175n 0 89.225n {vdd} 90.775n {vdd} 90.825n 0
+ 92.375n 0 92.425n {vdd} 93.975n {vdd} 94.025n 0)
Vs0 ls0 0 PWL(0n {vdd} 21.25n {vdd} 21.3n 0 53.25n 0 53.3n {vdd} 72.2n {vdd} 72.25n 0 85n 0
+ 85.05n {vdd})
Vs1 ls1 0 PWL(0n {vdd} 37.27n {vdd} 37.32n 0 69.02n 0 69.07n {vdd} 78.62n {vdd} 78.67n 0
+ 91.42n 0 91.47n {vdd})
Vu0 lu0 0 PWL(0n 0 7.49n 0 7.54n {vdd} 37.29n {vdd} 37.34n 0 38.84n 0 38.89n {vdd} 78.64n {vdd}
+ 78.69n 0 81.84n 0 81.89n {vdd} 91.44n {vdd} 91.49n 0)
Vu1 lu1 0 PWL(0n 0 8.56n 0 8.61n {vdd} 36.41n {vdd} 36.46n 0 40.56n 0 40.61n {vdd} 68.41n {vdd}
+ 68.46n 0 69.06n 0 69.11n {vdd} 75.46n {vdd} 75.51n 0 81.86n 0 81.91n {vdd} 88.26n {vdd}
+ 88.31n 0)
Vu2 lu2 0 PWL(0n 0 9.55n 0 9.6n {vdd} 35.45n {vdd} 35.5n 0 41.55n 0 41.6n {vdd} 67.45n {vdd}
+ 67.5n 0 69n 0 69.05n {vdd} 75.4n {vdd} 75.45n 0 81.8n 0 81.85n {vdd} 88.2n {vdd} 88.25n 0)
Vu3 lu3 0 PWL(0n 0 10.47n 0 10.52n {vdd} 34.57n {vdd} 34.62n 0 42.47n 0 42.52n {vdd}
+ 66.57n {vdd} 66.62n 0 69.02n 0 69.07n {vdd} 75.42n {vdd} 75.47n 0 81.82n 0 81.87n {vdd}
+ 88.22n {vdd} 88.27n 0)
Vu4 lu4 0 PWL(0n 0 11.39n 0 11.44n {vdd} 33.69n {vdd} 33.74n 0 43.39n 0 43.44n {vdd}
+ 65.69n {vdd} 65.74n 0 69.04n 0 69.09n {vdd} 75.44n {vdd} 75.49n 0 81.84n 0 81.89n {vdd}
+ 88.24n {vdd} 88.29n 0)
Vu5 lu5 0 PWL(0n 0 12.31n 0 12.36n {vdd} 32.81n {vdd} 32.86n 0 44.31n 0 44.36n {vdd}
+ 64.81n {vdd} 64.86n 0 69.06n 0 69.11n {vdd} 75.46n {vdd} 75.51n 0 81.86n 0 81.91n {vdd}
+ 88.26n {vdd} 88.31n 0)
Vu6 lu6 0 PWL(0n 0 13.15n 0 13.2n {vdd} 31.85n {vdd} 31.9n 0 45.15n 0 45.2n {vdd} 63.85n {vdd}
+ 63.9n 0 69n 0 69.05n {vdd} 75.4n {vdd} 75.45n 0 81.8n 0 81.85n {vdd} 88.2n {vdd} 88.25n 0)
Vu7 lu7 0 PWL(0n 0 14.07n 0 14.12n {vdd} 30.97n {vdd} 31.02n 0 46.07n 0 46.12n {vdd}
+ 62.97n {vdd} 63.02n 0 69.02n 0 69.07n {vdd} 75.42n {vdd} 75.47n 0 81.82n 0 81.87n {vdd}
+ 88.22n {vdd} 88.27n 0)
Vu8 lu8 0 PWL(0n 0 14.99n 0 15.04n {vdd} 30.09n {vdd} 30.14n 0 46.99n 0 47.04n {vdd}
+ 62.09n {vdd} 62.14n 0 69.04n 0 69.09n {vdd} 75.44n {vdd} 75.49n 0 81.84n 0 81.89n {vdd}
+ 88.24n {vdd} 88.29n 0)
Vu9 lu9 0 PWL(0n 0 15.91n 0 15.96n {vdd} 29.21n {vdd} 29.26n 0 47.91n 0 47.96n {vdd}
+ 61.21n {vdd} 61.26n 0 69.06n 0 69.11n {vdd} 75.46n {vdd} 75.51n 0 81.86n 0 81.91n {vdd}
+ 88.26n {vdd} 88.31n 0)
Vu10 lu10 0 PWL(0n 0 16.75n 0 16.8n {vdd} 28.25n {vdd} 28.3n 0 48.75n 0 48.8n {vdd}
+ 60.25n {vdd} 60.3n 0 69n 0 69.05n {vdd} 75.4n {vdd} 75.45n 0 81.8n 0 81.85n {vdd} 88.2n {vdd}
+ 88.25n 0)
Vu11 lu11 0 PWL(0n 0 17.67n 0 17.72n {vdd} 27.37n {vdd} 27.42n 0 49.67n 0 49.72n {vdd}
+ 59.37n {vdd} 59.42n 0 69.02n 0 69.07n {vdd} 75.42n {vdd} 75.47n 0 81.82n 0 81.87n {vdd}
+ 88.22n {vdd} 88.27n 0)
Vu12 lu12 0 PWL(0n 0 18.59n 0 18.64n {vdd} 26.49n {vdd} 26.54n 0 50.59n 0 50.64n {vdd}
+ 58.49n {vdd} 58.54n 0 69.04n 0 69.09n {vdd} 75.44n {vdd} 75.49n 0 81.84n 0 81.89n {vdd}
+ 88.24n {vdd} 88.29n 0)
Vu13 lu13 0 PWL(0n 0 19.51n 0 19.56n {vdd} 25.61n {vdd} 25.66n 0 51.51n 0 51.56n {vdd}
+ 57.61n {vdd} 57.66n 0 69.06n 0 69.11n {vdd} 75.46n {vdd} 75.51n 0 81.86n 0 81.91n {vdd}
+ 88.26n {vdd} 88.31n 0)
Vu14 lu14 0 PWL(0n 0 20.35n 0 20.4n {vdd} 24.5n {vdd} 24.55n 0 52.35n 0 52.4n {vdd} 56.5n {vdd}
+ 56.55n 0 69n 0 69.05n {vdd} 75.4n {vdd} 75.45n 0 81.8n 0 81.85n {vdd} 88.2n {vdd} 88.25n 0)
Vu15 lu15 0 PWL(0n 0 21.27n 0 21.32n {vdd} 22.82n {vdd} 22.87n 0 53.27n 0 53.32n {vdd}
+ 54.82n {vdd} 54.87n 0 72.22n 0 72.27n {vdd} 75.42n {vdd} 75.47n 0 85.02n 0 85.07n {vdd}
+ 88.22n {vdd} 88.27n 0)
* T0 7n S0 70n inl_end 69.7n stop0 94.6n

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
+ v(xri.tail) v(xri.tsink) v(bias) v(thermo) v(ckqp) v(ckqn) v(xrq.cn) v(xrq.cp) v(dpat) v(dnat)
+ v(lq1p) v(lq1n) v(xl1.track) v(xl1.hold)
let nruns = 2
let result = vector(23)*0
let hot = 0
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
    tran 5p 94.6n uic
  else
    tran 5p 69.85n uic
  end
  let iref = v(ckip) - v(ckin)
  let ckd = v(ckdp) - v(ckdn)

* Data clock phase of every code on its rising and falling crossing, taken 600 ps
* into its word. A code that moves a sign or a three-unit line settles slower, so its
* word is longer and its phase is taken later. The same phase taken 200 ps earlier
* shows how far it has settled.
  let phase = vector(64)*0
  let phasefall = vector(64)*0
  let settling = 0
  let edge = 7n
  let w = 0
  while w lt 64
    let length = 0.9n
    let delay = 0.6n
    if (w eq 1) or (w eq 17) or (w eq 33) or (w eq 49)
      let length = 1.2n
      let delay = 0.8n
    end
    if (w eq 16) or (w eq 32) or (w eq 48)
      let length = 2.2n
      let delay = 1.8n
    end
    let tstart = edge + delay
    meas tran tref when iref=0 rise=1 from=$&tstart
    meas tran tout when ckd=0 rise=1 from=$&tref
    meas tran tfall when ckd=0 fall=1 from=$&tref
    let phase[w] = tout - tref
    let phasefall[w] = tfall - tref
    let tstart = edge + delay - 200p
    meas tran tref when iref=0 rise=1 from=$&tstart
    meas tran tout when ckd=0 rise=1 from=$&tref
    meas tran tfall when ckd=0 fall=1 from=$&tref
    let early = tout - tref - phase[w]
    let early = abs(early - 200p*floor((early + 100p)/200p))
    if early gt settling
      let settling = early
    end
    let early = tfall - tref - phasefall[w]
    let early = abs(early - 200p*floor((early + 100p)/200p))
    if early gt settling
      let settling = early
    end
    let edge = edge + length
    let w = w + 1
  end
  let settling_ps = settling/1p
  echo "skew case $&run: phase moves at most $&settling_ps ps over the last 200 ps before it is taken"

* INL, DNL and spacing of each crossing: unwrap against the ideal slope and fit a straight line
  let codes = vector(64)
  let crossing = 0
  while crossing lt 2
    if crossing eq 0
      let ph = phase
    else
      let ph = phasefall
    end
    let p = ph - 200p*floor((ph - ph[0] - codes*lsb + 100p)/200p)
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
    if crossing eq 0
      echo "skew case $&run, rising crossing: inl $&inl dnl $&dnl spacing $&spacing slope $&slope"
    else
      echo "skew case $&run, falling crossing: inl $&inl dnl $&dnl spacing $&spacing slope $&slope"
    end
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
    let crossing = crossing + 1
  end

* high time less half a period, the systematic duty-cycle error of each code
  let high = phasefall - phase
  let high = high - 200p*floor(high/200p) - 100p
  let duty = vecmax(abs(high))/100p
  echo "skew case $&run: duty-cycle error up to $&duty UI over the codes"
  if duty gt result[12]
    let result[12] = duty
  end
  if run eq 0

* code steps with skewed lines while the divider runs
    let c2 = v(c2p) - v(c2n)
    let worst = 0
    let slips = 0
    let e = 69
    while e le 75
      let tedge = 70n + (e - 68)*3.2n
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
* VDD current at the 312.5 MHz word clock of the step section
    meas tran irx avg core from=7n to=69.7n
    meas tran ipi avg i(vmpi) from=7n to=69.7n
    meas tran ibuf avg i(vmbuf) from=7n to=69.7n
    meas tran idd avg i(vmdd) from=70n to=92.4n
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

* Base-collector voltage of the switching pairs at 0 and 100 C, at code 0, which puts the whole
* interpolator current through one quadrant pair. option temp holds only until the next reset, so
* each run reads the thermometer, and a run more than 0.1 C off its target prints no figures.
alterparam skew=0
reset
while hot lt 2
  if hot eq 0
    option temp=0
  else
    option temp=100
  end
  tran 5p 6n uic
  meas tran vthermo avg v(thermo) from=4n to=6n
  let index = 13 + hot
  let result[index] = 27 + (vthermo - 1)/1m - 100*hot

* clk_rx input pairs
  let worst = -1
  let across = v(ckip) - v(xri.cn)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(ckin) - v(xri.cp)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(ckqp) - v(xrq.cn)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(ckqn) - v(xrq.cp)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let index = 15 + 4*hot
  let result[index] = worst

* pi quadrant pairs
  let worst = -1
  let across = v(ip) - v(xpi.xn)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(in) - v(xpi.xp)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(ip) - v(xpi.xp)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(in) - v(xpi.xn)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(qp) - v(xpi.xn)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(qn) - v(xpi.xp)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(qp) - v(xpi.xp)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(qn) - v(xpi.xn)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let index = 16 + 4*hot
  let result[index] = worst

* one sampler latch
  let worst = -1
  let across = v(dpat) - v(lq1n)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(dnat) - v(lq1p)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(lq1p) - v(lq1n)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(lq1n) - v(lq1p)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(ckdp) - v(xl1.track)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(ckdn) - v(xl1.hold)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let index = 17 + 4*hot
  let result[index] = worst

* first divider
  let worst = -1
  let across = v(xd1.m2n) - v(xd1.m1n)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(xd1.m2p) - v(xd1.m1p)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(xd1.m1p) - v(xd1.m1n)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(xd1.m1n) - v(xd1.m1p)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(ckdn) - v(xd1.ha)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(ckdp) - v(xd1.da)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(xd1.m1n) - v(xd1.m2p)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(xd1.m1p) - v(xd1.m2n)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(xd1.m2n) - v(xd1.m2p)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(xd1.m2p) - v(xd1.m2n)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(ckdn) - v(xd1.db)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let across = v(ckdp) - v(xd1.hb)
  meas tran stress max across from=4n
  let worst = worst + (stress - worst)*(stress gt worst)
  let index = 18 + 4*hot
  let result[index] = worst
  let hot = hot + 1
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
let duty_error_ui = result[12]
let thermometer_cold_c = result[13]
let thermometer_hot_c = result[14] + 100
let vbc_clk_rx_cold_v = result[15]
let vbc_pi_cold_v = result[16]
let vbc_latch_cold_v = result[17]
let vbc_div2_cold_v = result[18]
let vbc_clk_rx_hot_v = result[19]
let vbc_pi_hot_v = result[20]
let vbc_latch_hot_v = result[21]
let vbc_div2_hot_v = result[22]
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
echo "duty_error_ui = $&duty_error_ui"
echo "thermometer_cold_c = $&thermometer_cold_c"
echo "thermometer_hot_c = $&thermometer_hot_c"
if abs(result[13]) le 0.1
  echo "vbc_clk_rx_cold_v = $&vbc_clk_rx_cold_v"
  echo "vbc_pi_cold_v = $&vbc_pi_cold_v"
  echo "vbc_latch_cold_v = $&vbc_latch_cold_v"
  echo "vbc_div2_cold_v = $&vbc_div2_cold_v"
else
  echo "the thermometer is off its 0 C target, so no figures at 0 C"
end
if abs(result[14]) le 0.1
  echo "vbc_clk_rx_hot_v = $&vbc_clk_rx_hot_v"
  echo "vbc_pi_hot_v = $&vbc_pi_hot_v"
  echo "vbc_latch_hot_v = $&vbc_latch_hot_v"
  echo "vbc_div2_hot_v = $&vbc_div2_hot_v"
else
  echo "the thermometer is off its 100 C target, so no figures at 100 C"
end
.endc

.end
