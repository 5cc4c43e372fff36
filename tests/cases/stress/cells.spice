* stress test cells
.subckt stress_pair inp inn outp outn tail vcc vss
XQ1 outp inp tail vss npn13G2 Nx=2 ; left side
XQ2 outn inn tail vss npn13G2 Nx=2
XR1 vcc outp vss rppd w=1u l=2u b=0
XR2 vcc outn vss rppd w=1u l=2u b=0
.ends

.subckt stress_sink drain bias vss
XM1 drain bias vss vss sg13_lv_nmos w = 2u l=0.5u
.ends
