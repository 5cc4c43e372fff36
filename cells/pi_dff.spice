* pi_dff

.subckt pi_dff d q qb ck vdd vss drive=1
* Static master-slave register on the rising edge of ck, transmission gates with
* clocked feedback. The slave loop closes through the output inverters, so qb is
* the slave's feedback node and the cell needs only one clock inverter of its own.
* At dc one of the two latches is bistable, so a deck that wants a known code from
* its operating point sets nodesets x = not d, y = d and z = not d. The internal
* names and levels are those of the older dynamic cell, because benches and the
* fit already set them.

* local clock
XM1 ckn ck vss vss sg13_lv_nmos w=0.3u l=0.13u      ; four gates of 0.3u
XM2 ckn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; twice n for equal edges

* master, open while ck is low
XM3 d ckn y vss sg13_lv_nmos w=0.3u l=0.13u         ; a word to settle
XM4 d ck y vdd sg13_lv_pmos w=0.3u l=0.13u          ; a word to settle
XM5 x y vss vss sg13_lv_nmos w=0.3u l=0.13u         ; drives the slave gate and z
XM6 x y vdd vdd sg13_lv_pmos w=0.6u l=0.13u         ; twice n for equal edges
XM7 keep x vss vss sg13_lv_nmos w=0.15u l=0.13u     ; keeper only, kit minimum
XM8 keep x vdd vdd sg13_lv_pmos w=0.15u l=0.13u     ; keeper only, kit minimum
XM9 keep ck y vss sg13_lv_nmos w=0.15u l=0.13u      ; keeper only, kit minimum
XM10 keep ckn y vdd sg13_lv_pmos w=0.15u l=0.13u    ; keeper only, kit minimum

* slave, open while ck is high
XM11 x ck z vss sg13_lv_nmos w=0.3u l=0.13u         ; charges the output gates in well under a word
XM12 x ckn z vdd sg13_lv_pmos w=0.3u l=0.13u        ; charges the output gates in well under a word
XM13 qb ckn z vss sg13_lv_nmos w=0.15u l=0.13u      ; keeper only, kit minimum
XM14 qb ck z vdd sg13_lv_pmos w=0.15u l=0.13u       ; keeper only, kit minimum

* outputs
XM15 q z vss vss sg13_lv_nmos w={0.5u*drive} l=0.13u    ; scaled to the switch gates it drives
XM16 q z vdd vdd sg13_lv_pmos w={1u*drive} l=0.13u      ; twice n for equal edges
XM17 qb q vss vss sg13_lv_nmos w={0.5u*drive} l=0.13u   ; scaled to the switch gates it drives
XM18 qb q vdd vdd sg13_lv_pmos w={1u*drive} l=0.13u     ; twice n for equal edges

.ends pi_dff
