* pi

.subckt pi ip in qp qn sign0 sign1
+ unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+ unit8 unit9 unit10 unit11 unit12 unit13 unit14 unit15
+ wclk outp outn vcc vdd vss bias

* word clock buffer
XMc1 ckb wclk vss vss sg13_lv_nmos w=1u l=0.13u    ; light load on wclk
XMc2 ckb wclk vdd vdd sg13_lv_pmos w=2u l=0.13u    ; twice n for equal edges
XMc3 ck ckb vss vss sg13_lv_nmos w=4u l=0.13u      ; 18 flip-flops of clock load
XMc4 ck ckb vdd vdd sg13_lv_pmos w=8u l=0.13u      ; twice n for equal edges

* control register
Xrs0 sign0 s0 s0b ck vdd vss pi_dff drive=4        ; drives a 64u switch gate
Xrs1 sign1 s1 s1b ck vdd vss pi_dff drive=4        ; drives a 64u switch gate
Xru0 unit0 u0 u0b ck vdd vss pi_dff      ; drives 6u of switch gate
Xru1 unit1 u1 u1b ck vdd vss pi_dff      ; drives 4u of switch gate
Xru2 unit2 u2 u2b ck vdd vss pi_dff      ; drives 4u of switch gate
Xru3 unit3 u3 u3b ck vdd vss pi_dff      ; drives 4u of switch gate
Xru4 unit4 u4 u4b ck vdd vss pi_dff      ; drives 4u of switch gate
Xru5 unit5 u5 u5b ck vdd vss pi_dff      ; drives 4u of switch gate
Xru6 unit6 u6 u6b ck vdd vss pi_dff      ; drives 2u of switch gate
Xru7 unit7 u7 u7b ck vdd vss pi_dff      ; drives 4u of switch gate
Xru8 unit8 u8 u8b ck vdd vss pi_dff      ; drives 4u of switch gate
Xru9 unit9 u9 u9b ck vdd vss pi_dff      ; drives 2u of switch gate
Xru10 unit10 u10 u10b ck vdd vss pi_dff    ; drives 4u of switch gate
Xru11 unit11 u11 u11b ck vdd vss pi_dff    ; drives 4u of switch gate
Xru12 unit12 u12 u12b ck vdd vss pi_dff    ; drives 4u of switch gate
Xru13 unit13 u13 u13b ck vdd vss pi_dff    ; drives 4u of switch gate
Xru14 unit14 u14 u14b ck vdd vss pi_dff    ; drives 4u of switch gate
Xru15 unit15 u15 u15b ck vdd vss pi_dff    ; drives 6u of switch gate

* Unit weights follow tan(k pi/32) in whole 100 uA sinks. The steering
* switches scale with the weight so every sink sees the same drain voltage.
XMs0 t0 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=3   ; 300 uA, tangent weight
XMi0 ti u0b t0 vss sg13_lv_nmos w=2u l=0.13u m=3          ; 2u per 100 uA, 30 mV drop
XMq0 tq u0 t0 vss sg13_lv_nmos w=2u l=0.13u m=3          ; 2u per 100 uA, 30 mV drop
XMs1 t1 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA, tangent weight
XMi1 ti u1b t1 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMq1 tq u1 t1 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMs2 t2 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA, tangent weight
XMi2 ti u2b t2 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMq2 tq u2 t2 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMs3 t3 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA, tangent weight
XMi3 ti u3b t3 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMq3 tq u3 t3 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMs4 t4 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA, tangent weight
XMi4 ti u4b t4 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMq4 tq u4 t4 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMs5 t5 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA, tangent weight
XMi5 ti u5b t5 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMq5 tq u5 t5 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMs6 t6 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1   ; 100 uA, tangent weight
XMi6 ti u6b t6 vss sg13_lv_nmos w=2u l=0.13u m=1          ; 2u per 100 uA, 30 mV drop
XMq6 tq u6 t6 vss sg13_lv_nmos w=2u l=0.13u m=1          ; 2u per 100 uA, 30 mV drop
XMs7 t7 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA, tangent weight
XMi7 ti u7b t7 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMq7 tq u7 t7 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMs8 t8 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA, tangent weight
XMi8 ti u8b t8 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMq8 tq u8 t8 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMs9 t9 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1   ; 100 uA, tangent weight
XMi9 ti u9b t9 vss sg13_lv_nmos w=2u l=0.13u m=1          ; 2u per 100 uA, 30 mV drop
XMq9 tq u9 t9 vss sg13_lv_nmos w=2u l=0.13u m=1          ; 2u per 100 uA, 30 mV drop
XMs10 t10 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA, tangent weight
XMi10 ti u10b t10 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMq10 tq u10 t10 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMs11 t11 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA, tangent weight
XMi11 ti u11b t11 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMq11 tq u11 t11 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMs12 t12 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA, tangent weight
XMi12 ti u12b t12 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMq12 tq u12 t12 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMs13 t13 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA, tangent weight
XMi13 ti u13b t13 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMq13 tq u13 t13 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMs14 t14 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA, tangent weight
XMi14 ti u14b t14 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMq14 tq u14 t14 vss sg13_lv_nmos w=2u l=0.13u m=2          ; 2u per 100 uA, 30 mV drop
XMs15 t15 bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=3   ; 300 uA, tangent weight
XMi15 ti u15b t15 vss sg13_lv_nmos w=2u l=0.13u m=3          ; 2u per 100 uA, 30 mV drop
XMq15 tq u15 t15 vss sg13_lv_nmos w=2u l=0.13u m=3          ; 2u per 100 uA, 30 mV drop

