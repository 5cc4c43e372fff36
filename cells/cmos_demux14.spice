* cmos_demux14

* Flip-flop of two transmission-gate latches, each held by a weak always-on inverter. The keeper is
* overdriven on every write, so it must stay far weaker than a gate: 0.15/1 um against 0.5/0.13 um.
.subckt cmos_demux14_dff d q ck ckb vdd vss

* master, open while ck is low
XMmn d ckb m vss sg13_lv_nmos w=0.5u l=0.13u        $ pass gate, small clock load
XMmp d ck m vdd sg13_lv_pmos w=0.5u l=0.13u         $ pass gate, carries the high level
XMan mb m vss vss sg13_lv_nmos w=0.5u l=0.13u       $ near minimum, drives one pass gate
XMap mb m vdd vdd sg13_lv_pmos w=1u l=0.13u         $ twice the NMOS for a centred threshold
XMkn m mb vss vss sg13_lv_nmos w=0.15u l=1u         $ keeper, about a tenth of the pass gate
XMkp m mb vdd vdd sg13_lv_pmos w=0.15u l=1u         $ keeper, about a tenth of the pass gate

* slave, open while ck is high
XMsn mb ck s vss sg13_lv_nmos w=0.5u l=0.13u        $ pass gate, small clock load
XMsp mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u       $ pass gate, carries the high level
XMqn q s vss vss sg13_lv_nmos w=0.5u l=0.13u        $ output, drives the next stage or the word bus
XMqp q s vdd vdd sg13_lv_pmos w=1u l=0.13u          $ twice the NMOS for a centred threshold
XMhn s q vss vss sg13_lv_nmos w=0.15u l=1u          $ keeper, about a tenth of the pass gate
XMhp s q vdd vdd sg13_lv_pmos w=0.15u l=1u          $ keeper, about a tenth of the pass gate

.ends cmos_demux14_dff


* Four flip-flops shift d on the rising ck, and four more copy the shift register on the rising ld,
* so q0 to q3 hold four consecutive bits (q0 the oldest) for a whole word. ld rises 180 to 330 ps
* after the falling ck, and the shift outputs move about four gate delays after the rising ck, which
* puts the load edge near the middle of their 800 ps window.
.subckt cmos_demux14 d ck ld q0 q1 q2 q3 vdd vss

* local clocks
* Two inverters ahead of ckb hold the shift outputs back by two more gate delays, which the load
* hold needs at slow devices and 100 C (207 ps without them in the demux bench). ckd trails ckb
* by one gate, so at the rising ck every master is shut before any slave opens.
XMc1n ck1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u    $ light load on the shared ck
XMc1p ck1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u      $ twice the NMOS for a centred threshold
XMc2n ck2 ck1 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ delay stage
XMc2p ck2 ck1 vdd vdd sg13_lv_pmos w=1u l=0.13u     $ twice the NMOS for a centred threshold
XMc3n ckb ck2 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ drives eight pass gates and one inverter
XMc3p ckb ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u     $ twice the NMOS for a centred threshold
XMc4n ckd ckb vss vss sg13_lv_nmos w=1u l=0.13u     $ drives eight pass gates
XMc4p ckd ckb vdd vdd sg13_lv_pmos w=2u l=0.13u     $ twice the NMOS for a centred threshold
XMl1n ldb ld vss vss sg13_lv_nmos w=0.5u l=0.13u    $ drives four pass gates
XMl1p ldb ld vdd vdd sg13_lv_pmos w=1u l=0.13u      $ twice the NMOS for a centred threshold

* shift register
Xs0 d s0 ckd ckb vdd vss cmos_demux14_dff
Xs1 s0 s1 ckd ckb vdd vss cmos_demux14_dff
Xs2 s1 s2 ckd ckb vdd vss cmos_demux14_dff
Xs3 s2 s3 ckd ckb vdd vss cmos_demux14_dff

* output register
Xq0 s3 q0 ld ldb vdd vss cmos_demux14_dff
Xq1 s2 q1 ld ldb vdd vss cmos_demux14_dff
Xq2 s1 q2 ld ldb vdd vss cmos_demux14_dff
Xq3 s0 q3 ld ldb vdd vss cmos_demux14_dff

.ends cmos_demux14
