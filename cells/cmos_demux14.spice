* cmos_demux14

* Flip-flop of two transmission-gate latches with no keeper. Every latch is written on each cycle of
* its clock, so its storage node only has to hold its charge for one clock phase, and at dc it has
* a single state.
.subckt cmos_demux14_dff d q ck ckb vdd vss

* master, open while ck is low
XMmn d ckb m vss sg13_lv_nmos w=0.5u l=0.13u        $ pass gate, small clock load
XMmp d ck m vdd sg13_lv_pmos w=0.5u l=0.13u         $ pass gate, balances the NMOS feedthrough
XMan mb m vss vss sg13_lv_nmos w=0.5u l=0.13u       $ near minimum, drives one pass gate
XMap mb m vdd vdd sg13_lv_pmos w=1u l=0.13u         $ twice the NMOS for a centred threshold

* slave, open while ck is high
XMsn mb ck s vss sg13_lv_nmos w=0.5u l=0.13u        $ pass gate, small clock load
XMsp mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u       $ pass gate, balances the NMOS feedthrough
XMqn q s vss vss sg13_lv_nmos w=0.5u l=0.13u        $ output, drives the next stage or the word bus
XMqp q s vdd vdd sg13_lv_pmos w=1u l=0.13u          $ twice the NMOS for a centred threshold

.ends cmos_demux14_dff


* Four flip-flops shift d on the rising ck, and four more copy the shift register on the rising ld,
* so q0 to q3 hold four consecutive bits (q0 the oldest) for a whole word. ld rises 180 to 330 ps
* after the falling ck, so the shift outputs must not move until well after the rising ck.
.subckt cmos_demux14 d ck ld q0 q1 q2 q3 vdd vss

* local clocks
* The shift register runs on ck2 and ck3, two and three gates behind ck. The delay holds the shift
* outputs long enough past the late load edge at slow devices and 100 C.
XMc1n ck1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u    $ light load on the shared ck
XMc1p ck1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u      $ twice the NMOS for a centred threshold
XMc2n ck2 ck1 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ drives eight pass gates and one inverter
XMc2p ck2 ck1 vdd vdd sg13_lv_pmos w=1u l=0.13u     $ twice the NMOS for a centred threshold
XMc3n ck3 ck2 vss vss sg13_lv_nmos w=1u l=0.13u     $ fast, its delay is the skew of the pair
XMc3p ck3 ck2 vdd vdd sg13_lv_pmos w=2u l=0.13u     $ twice the NMOS for a centred threshold
XMl1n ldb ld vss vss sg13_lv_nmos w=0.5u l=0.13u    $ drives four pass gates
XMl1p ldb ld vdd vdd sg13_lv_pmos w=1u l=0.13u      $ twice the NMOS for a centred threshold

* shift register
Xs0 d s0 ck2 ck3 vdd vss cmos_demux14_dff
Xs1 s0 s1 ck2 ck3 vdd vss cmos_demux14_dff
Xs2 s1 s2 ck2 ck3 vdd vss cmos_demux14_dff
Xs3 s2 s3 ck2 ck3 vdd vss cmos_demux14_dff

* output register
Xq0 s3 q0 ld ldb vdd vss cmos_demux14_dff
Xq1 s2 q1 ld ldb vdd vss cmos_demux14_dff
Xq2 s1 q2 ld ldb vdd vss cmos_demux14_dff
Xq3 s0 q3 ld ldb vdd vss cmos_demux14_dff

.ends cmos_demux14
