* la_driver
.subckt la_driver inp inn outp outn vcc vss bias

* cascode base
XR5 vcc cb vss rppd w=0.5u l=5.57u b=0 ; 3 k, with XR6 puts cb 0.3 V below vcc at 100 uA
XR6 cb vss vss rppd w=0.5u l=42.5u b=0 ; 22 k, narrow to keep the divider short
XC1 cb vcc cap_cmim w=5u l=5u ; 37 fF holds cb against common-mode steps

* degenerated pair
XQ1 cp inp ep vss npn13G2 Nx=4 ; 2.3 mA, Nx=4 so the limited cell swing switches the whole tail
XQ2 cn inn en vss npn13G2 Nx=4 ; matched to XQ1
XRE ep en vss rppd w=8u l=0.5u b=0 ; 25 ohm
XCE ep en cap_cmim w=14u l=14u ; 290 fF puts the zero on the load pole of the samplers
XM1 ep bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=23 ; 2.3 mA a side
XM2 en bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=23 ; 2.3 mA a side

* cascode and loads
XQ3 outn cb cp vss npn13G2 Nx=4 ; same density as XQ1
XQ4 outp cb cn vss npn13G2 Nx=4 ; same density as XQ2
XRLP vcc outp vss rppd w=8u l=1.73u b=0 ; 65 ohm, 0.3 V at the full 4.6 mA, wide for current density
XRLN vcc outn vss rppd w=8u l=1.73u b=0 ; 65 ohm, 0.3 V at the full 4.6 mA, wide for current density

.ends la_driver
