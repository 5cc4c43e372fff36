* cmos_div4

* line drivers
* gk is two gates behind ck and gkb one, so the NAND2 that drives gkb is sized as slow as the NAND2
* and inverter that drive gk. The lines then cross together and a bank's master and slave are never
* both open for long while d moves.
.subckt cmos_div4_line ck x y g gb vdd vss scale=1
XMwn1 w x vss vss sg13_lv_nmos w=1u l=0.13u                    $ window decode, settles while ck is low
XMwn2 w y vss vss sg13_lv_nmos w=1u l=0.13u                    $ window decode, settles while ck is low
XMwp1 w x wp vdd sg13_lv_pmos w=4u l=0.13u ng=2                $ series pair, drives two NAND2 inputs
XMwp2 wp y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2              $ series pair, drives two NAND2 inputs
XMan1 n ck ns vss sg13_lv_nmos w={5u*scale} l=0.13u ng=2       $ ck next to the output, ns is empty before it
XMan2 ns w vss vss sg13_lv_nmos w={5u*scale} l=0.13u ng=2      $ series pair, fan-out of three
XMap1 n ck vdd vdd sg13_lv_pmos w={4u*scale} l=0.13u ng=2      $ ends the pulse
XMap2 n w vdd vdd sg13_lv_pmos w=0.5u l=0.13u                  $ holds n high outside the window
XMgn g n vss vss sg13_lv_nmos w={6u*scale} l=0.13u ng=2        $ sixteen banks and 300 um of wire
XMgp g n vdd vdd sg13_lv_pmos w={10u*scale} l=0.13u ng=4       $ fast rise on the capture edge
XMbn1 gb ck gbs vss sg13_lv_nmos w={4.8u*scale} l=0.13u ng=2   $ series pair, as slow as the gk path
XMbn2 gbs w vss vss sg13_lv_nmos w={4.8u*scale} l=0.13u ng=2   $ series pair, as slow as the gk path
XMbp1 gb ck vdd vdd sg13_lv_pmos w={4.8u*scale} l=0.13u ng=2   $ ends the pulse, as slow as the gk path
XMbp2 gb w vdd vdd sg13_lv_pmos w=0.5u l=0.13u                 $ holds the line high outside the window
.ends cmos_div4_line

* A 2-bit Johnson counter on the falling ck selects one ck period in four for each gated capture
* clock, and wclk follows a. Each gk is ckd, a copy of ck two gates late, inside its window, and gk
* and gkb are each driven once to all sixteen banks.
.subckt cmos_div4 ck wclk g0 g1 g2 g3 g0b g1b g2b g3b vdd vss

* local clocks
* The line drivers take ck two gates late, as ckd, so a window decoded after the falling ck has the
* low half of ck and that delay to settle. The banks delay d by about as much.
XMc1n ckb ck vss vss sg13_lv_nmos w=2u l=0.13u ng=2    $ opens the slaves soon after the falling ck
XMc1p ckb ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    $ twice the NMOS for a centred threshold
XMc2n ckn ck vss vss sg13_lv_nmos w=3u l=0.13u ng=2    $ fan-out of three to the ckd driver
XMc2p ckn ck vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2    $ twice the NMOS for a centred threshold
XMc3n ckd ckn vss vss sg13_lv_nmos w=10u l=0.13u ng=4  $ eight NAND2 inputs, about 130 fF
XMc3p ckd ckn vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8  $ twice the NMOS for a centred threshold

* The count is held in a and b, which change on the falling ck (a <= not b, b <= a), and wclk
* follows a. All four states lie on the count cycle. To start in a chosen state, give a and its
* master am one level and b and bm another, e.g. .ic v(x.a)=0 v(x.am)=0 v(x.b)={vdd} v(x.bm)={vdd}.

