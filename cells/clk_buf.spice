* clk_buf

.subckt clk_buf inp inn outp outn vcc vss bias

* Each follower is four Nx=1 in parallel, which also keeps the base resistance low into the large
* load. A single Nx=2 pair at 1.5 mA differs by 7.3 mV of VBE (one sigma, typical), four Nx=1 a
* side by 2.5 mV, and that offset moves the data clock's crossings.
XQ1a vcc inp outp vss npn13G2 Nx=1         ; 0.375 mA each
XQ1b vcc inp outp vss npn13G2 Nx=1
XQ1c vcc inp outp vss npn13G2 Nx=1
XQ1d vcc inp outp vss npn13G2 Nx=1
XQ2a vcc inn outn vss npn13G2 Nx=1         ; 0.375 mA each
XQ2b vcc inn outn vss npn13G2 Nx=1
XQ2c vcc inn outn vss npn13G2 Nx=1
XQ2d vcc inn outn vss npn13G2 Nx=1

* Each follower sinks through a resistor so the NMOS drain stays near 0.6 V.
XRp outp sp vss rppd w=2u l=3.85u b=0      ; 533 ohm, 0.8 V at 1.5 mA
XRn outn sn vss rppd w=2u l=3.85u b=0      ; 533 ohm, 0.8 V at 1.5 mA
XMp sp bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=15      ; 1.5 mA, pulls 350 fF down in about 70 ps
XMn sn bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=15      ; 1.5 mA, pulls 350 fF down in about 70 ps

.ends clk_buf
