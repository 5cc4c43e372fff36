* offset_dac

.subckt offset_dac code0 code1 code2 code3 code4 code5 code6 wclk idacp idacn vdd vss bias

* word clock buffer
XMc1 ckb wclk vss vss sg13_lv_nmos w=1u l=0.13u    ; light load on wclk
XMc2 ckb wclk vdd vdd sg13_lv_pmos w=2u l=0.13u    ; twice n for equal edges
XMc3 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u      ; seven flip-flops of clock load
XMc4 ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u      ; twice n for equal edges

* strobe
* The strobe rises well after the registers have settled, q and qb alike, so every line is moved by
* the same strobe edge through equal stages. While wclk is high the output latches follow the
* registers, which keeps the code defined at dc in decks that hold wclk high.
XMd1 d1 ckb vss vss sg13_lv_nmos w=0.3u l=0.35u    ; long channel for delay
XMd2 d1 ckb vdd vdd sg13_lv_pmos w=0.6u l=0.35u    ; long channel for delay
XMd3 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.35u     ; long channel for delay
XMd4 d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.35u     ; long channel for delay
XMd5 d3 d2 vss vss sg13_lv_nmos w=1u l=0.13u       ; taper by three
XMd6 d3 d2 vdd vdd sg13_lv_pmos w=2u l=0.13u       ; twice n for equal edges
XMd7 d4 d3 vss vss sg13_lv_nmos w=3u l=0.13u       ; taper by three
XMd8 d4 d3 vdd vdd sg13_lv_pmos w=6u l=0.13u       ; twice n for equal edges
XMd9 strobe d4 vss vss sg13_lv_nmos w=8u l=0.13u   ; 53u of NAND gates on the strobe
XMd10 strobe d4 vdd vdd sg13_lv_pmos w=16u l=0.13u ; twice n for equal edges

* code register
* The registers take the lines in one bank on the rising wclk. They do not drive the switches,
* because qb comes one inverter after q, and each output is buffered once on its way to the drivers.
Xr0 code0 c0 c0b ck vdd vss pi_dff            ; one buffer unit
Xr1 code1 c1 c1b ck vdd vss pi_dff            ; one buffer unit
Xr2 code2 c2 c2b ck vdd vss pi_dff            ; one buffer unit
Xr3 code3 c3 c3b ck vdd vss pi_dff            ; one buffer unit
Xr4 code4 c4 c4b ck vdd vss pi_dff            ; one buffer unit
Xr5 code5 c5 c5b ck vdd vss pi_dff drive=2    ; two buffer units
Xr6 code6 c6 c6b ck vdd vss pi_dff drive=2    ; four buffer units

* switch drivers
* A NAND latch for each line, set or reset through a NAND of the strobe. The gate that turns on
* rises first and the other falls only after it, so each pair makes before it breaks, and both
* halves are alike, so a line turns at the same instant either way. Every stage is scaled to the
* switch gate it drives (1, 1, 1, 2, 4, 8, 16) as that many unit devices in parallel, which keeps
* the seven lines together.

* line 0, scale 1
XMia0 sq0 c0b vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 ; buffers qb for the set side, sized to settle before the strobe
XMib0 sq0 c0b vdd vdd sg13_lv_pmos w=1u l=0.13u m=1 ; twice n for equal edges
XMja0 rq0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 ; matched to XMia0
XMjb0 rq0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u m=1 ; matched to XMib0
XMsa0 setb0 strobe sx0 vss sg13_lv_nmos w=0.4u l=0.13u m=1 ; stacked pull-down
XMsb0 sx0 sq0 vss vss sg13_lv_nmos w=0.4u l=0.13u m=1 ; stacked pull-down
XMsc0 setb0 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1 ; only restores the input
XMsd0 setb0 sq0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1 ; only restores the input
XMra0 rstb0 strobe rx0 vss sg13_lv_nmos w=0.4u l=0.13u m=1 ; matched to XMsa0
XMrb0 rx0 rq0 vss vss sg13_lv_nmos w=0.4u l=0.13u m=1 ; matched to XMsb0
XMrc0 rstb0 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1 ; matched to XMsc0
XMrd0 rstb0 rq0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1 ; matched to XMsd0
XMpa0 gp0 setb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=1 ; the make edge
XMpb0 gp0 gn0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=1 ; holds the latch
XMpc0 gp0 gn0 px0 vss sg13_lv_nmos w=0.6u l=0.13u m=1 ; the break edge, after gn has risen
XMpd0 px0 setb0 vss vss sg13_lv_nmos w=0.6u l=0.13u m=1 ; stacked pull-down
XMna0 gn0 rstb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=1 ; matched to XMpa0
XMnb0 gn0 gp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=1 ; matched to XMpb0
XMnc0 gn0 gp0 nx0 vss sg13_lv_nmos w=0.6u l=0.13u m=1 ; matched to XMpc0
XMnd0 nx0 rstb0 vss vss sg13_lv_nmos w=0.6u l=0.13u m=1 ; matched to XMpd0

