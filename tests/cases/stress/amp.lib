* stress test cell in a library section
.lib amp
.subckt stress_amp inp inn out vcc vss
XQ3 vcc inp out vss npn13G2 Nx=1
XR3 out vss vss rppd w=1u l=4u b=0
.ends
.endl amp
