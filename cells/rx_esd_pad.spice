* rx_esd_pad

.subckt rx_esd_pad pad core vcc vss

* bond pad
XCpad pad vss cparasitic c=35f ; top metal of an 80u pad over substrate, the kit pad model is empty

* ESD clamps
XDup vcc pad vss diodevdd_2kv ; smallest clamp rated for 2 kV HBM
XDdown vcc pad vss diodevss_2kv ; smallest clamp rated for 2 kV HBM

* route to the termination
* The pad and core pins must be separate nets, so a wide silicided poly link of about 1 ohm joins them.
XRw pad core vss rsil w=10u l=0.5u b=0 ; 1.3 ohm with heads, small beside the 50 ohm termination
XCw core vss cparasitic c=5f ; short top-metal run to the termination

.ends rx_esd_pad
