Snelim receive slice datasheet
==============================

Snelim takes a 10 GBd NRZ signal from the module's TIA chip at its pads, limits it through a dc-coupled chain,
samples data and edges at half rate with two phase interpolators, and delivers 32 data bits and 32 edge bits a
word at 312.5 MHz to the module logic. The logic (``rtl/``) captures them, trims the offset, recovers the clock,
checks the PRBS and packs 64-bit words at 156.25 MHz. Nothing is drawn yet.

Every figure below names the run that made it and is marked S for the schematic, X for an extracted layout or M
for the link model. Today they are S or M.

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
     - start-up kick of the bias core, 100 uA from VDD, present before VCC rises; it sits near 0.09 V once
       the core runs. It is no enable: once the core runs, removing ``iref`` changes nothing
   * - ``dac[6:0]``
     - in
     - offset trim code, VDD levels, code 64 is zero, 0.5 mV a code at the pad, registered on the rising ``wclk``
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

VCC is 2.375 to 2.625 V, VDD 1.14 to 1.26 V, and the junction temperature 0 to 100 C. The bias core runs from
VDD and starts from ``iref``, and every tail then carries a current proportional to VT/R (100 uA a unit at
typical, 113 uA at slow).

Power up VDD first, then ``iref``, then VCC. Power down VCC first. The slice has no standby with VCC up: without
bias current the follower sinks carry no current, and their drains follow their emitters to about VCC minus one
VBE, 1.8 to 2.0 V while VCC comes up (bench ``startup``, VCC first), above what the sg13_lv devices allow. The
clock pins draw their termination current from VCC whenever the clocks run, about 4 mA a pin.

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

Logic ports
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 8 60

   * - Port
     - Dir
     - Meaning
   * - ``wclk``
     - in
     - word clock from the lane, 312.5 MHz
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``d[31:0]``, ``e[31:0]``
     - in
     - lane data and edge words, captured on the falling ``wclk``
   * - ``dac[6:0]``
     - out
     - offset DAC code, registered
   * - ``pid_sign[1:0]``, ``pid_unit[15:0]``
     - out
     - data interpolator lines, registered
   * - ``pie_sign[1:0]``, ``pie_unit[15:0]``
     - out
     - edge interpolator lines (data code + 16), registered
   * - ``quiet``
     - out
     - asks the module to hold the line quiet, asserted in TRIM
   * - ``word[63:0]``, ``word_strobe``
     - out
     - data word, bit 0 first, and its strobe for one ``wclk``
   * - ``reg_addr[5:0]``, ``reg_wdata[15:0]``, ``reg_we``
     - in
     - register bus, written on the rising ``wclk`` while ``reg_we`` is high
   * - ``reg_rdata[15:0]``
     - out
     - register at ``reg_addr`` of the previous rising ``wclk``
   * - ``locked``
     - out
     - sequencer in RUN
   * - ``fail``
     - out
     - sequencer in FAIL, cause in ``FAIL_CAUSE``

Register map
------------

