* rx_input

.subckt rx_input inp inn outp outn idacp idacn vcc vdd vss bias

* input followers
XQfp vcc inp fp vss npn13G2 Nx=1 ; smallest device keeps the pad load low
XQfn vcc inn fn vss npn13G2 Nx=1 ; matched to XQfp
XRfp fp sfp vss rppd w=1u l=11u b=0 ; 2.9 kohm drops 0.95 V so the sink sees well under 1.5 V
XRfn fn sfn vss rppd w=1u l=11u b=0 ; matched to XRfp
XMfp sfp bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=3 ; 0.3 mA is enough to drive the pair
XMfn sfn bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=3 ; matched to XMfp

* degenerated pair
XQap cp fp ep vss npn13G2 Nx=2 ; Nx=2 halves the 28 ohm inner emitter resistance of Nx=1
XQan cn fn en vss npn13G2 Nx=2 ; matched to XQap
XRe ep en vss rppd w=4u l=1u b=0 ; 82 ohm for a gain near 2
XMtp ep bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=5 ; 0.57 mA at this drain voltage
XMtn en bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=5 ; matched to XMtp

* cascodes and loads
XQcp ln cb cp vss npn13G2 Nx=1 ; 0.64 mA, far below the peak-fT current
XQcn lp cb cn vss npn13G2 Nx=1 ; matched to XQcp
XRlp vcc lp vss rppd w=2u l=1.53u b=0 ; 234 ohm drops 0.15 V at the pair and DAC current
XRln vcc ln vss rppd w=2u l=1.53u b=0 ; matched to XRlp

* DAC summing
* The DAC current is taken at the pair collectors, where the node has low impedance. The DAC
* cascodes then add no load to the output nodes, and their VCE stays near 1 V.
XQdp cp db idacp vss npn13G2 Nx=1 ; at most 0.14 mA
XQdn cn db idacn vss npn13G2 Nx=1 ; matched to XQdp

* output followers
XQop vcc lp outp vss npn13G2 Nx=1 ; 0.43 mA drives the next cell and its wire
XQon vcc ln outn vss npn13G2 Nx=1 ; matched to XQop
XRop outp sop vss rppd w=2u l=14.6u b=0 ; 1.93 kohm drops 0.85 V so the sink sees well under 1.5 V
XRon outn son vss rppd w=2u l=14.6u b=0 ; matched to XRop
XMop sop bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.43 mA for a follower pole far above the band
XMon son bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; matched to XMop

* cascode base near VCC - 0.27 V
XRcb1 vcc cb vss rppd w=1u l=9.3u b=0 ; 2.5 kohm drops 0.27 V at the sink current
XRcb2 cb scb vss rppd w=1u l=55u b=0 ; 14.4 kohm puts the sink drain near 0.7 V
XMcb scb bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1 ; one unit, the bases draw only a few uA
XCcb cb vcc cap_cmim w=20u l=20u ; 0.6 pF holds the base to vcc at high frequency

* DAC cascode base
* The base is a diode on a resistor divider from vcc, so the DAC drains stay above 0.45 V even at
* VCC 2.375 V and 0 C. A base at VDD would leave the DAC without headroom at VDD 1.14 V.
XRdb1 vcc db vss rppd w=0.5u l=42u b=0 ; 22 kohm sets about 50 uA
XQdb db db dx vss npn13G2 Nx=1 ; same size as the DAC cascodes
XRdb2 dx vss vss rppd w=0.5u l=18.7u b=0 ; 9.8 kohm puts dx near 0.5 V
XCdb db vss cap_cmim w=10u l=10u ; 0.15 pF, quiet base for both DAC cascodes

.ends rx_input
