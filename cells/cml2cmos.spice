* cml2cmos

.subckt cml2cmos inp inn out vcc vdd vss bias wn=4u wp=8u

* input attenuator toward vcc
* Halving the distance to vcc keeps the pair below 1.6 V VCE for inputs at the clock level
* and out of saturation for inputs at the CML level.
XRip inp ap vss rppd w=0.5u l=39u b=0               $ 20k, light load on the driver
XRvp ap vcc vss rppd w=0.5u l=39u b=0               $ 20k, equal to the input arm for a gain of 1/2
XCip inp ap cap_cmim w=3u l=3u                      $ 13 fF, cancels the base capacitance pole
XRin inn an vss rppd w=0.5u l=39u b=0               $ 20k, light load on the driver
XRvn an vcc vss rppd w=0.5u l=39u b=0               $ 20k, equal to the input arm for a gain of 1/2
XCin inn an cap_cmim w=3u l=3u                      $ 13 fF, cancels the base capacitance pole

* npn pair
XQ1 cn ap e vss npn13G2 Nx=1                        $ smallest device, 100 uA is plenty at 1.25 Gb/s
XQ2 cp an e vss npn13G2 Nx=1                        $ smallest device, 100 uA is plenty at 1.25 Gb/s
XRlp vcc cp vss rppd w=0.5u l=6u b=0                $ 3k, 0.3 V swing at 100 uA
XRln vcc cn vss rppd w=0.5u l=6u b=0                $ 3k, 0.3 V swing at 100 uA
XRe e t vss rppd w=0.5u l=12u b=0                   $ 6k, drops 0.6 V so the tail sees under 1.5 V
XMt t bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2   $ unit mirror, 100 uA

* followers, sinks and divider to 0.85 V
* Each follower carries a unit sink beside its divider. With the divider alone its current fell to
* a few uA on every falling edge.
XQ3 vcc cp fp vss npn13G2 Nx=1                      $ smallest device at 150 uA
XQ4 vcc cn fn vss npn13G2 Nx=1                      $ smallest device at 150 uA
XRdp fp dp vss rppd w=0.5u l=16u b=0                $ 8.2k, sink drain 0.28 V (slow) to 0.85 V settled
XRdn fn dn vss rppd w=0.5u l=16u b=0                $ 8.2k, sink drain 0.28 V (slow) to 0.85 V settled
XMdp dp bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ unit mirror, 100 uA
XMdn dn bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ unit mirror, 100 uA
XRap fp sp vss rppd w=0.5u l=26u b=0                $ 13.5k, top arm of a 0.55 divider
XRbp sp vss vss rppd w=0.5u l=32u b=0               $ 16.5k, sets 50 uA with the top arm
XCap fp sp cap_cmim w=2.5u l=2.5u                   $ 9 fF, matches the gate load below
XRan fn sn vss rppd w=0.5u l=26u b=0                $ 13.5k, top arm of a 0.55 divider
XRbn sn vss vss rppd w=0.5u l=32u b=0               $ 16.5k, sets 50 uA with the top arm
XCan fn sn cap_cmim w=2.5u l=2.5u                   $ 9 fF, matches the gate load below

* cmos comparator
XM1 dm sn ct vss sg13_lv_nmos w=4u l=0.25u ng=2     $ 0.25 um avoids the high VGS of minimum length
XM2 o1 sp ct vss sg13_lv_nmos w=4u l=0.25u ng=2     $ 0.25 um avoids the high VGS of minimum length
XM3 dm dm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2    $ small mirror node for a fast rising edge
XM4 o1 dm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2    $ small mirror node for a fast rising edge
XM5 ct bias vss vss sg13_lv_nmos w=10u l=0.5u ng=2  $ unit mirror, 100 uA

* output inverters
* A data converter drives one 1:4 input of about 7 fF. At the full 4u/8u its 5 to 10 ps edge kicked
* that inverter's output about 0.25 V past the rail, so the data converters take wn=1u wp=2u.
XM6 o2 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ small load on the comparator
XM7 o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u         $ twice the NMOS for a centred threshold
XM8 o3 o2 vss vss sg13_lv_nmos w=1.5u l=0.13u       $ taper of three
XM9 o3 o2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2    $ taper of three
XM10 out o3 vss vss sg13_lv_nmos w={wn} l=0.13u ng=2 $ 4u for the word clock divider and 60 fF of wire
XM11 out o3 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=4 $ twice wn for a centred threshold

.ends cml2cmos
