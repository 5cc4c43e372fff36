Logic
=====

The logic ``snelim_logic`` runs on ``wclk`` (312.5 MHz) from the lane. It brings the slice up in three steps
(offset trim with the line quiet, clock recovery, PRBS check) and then keeps the clock and the offset tracked
while the 64-bit words go out to the module. The RTL lives in ``rtl/``, one module a file, and the register map
is ``rtl/snelim_regs.svh``.

The lane loads ``d`` and ``e`` just after the rising ``wclk``, so we capture them on the falling edge, half a
period later. Everything after the capture runs on the rising ``wclk``. The 2:1 stage puts two lane words into
one 64-bit word every second ``wclk`` and asserts ``word_strobe`` for one ``wclk`` with each new word. Bit 0 is
the first in time, and ``e[k]`` lies between ``d[k-1]`` and ``d[k]`` as the bit map of the demultiplexer tree
gives it. The start phase of the 2:1 stage, like the start state of the dividers, only rotates the stream, which
the self-synchronising checkers do not notice.

Reset ``rst_n`` is asynchronous and released through two flip-flops on ``wclk``. Every register has a reset value,
so no output is unknown after reset.

The ports and the register map of the logic are in the datasheet, ``doc/datasheet.rst``.

Bring-up
--------

After reset the sequencer waits 16 words in RESET and goes to TRIM, as long as ``CONTROL.run`` is set (it is at
reset). TRIM asserts ``quiet`` and runs the offset trim. LOCK lets the loop pull in and ends after two lock windows
in a row in which the loop's early and late steps balance. CHECK waits for the PRBS checker to synchronise, and is left
out when the checker is off. RUN asserts ``locked``. TRIM, LOCK and CHECK each run under their own time-out in
words, and on a time-out or a failed trim the sequencer goes to FAIL, asserts ``fail`` and keeps the cause. Only
a restart (``CONTROL.restart``) or a reset leaves FAIL.

.. list-table::
   :header-rows: 1
   :widths: 10 24 56

   * - Cause
     - Name
     - Set when
   * - 1
     - trim range
     - both ends of the DAC range leave the data samples on the same side of 50 %
   * - 2
     - line not quiet
     - the codes three either side of the trim result do not both read one-sided
   * - 3
     - trim time-out
     - TRIM lasts ``TRIM_TIMEOUT`` words
   * - 4
     - lock time-out
     - LOCK lasts ``LOCK_TIMEOUT`` words
   * - 5
     - PRBS time-out
     - CHECK lasts ``PRBS_TIMEOUT`` words

A lock window is good when it holds at least 8 votes a word and the difference between the loop's early and late
steps is at most a quarter of its steps. A step is the majority of a lane word's votes, the direction that the loop
filter takes, so a lane word whose votes tie makes none. We balance the steps rather than the votes because a
settled loop nulls its steps. It dithers between the two codes around the crossings, and on a clean line the
upper code can vote late almost every time while the lower one leans only a little early. The votes of such a
loop then stay about a quarter apart although its mean phase is within a third of a code of the crossings. On
the link model with the typical parameters of the reworked fit, the loop dithered between codes 53 (57 % of the
time, 22 % more early votes) and 54 (87 % more late votes), and the votes of every window were 24 to 29 % apart.

A line of pure noise also balances the steps, so it passes LOCK and is caught by CHECK. With the checker off,
such a line would reach RUN.

Offset trim
-----------

One measurement sets the DAC code, waits ``SETTLE_WORDS`` words for the DAC and the lane, and counts the ones in
the data samples over ``TRIM_WORDS`` words. The density is high when the count is above ``TRIM_WORDS`` times 32,
and one-sided when it is below an eighth or above seven eighths of the samples.

We measure code 0 and code 127 first. If both read on the same side, the offset is beyond the DAC range. Otherwise
the side of code 0 gives the DAC polarity (``STATUS.polarity`` is set when the density falls as the code rises),
and a bisection narrows the bracket to two neighbouring codes, of which we keep the one whose count is nearer to
50 %. Last, we measure three codes below and three codes above the result. On a quiet line the lower one reads
one-sided on the side of code 0 and the upper one on the other side. With data on the line both read near 50 %,
and the trim ends with cause "line not quiet". A trim takes at most 11 measurements, about 810 words with the
reset values.

Clock recovery
--------------

The phase detector votes on the edges of a word. Where ``d[k-1]`` and ``d[k]`` differ, ``e[k] = d[k]`` says the
edge clock is late and ``e[k] = d[k-1]`` says it is early. The first edge looks back to the last bit of the word
before. The logic has two detectors. The loop's own detector votes on each 32-bit lane word straight from the capture,
so it skips the 2:1 stage and the loop moves every ``wclk``. The other votes on the 64 edges of each packed word
and feeds the lock windows, the offset tracking and ``VOTES``.

