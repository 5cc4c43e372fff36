* stress deck with a cell loaded through .lib
.include stress/cells.spice
.lib stress/amp.lib amp
Xpair inp inn outp outn tail vcc 0 stress_pair
Xamp outp outn mid vcc 0 stress_amp
Vcc vcc 0 2.5
.control
op
.endc
.end
