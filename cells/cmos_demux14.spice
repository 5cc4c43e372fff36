* cmos_demux14

.subckt cmos_demux14_dff d q clk clkb vdd vss

* master, open while clk is low
XMmn d clkb m vss sg13_lv_nmos w=0.5u l=0.13u         $ pass gate, small clock load
XMmp d clk m vdd sg13_lv_pmos w=0.5u l=0.13u          $ pass gate, small clock load
XMan mb m vss vss sg13_lv_nmos w=0.5u l=0.13u         $ near minimum, drives one pass gate
XMap mb m vdd vdd sg13_lv_pmos w=1u l=0.13u           $ twice the NMOS for a centred threshold
XMfn mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u        $ weak keeper
XMfp mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ weak keeper
XMkn mf clk m vss sg13_lv_nmos w=0.3u l=0.13u         $ keeper switch, off while the latch is open
XMkp mf clkb m vdd sg13_lv_pmos w=0.3u l=0.13u        $ keeper switch, off while the latch is open

* slave, open while clk is high
XMsn mb clk s vss sg13_lv_nmos w=0.5u l=0.13u         $ pass gate, small clock load
XMsp mb clkb s vdd sg13_lv_pmos w=0.5u l=0.13u        $ pass gate, small clock load
XMqn q s vss vss sg13_lv_nmos w=0.5u l=0.13u          $ output, drives the next stage or the word bus
XMqp q s vdd vdd sg13_lv_pmos w=1u l=0.13u            $ twice the NMOS for a centred threshold
XMgn sf q vss vss sg13_lv_nmos w=0.3u l=0.13u         $ weak keeper
XMgp sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ weak keeper
XMhn sf clkb s vss sg13_lv_nmos w=0.3u l=0.13u        $ keeper switch, off while the latch is open
XMhp sf clk s vdd sg13_lv_pmos w=0.3u l=0.13u         $ keeper switch, off while the latch is open

.ends cmos_demux14_dff


.subckt cmos_demux14 d ck ld q0 q1 q2 q3 vdd vss

* local clocks and data delay
* The shift clock passes four inverters, two more than it needs, so the shift edges come about
* 100 ps later and the late wclk still finds s0 to s3 settled with a quarter bit of hold. The data
* passes four inverters too, so the ck converter's extra load delay does not eat the d hold.
XMc1n ck1 ck vss vss sg13_lv_nmos w=1u l=0.13u        $ one small input per bank on the shared ck
XMc1p ck1 ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   $ twice the NMOS for a centred threshold
XMc2n ck2 ck1 vss vss sg13_lv_nmos w=0.5u l=0.13u     $ delay stage
XMc2p ck2 ck1 vdd vdd sg13_lv_pmos w=1u l=0.13u       $ twice the NMOS for a centred threshold
XMc3n ckb ck2 vss vss sg13_lv_nmos w=1u l=0.13u       $ drives four flip-flops
XMc3p ckb ck2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  $ twice the NMOS for a centred threshold
XMc4n ckd ckb vss vss sg13_lv_nmos w=1u l=0.13u       $ drives four flip-flops
XMc4p ckd ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  $ twice the NMOS for a centred threshold
XMd1n d1 d vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum load on the converter
XMd1p d1 d vdd vdd sg13_lv_pmos w=1u l=0.13u          $ twice the NMOS for a centred threshold
XMd2n d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ delay stage
XMd2p d2 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u         $ twice the NMOS for a centred threshold
XMd3n d3 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ delay stage
XMd3p d3 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u         $ twice the NMOS for a centred threshold
XMd4n d4 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ drives one pass gate
XMd4p d4 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u         $ twice the NMOS for a centred threshold
XMl1n ldb ld vss vss sg13_lv_nmos w=1u l=0.13u        $ drives four flip-flops
XMl1p ldb ld vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   $ twice the NMOS for a centred threshold

* shift register
Xs0 d4 s0 ckd ckb vdd vss cmos_demux14_dff
Xs1 s0 s1 ckd ckb vdd vss cmos_demux14_dff
Xs2 s1 s2 ckd ckb vdd vss cmos_demux14_dff
Xs3 s2 s3 ckd ckb vdd vss cmos_demux14_dff

* output register
* The load flip-flops take ld itself as the true clock, which saves a gate delay of the late
* wclk and so keeps the load hold margin above a quarter bit.
Xq0 s3 q0 ld ldb vdd vss cmos_demux14_dff
Xq1 s2 q1 ld ldb vdd vss cmos_demux14_dff
Xq2 s1 q2 ld ldb vdd vss cmos_demux14_dff
Xq3 s0 q3 ld ldb vdd vss cmos_demux14_dff

.ends cmos_demux14
