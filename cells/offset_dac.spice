* offset_dac

.subckt offset_dac code0 code1 code2 code3 code4 code5 idacp idacn vdd vss bias
* The unit source is w=0.5u l=1.5u against the 10u/0.5u reference. By W/L that is 1/60, but short-channel
* effects make it about 1/46 (2.2 uA typical). The trim loop learns the actual slope from a code sweep.

* code inverters
XMip0 codeb0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static line, minimum size
XMin0 codeb0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static line, minimum size
XMip1 codeb1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static line, minimum size
XMin1 codeb1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static line, minimum size
XMip2 codeb2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static line, minimum size
XMin2 codeb2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static line, minimum size
XMip3 codeb3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static line, minimum size
XMin3 codeb3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static line, minimum size
XMip4 codeb4 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static line, minimum size
XMin4 codeb4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static line, minimum size
XMip5 codeb5 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static line, minimum size
XMin5 codeb5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static line, minimum size

* binary sources
XMs0 t0 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=1 ; one unit, long channel for matching
XMs1 t1 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=2 ; two units
XMs2 t2 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=4 ; four units
XMs3 t3 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=8 ; eight units
XMs4 t4 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=16 ; 16 units
XMs5 t5 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=32 ; 32 units

* steering switches
XMp0 idacp code0 t0 vss sg13_lv_nmos w=0.5u l=0.13u ; drop of a few mV at one unit
XMn0 idacn codeb0 t0 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to XMp0
XMp1 idacp code1 t1 vss sg13_lv_nmos w=0.5u l=0.13u ; drop of a few mV at two units
XMn1 idacn codeb1 t1 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to XMp1
XMp2 idacp code2 t2 vss sg13_lv_nmos w=1u l=0.13u ; width follows the bit to hold the drop
XMn2 idacn codeb2 t2 vss sg13_lv_nmos w=1u l=0.13u ; matched to XMp2
XMp3 idacp code3 t3 vss sg13_lv_nmos w=2u l=0.13u ; width follows the bit to hold the drop
XMn3 idacn codeb3 t3 vss sg13_lv_nmos w=2u l=0.13u ; matched to XMp3
XMp4 idacp code4 t4 vss sg13_lv_nmos w=4u l=0.13u ; width follows the bit to hold the drop
XMn4 idacn codeb4 t4 vss sg13_lv_nmos w=4u l=0.13u ; matched to XMp4
XMp5 idacp code5 t5 vss sg13_lv_nmos w=8u l=0.13u ; width follows the bit to hold the drop
XMn5 idacn codeb5 t5 vss sg13_lv_nmos w=8u l=0.13u ; matched to XMp5

* centre unit
* One extra unit always goes to idacn, so code 32 gives zero differential current and the
* codes span -64 to +62 units.
XMs6 t6 bias vss vss sg13_lv_nmos w=0.5u l=1.5u m=1 ; one unit
XMn6 idacn vdd t6 vss sg13_lv_nmos w=0.5u l=0.13u ; always on, same drop as XMn0

.ends offset_dac