* line 1, scale 1
XMia1 sq1 c1b vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 ; 1 units for scale 1, as XMia0
XMib1 sq1 c1b vdd vdd sg13_lv_pmos w=1u l=0.13u m=1 ; 1 units for scale 1, as XMib0
XMja1 rq1 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 ; 1 units for scale 1, as XMja0
XMjb1 rq1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u m=1 ; 1 units for scale 1, as XMjb0
XMsa1 setb1 strobe sx1 vss sg13_lv_nmos w=0.4u l=0.13u m=1 ; scale 1, as XMsa0
XMsb1 sx1 sq1 vss vss sg13_lv_nmos w=0.4u l=0.13u m=1 ; scale 1, as XMsb0
XMsc1 setb1 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1 ; scale 1, as XMsc0
XMsd1 setb1 sq1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1 ; scale 1, as XMsd0
XMra1 rstb1 strobe rx1 vss sg13_lv_nmos w=0.4u l=0.13u m=1 ; scale 1, as XMra0
XMrb1 rx1 rq1 vss vss sg13_lv_nmos w=0.4u l=0.13u m=1 ; scale 1, as XMrb0
XMrc1 rstb1 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1 ; scale 1, as XMrc0
XMrd1 rstb1 rq1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1 ; scale 1, as XMrd0
XMpa1 gp1 setb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=1 ; scale 1, as XMpa0
XMpb1 gp1 gn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=1 ; scale 1, as XMpb0
XMpc1 gp1 gn1 px1 vss sg13_lv_nmos w=0.6u l=0.13u m=1 ; scale 1, as XMpc0
XMpd1 px1 setb1 vss vss sg13_lv_nmos w=0.6u l=0.13u m=1 ; scale 1, as XMpd0
XMna1 gn1 rstb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=1 ; scale 1, as XMna0
XMnb1 gn1 gp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=1 ; scale 1, as XMnb0
XMnc1 gn1 gp1 nx1 vss sg13_lv_nmos w=0.6u l=0.13u m=1 ; scale 1, as XMnc0
XMnd1 nx1 rstb1 vss vss sg13_lv_nmos w=0.6u l=0.13u m=1 ; scale 1, as XMnd0

* line 2, scale 1
XMia2 sq2 c2b vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 ; 1 units for scale 1, as XMia0
XMib2 sq2 c2b vdd vdd sg13_lv_pmos w=1u l=0.13u m=1 ; 1 units for scale 1, as XMib0
XMja2 rq2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 ; 1 units for scale 1, as XMja0
XMjb2 rq2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u m=1 ; 1 units for scale 1, as XMjb0
XMsa2 setb2 strobe sx2 vss sg13_lv_nmos w=0.4u l=0.13u m=1 ; scale 1, as XMsa0
XMsb2 sx2 sq2 vss vss sg13_lv_nmos w=0.4u l=0.13u m=1 ; scale 1, as XMsb0
XMsc2 setb2 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1 ; scale 1, as XMsc0
XMsd2 setb2 sq2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1 ; scale 1, as XMsd0
XMra2 rstb2 strobe rx2 vss sg13_lv_nmos w=0.4u l=0.13u m=1 ; scale 1, as XMra0
XMrb2 rx2 rq2 vss vss sg13_lv_nmos w=0.4u l=0.13u m=1 ; scale 1, as XMrb0
XMrc2 rstb2 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1 ; scale 1, as XMrc0
XMrd2 rstb2 rq2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=1 ; scale 1, as XMrd0
XMpa2 gp2 setb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=1 ; scale 1, as XMpa0
XMpb2 gp2 gn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=1 ; scale 1, as XMpb0
XMpc2 gp2 gn2 px2 vss sg13_lv_nmos w=0.6u l=0.13u m=1 ; scale 1, as XMpc0
XMpd2 px2 setb2 vss vss sg13_lv_nmos w=0.6u l=0.13u m=1 ; scale 1, as XMpd0
XMna2 gn2 rstb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=1 ; scale 1, as XMna0
XMnb2 gn2 gp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=1 ; scale 1, as XMnb0
XMnc2 gn2 gp2 nx2 vss sg13_lv_nmos w=0.6u l=0.13u m=1 ; scale 1, as XMnc0
XMnd2 nx2 rstb2 vss vss sg13_lv_nmos w=0.6u l=0.13u m=1 ; scale 1, as XMnd0

