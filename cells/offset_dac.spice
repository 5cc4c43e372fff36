* offset_dac

.subckt offset_dac code0 code1 code2 code3 code4 code5 code6 wclk idacp idacn vdd vss bias

* word clock buffer
XMc1 ckb wclk vss vss sg13_lv_nmos w=1u l=0.13u    ; light load on wclk
XMc2 ckb wclk vdd vdd sg13_lv_pmos w=2u l=0.13u    ; twice n for equal edges
XMc3 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u      ; seven flip-flops of clock load
XMc4 ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u      ; twice n for equal edges

* code register
* The lines are taken in one bank on the word clock so that a tracking step that moves several bits
* (63 to 64) reaches every switch at once. A line that lagged would flash a code up to 32 mV away.
Xr0 code0 c0 c0b ck vdd vss pi_dff            ; drives 0.5u of switch gate
Xr1 code1 c1 c1b ck vdd vss pi_dff            ; drives 0.5u of switch gate
Xr2 code2 c2 c2b ck vdd vss pi_dff            ; drives 0.5u of switch gate
Xr3 code3 c3 c3b ck vdd vss pi_dff            ; drives 1u of switch gate
Xr4 code4 c4 c4b ck vdd vss pi_dff            ; drives 2u of switch gate
Xr5 code5 c5 c5b ck vdd vss pi_dff            ; drives 4u of switch gate
Xr6 code6 c6 c6b ck vdd vss pi_dff drive=2    ; drives 8u of switch gate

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
XMp0 idacp c0 t0 vss sg13_lv_nmos w=0.5u l=0.13u ; drop of a few mV at one cell
XMn0 idacn c0b t0 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to XMp0
XMp1 idacp c1 t1 vss sg13_lv_nmos w=0.5u l=0.13u ; drop of a few mV at two cells
XMn1 idacn c1b t1 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to XMp1
XMp2 idacp c2 t2 vss sg13_lv_nmos w=0.5u l=0.13u ; drop of a few mV at four cells
XMn2 idacn c2b t2 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to XMp2
XMp3 idacp c3 t3 vss sg13_lv_nmos w=1u l=0.13u ; width follows the bit to hold the drop
XMn3 idacn c3b t3 vss sg13_lv_nmos w=1u l=0.13u ; matched to XMp3
XMp4 idacp c4 t4 vss sg13_lv_nmos w=2u l=0.13u ; width follows the bit to hold the drop
XMn4 idacn c4b t4 vss sg13_lv_nmos w=2u l=0.13u ; matched to XMp4
XMp5 idacp c5 t5 vss sg13_lv_nmos w=4u l=0.13u ; width follows the bit to hold the drop
XMn5 idacn c5b t5 vss sg13_lv_nmos w=4u l=0.13u ; matched to XMp5
XMp6 idacp c6 t6 vss sg13_lv_nmos w=8u l=0.13u ; width follows the bit to hold the drop
XMn6 idacn c6b t6 vss sg13_lv_nmos w=8u l=0.13u ; matched to XMp6

* centre cell
* One extra cell always goes to idacn, so code 64 gives zero differential current and the
* codes span -128 to +126 cells.
XMs7 t7 g vss vss sg13_lv_nmos w=1u l=2u m=1 ; one cell
XMn7 idacn vdd t7 vss sg13_lv_nmos w=0.5u l=0.13u ; always on, same drop as XMn0

.ends offset_dac
