Crossed corners
===============

The three locked corners move everything together. Slow is ss transistors, high resistors and capacitors, slow
HBTs, low supplies and 100 C, and fast is the mirror image at 0 C. A real part does not have to follow that
pattern. The specification holds both supplies to 5 % either way over a junction temperature of 0 to 100 C, and
the kit's MOS, HBT, resistor and capacitor corners are separate process modules, so we also run every block at
crossings that the locked corners leave out. None of this is in CI. The corners live in their own configuration,
``signoff/crossed/crossed.toml``, which also repeats the typical corner as a reference, and ``make corners``
runs each bench there at each corner, one ngspice run at a time.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 10 18

   * - Corner
     - MOS
     - HBT
     - Resistors and capacitors
     - VDD
     - VCC
     - Temperature
     - Why
   * - ``slow_cold``
     - ss
     - wcs
     - wcs
     - 1.14 V
     - 2.375 V
     - 0 C
     - highest VBE with the least headroom
   * - ``fast_hot_low``
     - ff
     - bcs
     - bcs
     - 1.14 V
     - 2.375 V
     - 100 C
     - fast devices starved of supply
   * - ``slow_fast_passives``
     - ss
     - wcs
     - bcs
     - 1.14 V
     - 2.375 V
     - 100 C
     - least gm times R, so least gain and swing
   * - ``fast_slow_passives``
     - ff
     - bcs
     - wcs
     - 1.26 V
     - 2.625 V
     - 0 C
     - most gm times R, largest swings and drops
   * - ``typ_fast_passives``
     - tt
     - typ
     - bcs
     - 1.2 V
     - 2.5 V
     - 27 C
     - passives alone, low
   * - ``typ_slow_passives``
     - tt
     - typ
     - wcs
     - 1.2 V
     - 2.5 V
     - 27 C
     - passives alone, high

In this kit bcs resistors are about 10 % low (rppd 234 ohm a square against 260) and wcs about 10 % high (286).

Benches
-------

The front end and the chain reuse their own benches. The clock path, the back end and the self-heating case got
short decks of their own, because the interpolator bench (about 35 CPU minutes a corner) and the lane are far too
long to run at six more corners.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Bench
     - Deck
     - What it runs
   * - ``rl``
     - ``benches/rl.sp``
     - pads, termination, input stage and DAC into the first cell, return loss and stress
   * - ``chain``
     - ``benches/chain.sp``
     - front end, four cells and the driver into four samplers in track, gain, bandwidth and stress
   * - ``chain_baseline``
     - ``benches/chain_baseline.sp``
     - the same chain with self-heating on, gain from 1 MHz to 1 GHz and a 31-bit run of ones
   * - ``clock``
     - ``benches/clock.sp``
     - I and Q clocks through 50 ohm into both clock receivers, the data interpolator stepping through codes 0, 8
       ... 56 one a 1.6 ns word, the clock buffer, twelve sampler latches and the first divider
   * - ``demux``
     - ``benches/demux.sp``
     - PRBS7 at 10 GBd from 65 ohm with a 250 mV eye into the D0 sampler, the clock from 94 ohm and 96 fF through
       the clock buffer, both dividers, the first 1:2 stage and two second ones with their idle neighbours on
       the same clocks, five converters, the word divider and four 1:4 banks, with the gate load of the twelve
       banks left out on ``ck`` and ``wclk``

The ``demux`` deck reads 64 bits from the four banks at four falling ``wclk`` edges, where the logic takes them,
puts them in stream order (bit ``4 j + 2 b2 + b1`` of a word comes from bank output ``j`` after the stage outputs
``b1`` and ``b2``) and compares them with the D0 bits sent at every alignment. It prints the errors at the best
one and, as ``alias_errors``, the best of the others, which shows that the match is not luck (about 27 of 64
for a wrong alignment). It also prints the q0 hand-off hold of both 1:2 stages: the delay from the rising stage
clock to the crossing of the catching latch's output, over every edge where that latch changes. The rows hold
it to 10 ps, twice an allowance of 5 ps for the local clock skew between abutted latches, until a layout gives
the real skew.

Running
-------

``make corners`` runs every bench at every corner and leaves one log a run in ``build/corners``, with its CPU
seconds on the last line. It goes on past a missed row or a failed run and fails at the end. A single case is
run as, for example::

    signoff sim signoff/crossed/crossed.toml demux --corner slow_fast_passives

and ``make corners crossed_benches=chain crossed_corners="typ slow_cold"`` narrows the sweep.

Results
-------

Every figure below is from the schematic, made by ``signoff sim signoff/crossed/crossed.toml BENCH --corner
CORNER``. Pass and fail are against the rows of ``signoff/crossed/crossed.toml``: the specification's return
loss, bandwidth and INL numbers, and the architecture's budgets for gain (36 dB), spacing error (0.09 UI),
interpolator input edges (50 ps), hand-off hold and the baseline shift bound given below.

RESULTS_TABLE

Findings
--------

FINDINGS

Self-heating and the baseline
-----------------------------

BASELINE
