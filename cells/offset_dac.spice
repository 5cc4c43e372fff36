* offset_dac

.subckt offset_dac code0 code1 code2 code3 code4 code5 wclk idacp idacn vdd vss bias
* The unit source is w=0.5u l=1.5u against the 10u/0.5u reference. By W/L that is 1/60, but short-channel
* effects make it about 1/46 (2.2 uA typical). The trim loop learns the actual slope from a code sweep.

* word clock buffer
XMc1 ckb wclk vss vss sg13_lv_nmos w=1u l=0.13u    ; light load on wclk
XMc2 ckb wclk vdd vdd sg13_lv_pmos w=2u l=0.13u    ; twice n for equal edges
XMc3 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u      ; six flip-flops of clock load
XMc4 ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u      ; twice n for equal edges

* code register
* The lines are taken in one bank on the word clock so that a tracking step that moves several bits
* (31 to 32) reaches every switch at once. A line that lagged would flash a code up to 16 mV away.
Xr0 code0 c0 c0b ck vdd vss pi_dff      ; drives 0.5u of switch gate
Xr1 code1 c1 c1b ck vdd vss pi_dff      ; drives 0.5u of switch gate
Xr2 code2 c2 c2b ck vdd vss pi_dff      ; drives 1u of switch gate
Xr3 code3 c3 c3b ck vdd vss pi_dff      ; drives 2u of switch gate
Xr4 code4 c4 c4b ck vdd vss pi_dff      ; drives 4u of switch gate
Xr5 code5 c5 c5b ck vdd vss pi_dff      ; drives 8u of switch gate

* binary sources
XMs0 t0 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=1 ; one unit, long channel for matching
XMs1 t1 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=2 ; two units
XMs2 t2 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=4 ; four units
XMs3 t3 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=8 ; eight units
XMs4 t4 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=16 ; 16 units
XMs5 t5 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=32 ; 32 units

* steering switches
XMp0 idacp c0 t0 vss sg13_lv_nmos w=0.5u l=0.13u ; drop of a few mV at one unit
XMn0 idacn c0b t0 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to XMp0
XMp1 idacp c1 t1 vss sg13_lv_nmos w=0.5u l=0.13u ; drop of a few mV at two units
XMn1 idacn c1b t1 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to XMp1
XMp2 idacp c2 t2 vss sg13_lv_nmos w=1u l=0.13u ; width follows the bit to hold the drop
XMn2 idacn c2b t2 vss sg13_lv_nmos w=1u l=0.13u ; matched to XMp2
XMp3 idacp c3 t3 vss sg13_lv_nmos w=2u l=0.13u ; width follows the bit to hold the drop
XMn3 idacn c3b t3 vss sg13_lv_nmos w=2u l=0.13u ; matched to XMp3
XMp4 idacp c4 t4 vss sg13_lv_nmos w=4u l=0.13u ; width follows the bit to hold the drop
XMn4 idacn c4b t4 vss sg13_lv_nmos w=4u l=0.13u ; matched to XMp4
XMp5 idacp c5 t5 vss sg13_lv_nmos w=8u l=0.13u ; width follows the bit to hold the drop
XMn5 idacn c5b t5 vss sg13_lv_nmos w=8u l=0.13u ; matched to XMp5

* centre unit
* One extra unit always goes to idacn, so code 32 gives zero differential current and the
* codes span -64 to +62 units.
XMs6 t6 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=1 ; one unit
XMn6 idacn vdd t6 vss sg13_lv_nmos w=0.5u l=0.13u ; always on, same drop as XMn0

.ends offset_dac