The bus has 6-bit word addresses and 16-bit data. A write takes effect on the rising ``wclk`` with ``reg_we``
high. ``reg_rdata`` shows the register at the address of the previous rising ``wclk``, so a read needs the address
held for one ``wclk``. Unused bits read 0, and addresses not listed read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 10 54

   * - Addr
     - Name
     - Bits
     - Reset
     - Meaning
   * - 0x00
     - STATUS
     - 8:0
     - 0
     - read only: [2:0] state (0 RESET, 1 TRIM, 2 LOCK, 3 CHECK, 4 RUN, 5 FAIL), [3] locked, [4] fail,
       [5] quiet, [6] PRBS sync, [7] DAC polarity, [8] sync lost since the error count was cleared
   * - 0x01
     - FAIL_CAUSE
     - 2:0
     - 0
     - read only: cause of FAIL, 0 when none
   * - 0x02
     - CONTROL
     - 5:0
     - 0x0005
     - [0] run, [1] restart (write 1, reads 0), [2] track, [3] DAC override, [4] code override, [5] loop hold
   * - 0x03
     - DAC_SET
     - 6:0
     - 64
     - DAC code used while ``CONTROL[3]`` is set
   * - 0x04
     - PI_SET
     - 5:0
     - 0
     - data code approached one step a word while ``CONTROL[4]`` is set
   * - 0x05
     - DAC_CODE
     - 6:0
     - 64
     - read only: code on ``dac``
   * - 0x06
     - PI_CODE
     - 13:0
     - 0x1000
     - read only: [5:0] data code, [13:8] edge code
   * - 0x07
     - PROP_GAIN
     - 3:0
     - 5
     - proportional step, 1/32 code a lane word
   * - 0x08
     - INT_GAIN
     - 7:0
     - 2
     - integral gain, 1/1024 code a lane word added each lane word
   * - 0x09
     - INTEGRAL
     - 15:0
     - 0
     - read only: integral register, signed, 1/1024 code a lane word
   * - 0x0a
     - TRIM_WORDS
     - 15:0
     - 64
     - words counted in one trim measurement
   * - 0x0b
     - SETTLE_WORDS
     - 7:0
     - 8
     - words waited after each trim code change
   * - 0x0c
     - TRIM_TIMEOUT
     - 15:0
     - 2048
     - words allowed in TRIM
   * - 0x0d
     - LOCK_TIMEOUT
     - 15:0
     - 8192
     - words allowed in LOCK
   * - 0x0e
     - PRBS_TIMEOUT
     - 15:0
     - 1024
     - words allowed in CHECK
   * - 0x0f
     - LOCK_WINDOW
     - 15:0
     - 128
     - words in one lock window
   * - 0x10
     - CHECKER
     - 1:0
     - 1
     - 0 off, 1 PRBS7, 2 PRBS31, 3 off
   * - 0x11
     - SYNC_ERRORS
     - 6:0
     - 8
     - errors in one word that drop the sync
   * - 0x12
     - ERROR_COUNT_LO
     - 15:0
     - 0
     - error count since reset or the last write, low half. It includes errors from before RUN (the line going
       quiet for the trim), so write it once ``locked`` is set before counting a link's errors. A write clears the
       count and ``STATUS[8]``.
   * - 0x13
     - ERROR_COUNT_HI
     - 15:0
     - 0
     - read only: error count, high half, as held by the last read of the low half
   * - 0x14
     - TRACK_EDGES
     - 15:0
     - 4096
     - transitions in one tracking window
   * - 0x15
     - TRACK_DEADBAND
     - 15:0
     - 256
     - lean of a window beyond the reference, in ones minus zeros, before the DAC steps
   * - 0x16
     - TRIM_CODE
     - 6:0
     - 64
     - read only: code found by the last trim
   * - 0x17
     - VOTES
     - 14:0
     - 0
     - read only: [6:0] late and [14:8] early votes of the last word

A read of ``ERROR_COUNT_LO`` holds the high half for the next read of ``ERROR_COUNT_HI``, so the two halves belong
to one count. Read the low half first.

Performance
-----------

