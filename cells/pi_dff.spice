* pi_dff

.subckt pi_dff d q qb ck vdd vss drive=1

* True single-phase clock flip-flop, chosen over a pass-gate master-slave
* because it has fewer devices and the lines change at most once a word.
* Its state is dynamic. With the clock stopped high, an operating point finds
* q = d through leakage, and with it stopped low q = 0 whatever d is.
XM1 p1 d vdd vdd sg13_lv_pmos w=1u l=0.13u       ; minimum, a word to settle
XM2 x ck p1 vdd sg13_lv_pmos w=1u l=0.13u       ; matches XM1 in the stack
XM3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u      ; minimum
XM4 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u       ; precharge, minimum
XM5 y x n1 vss sg13_lv_nmos w=1u l=0.13u         ; stacked, twice minimum
XM6 n1 ck vss vss sg13_lv_nmos w=1u l=0.13u      ; stacked, twice minimum
XM7 z y vdd vdd sg13_lv_pmos w=1u l=0.13u        ; minimum
XM8 z ck n2 vss sg13_lv_nmos w=1u l=0.13u        ; stacked, twice minimum
XM9 n2 y vss vss sg13_lv_nmos w=1u l=0.13u       ; stacked, twice minimum

* outputs
XM10 q z vss vss sg13_lv_nmos w={0.5u*drive} l=0.13u    ; scaled to the switch gates it drives
XM11 q z vdd vdd sg13_lv_pmos w={1u*drive} l=0.13u      ; twice n for equal edges
XM12 qb q vss vss sg13_lv_nmos w={0.5u*drive} l=0.13u   ; scaled to the switch gates it drives
XM13 qb q vdd vdd sg13_lv_pmos w={1u*drive} l=0.13u     ; twice n for equal edges

.ends pi_dff