* flip-flop a, master open while ck is high
XMam1n bb ck am vss sg13_lv_nmos w=0.5u l=0.13u        $ pass gate, small clock load
XMam1p bb ckb am vdd sg13_lv_pmos w=0.5u l=0.13u       $ pass gate, small clock load
XMam2n amb am vss vss sg13_lv_nmos w=2u l=0.13u ng=2   $ fast slave update after the falling ck
XMam2p amb am vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ twice the NMOS for a centred threshold
XMam3n amf amb vss vss sg13_lv_nmos w=0.3u l=0.13u     $ weak keeper
XMam3p amf amb vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ weak keeper
XMam4n amf ckb am vss sg13_lv_nmos w=0.3u l=0.13u      $ keeper switch, off while the latch is open
XMam4p amf ck am vdd sg13_lv_pmos w=0.3u l=0.13u       $ keeper switch, off while the latch is open
XMas1n amb ckb as vss sg13_lv_nmos w=2u l=0.13u        $ wide, the count edge sets the window settle
XMas1p amb ck as vdd sg13_lv_pmos w=2u l=0.13u         $ wide, the count edge sets the window settle
XMas2n a as vss vss sg13_lv_nmos w=2u l=0.13u ng=2     $ drives flip-flop b and two window gates
XMas2p a as vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ twice the NMOS for a centred threshold
XMas3n asf a vss vss sg13_lv_nmos w=0.3u l=0.13u       $ weak keeper
XMas3p asf a vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ weak keeper
XMas4n asf ck as vss sg13_lv_nmos w=0.3u l=0.13u       $ keeper switch, off while the latch is open
XMas4p asf ckb as vdd sg13_lv_pmos w=0.3u l=0.13u      $ keeper switch, off while the latch is open

* flip-flop b, master open while ck is high
XMbm1n a ck bm vss sg13_lv_nmos w=0.5u l=0.13u         $ pass gate, small clock load
XMbm1p a ckb bm vdd sg13_lv_pmos w=0.5u l=0.13u        $ pass gate, small clock load
XMbm2n bmb bm vss vss sg13_lv_nmos w=2u l=0.13u ng=2   $ fast slave update after the falling ck
XMbm2p bmb bm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ twice the NMOS for a centred threshold
XMbm3n bmf bmb vss vss sg13_lv_nmos w=0.3u l=0.13u     $ weak keeper
XMbm3p bmf bmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ weak keeper
XMbm4n bmf ckb bm vss sg13_lv_nmos w=0.3u l=0.13u      $ keeper switch, off while the latch is open
XMbm4p bmf ck bm vdd sg13_lv_pmos w=0.3u l=0.13u       $ keeper switch, off while the latch is open
XMbs1n bmb ckb bs vss sg13_lv_nmos w=2u l=0.13u        $ wide, the count edge sets the window settle
XMbs1p bmb ck bs vdd sg13_lv_pmos w=2u l=0.13u         $ wide, the count edge sets the window settle
XMbs2n b bs vss vss sg13_lv_nmos w=2u l=0.13u ng=2     $ drives two window gates and the twist
XMbs2p b bs vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ twice the NMOS for a centred threshold
XMbs3n bsf b vss vss sg13_lv_nmos w=0.3u l=0.13u       $ weak keeper
XMbs3p bsf b vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ weak keeper
XMbs4n bsf ck bs vss sg13_lv_nmos w=0.3u l=0.13u       $ keeper switch, off while the latch is open
XMbs4p bsf ckb bs vdd sg13_lv_pmos w=0.3u l=0.13u      $ keeper switch, off while the latch is open

* twist
XMtn bb b vss vss sg13_lv_nmos w=0.5u l=0.13u          $ near minimum, drives one pass gate
XMtp bb b vdd vdd sg13_lv_pmos w=1u l=0.13u            $ twice the NMOS for a centred threshold

* gated lines, w0 = 11, w1 = 01, w2 = 00, w3 = 10 in a b
* The windows are decoded from the slave nodes as and bs for the complements of a and b, one gate
* earlier than an inverter after a and b, so they settle sooner after the falling ck.
Xl0 ckd as bs g0 g0b vdd vss cmos_div4_line scale=1
Xl1 ckd a bs g1 g1b vdd vss cmos_div4_line scale=1
* g2 and g2b also clock the two output latches of every bank, about 1.4 times the load of the other
* lines, so their drivers are scaled by 1.5 to arrive with the others.
Xl2 ckd a b g2 g2b vdd vss cmos_div4_line scale=1.5
Xl3 ckd as b g3 g3b vdd vss cmos_div4_line scale=1

* wclk driver
* The chain starts at the slave node as, one gate earlier than a.
XMo1n o1 as vss vss sg13_lv_nmos w=1.5u l=0.13u        $ fan-out of four from the flip-flop
XMo1p o1 as vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     $ twice the NMOS for a centred threshold
XMo2n o2 o1 vss vss sg13_lv_nmos w=6u l=0.13u ng=4     $ fan-out of four
XMo2p o2 o1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8    $ twice the NMOS for a centred threshold
XMo3n wclk o2 vss vss sg13_lv_nmos w=32u l=0.13u ng=16 $ logic, registers and wire
XMo3p wclk o2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32 $ twice the NMOS for a centred threshold

.ends cmos_div4