Typical is tt, 27 C, VCC 2.5 V, VDD 1.2 V; slow is ss with worst-case passives and HBT, 100 C, 2.375 V and
1.14 V; fast is ff with best-case passives and HBT, 0 C, 2.625 V and 1.26 V. The lane runs PRBS7 at 10 GBd,
40 mVppd launched into the channel, with the codes that the logic found on the link model at the same corner.
The figures come from the sign-off run of ``.ci/run`` at commit ac30fea. Every run powers up with ``iref`` and
the nets of ``rx_bias`` held for the first 2 ns and every register one code off its trained code, and bits, eye
and energy are taken after the settle instant, the second rising ``wclk`` (7.3 to 7.8 ns).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Bit errors (data and edge)
     - 0 of 320 data and 162 edge bits typical; 0 of 320 and 165 slow; 0 of 320 and 163 fast
     - 0, at least 254 bits
     - S, bench ``lane``
   * - Latch-input eye
     - 566 mV and 0.89 UI typical; 625 mV and 0.86 UI slow; 590 mV and 0.91 UI fast
     - 250 mV and 0.55 UI at slow, extracted
     - S, bench ``lane``
   * - Energy, both supplies, clock-input terminations included
     - 28.1 pJ/bit typical (109.0 mA VCC, 6.6 mA VDD); 27.7 pJ/bit slow; 31.5 pJ/bit fast
     - 30 pJ/bit at typical
     - S, bench ``lane``
   * - ``d``, ``e`` setup and hold at the falling ``wclk``
     - 1.19 and 1.18 ns typical; 1.23 and 1.11 ns slow; 1.16 and 1.21 ns fast
     - 0.8 ns (project rows)
     - S, bench ``lane``
   * - Trained codes (DAC, data interpolator)
     - 64 and 53 typical, 64 and 56 slow, 64 and 52 fast
     -
     - M, bench ``model``
   * - BER estimate, 200 ppm and 0.4 UIpp at 1 MHz, 0.01 UI rms random jitter
     - 7.3e-29 typical, 2.6e-43 slow, 4.7e-18 fast (least margin 10.1, 13.0 and 7.5 sigma)
     - 1e-12
     - M, bench ``model``
   * - Smallest launch that meets 1e-12
     - 9.1 mVppd typical and slow, 10 mVppd fast
     -
     - M, bench ``model``
   * - Loop error (peak sampling error about its mean, one ``wclk`` average)
     - 0.073 UI typical, 0.074 UI slow, 0.096 UI fast with the bench's seed
     - 0.09 UI, missed at fast
     - M, bench ``model``
   * - Input noise, fitted from ``.noise``
     - 0.286 mV rms typical, 0.303 mV slow, 0.284 mV fast
     - 0.35 mV budget
     - S, model fit
   * - Interpolator INL, both crossings of the data clock
     - 0.034 UI slow
     - 0.1 UI at slow
     - S, bench ``pi``
   * - Data-clock duty-cycle error from device mismatch (20 samples)
     - -0.070 to +0.083 UI, mean +- 3 sigma, typical
     - 0.018 UI (project row), missed
     - S, bench ``clock_mismatch``
   * - Bandwidth, pad to latch input, -3 dB against the gain at 100 MHz
     - 11.9 GHz typical, 7.91 GHz slow (8.99 GHz slow at 0 C), 17.3 GHz fast
     - 7 GHz at slow, extracted
     - S, benches ``chain`` (slow) and ``model`` (fit)
   * - Differential return loss, 50 MHz to 5 GHz
     - 21.5 dB typical, 20.2 dB slow, 21.7 dB fast
     - 10 dB, extracted
     - S, bench ``rl``
   * - Bias unit current
     - 99.9 uA typical
     - 97 to 103 uA at typical (project row)
     - S, bench ``startup``
   * - Input-referred offset (20 mismatch samples at typical)
     - untrimmed sigma 3.64 mV; trimmed 0.26 mV or less; 0.65 mV at 100 C with the 0 C code, 0.30 mV at 0 C
       with the 100 C code
     - 2 mV trimmed
     - S, bench ``offset``
   * - Baseline shift after a 31-bit run, self-heating on
     - 4.8 mV typical, 4.7 mV slow, 4.6 mV fast
     - 6.9 mV (project row)
     - S, bench ``chain_baseline``

The counts are bits simulated, not a bit error rate: a short transient with silent devices proves no low error
rate. The BER is an estimate of the link model, which weighs each sample's time margin under the random jitter
and its voltage at the sampling instant under the input noise fitted from ``.noise``, less a residual offset of
1.2 DAC codes at 100 C. The bandwidth is taken against the gain at 100 MHz, not the dc gain, because the kit's
self-heating model moves the gain below about 50 MHz by a few dB.

Power
-----

The VCC pin carries the tails of every CML block and the current of the four clock inputs' 50 ohm
terminations, which flows whenever the clocks run, with or without the slice's bias. The table splits the lane's
measured supply currents at typical (sign-off run at ac30fea, schematic) and gives the share of each block group
as designed, from its tail units of 100 uA.

.. list-table::
   :header-rows: 1

   * - Part
     - VCC mA
     - VDD mA
     - Source
   * - ``rx_input``, ``offset_dac``
     - 3.0
     - 0.1
     - design
   * - ``ch_cell`` (four) and ``la_driver``
     - 19.0
     -
     - design
   * - ``clk_rx``, ``pi``, ``clk_buf`` (two each)
     - 18.0
     - 0.4
     - design
   * - samplers and retiming latches
     - 13.0
     -
     - design
   * - ``cml_div2`` and divided-clock buffers
     - 9.0
     -
     - design
   * - ``cml_demux12`` (twelve)
     - 20.0
     -
     - design
   * - ``cml2cmos`` (seventeen)
     - 6.8
     - 3.4
     - design
   * - ``cmos_demux14``, ``cmos_div4``
     -
     - 5.0
     - design
   * - ``rx_bias``
     - 0.5
     - 2.2
     - design
   * - Clock-input terminations, four pins
     - 16.0
     -
     - measured, bench ``lane``
   * - Lane in all
     - 109.0
     - 6.6
     - measured, bench ``lane``

The tails run 4 to 20 % above their design current from the unit's output conductance, so the measured VCC
current of the blocks (93.0 mA) lies above the 89.3 mA of the design rows. The VDD side draws 6.6 mA against
the 11.1 mA allotted; the lane measures no split of it by block.
