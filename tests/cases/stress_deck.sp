* stress test deck
.include stress/cells.spice
.subckt stress_top inp inn outp outn vcc vdd vss
Xpair inp inn outp outn tail vcc vss stress_pair
Xsink tail bias vss stress_sink
XMp bias bias vdd vdd sg13_lv_pmos w=1u
+ l=0.5u
.ends
Xtop inp inn outp outn vcc vdd 0 stress_top
Vcc vcc 0 2.5
.control
op
.endc
.end
