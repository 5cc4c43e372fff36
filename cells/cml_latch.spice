* cml_latch
.subckt cml_latch dp dn ckp ckn qp qn vcc vss bias units=10

* loads
.param wload={max(0.4u, 0.2u*units)}
.param rload={3000/units}
.param lload={(rload - 70e-6/wload)*(wload + 0.006e-6)/260}
XRp vcc qp vss rppd w={wload} l={lload} b=0 ; 0.3 V at the tail current, 0.5 mA/um or less
XRn vcc qn vss rppd w={wload} l={lload} b=0 ; 0.3 V at the tail current, 0.5 mA/um or less

* track pair
XQ1 qn dp track vss npn13G2 Nx=1 ; smallest emitter, least load on the driver, 1 mA is below its 2.7 mA of peak fT
XQ2 qp dn track vss npn13G2 Nx=1 ; smallest emitter, least load on the driver, 1 mA is below its 2.7 mA of peak fT

* hold pair
XQ3 qn qp hold vss npn13G2 Nx=1 ; smallest emitter keeps the output node light
XQ4 qp qn hold vss npn13G2 Nx=1 ; smallest emitter keeps the output node light

* clock pair
XQ5 track ckp tail vss npn13G2 Nx=1 ; steers the whole tail, fT at 1 mA about 85 % of its peak
XQ6 hold ckn tail vss npn13G2 Nx=1 ; steers the whole tail, fT at 1 mA about 85 % of its peak

* tail
XMtail tail bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m={units} ; bias mirror unit, units x 100 uA

.ends cml_latch
