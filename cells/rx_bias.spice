* rx_bias

.subckt rx_bias iref bias vcc vdd vss

* reference
XMref iref iref vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ; the unit that every tail in the lane mirrors

* bias driver
* The bias net reaches the gates of some 900 units, about 20 pF. A 100 uA diode alone would
* take over 100 ns to settle it after power-up or a disturbance, so we copy the reference twenty
* times through a PMOS mirror into a twenty-unit diode. The net then sits at the unit's gate
* voltage and settles in a few ns.
XMcopy mir iref vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=20 ; 2 mA, twenty units
XMpd mir mir vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=8 ; 160 um, about 0.3 V overdrive at 2 mA
XMpm bias mir vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=8 ; matched to XMpd
XMdiode bias bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=20 ; twenty units set the bias at the unit's gate voltage
XCf bias vss cap_cmim w=35u l=35u ; 1.8 pF holds bias against drain coupling of the tails

.ends rx_bias
