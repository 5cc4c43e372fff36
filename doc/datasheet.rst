Snelim receive slice datasheet
==============================

Snelim takes a 10 GBd NRZ signal from the module's TIA chip at its pads, limits it through a dc-coupled chain,
samples data and edges at half rate with two phase interpolators, and delivers 32 data bits and 32 edge bits a
word at 312.5 MHz to the module logic. This sheet covers the transistor lane as it stands: every block is a
first-cut schematic, nothing is drawn, and the logic and the link model are not built yet.

Every figure below names the run that made it and is marked S for the schematic, X for an extracted layout or M
for the model. Today all of them are S.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Pin
     - Direction
     - Function
   * - ``rxp``, ``rxn``
     - in
     - line input at the pads, 50 ohm to VCC on each side
   * - ``clkip``, ``clkin``, ``clkqp``, ``clkqn``
     - in
     - 5 GHz quadrature clocks (Q lags I), 50 ohm to VCC on each pin
   * - ``iref``
     - in
     - 100 uA bias reference, sunk by an NMOS diode near 0.44 V
   * - ``dac[5:0]``
     - in
     - offset trim code, VDD levels, code 32 is zero
   * - ``pid_sign[1:0]``, ``pid_unit[15:0]``
     - in
     - data interpolator lines, VDD levels, registered on the rising ``wclk``
   * - ``pie_sign[1:0]``, ``pie_unit[15:0]``
     - in
     - edge interpolator lines, likewise
   * - ``d[31:0]``, ``e[31:0]``
     - out
     - data and edge words, change just after the rising ``wclk``; capture on the falling edge
   * - ``wclk``
     - out
     - word clock, 312.5 MHz
   * - ``vcc``, ``vdd``, ``vss``
     - supply
     - 2.5 V and 1.2 V, each within 5 %, and ground

Operating conditions
--------------------

VCC is 2.375 to 2.625 V, VDD 1.14 to 1.26 V, and the junction temperature 0 to 100 C. VDD and ``iref`` must be
present before VCC rises. Without bias current the follower sinks under the emitter followers carry no current,
and their drains can rise to about 2 V, above what the sg13_lv devices allow.

The interpolator code ``c`` (0 to 63, 3.125 ps a code) is decoded outside the slice. With ``q = c / 16`` and
``k = c mod 16``, the sign lines and thermometer are:

.. list-table::
   :header-rows: 1

   * - q
     - sign0 (I)
     - sign1 (Q)
     - unit j set for
   * - 0
     - 1
     - 1
     - j < k
   * - 1
     - 0
     - 1
     - j < 16 - k
   * - 2
     - 0
     - 0
     - j < k
   * - 3
     - 1
     - 0
     - j < 16 - k

The edge interpolator runs 16 codes after the data interpolator. The word bit ``d[8 j + 4 b2 + 2 b1 + s]`` comes
from sampler stream ``s`` (D180 is 0, D0 is 1), first-stage output ``b1`` and second-stage output ``b2`` through
output ``q_j`` of its 1:4, and ``e[k]`` is the edge between ``d[k-1]`` and ``d[k]``. A divider start state only
moves the word boundary by an even number of bits.

Performance
-----------

Typical is tt, 27 C, VCC 2.5 V, VDD 1.2 V; slow is ss with worst-case passives and HBT, 100 C, 2.375 V and
1.14 V; fast is ff with best-case passives and HBT, 0 C, 2.625 V and 1.26 V. The lane runs PRBS7 at 10 GBd,
40 mVppd launched into the channel, with DAC code 32 and data interpolator code 16.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source and run
   * - Bit errors (data and edge)
     - 0 of 259 data and 127 edge bits typical, 0 of 265 and 129 slow; 0 of 277 and 135 fast, from a run past the bench limit (see the README)
     - 0
     - S, ``signoff sim signoff/snelim.toml lane --corner CORNER``
   * - Latch-input eye height
     - 400 mV typical, 235 mV slow
     - 250 mV at slow, extracted
     - S, same runs
   * - Latch-input eye width
     - 0.88 UI typical, 0.80 UI slow
     - 0.55 UI at slow, extracted
     - S, same runs
   * - Energy, both supplies
     - 22.6 pJ/bit typical (86.4 mA VCC, 8.7 mA VDD), 19.2 pJ/bit slow
     - 30 pJ/bit at typical
     - S, same runs
   * - Interpolator INL (worst of nominal and 5 ps Q skew)
     - 0.037 UI typical, 0.034 UI slow
     - 0.1 UI at slow
     - S, ``signoff sim signoff/snelim.toml pi --corner typ`` and ``slow``
   * - Data-to-edge spacing error (5 ps Q skew)
     - 0.051 UI typical and slow
     -
     - S, same runs
   * - Gain, pad to latch input
     - 45.0 dB typical, 35.7 dB slow, 51.3 dB fast
     -
     - S, ``signoff sim signoff/snelim.toml chain --corner CORNER``
   * - Bandwidth, pad to latch input
     - 22.1 GHz typical, 11.5 GHz slow (16.0 GHz slow at 0 C), 38.3 GHz fast
     - 7 GHz at slow, extracted
     - S, same runs
   * - Differential return loss, 50 MHz to 5 GHz
     - 22.7 dB typical, 21.4 dB slow, 22.6 dB fast
     - 10 dB, extracted
     - S, ``signoff sim signoff/snelim.toml rl --corner CORNER``

The counts are bits simulated, not a bit error rate: a short transient with silent devices proves no low error
rate.
