* clk_rx

.subckt clk_rx ckp ckn outp outn vcc vss bias

* termination
XRtp vcc ckp vss rppd w=4u l=0.5u b=0      ; 50 ohm with heads, 4u for the 7 mA peak
XRtn vcc ckn vss rppd w=4u l=0.5u b=0      ; 50 ohm with heads, 4u for the 7 mA peak

* input pair
* Each side is four Nx=1 devices in parallel, because the duty-cycle error of the data clock
* is set by VBE mismatch here. A pair of single Nx=1 devices at 1 mA differs by 8.4 mV (one
* sigma, typical), four in parallel by 2.3 mV, since each device draws its own emitter area.
XQ1a cn ckp tail vss npn13G2 Nx=1          ; 0.25 mA each, switches hard on 600 mVppd
XQ1b cn ckp tail vss npn13G2 Nx=1
XQ1c cn ckp tail vss npn13G2 Nx=1
XQ1d cn ckp tail vss npn13G2 Nx=1
XQ2a cp ckn tail vss npn13G2 Nx=1          ; 0.25 mA each, switches hard on 600 mVppd
XQ2b cp ckn tail vss npn13G2 Nx=1
XQ2c cp ckn tail vss npn13G2 Nx=1
XQ2d cp ckn tail vss npn13G2 Nx=1
XRlp vcc cp vss rppd w=2u l=2.05u b=0      ; 300 ohm, 300 mV swing at 1 mA
XRln vcc cn vss rppd w=2u l=2.05u b=0      ; 300 ohm, 300 mV swing at 1 mA

* Slow the edges on purpose: this cap sets the 5 to 6 GHz pole that keeps
* the interpolator inputs near sinusoidal, which its linearity relies on.
XCpole cp cn cap_cmim w=6.5u l=6.5u        ; 63 fF across, edges of 50 ps or more at fast

* The tail sits above 1.5 V at the fast corner, so a resistor drops about
* 0.7 V ahead of the sink.
XRt tail tsink vss rppd w=2u l=5.15u b=0   ; 700 ohm, 0.7 V at 1 mA
XMt tsink bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10   ; 1 mA tail

* output followers, four in parallel for the same reason
XQ3a vcc cp outp vss npn13G2 Nx=1          ; 0.25 mA each, drives two interpolators
XQ3b vcc cp outp vss npn13G2 Nx=1
XQ3c vcc cp outp vss npn13G2 Nx=1
XQ3d vcc cp outp vss npn13G2 Nx=1
XQ4a vcc cn outn vss npn13G2 Nx=1          ; 0.25 mA each, drives two interpolators
XQ4b vcc cn outn vss npn13G2 Nx=1
XQ4c vcc cn outn vss npn13G2 Nx=1
XQ4d vcc cn outn vss npn13G2 Nx=1
XRfp outp fp vss rppd w=2u l=5.92u b=0     ; 800 ohm, keeps the sink drain near 0.6 V
XRfn outn fn vss rppd w=2u l=5.92u b=0     ; 800 ohm, keeps the sink drain near 0.6 V
XMfp fp bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10     ; 1 mA, slews 100 fF at 10 mV/ps
XMfn fn bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10     ; 1 mA, slews 100 fF at 10 mV/ps

.ends clk_rx
