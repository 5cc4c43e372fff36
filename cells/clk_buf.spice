* clk_buf

.subckt clk_buf inp inn outp outn vcc vss bias

XQ1 vcc inp outp vss npn13G2 Nx=2          ; 1.5 mA, Nx=2 for low base resistance into a large load
XQ2 vcc inn outn vss npn13G2 Nx=2          ; 1.5 mA, Nx=2 for low base resistance into a large load

* Each follower sinks through a resistor so the NMOS drain stays near 0.6 V.
XRp outp sp vss rppd w=2u l=3.85u b=0      ; 533 ohm, 0.8 V at 1.5 mA
XRn outn sn vss rppd w=2u l=3.85u b=0      ; 533 ohm, 0.8 V at 1.5 mA
XMp sp bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=15      ; 1.5 mA, pulls 350 fF down in about 70 ps
XMn sn bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=15      ; 1.5 mA, pulls 350 fF down in about 70 ps

.ends clk_buf
