* rx_bias

.subckt rx_bias iref bias vcc vdd vss

* reference
XMref iref iref vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ; the unit that every tail in the lane mirrors

* bias filter
* The reference sits at iref and bias is a filtered copy of its gate, so the reference noise does not
* reach every tail at once. No dc current flows in the resistor, so bias equals the reference gate voltage.
XRf iref bias vss rppd w=1u l=38u b=0 ; 10 kohm, a pole near 8 MHz with the cap alone
XCf bias vss cap_cmim w=35u l=35u ; 1.8 pF holds bias against drain coupling of the tails

.ends rx_bias