* line 3, scale 2
XMia3 sq3 c3b vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 ; 1 units for scale 2, as XMia0
XMib3 sq3 c3b vdd vdd sg13_lv_pmos w=1u l=0.13u m=1 ; 1 units for scale 2, as XMib0
XMja3 rq3 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 ; 1 units for scale 2, as XMja0
XMjb3 rq3 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u m=1 ; 1 units for scale 2, as XMjb0
XMsa3 setb3 strobe sx3 vss sg13_lv_nmos w=0.4u l=0.13u m=2 ; scale 2, as XMsa0
XMsb3 sx3 sq3 vss vss sg13_lv_nmos w=0.4u l=0.13u m=2 ; scale 2, as XMsb0
XMsc3 setb3 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=2 ; scale 2, as XMsc0
XMsd3 setb3 sq3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=2 ; scale 2, as XMsd0
XMra3 rstb3 strobe rx3 vss sg13_lv_nmos w=0.4u l=0.13u m=2 ; scale 2, as XMra0
XMrb3 rx3 rq3 vss vss sg13_lv_nmos w=0.4u l=0.13u m=2 ; scale 2, as XMrb0
XMrc3 rstb3 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=2 ; scale 2, as XMrc0
XMrd3 rstb3 rq3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=2 ; scale 2, as XMrd0
XMpa3 gp3 setb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=2 ; scale 2, as XMpa0
XMpb3 gp3 gn3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=2 ; scale 2, as XMpb0
XMpc3 gp3 gn3 px3 vss sg13_lv_nmos w=0.6u l=0.13u m=2 ; scale 2, as XMpc0
XMpd3 px3 setb3 vss vss sg13_lv_nmos w=0.6u l=0.13u m=2 ; scale 2, as XMpd0
XMna3 gn3 rstb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=2 ; scale 2, as XMna0
XMnb3 gn3 gp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=2 ; scale 2, as XMnb0
XMnc3 gn3 gp3 nx3 vss sg13_lv_nmos w=0.6u l=0.13u m=2 ; scale 2, as XMnc0
XMnd3 nx3 rstb3 vss vss sg13_lv_nmos w=0.6u l=0.13u m=2 ; scale 2, as XMnd0

* line 4, scale 4
XMia4 sq4 c4b vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 ; 1 units for scale 4, as XMia0
XMib4 sq4 c4b vdd vdd sg13_lv_pmos w=1u l=0.13u m=1 ; 1 units for scale 4, as XMib0
XMja4 rq4 c4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1 ; 1 units for scale 4, as XMja0
XMjb4 rq4 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u m=1 ; 1 units for scale 4, as XMjb0
XMsa4 setb4 strobe sx4 vss sg13_lv_nmos w=0.4u l=0.13u m=4 ; scale 4, as XMsa0
XMsb4 sx4 sq4 vss vss sg13_lv_nmos w=0.4u l=0.13u m=4 ; scale 4, as XMsb0
XMsc4 setb4 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=4 ; scale 4, as XMsc0
XMsd4 setb4 sq4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=4 ; scale 4, as XMsd0
XMra4 rstb4 strobe rx4 vss sg13_lv_nmos w=0.4u l=0.13u m=4 ; scale 4, as XMra0
XMrb4 rx4 rq4 vss vss sg13_lv_nmos w=0.4u l=0.13u m=4 ; scale 4, as XMrb0
XMrc4 rstb4 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=4 ; scale 4, as XMrc0
XMrd4 rstb4 rq4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=4 ; scale 4, as XMrd0
XMpa4 gp4 setb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=4 ; scale 4, as XMpa0
XMpb4 gp4 gn4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=4 ; scale 4, as XMpb0
XMpc4 gp4 gn4 px4 vss sg13_lv_nmos w=0.6u l=0.13u m=4 ; scale 4, as XMpc0
XMpd4 px4 setb4 vss vss sg13_lv_nmos w=0.6u l=0.13u m=4 ; scale 4, as XMpd0
XMna4 gn4 rstb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=4 ; scale 4, as XMna0
XMnb4 gn4 gp4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=4 ; scale 4, as XMnb0
XMnc4 gn4 gp4 nx4 vss sg13_lv_nmos w=0.6u l=0.13u m=4 ; scale 4, as XMnc0
XMnd4 nx4 rstb4 vss vss sg13_lv_nmos w=0.6u l=0.13u m=4 ; scale 4, as XMnd0

