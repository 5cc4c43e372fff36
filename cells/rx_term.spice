* rx_term

.subckt rx_term inp inn vcc vss

XRp vcc inp vss rppd w=4.1u l=0.5u b=0 ; 48.7 ohm with heads, plus 1.3 ohm in the pad link
XRn vcc inn vss rppd w=4.1u l=0.5u b=0 ; matched to XRp

.ends rx_term
