* rx_bias

.subckt rx_bias iref bias vcc vdd vss

* delta-VBE core
* Q1 and Q2 run at one current each while Q2 has eight times the emitter area, so R1 carries
* VT*ln(8)/R1. Both sides use separate instances because the kit draws the area mismatch per
* instance, and four against 32 keep the ln(8) within about 2.6 % (one sigma).
XQa1 vb vb vss vss npn13G2 Nx=1 ; 25 uA each, VBE at most 0.79 V at 0 C
XQa2 vb vb vss vss npn13G2 Nx=1
XQa3 vb vb vss vss npn13G2 Nx=1
XQa4 vb vb vss vss npn13G2 Nx=1
XQb1 pg vb e2 vss npn13G2 Nx=1 ; 3 uA each, eight times the area of the Q1 side
XQb2 pg vb e2 vss npn13G2 Nx=1
XQb3 pg vb e2 vss npn13G2 Nx=1
XQb4 pg vb e2 vss npn13G2 Nx=1
XQb5 pg vb e2 vss npn13G2 Nx=1
XQb6 pg vb e2 vss npn13G2 Nx=1
XQb7 pg vb e2 vss npn13G2 Nx=1
XQb8 pg vb e2 vss npn13G2 Nx=1
XQb9 pg vb e2 vss npn13G2 Nx=1
XQb10 pg vb e2 vss npn13G2 Nx=1
XQb11 pg vb e2 vss npn13G2 Nx=1
XQb12 pg vb e2 vss npn13G2 Nx=1
XQb13 pg vb e2 vss npn13G2 Nx=1
XQb14 pg vb e2 vss npn13G2 Nx=1
XQb15 pg vb e2 vss npn13G2 Nx=1
XQb16 pg vb e2 vss npn13G2 Nx=1
XQb17 pg vb e2 vss npn13G2 Nx=1
XQb18 pg vb e2 vss npn13G2 Nx=1
XQb19 pg vb e2 vss npn13G2 Nx=1
XQb20 pg vb e2 vss npn13G2 Nx=1
XQb21 pg vb e2 vss npn13G2 Nx=1
XQb22 pg vb e2 vss npn13G2 Nx=1
XQb23 pg vb e2 vss npn13G2 Nx=1
XQb24 pg vb e2 vss npn13G2 Nx=1
XQb25 pg vb e2 vss npn13G2 Nx=1
XQb26 pg vb e2 vss npn13G2 Nx=1
XQb27 pg vb e2 vss npn13G2 Nx=1
XQb28 pg vb e2 vss npn13G2 Nx=1
XQb29 pg vb e2 vss npn13G2 Nx=1
XQb30 pg vb e2 vss npn13G2 Nx=1
XQb31 pg vb e2 vss npn13G2 Nx=1
XQb32 pg vb e2 vss npn13G2 Nx=1
XR1 e2 vss vss rppd w=2u l=4u b=0 ; sets 100 uA at 27 C

* core mirror
* The PMOS diode sits on the Q2 collectors, so those collectors stand a VSG below VDD while their
* bases sit a VBE above ground. At 0 C and VDD 1.14 V that leaves Q2 about 0.3 V forward biased
* base to collector, which at 3 uA a device draws no measurable collector-base current.
XMp1 vb pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=4 ; 100 uA, long enough that VSD 0.35 to 0.65 V moves it about 2 %
XMp2 pg pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=4 ; matched to XMp1

* start-up
* iref pulls pg down through XMs until a quarter copy of the core current turns XMx on. XMx then
* takes the whole of iref, so iref's node sits near ground and XMs adds no current to the core.
XMk iref iref vss vss sg13_lv_nmos w=2u l=1u ; sets the kick gate near 0.6 V at 100 uA
XMs pg iref vss vss sg13_lv_nmos w=2u l=1u ; the kick, up to about 100 uA out of pg
XMp4 k pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1 ; 25 uA copy of the core
XMd k k vss vss sg13_lv_nmos w=1u l=1u ; diode holds XMx on
XMx iref k vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ; twenty times XMd, sinks iref once the core passes about 20 uA

* bias driver
* The bias net reaches the gates of some 900 tail units, about 20 pF, so the core is copied
* twenty times into a twenty-unit diode. The net then settles in a few ns after a disturbance.
XMp3 bias pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=80 ; twenty core units, 2 mA
XMdiode bias bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=20 ; twenty units set the bias at the unit's gate voltage
XCf bias vss cap_cmim w=35u l=35u ; 1.8 pF holds bias against drain coupling of the tails

.ends rx_bias
