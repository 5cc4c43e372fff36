* powerup

.include ../netlist/snelim_rx.spice

* supplies
* VCC at the top of its range while VDD and iref are still down, the state that a power-up in the
* wrong order, or a VCC-up standby, would hold.
Vcc vcc_rail 0 2.625
Vdd vdd_rail 0 0
Iref vdd_rail iref 0

* quiet data line, 50 ohm a side from VCC - 20 mV
Vline line 0 2.605
Rlinep line rxp 50
Rlinen line rxn 50

* stopped clocks, 0.6 V apart behind 50 ohm, their level following the rail
Vclkp clkhigh 0 2.525
Vclkn clklow 0 1.925
Rclkip clkhigh clkip 50
Rclkin clklow clkin 50
Rclkqp clkhigh clkqp 50
Rclkqn clklow clkqn 50

* lane, logic inputs at the VDD they come from
Xrx rxp rxn clkip clkin clkqp clkqn iref 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31
+ wclk vcc_rail vdd_rail 0 snelim_rx

.control
set num_threads=1
op
set filetype=ascii
write powerup.raw
.endc
.end