* sign switches
XMip tip s0 ti vss sg13_lv_nmos w=2u l=0.13u m=32     ; all 32 units at 30 mV
XMin tin s0b ti vss sg13_lv_nmos w=2u l=0.13u m=32    ; all 32 units at 30 mV
XMqp tqp s1 tq vss sg13_lv_nmos w=2u l=0.13u m=32     ; all 32 units at 30 mV
XMqn tqn s1b tq vss sg13_lv_nmos w=2u l=0.13u m=32    ; all 32 units at 30 mV

* quadrant pairs
* Each device is four Nx=1 in parallel, because its VBE mismatch moves the data clock's crossings
* on the slow edges from clk_rx. At 3.2 mA one Nx=2 pair differs by 10.6 mV (one sigma, typical),
* four Nx=1 a side by 3.3 mV. Peak fT falls near 2.7 mA for an Nx=1 (kit model, typical, VCE 1 V).
XQ1a xn ip tip vss npn13G2 Nx=1     ; up to 0.8 mA each, below the peak fT current
XQ1b xn ip tip vss npn13G2 Nx=1
XQ1c xn ip tip vss npn13G2 Nx=1
XQ1d xn ip tip vss npn13G2 Nx=1
XQ2a xp in tip vss npn13G2 Nx=1     ; up to 0.8 mA each, below the peak fT current
XQ2b xp in tip vss npn13G2 Nx=1
XQ2c xp in tip vss npn13G2 Nx=1
XQ2d xp in tip vss npn13G2 Nx=1
XQ3a xp ip tin vss npn13G2 Nx=1     ; up to 0.8 mA each, below the peak fT current
XQ3b xp ip tin vss npn13G2 Nx=1
XQ3c xp ip tin vss npn13G2 Nx=1
XQ3d xp ip tin vss npn13G2 Nx=1
XQ4a xn in tin vss npn13G2 Nx=1     ; up to 0.8 mA each, below the peak fT current
XQ4b xn in tin vss npn13G2 Nx=1
XQ4c xn in tin vss npn13G2 Nx=1
XQ4d xn in tin vss npn13G2 Nx=1
XQ5a xn qp tqp vss npn13G2 Nx=1     ; up to 0.8 mA each, below the peak fT current
XQ5b xn qp tqp vss npn13G2 Nx=1
XQ5c xn qp tqp vss npn13G2 Nx=1
XQ5d xn qp tqp vss npn13G2 Nx=1
XQ6a xp qn tqp vss npn13G2 Nx=1     ; up to 0.8 mA each, below the peak fT current
XQ6b xp qn tqp vss npn13G2 Nx=1
XQ6c xp qn tqp vss npn13G2 Nx=1
XQ6d xp qn tqp vss npn13G2 Nx=1
XQ7a xp qp tqn vss npn13G2 Nx=1     ; up to 0.8 mA each, below the peak fT current
XQ7b xp qp tqn vss npn13G2 Nx=1
XQ7c xp qp tqn vss npn13G2 Nx=1
XQ7d xp qp tqn vss npn13G2 Nx=1
XQ8a xn qn tqn vss npn13G2 Nx=1     ; up to 0.8 mA each, below the peak fT current
XQ8b xn qn tqn vss npn13G2 Nx=1
XQ8c xn qn tqn vss npn13G2 Nx=1
XQ8d xn qn tqn vss npn13G2 Nx=1

* cascode and loads
XQ9 outn cb xn vss npn13G2 Nx=2                 ; 3.2 mA, hides eight collectors from the output
XQ10 outp cb xp vss npn13G2 Nx=2                ; 3.2 mA, hides eight collectors from the output
XRlp vcc outp vss rppd w=4u l=1.18u b=0          ; 94 ohm, 300 mV at 3.2 mA
XRln vcc outn vss rppd w=4u l=1.18u b=0          ; 94 ohm, 300 mV at 3.2 mA
XCout outp outn cap_cmim w=8u l=8u         ; 96 fF across, smooths the sum of the two phases

* cascode base near VCC - 0.2 V
* The parallel followers of clk_rx lift the quadrant bases by 70 to 90 mV, so the base sits
* 0.1 V higher than the usual VCC - 0.3 V to keep the quadrant pairs out of saturation at 100 C.
XRb1 vcc cb vss rppd w=1u l=7.5u b=0             ; 2 kohm, 0.2 V at 100 uA
XRb2 cb vss vss rppd w=1u l=85.3u b=0            ; 22 kohm, sets the 100 uA
XCb vcc cb cap_cmim w=10u l=10u                  ; 150 fF, holds cb against collector kick

.ends pi
