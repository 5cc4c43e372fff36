* rx_bias

.subckt rx_bias iref bias vcc vdd vss

* delta-VBE core
* Q1 and Q2 carry equal currents while Q2 has eight times the emitter area, so XR1 carries
* VT*ln(8)/R and every tail then follows VT/R. Both sides are separate instances because the kit
* draws the area mismatch per instance: four against 32 hold ln(8) to about 2.6 % (one sigma).
XQa1 vb vb vss vss npn13G2 Nx=4 ; 100 uA, Nx=4 keeps self-heating near 0.2 K and VBE below 0.8 V at 0 C
XQa2 vb vb vss vss npn13G2 Nx=4
XQa3 vb vb vss vss npn13G2 Nx=4
XQa4 vb vb vss vss npn13G2 Nx=4
XQb1 pg vb e2 vss npn13G2 Nx=4 ; 12.5 uA, eight times the area of the Q1 side
XQb2 pg vb e2 vss npn13G2 Nx=4
XQb3 pg vb e2 vss npn13G2 Nx=4
XQb4 pg vb e2 vss npn13G2 Nx=4
XQb5 pg vb e2 vss npn13G2 Nx=4
XQb6 pg vb e2 vss npn13G2 Nx=4
XQb7 pg vb e2 vss npn13G2 Nx=4
XQb8 pg vb e2 vss npn13G2 Nx=4
XQb9 pg vb e2 vss npn13G2 Nx=4
XQb10 pg vb e2 vss npn13G2 Nx=4
XQb11 pg vb e2 vss npn13G2 Nx=4
XQb12 pg vb e2 vss npn13G2 Nx=4
XQb13 pg vb e2 vss npn13G2 Nx=4
XQb14 pg vb e2 vss npn13G2 Nx=4
XQb15 pg vb e2 vss npn13G2 Nx=4
XQb16 pg vb e2 vss npn13G2 Nx=4
XQb17 pg vb e2 vss npn13G2 Nx=4
XQb18 pg vb e2 vss npn13G2 Nx=4
XQb19 pg vb e2 vss npn13G2 Nx=4
XQb20 pg vb e2 vss npn13G2 Nx=4
XQb21 pg vb e2 vss npn13G2 Nx=4
XQb22 pg vb e2 vss npn13G2 Nx=4
XQb23 pg vb e2 vss npn13G2 Nx=4
XQb24 pg vb e2 vss npn13G2 Nx=4
XQb25 pg vb e2 vss npn13G2 Nx=4
XQb26 pg vb e2 vss npn13G2 Nx=4
XQb27 pg vb e2 vss npn13G2 Nx=4
XQb28 pg vb e2 vss npn13G2 Nx=4
XQb29 pg vb e2 vss npn13G2 Nx=4
XQb30 pg vb e2 vss npn13G2 Nx=4
XQb31 pg vb e2 vss npn13G2 Nx=4
XQb32 pg vb e2 vss npn13G2 Nx=4
XR1 e2 vss vss rppd w=4u l=1.88u b=0 ; 140 ohm puts the copied unit at 100 uA at 27 C

* core mirror
* The core runs at four units (400 uA a side) because pg also drives the twenty-unit copy, and
* the ratio of its capacitance to the diode's gm sets how fast the core starts. The PMOS diode
* sits on the Q2 collectors, a VSG below VDD, while their bases sit a VBE above ground. At 0 C
* and VDD 1.14 V that forward-biases Q2 by about 0.27 V base to collector, where its
* collector-base junction still draws no measurable current.
XMp1 vb pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=8 ; 400 uA, VSD down to 0.36 V at 0 C
XMp2 pg pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=8 ; matched to XMp1

* start-up
* iref pulls pg down through XMs until a copy of the core current turns XMx on. XMx then takes
* the whole of iref, its node falls below 0.11 V, and XMs leaks at most 0.5 uA into pg (ff, 100 C),
* well under 0.1 % of the core.
* iref is the start-up kick and no enable. Once the core runs it holds itself, so taking iref away
* changes nothing. VCC must come up after iref and go down first, because with VCC up and the core
* at rest the sinks carry no current and their drains rise toward VCC, past the 1.5 V of sg13_lv.
XMk iref iref vss vss sg13_lv_nmos w=2u l=1u ; kick gate near 0.8 V at 100 uA, within the compliance of a PMOS source
XMs pg iref vss vss sg13_lv_nmos w=3u l=0.5u ; kick of about 0.25 mA out of pg
XMp4 k pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=1 ; 50 uA sense of the core current
XMd k k vss vss sg13_lv_nmos w=1u l=1u ; holds XMx on while the core runs
XMx iref k vss vss sg13_lv_nmos w=6u l=1u ; takes all of iref once the core passes about a third

* bias driver
* The bias net reaches the gates of some 900 tail units, about 20 pF, so the core is copied
* twenty times into a twenty-unit diode. The net settles in a few ns after a disturbance.
XMp3 bias pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=40 ; 2 mA, 0.34 V above saturation at 1.36 times the current and VDD 1.14 V
XMdiode bias bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=20 ; twenty units set the bias at the unit's gate voltage
XCf bias vss cap_cmim w=35u l=35u ; 1.8 pF holds bias against drain coupling of the tails

.ends rx_bias
