* cmos_div4

.subckt cmos_div4 ck out vdd vss

* local clocks
* The flip-flops take ck itself as the true clock. A second local inverter would put another
* 50 ps between the falling ck and wclk, and that comes straight off the load hold margin.
XMc1n ckb ck vss vss sg13_lv_nmos w=1u l=0.13u         $ same input load as one demux bank
XMc1p ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2    $ twice the NMOS for a centred threshold

* The count is held in a and b, which change on the falling ck (a <= not b, b <= a), and out
* follows a. All four states lie on the count cycle. To start in a chosen state, give a and its
* master am one level and b and bm another, e.g. .ic v(x.a)=0 v(x.am)=0 v(x.b)={vdd} v(x.bm)={vdd}.

* flip-flop a, master open while ck is high
XMam1n bb ck am vss sg13_lv_nmos w=0.5u l=0.13u        $ pass gate, small clock load
XMam1p bb ckb am vdd sg13_lv_pmos w=0.5u l=0.13u       $ pass gate, small clock load
XMam2n amb am vss vss sg13_lv_nmos w=1u l=0.13u        $ fast slave update after the falling ck
XMam2p amb am vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   $ twice the NMOS for a centred threshold
XMam3n amf amb vss vss sg13_lv_nmos w=0.3u l=0.13u     $ weak keeper
XMam3p amf amb vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ weak keeper
XMam4n amf ckb am vss sg13_lv_nmos w=0.3u l=0.13u      $ keeper switch, off while the latch is open
XMam4p amf ck am vdd sg13_lv_pmos w=0.3u l=0.13u       $ keeper switch, off while the latch is open
XMas1n amb ckb as vss sg13_lv_nmos w=1u l=0.13u        $ wide, the count edge sets the wclk delay
XMas1p amb ck as vdd sg13_lv_pmos w=1u l=0.13u         $ wide, the count edge sets the wclk delay
XMas2n a as vss vss sg13_lv_nmos w=0.5u l=0.13u        $ drives flip-flop b only
XMas2p a as vdd vdd sg13_lv_pmos w=1u l=0.13u          $ twice the NMOS for a centred threshold
XMas3n asf a vss vss sg13_lv_nmos w=0.3u l=0.13u       $ weak keeper
XMas3p asf a vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ weak keeper
XMas4n asf ck as vss sg13_lv_nmos w=0.3u l=0.13u       $ keeper switch, off while the latch is open
XMas4p asf ckb as vdd sg13_lv_pmos w=0.3u l=0.13u      $ keeper switch, off while the latch is open

* flip-flop b, master open while ck is high
XMbm1n a ck bm vss sg13_lv_nmos w=0.5u l=0.13u         $ pass gate, small clock load
XMbm1p a ckb bm vdd sg13_lv_pmos w=0.5u l=0.13u        $ pass gate, small clock load
XMbm2n bmb bm vss vss sg13_lv_nmos w=1u l=0.13u        $ fast slave update after the falling ck
XMbm2p bmb bm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   $ twice the NMOS for a centred threshold
XMbm3n bmf bmb vss vss sg13_lv_nmos w=0.3u l=0.13u     $ weak keeper
XMbm3p bmf bmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ weak keeper
XMbm4n bmf ckb bm vss sg13_lv_nmos w=0.3u l=0.13u      $ keeper switch, off while the latch is open
XMbm4p bmf ck bm vdd sg13_lv_pmos w=0.3u l=0.13u       $ keeper switch, off while the latch is open
XMbs1n bmb ckb bs vss sg13_lv_nmos w=1u l=0.13u        $ wide, the count edge sets the wclk delay
XMbs1p bmb ck bs vdd sg13_lv_pmos w=1u l=0.13u         $ wide, the count edge sets the wclk delay
XMbs2n b bs vss vss sg13_lv_nmos w=0.5u l=0.13u        $ drives the inverter for a
XMbs2p b bs vdd vdd sg13_lv_pmos w=1u l=0.13u          $ twice the NMOS for a centred threshold
XMbs3n bsf b vss vss sg13_lv_nmos w=0.3u l=0.13u       $ weak keeper
XMbs3p bsf b vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ weak keeper
XMbs4n bsf ck bs vss sg13_lv_nmos w=0.3u l=0.13u       $ keeper switch, off while the latch is open
XMbs4p bsf ckb bs vdd sg13_lv_pmos w=0.3u l=0.13u      $ keeper switch, off while the latch is open

* twist
XMtn bb b vss vss sg13_lv_nmos w=0.5u l=0.13u          $ near minimum, drives one pass gate
XMtp bb b vdd vdd sg13_lv_pmos w=1u l=0.13u            $ twice the NMOS for a centred threshold

* wclk driver
* The chain starts at the slave node as, one gate earlier than a, to gain load hold margin.
XMo1n o1 as vss vss sg13_lv_nmos w=1.5u l=0.13u        $ fan-out of four from the flip-flop
XMo1p o1 as vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     $ twice the NMOS for a centred threshold
XMo2n o2 o1 vss vss sg13_lv_nmos w=6u l=0.13u ng=4     $ fan-out of four
XMo2p o2 o1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8    $ twice the NMOS for a centred threshold
XMo3n out o2 vss vss sg13_lv_nmos w=32u l=0.13u ng=16  $ 0.5 pF of banks and logic plus wire
XMo3p out o2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32  $ twice the NMOS for a centred threshold

.ends cmos_div4
