* ch_cell
.subckt ch_cell inp inn outp outn vcc vss bias

* cascode base
XR5 vcc cb vss rppd w=0.5u l=5.57u b=0 ; 3 k, with XR6 puts cb 0.3 V below vcc at 100 uA
XR6 cb vss vss rppd w=0.5u l=42.5u b=0 ; 22 k, narrow to keep the divider short
XC1 cb vcc cap_cmim w=5u l=5u ; 37 fF holds cb against common-mode steps

* transconductor
XQ1 c1p inp e1p vss npn13G2 Nx=1 ; 0.4 mA, fT about 220 GHz, light load on the previous cell
XQ2 c1n inn e1n vss npn13G2 Nx=1 ; 0.4 mA, fT about 220 GHz, light load on the previous cell
XRE e1p e1n vss rppd w=2u l=0.96u b=0 ; 160 ohm sets about 8 dB with RF
XM1 e1p bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA a side
XM2 e1n bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA a side
XQ3 xp cb c1p vss npn13G2 Nx=1 ; same density as XQ1
XQ4 xn cb c1n vss npn13G2 Nx=1 ; same density as XQ2

* transimpedance stage
* The dc current in RF holds x about 0.5 V above the output. That gives XQ3/XQ4 0.65 V and keeps
* XQ5/XQ6 below 1.4 V even at 0 C, where two VBE would otherwise stand across them.
XR1P vcc xp vss rppd w=2u l=3.59u b=0 ; 500 ohm carries the pair and RF currents, 0.9 mA
XR1N vcc xn vss rppd w=2u l=3.59u b=0 ; 500 ohm carries the pair and RF currents, 0.9 mA
XQ5 yp xp t2 vss npn13G2 Nx=1 ; 0.5 mA, fT about 245 GHz, small base load on x
XQ6 yn xn t2 vss npn13G2 Nx=1 ; 0.5 mA, fT about 245 GHz, small base load on x
XRCP vcc yp vss rppd w=2u l=2.04u b=0 ; 300 ohm, 0.3 V at the full 1 mA
XRCN vcc yn vss rppd w=2u l=2.04u b=0 ; 300 ohm, 0.3 V at the full 1 mA
XRT t2 d2 vss rppd w=2u l=3.2u b=0 ; 450 ohm drops 0.45 V so the tail stays near 0.7 V
XM3 d2 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10 ; 1 mA tail
XRFP outp xp vss rppd w=1u l=3.6u b=0 ; 1 k sets the transimpedance, 0.5 mA dc
XRFN outn xn vss rppd w=1u l=3.6u b=0 ; 1 k sets the transimpedance, 0.5 mA dc

* output followers
XQ7 vcc yp outp vss npn13G2 Nx=1 ; 0.2 mA of its own plus 0.5 mA that returns through RF
XQ8 vcc yn outn vss npn13G2 Nx=1 ; 0.2 mA of its own plus 0.5 mA that returns through RF
XRSP outp dfp vss rppd w=1.5u l=6.39u b=0 ; 1150 ohm drops 0.8 V at 0.7 mA
XRSN outn dfn vss rppd w=1.5u l=6.39u b=0 ; 1150 ohm drops 0.8 V at 0.7 mA
XM4 dfp bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=7 ; 0.7 mA follower sink
XM5 dfn bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=7 ; 0.7 mA follower sink

.ends ch_cell
