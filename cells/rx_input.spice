* rx_input

.subckt rx_input inp inn outp outn idacp idacn vcc vdd vss bias

* input followers
* Eight instances a side, not a larger Nx, so their area mismatch averages and rbb shrinks.
* Each adds about 1 fF to the pad.
XQfp1 vcc inp fp vss npn13G2 Nx=1 ; 75 uA each, 0.6 mA a side
XQfp2 vcc inp fp vss npn13G2 Nx=1 ; as XQfp1
XQfp3 vcc inp fp vss npn13G2 Nx=1 ; as XQfp1
XQfp4 vcc inp fp vss npn13G2 Nx=1 ; as XQfp1
XQfp5 vcc inp fp vss npn13G2 Nx=1 ; as XQfp1
XQfp6 vcc inp fp vss npn13G2 Nx=1 ; as XQfp1
XQfp7 vcc inp fp vss npn13G2 Nx=1 ; as XQfp1
XQfp8 vcc inp fp vss npn13G2 Nx=1 ; as XQfp1
XQfn1 vcc inn fn vss npn13G2 Nx=1 ; matched to XQfp1
XQfn2 vcc inn fn vss npn13G2 Nx=1 ; matched to XQfp1
XQfn3 vcc inn fn vss npn13G2 Nx=1 ; matched to XQfp1
XQfn4 vcc inn fn vss npn13G2 Nx=1 ; matched to XQfp1
XQfn5 vcc inn fn vss npn13G2 Nx=1 ; matched to XQfp1
XQfn6 vcc inn fn vss npn13G2 Nx=1 ; matched to XQfp1
XQfn7 vcc inn fn vss npn13G2 Nx=1 ; matched to XQfp1
XQfn8 vcc inn fn vss npn13G2 Nx=1 ; matched to XQfp1
XRfp fp sfp vss rppd w=2u l=11u b=0 ; 1.5 kohm drops 0.9 V at 0.6 mA
XRfn fn sfn vss rppd w=2u l=11u b=0 ; matched to XRfp
XMfp sfp bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=6 ; six units, shot noise of the followers below their rbb
XMfn sfn bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=6 ; matched to XMfp

* input pair
* The emitters are joined on one tail. The DAC current must reach the loads, and its 32 mV of
* half range at the pair leaves no room in the 0.15 V load drop for an emitter resistor.
XQap1 cp fp e vss npn13G2 Nx=1 ; 0.1 mA each, 0.6 mA a side
XQap2 cp fp e vss npn13G2 Nx=1 ; as XQap1
XQap3 cp fp e vss npn13G2 Nx=1 ; as XQap1
XQap4 cp fp e vss npn13G2 Nx=1 ; as XQap1
XQap5 cp fp e vss npn13G2 Nx=1 ; as XQap1
XQap6 cp fp e vss npn13G2 Nx=1 ; as XQap1
XQan1 cn fn e vss npn13G2 Nx=1 ; matched to XQap1
XQan2 cn fn e vss npn13G2 Nx=1 ; matched to XQap1
XQan3 cn fn e vss npn13G2 Nx=1 ; matched to XQap1
XQan4 cn fn e vss npn13G2 Nx=1 ; matched to XQap1
XQan5 cn fn e vss npn13G2 Nx=1 ; matched to XQap1
XQan6 cn fn e vss npn13G2 Nx=1 ; matched to XQap1
XMt e bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=12 ; 1.2 mA for both sides

* cascodes and loads
XQcp ln cb cp vss npn13G2 Nx=1 ; pair and DAC current, up to 1.31 mA
XQcn lp cb cn vss npn13G2 Nx=1 ; matched to XQcp
XRlp vcc lp vss rppd w=4u l=2.1u b=0 ; 155 ohm drops 0.17 V at 1.09 mA
XRln vcc ln vss rppd w=4u l=2.1u b=0 ; matched to XRlp

* DAC summing
* The DAC current is taken at the pair collectors, where the node has low impedance. The DAC
* cascodes then add no load to the output nodes, and their VCE stays near 1 V.
XQdp cp db idacp vss npn13G2 Nx=1 ; at most 0.71 mA
XQdn cn db idacn vss npn13G2 Nx=1 ; matched to XQdp

* output followers
* Two instances a side halve their rbb noise and mismatch for 3 fF more on the load node.
XQop1 vcc lp outp vss npn13G2 Nx=1 ; 0.2 mA each drives the next cell and its wire
XQop2 vcc lp outp vss npn13G2 Nx=1 ; as XQop1
XQon1 vcc ln outn vss npn13G2 Nx=1 ; matched to XQop1
XQon2 vcc ln outn vss npn13G2 Nx=1 ; matched to XQop1
XRop outp sop vss rppd w=2u l=14.9u b=0 ; 2 kohm drops 0.8 V so the sink sees well under 1.5 V
XRon outn son vss rppd w=2u l=14.9u b=0 ; matched to XRop
XMop sop bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; 0.4 mA for a follower pole far above the band
XMon son bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4 ; matched to XMop

* cascode base near VCC - 0.13 V
XRcb1 vcc cb vss rppd w=1u l=4.3u b=0 ; 1.2 kohm drops 0.13 V at the sink current, so the pair's base-collector junction stays under 0.3 V at 100 C
XRcb2 cb scb vss rppd w=1u l=60u b=0 ; 15.7 kohm, with XRcb1 puts the sink drain near 0.7 V
XMcb scb bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1 ; one unit, the bases draw only a few uA
XCcb cb vcc cap_cmim w=20u l=20u ; 0.6 pF holds the base to vcc at high frequency

* DAC cascode base
* The base is a diode on a resistor divider from vcc, so the DAC drains stay above 0.4 V even at
* VCC 2.375 V and 0 C. A base at VDD would leave the DAC without headroom at VDD 1.14 V.
XRdb1 vcc db vss rppd w=0.5u l=42u b=0 ; 22 kohm sets about 50 uA
XQdb db db dx vss npn13G2 Nx=1 ; same size as the DAC cascodes
XRdb2 dx vss vss rppd w=0.5u l=18.7u b=0 ; 9.8 kohm puts dx near 0.5 V
XCdb db vss cap_cmim w=10u l=10u ; 0.15 pF, quiet base for both DAC cascodes

.ends rx_input