* line 5, scale 8
XMia5 sq5 c5b vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 ; 2 units for scale 8, as XMia0
XMib5 sq5 c5b vdd vdd sg13_lv_pmos w=1u l=0.13u m=2 ; 2 units for scale 8, as XMib0
XMja5 rq5 c5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 ; 2 units for scale 8, as XMja0
XMjb5 rq5 c5 vdd vdd sg13_lv_pmos w=1u l=0.13u m=2 ; 2 units for scale 8, as XMjb0
XMsa5 setb5 strobe sx5 vss sg13_lv_nmos w=0.4u l=0.13u m=8 ; scale 8, as XMsa0
XMsb5 sx5 sq5 vss vss sg13_lv_nmos w=0.4u l=0.13u m=8 ; scale 8, as XMsb0
XMsc5 setb5 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=8 ; scale 8, as XMsc0
XMsd5 setb5 sq5 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=8 ; scale 8, as XMsd0
XMra5 rstb5 strobe rx5 vss sg13_lv_nmos w=0.4u l=0.13u m=8 ; scale 8, as XMra0
XMrb5 rx5 rq5 vss vss sg13_lv_nmos w=0.4u l=0.13u m=8 ; scale 8, as XMrb0
XMrc5 rstb5 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=8 ; scale 8, as XMrc0
XMrd5 rstb5 rq5 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=8 ; scale 8, as XMrd0
XMpa5 gp5 setb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=8 ; scale 8, as XMpa0
XMpb5 gp5 gn5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=8 ; scale 8, as XMpb0
XMpc5 gp5 gn5 px5 vss sg13_lv_nmos w=0.6u l=0.13u m=8 ; scale 8, as XMpc0
XMpd5 px5 setb5 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 ; scale 8, as XMpd0
XMna5 gn5 rstb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=8 ; scale 8, as XMna0
XMnb5 gn5 gp5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=8 ; scale 8, as XMnb0
XMnc5 gn5 gp5 nx5 vss sg13_lv_nmos w=0.6u l=0.13u m=8 ; scale 8, as XMnc0
XMnd5 nx5 rstb5 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8 ; scale 8, as XMnd0

* line 6, scale 16
XMia6 sq6 c6b vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 ; 4 units for scale 16, as XMia0
XMib6 sq6 c6b vdd vdd sg13_lv_pmos w=1u l=0.13u m=4 ; 4 units for scale 16, as XMib0
XMja6 rq6 c6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 ; 4 units for scale 16, as XMja0
XMjb6 rq6 c6 vdd vdd sg13_lv_pmos w=1u l=0.13u m=4 ; 4 units for scale 16, as XMjb0
XMsa6 setb6 strobe sx6 vss sg13_lv_nmos w=0.4u l=0.13u m=16 ; scale 16, as XMsa0
XMsb6 sx6 sq6 vss vss sg13_lv_nmos w=0.4u l=0.13u m=16 ; scale 16, as XMsb0
XMsc6 setb6 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=16 ; scale 16, as XMsc0
XMsd6 setb6 sq6 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=16 ; scale 16, as XMsd0
XMra6 rstb6 strobe rx6 vss sg13_lv_nmos w=0.4u l=0.13u m=16 ; scale 16, as XMra0
XMrb6 rx6 rq6 vss vss sg13_lv_nmos w=0.4u l=0.13u m=16 ; scale 16, as XMrb0
XMrc6 rstb6 strobe vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=16 ; scale 16, as XMrc0
XMrd6 rstb6 rq6 vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=16 ; scale 16, as XMrd0
XMpa6 gp6 setb6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=16 ; scale 16, as XMpa0
XMpb6 gp6 gn6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=16 ; scale 16, as XMpb0
XMpc6 gp6 gn6 px6 vss sg13_lv_nmos w=0.6u l=0.13u m=16 ; scale 16, as XMpc0
XMpd6 px6 setb6 vss vss sg13_lv_nmos w=0.6u l=0.13u m=16 ; scale 16, as XMpd0
XMna6 gn6 rstb6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=16 ; scale 16, as XMna0
XMnb6 gn6 gp6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=16 ; scale 16, as XMnb0
XMnc6 gn6 gp6 nx6 vss sg13_lv_nmos w=0.6u l=0.13u m=16 ; scale 16, as XMnc0
XMnd6 nx6 rstb6 vss vss sg13_lv_nmos w=0.6u l=0.13u m=16 ; scale 16, as XMnd0

