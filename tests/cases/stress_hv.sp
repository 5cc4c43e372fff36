* stress deck with a device the stress figures do not cover
.include stress/cells.spice
Xpair inp inn outp outn tail vcc 0 stress_pair
XMhv tail bias 0 0 sg13_hv_nmos w=1u l=0.45u
Vcc vcc 0 2.5
.control
op
.endc
.end