The loop filter takes the majority of the votes as one step a lane word. A late majority moves the phase down
(earlier), an early one up. The phase accumulator holds the code with 6 integer and 10 fractional bits. Each lane
word it moves by the proportional step (``PROP_GAIN`` thirty-seconds of a code, 5 at reset, which is 5/16 code a
64-bit word) plus the integral register, which gains or loses ``INT_GAIN`` units of 1/1024 code with every step
and is clamped to 320 units (5/16 code a lane word, 305 ppm). The sum is clamped to one code. The interpolator code follows the rounded phase by
one step a lane word at most, the shorter way round, and the edge code is the data code plus 16. A 200 ppm
offset needs an integral of about 210 units (0.205 code a lane word).

Each decoder turns its code into two sign lines and a 16-line thermometer exactly as the lane decks do (sign0 is
+I, sign1 is +Q, unit j on Q when set, filling in even quadrants and emptying in odd ones). At a quadrant boundary
both a unit line and a sign line change. The decoder moves the unit line on one ``wclk`` and the sign on the
next, and a sign flips only while its own phase carries no current: sign0 with the thermometer all on Q, sign1
with it all on I. From 15 to 16, for example, unit 15 goes high first and sign0 flips one ``wclk`` later. From 16
to 15 sign0 flips first.

The loop latency from the rising ``wclk`` that loads a lane word to new lines at the logic outputs is 3 ``wclk``
(capture, detector, filter, decoder), and ``pi`` adds one more when it registers the lines. From 16 to 15 and the
like, the unit line that moves the phase comes one ``wclk`` later. Counting the time from sample to load in the
demultiplexer tree (about 1.3 ``wclk`` for the first bit of a lane word), the settled interpolator follows its
edge sample after 4.3 to 5.3 ``wclk``, or 2.2 to 2.7 64-bit words. With the 64-bit votes the loop took 5.3 to
7.3 ``wclk`` and moved every second ``wclk``, and on the link model its dither and tracking error came to 0.104 UI
at typical, over the timing budget's 0.09 UI.

Offset tracking
---------------

In RUN the trim is kept over temperature from the edge samples at transitions. With the edge clock on the
crossings, their ones density leans towards the sign of the residual offset. A window closes after
``TRACK_EDGES`` transitions and holds the ones minus the zeros among them. The first window after RUN starts is
kept as the reference, because the edge samplers have offsets of their own and the trim belongs to the data
samplers. Every later window that leans more than ``TRACK_DEADBAND`` away from the reference steps the DAC one
code back, in the direction given by the trim polarity. With 4096 transitions a window the balance of a
centred edge clock has a standard deviation of 64, so the reset deadband of 256 gives a false step about once in
15,000 windows. One DAC code of residual offset (0.5 mV, about 0.01 UI of crossing shift against 0.012 UI rms of
random jitter and noise in the timing budget) moves the balance by about 2,800. Tracking is off while ``CONTROL.track`` is clear or the
DAC code is overridden.

PRBS checkers
-------------

``CHECKER`` selects PRBS7 (x^7 + x^6 + 1), PRBS31 (x^31 + x^28 + 1) or neither. Out of sync, each bit is predicted
from the bits received before it. Four clean words in a row that are not all zero bring the checker into sync,
so a line stuck at zero never synchronises. In sync, the prediction runs on its own history, so every wrong bit is
counted once in ``ERROR_COUNT`` (32 bits, saturating). A word with at least ``SYNC_ERRORS`` errors drops the sync
and sets ``STATUS.sync_lost``. The sequencer stays in RUN when the sync is lost.

Checks
------

``make rtl`` lints the whole of ``rtl/`` with Verilator (``-Wall``) and synthesises it with Yosys. The synthesis
fails on any latch cell and on any combinational loop, because ``read_slang`` turns an incomplete
``always_comb`` into a loop and not into a latch. ``make rtl-test`` runs the Icarus testbenches in ``tests/rtl/``
and prints the checks passed and failed. The decoder testbench takes its table from the same code that writes
the lane decks, and checks every step up and down through all 64 codes, with one line moving on each ``wclk``
and each sign flipping only with no current in its phase. The bring-up testbench drives the whole logic from a
behavioural lane (PRBS7 and PRBS31, either DAC polarity, nulls near both ends of the 128 codes, a drift of 0.1 code a word
and one of 200 ppm, and an offset that moves by 4 codes in RUN) and reaches every FAIL cause but the trim time-out. It judges the RTL and not the lane, which the logic bench on the link model does.

The reset bench (``reset``) runs ``tests/rtl/reset_tb.sv`` in Icarus and prints ``unknown_outputs``, the number of
output ports with any x or z bit after reset is released and 64 ``wclk`` have run with random ``d`` and ``e``.