* unit reference
* One bias unit is copied into a diode of 18 cells, and every source below is made of the same
* cell. The unit current is then an eighteenth of the bias unit at every corner and temperature,
* which keeps the step in proportion to VT like the offset it cancels.
XMr pr bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ; one bias unit, 100 uA
XMpr pr pr vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4   ; 0.5 V gate drive leaves XMr 0.6 V at VDD 1.14 V
XMpc g pr vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4      ; matched to XMpr
XMg g g vss vss sg13_lv_nmos w=1u l=2u m=18        ; 18 cells, 5.6 uA each

* binary sources
XMs0 t0 g vss vss sg13_lv_nmos w=1u l=2u m=1 ; one cell
XMs1 t1 g vss vss sg13_lv_nmos w=1u l=2u m=2 ; two cells
XMs2 t2 g vss vss sg13_lv_nmos w=1u l=2u m=4 ; four cells
XMs3 t3 g vss vss sg13_lv_nmos w=1u l=2u m=8 ; eight cells
XMs4 t4 g vss vss sg13_lv_nmos w=1u l=2u m=16 ; 16 cells
XMs5 t5 g vss vss sg13_lv_nmos w=1u l=2u m=32 ; 32 cells
XMs6 t6 g vss vss sg13_lv_nmos w=1u l=2u m=64 ; 64 cells

* steering switches
XMp0 idacp gp0 t0 vss sg13_lv_nmos w=0.5u l=0.13u ; drop of a few mV at one cell
XMn0 idacn gn0 t0 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to XMp0
XMp1 idacp gp1 t1 vss sg13_lv_nmos w=0.5u l=0.13u ; drop of a few mV at two cells
XMn1 idacn gn1 t1 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to XMp1
XMp2 idacp gp2 t2 vss sg13_lv_nmos w=0.5u l=0.13u ; drop of a few mV at four cells
XMn2 idacn gn2 t2 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to XMp2
XMp3 idacp gp3 t3 vss sg13_lv_nmos w=1u l=0.13u ; width follows the bit to hold the drop
XMn3 idacn gn3 t3 vss sg13_lv_nmos w=1u l=0.13u ; matched to XMp3
XMp4 idacp gp4 t4 vss sg13_lv_nmos w=2u l=0.13u ; width follows the bit to hold the drop
XMn4 idacn gn4 t4 vss sg13_lv_nmos w=2u l=0.13u ; matched to XMp4
XMp5 idacp gp5 t5 vss sg13_lv_nmos w=4u l=0.13u ; width follows the bit to hold the drop
XMn5 idacn gn5 t5 vss sg13_lv_nmos w=4u l=0.13u ; matched to XMp5
XMp6 idacp gp6 t6 vss sg13_lv_nmos w=8u l=0.13u ; width follows the bit to hold the drop
XMn6 idacn gn6 t6 vss sg13_lv_nmos w=8u l=0.13u ; matched to XMp6

* centre cell
* One extra cell always goes to idacn, so code 64 gives zero differential current and the
* codes span -128 to +126 cells.
XMs7 t7 g vss vss sg13_lv_nmos w=1u l=2u m=1 ; one cell
XMn7 idacn vdd t7 vss sg13_lv_nmos w=0.5u l=0.13u ; always on, same drop as XMn0

.ends offset_dac
