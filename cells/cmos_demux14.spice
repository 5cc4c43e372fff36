* cmos_demux14

* Flip-flop of two transmission-gate latches with no keeper. On a gated clock the slave holds its
* charge for 2.8 ns between pulses, and at dc the flip-flop has a single state.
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


* Capture flip-flop k takes d on the rising gk, one ck period in four, and holds bit k of the word for
* a whole word (q0 the oldest). q2 and q3 come straight from their flip-flops. Bits 0 and 1 pass a
* latch that is open while g2 is high, so all four outputs stand still together around the falling wclk.
.subckt cmos_demux14 d g0 g1 g2 g3 g0b g1b g2b g3b q0 q1 q2 q3 vdd vss

* data buffer
* Two inverters hold d back behind the gated clocks, which arrive later than a local clock would,
* and load the converter with one gate instead of four masters.
XMd1n db1 d vss vss sg13_lv_nmos w=0.5u l=0.35u     $ long channel for delay, one gate on the converter
XMd1p db1 d vdd vdd sg13_lv_pmos w=1u l=0.35u       $ twice the NMOS for a centred threshold
XMd2n db db1 vss vss sg13_lv_nmos w=0.5u l=0.35u    $ long channel for delay, drives four masters
XMd2p db db1 vdd vdd sg13_lv_pmos w=1u l=0.35u      $ twice the NMOS for a centred threshold

* capture flip-flops
Xc0 db c0 g0 g0b vdd vss cmos_demux14_dff
Xc1 db c1 g1 g1b vdd vss cmos_demux14_dff
Xc2 db q2 g2 g2b vdd vss cmos_demux14_dff
Xc3 db q3 g3 g3b vdd vss cmos_demux14_dff

* output latches for bits 0 and 1
* Two inverters behind the pass gate keep the bit's polarity, so the word map is the same for all four
* outputs.
XMl0n c0 g2 l0 vss sg13_lv_nmos w=0.5u l=0.13u      $ pass gate, small load on g2
XMl0p c0 g2b l0 vdd sg13_lv_pmos w=0.5u l=0.13u     $ pass gate, balances the NMOS feedthrough
XMi0n l0b l0 vss vss sg13_lv_nmos w=0.5u l=0.13u    $ near minimum, one gate of load
XMi0p l0b l0 vdd vdd sg13_lv_pmos w=1u l=0.13u      $ twice the NMOS for a centred threshold
XMo0n q0 l0b vss vss sg13_lv_nmos w=0.5u l=0.13u    $ output, as strong as a flip-flop's
XMo0p q0 l0b vdd vdd sg13_lv_pmos w=1u l=0.13u      $ twice the NMOS for a centred threshold
XMl1n c1 g2 l1 vss sg13_lv_nmos w=0.5u l=0.13u      $ pass gate, small load on g2
XMl1p c1 g2b l1 vdd sg13_lv_pmos w=0.5u l=0.13u     $ pass gate, balances the NMOS feedthrough
XMi1n l1b l1 vss vss sg13_lv_nmos w=0.5u l=0.13u    $ near minimum, one gate of load
XMi1p l1b l1 vdd vdd sg13_lv_pmos w=1u l=0.13u      $ twice the NMOS for a centred threshold
XMo1n q1 l1b vss vss sg13_lv_nmos w=0.5u l=0.13u    $ output, as strong as a flip-flop's
XMo1p q1 l1b vdd vdd sg13_lv_pmos w=1u l=0.13u      $ twice the NMOS for a centred threshold

.ends cmos_demux14
