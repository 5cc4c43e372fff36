* cml_div2

* The state is held at the latch outputs m1p/m1n (first latch) and m2p/m2n
* (second latch). The outputs follow m2p/m2n one VBE lower, so an .ic on
* outp/outn alone does not set the divider. Set m2p/m2n and m1p/m1n too.

.subckt cml_div2 ckp ckn outp outn vcc vss bias

* first latch, open while ck is low
XQa1 m1n m2n da vss npn13G2 Nx=1           ; 1 mA data pair, fed back inverted
XQa2 m1p m2p da vss npn13G2 Nx=1           ; matches XQa1
XQa3 m1n m1p ha vss npn13G2 Nx=1           ; hold pair, same size for loop gain near 6
XQa4 m1p m1n ha vss npn13G2 Nx=1           ; matches XQa3
XQa5 ha ckp ta vss npn13G2 Nx=1            ; clock pair, fT at 1 mA about 85 % of its peak
XQa6 da ckn ta vss npn13G2 Nx=1            ; matches XQa5
XRa1 vcc m1p vss rppd w=2u l=2.05u b=0     ; 300 ohm, 300 mV swing at 1 mA
XRa2 vcc m1n vss rppd w=2u l=2.05u b=0     ; 300 ohm, 300 mV swing at 1 mA
XMa ta bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10      ; 1 mA tail

* second latch, open while ck is high
XQb1 m2p m1n db vss npn13G2 Nx=1           ; 1 mA data pair
XQb2 m2n m1p db vss npn13G2 Nx=1           ; matches XQb1
XQb3 m2p m2n hb vss npn13G2 Nx=1           ; hold pair, same size for loop gain near 6
XQb4 m2n m2p hb vss npn13G2 Nx=1           ; matches XQb3
XQb5 db ckp tb vss npn13G2 Nx=1            ; clock pair, fT at 1 mA about 85 % of its peak
XQb6 hb ckn tb vss npn13G2 Nx=1            ; matches XQb5
XRb1 vcc m2p vss rppd w=2u l=2.05u b=0     ; 300 ohm, 300 mV swing at 1 mA
XRb2 vcc m2n vss rppd w=2u l=2.05u b=0     ; 300 ohm, 300 mV swing at 1 mA
XMb tb bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10      ; 1 mA tail

* output followers
XQf1 vcc m2p outp vss npn13G2 Nx=2         ; 1.2 mA into the clock tree, Nx=2 for about 9 K of self-heating
XQf2 vcc m2n outn vss npn13G2 Nx=2         ; 1.2 mA into the clock tree, Nx=2 for about 9 K of self-heating
XRf1 outp fp vss rppd w=2u l=4.89u b=0     ; 667 ohm, 0.8 V at 1.2 mA
XRf2 outn fn vss rppd w=2u l=4.89u b=0     ; 667 ohm, 0.8 V at 1.2 mA
XMf1 fp bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=12     ; 1.2 mA sink
XMf2 fn bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=12     ; 1.2 mA sink

.ends cml_div2
