* ch_cell
.subckt ch_cell inp inn outp outn vcc vss bias

* cascode base
* The base hangs one unit of the bias current below vcc. Its drop then follows the VT/R tails like
* the drop to x, and the base stays 30 to 45 mV below x from 0 to 100 C.
XR5 vcc cb vss rppd w=0.5u l=5.566u b=0 ; 3 k, 0.3 V at one unit
XQ9 cb cb cd vss npn13G2 Nx=1 ; one VBE takes most of the rest of the drop
XR6 cd scb vss rppd w=0.5u l=13.35u b=0 ; 7 k keeps the sink drain between 0.4 and 0.8 V
XM6 scb bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1 ; one unit
XC1 cb vcc cap_cmim w=5u l=5u ; 37 fF holds cb against common-mode steps

* transconductor
XQ1 c1p inp e1p vss npn13G2 Nx=1 ; 0.2 mA, light load on the previous cell
XQ2 c1n inn e1n vss npn13G2 Nx=1 ; matched to XQ1
XRE e1p e1n vss rppd w=5u l=0.501u b=0 ; 40 ohm
XM1 e1p bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2 ; 0.2 mA a side
XM2 e1n bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2 ; matched to XM1

* cascode and bleed
* Half of the pair current comes from vcc through a diode and 3 k, so RF carries only 0.1 mA and
* its drop stays small while the pair keeps the gm of 0.2 mA. The diode runs at the cascode's
* density, which leaves the cascode base drop (0.3 V, VT/R) across the resistor, so the bleed
* follows the tails over temperature.
XQBP vcc vcc bpp vss npn13G2 Nx=1 ; 0.1 mA, same density as XQ3
XQBN vcc vcc bpn vss npn13G2 Nx=1 ; matched to XQBP
XRBP bpp c1p vss rppd w=0.5u l=5.566u b=0 ; 3 k, 0.1 mA at 0.3 V
XRBN bpn c1n vss rppd w=0.5u l=5.566u b=0 ; matched to XRBP
XQ3 xp cb c1p vss npn13G2 Nx=1 ; 0.1 mA
XQ4 xn cb c1n vss npn13G2 Nx=1 ; matched to XQ3

* transimpedance stage
* RF runs from collector to base, so only its 70 mV separates x from y and x sits above the
* cascode base. gm5 times RC is 6.3, and the emitter resistance of XQ5 and the load of RF bring
* the loop gain down to about 4 (3.7 at slow, 4.3 at typical and 4.8 at fast in the chain bench).
XRCP vcc yp vss rppd w=3u l=1.626u b=0 ; 164 ohm, 0.18 V at 1 mA of XQ5 and 0.1 mA of RF
XRCN vcc yn vss rppd w=3u l=1.626u b=0 ; matched to XRCP
XRFP yp xp vss rppd w=1u l=2.438u b=0 ; 700 ohm, 70 mV at 0.1 mA
XRFN yn xn vss rppd w=1u l=2.438u b=0 ; matched to XRFP
XQ5 yp xp t2 vss npn13G2 Nx=3 ; 1 mA, Nx=3 keeps the emitter resistance off the loop gain
XQ6 yn xn t2 vss npn13G2 Nx=3 ; matched to XQ5
XRT t2 d2 vss rppd w=4u l=4.353u b=0 ; 300 ohm drops 0.6 V so the tail sits near 0.75 V
XM3 d2 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=20 ; 2 mA tail

* neutralization
* Each cap runs from the opposite collector to x and cancels most of the Miller charge of
* XQ5/XQ6 collector to base.
XCNP yn xp cap_cmim w=1.75u l=1.75u ; 4.9 fF, set for 7.8 GHz from pad to latch at slow
XCNN yp xn cap_cmim w=1.75u l=1.75u ; matched to XCNP

* output followers
XQ7 vcc yp outp vss npn13G2 Nx=2 ; 0.3 mA at three quarters of the density of the input stage followers, so its VBE is only about 7 mV lower than theirs
XQ8 vcc yn outn vss npn13G2 Nx=2 ; matched to XQ7
XRSP outp dfp vss rppd w=1u l=10.05u b=0 ; 2.67 k drops 0.8 V at 0.3 mA
XRSN outn dfn vss rppd w=1u l=10.05u b=0 ; matched to XRSP
XM4 dfp bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=3 ; 0.3 mA, so the follower keeps its current on the falling edges at fast_hot_low
XM5 dfn bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=3 ; matched to XM4

.ends ch_cell
