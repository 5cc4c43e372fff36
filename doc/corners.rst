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

After the front-end repairs
---------------------------

With the constant-gm bias core, the seven-bit DAC, the parallel input devices and the new Cherry-Hooper cells,
the chain and its baseline were run again at every crossing (``signoff sim signoff/crossed/crossed.toml BENCH
--corner CORNER`` on the integration of the front-end repairs, schematic, one ngspice run at a time). Every row
of these two benches is met, where ``slow_fast_passives`` missed gain and bandwidth and ``slow_cold`` and
``slow_fast_passives`` missed the baseline bound before.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Bandwidth
     - Highest VCE
     - Baseline shift
   * - ``typ``
     - 51.3 dB
     - 11.41 GHz
     - 1.02 V
     - 4.76 mV
   * - ``slow_cold``
     - 46.0 dB
     - 8.96 GHz
     - 1.05 V
     - 4.00 mV
   * - ``fast_hot_low``
     - 52.0 dB
     - 12.73 GHz
     - 0.98 V
     - 5.56 mV
   * - ``slow_fast_passives``
     - 42.7 dB
     - 7.87 GHz
     - 0.99 V
     - 5.51 mV
   * - ``fast_slow_passives``
     - 59.6 dB
     - 19.73 GHz
     - 1.04 V
     - 3.34 mV
   * - ``typ_fast_passives``
     - 49.2 dB
     - 11.16 GHz
     - 1.02 V
     - 5.38 mV
   * - ``typ_slow_passives``
     - 53.1 dB
     - 11.87 GHz
     - 1.01 V
     - 4.22 mV

The gain still spreads over 17 dB, because the copy ratio of the bias net moves with the MOS corner, but every
crossing clears the 36 dB budget by 6.7 dB or more. The crossed ``clock`` deck met every row at every crossing
in a run on the follower changes, and again on the integration at ``fast_slow_passives``, ``typ_slow_passives``
and ``typ_fast_passives``, where it had stopped before. With the 1:4 on gated clocks (48 devices a bank), the
crossed ``demux`` deck met every row at ``typ``, ``slow_cold``, ``fast_hot_low``, ``slow_fast_passives`` and
``typ_slow_passives``, with 0 errors in 64 bits at each. Its thinnest margins are the capture setup, 312 ps
against 200 at ``fast_hot_low``, the capture hold, 361 ps at ``slow_cold`` (both taken against the gk/gkb
crossings), and the logic hold, 1,108 ps against 800 at ``slow_fast_passives``. It still stops with self-heating at ``fast_slow_passives`` (1.13 ns) and
``typ_fast_passives`` (0.67 ns) in a converter follower; see the design notes, "Self-heating with a slower ramp".
The tables below are from the runs before the repairs.

Results
-------

Every figure below is from the schematic, made by ``signoff sim signoff/crossed/crossed.toml BENCH --corner
CORNER``. Pass and fail are against the rows of ``signoff/crossed/crossed.toml``: the specification's return
loss, bandwidth and INL numbers, and the architecture's budgets for gain (36 dB), spacing error (0.09 UI),
interpolator input edges (50 ps), hand-off hold and the baseline shift bound given below.

.. list-table::
   :header-rows: 1
   :widths: 14 20 46 10 10

   * - Bench
     - Corner
     - Figures
     - Verdict
     - CPU s
   * - ``rl``
     - ``typ``
     - ``return_loss_db`` 22.7, ``term_ohm`` 49.9, ``worst_vce_v`` 0.99
     - pass
     - 3
   * - ``rl``
     - ``slow_cold``
     - ``return_loss_db`` 21.4, ``term_ohm`` 53.3, ``worst_vce_v`` 1.01
     - pass
     - 3
   * - ``rl``
     - ``fast_hot_low``
     - ``return_loss_db`` 21.9, ``term_ohm`` 46.2, ``worst_vce_v`` 0.911
     - pass
     - 3
   * - ``rl``
     - ``slow_fast_passives``
     - ``return_loss_db`` 21.9, ``term_ohm`` 46.2, ``worst_vce_v`` 0.922
     - pass
     - 3
   * - ``rl``
     - ``fast_slow_passives``
     - ``return_loss_db`` 21.5, ``term_ohm`` 53.3, ``worst_vce_v`` 1.04
     - pass
     - 2
   * - ``rl``
     - ``typ_fast_passives``
     - ``return_loss_db`` 22.4, ``term_ohm`` 46.7, ``worst_vce_v`` 0.978
     - pass
     - 3
   * - ``rl``
     - ``typ_slow_passives``
     - ``return_loss_db`` 21.5, ``term_ohm`` 53.1, ``worst_vce_v`` 1.00
     - pass
     - 2
   * - ``chain``
     - ``typ``
     - ``gain_db`` 45.0, ``bandwidth_ghz`` 22.1, ``worst_vce_v`` 1.16, ``worst_vds_v`` 0.686
     - pass
     - 4
   * - ``chain``
     - ``slow_cold``
     - ``gain_db`` 42.5, ``bandwidth_ghz`` 16.0, ``worst_vce_v`` 1.19, ``worst_vds_v`` 0.568
     - pass
     - 3
   * - ``chain``
     - ``fast_hot_low``
     - ``gain_db`` 38.6, ``bandwidth_ghz`` 19.4, ``worst_vce_v`` 1.06, ``worst_vds_v`` 0.704
     - pass
     - 5
   * - ``chain``
     - ``slow_fast_passives``
     - ``gain_db`` 23.7, ``bandwidth_ghz`` 6.86, ``worst_vce_v`` 1.08, ``worst_vds_v`` 0.736
     - fail: chain_bandwidth, chain_gain
     - 5
   * - ``chain``
     - ``fast_slow_passives``
     - ``gain_db`` 60.1, ``bandwidth_ghz`` 42.8, ``worst_vce_v`` 1.20, ``worst_vds_v`` 0.731
     - pass
     - 4
   * - ``chain``
     - ``typ_fast_passives``
     - ``gain_db`` 39.4, ``bandwidth_ghz`` 17.5, ``worst_vce_v`` 1.15, ``worst_vds_v`` 0.741
     - pass
     - 3
   * - ``chain``
     - ``typ_slow_passives``
     - ``gain_db`` 49.6, ``bandwidth_ghz`` 24.6, ``worst_vce_v`` 1.16, ``worst_vds_v`` 0.663
     - pass
     - 4
   * - ``chain_baseline``
     - ``typ``
     - ``baseline_shift_mv`` 5.52, ``baseline_shift_ui`` 0.00166, ``gain_1mhz_db`` 41.1, ``gain_100mhz_db`` 45.0
     - pass
     - 18
   * - ``chain_baseline``
     - ``slow_cold``
     - ``baseline_shift_mv`` 7.60, ``baseline_shift_ui`` 0.00302, ``gain_1mhz_db`` 38.9, ``gain_100mhz_db`` 42.5
     - fail: chain_baseline_shift
     - 15
   * - ``chain_baseline``
     - ``fast_hot_low``
     - ``baseline_shift_mv`` 4.42, ``baseline_shift_ui`` 0.00143, ``gain_1mhz_db`` 34.8, ``gain_100mhz_db`` 38.6
     - pass
     - 22
   * - ``chain_baseline``
     - ``slow_fast_passives``
     - ``baseline_shift_mv`` 7.70, ``baseline_shift_ui`` 0.00832, ``gain_1mhz_db`` 20.3, ``gain_100mhz_db`` 23.7
     - fail: chain_baseline_shift
     - 20
   * - ``chain_baseline``
     - ``fast_slow_passives``
     - ``baseline_shift_mv`` 1.44, ``baseline_shift_ui`` 0.000282, ``gain_1mhz_db`` 56.0, ``gain_100mhz_db`` 60.1
     - pass
     - 19
   * - ``chain_baseline``
     - ``typ_fast_passives``
     - ``baseline_shift_mv`` 6.68, ``baseline_shift_ui`` 0.00253, ``gain_1mhz_db`` 35.3, ``gain_100mhz_db`` 39.4
     - pass
     - 17
   * - ``chain_baseline``
     - ``typ_slow_passives``
     - ``baseline_shift_mv`` 3.62, ``baseline_shift_ui`` 0.00101, ``gain_1mhz_db`` 46.0, ``gain_100mhz_db`` 49.6
     - pass
     - 19
   * - ``clock``
     - ``typ``
     - ``inl_ui`` 0.00748, ``spacing_ui`` 0.00946, ``divider_ratio`` 2.00, ``divider_ratio_jumps`` 2.00, ``clock_edge_ps`` 61.5, ``ckd_swing_mv`` 272
     - pass
     - 113
   * - ``clock``
     - ``slow_cold``
     - ``inl_ui`` 0.00637, ``spacing_ui`` 0.0133, ``divider_ratio`` 2.00, ``divider_ratio_jumps`` 2.00, ``clock_edge_ps`` 65.1, ``ckd_swing_mv`` 235
     - pass
     - 112
   * - ``clock``
     - ``fast_hot_low``
     - ``inl_ui`` 0.00922, ``spacing_ui`` 0.0112, ``divider_ratio`` 2.00, ``divider_ratio_jumps`` 2.00, ``clock_edge_ps`` 58.5, ``ckd_swing_mv`` 272
     - pass
     - 107
   * - ``clock``
     - ``slow_fast_passives``
     - ``inl_ui`` 0.00912, ``spacing_ui`` 0.0204, ``divider_ratio`` 2.00, ``divider_ratio_jumps`` 1.96, ``clock_edge_ps`` 59.5, ``ckd_swing_mv`` 213
     - pass
     - 104
   * - ``clock``
     - ``fast_slow_passives``
     - run stopped: timestep too small at 11.3 ns in ``xdiv2a.xqf2``
     - fail (run)
     - 70
   * - ``clock``
     - ``typ_fast_passives``
     - ``inl_ui`` 0.0071, ``spacing_ui`` 0.0093, ``divider_ratio`` 2.00, ``divider_ratio_jumps`` 2.00, ``clock_edge_ps`` 58.4, ``ckd_swing_mv`` 258
     - pass
     - 96
   * - ``clock``
     - ``typ_slow_passives``
     - ``inl_ui`` 0.00703, ``spacing_ui`` 0.00975, ``divider_ratio`` 2.00, ``divider_ratio_jumps`` 2.00, ``clock_edge_ps`` 64.7, ``ckd_swing_mv`` 280
     - pass
     - 105
   * - ``demux``
     - ``typ``
     - ``bit_errors`` 0, ``bits_compared`` 64.0, ``alias_errors`` 27.0, ``q0_hold_2g5_ps`` 14.6, ``q0_hold_1g25_ps`` 25.6
     - pass
     - 415
   * - ``demux``
     - ``slow_cold``
     - ``bit_errors`` 0, ``bits_compared`` 64.0, ``alias_errors`` 27.0, ``q0_hold_2g5_ps`` 17.5, ``q0_hold_1g25_ps`` 30.0
     - pass
     - 386
   * - ``demux``
     - ``fast_hot_low``
     - ``bit_errors`` 0, ``bits_compared`` 64.0, ``alias_errors`` 27.0, ``q0_hold_2g5_ps`` 13.2, ``q0_hold_1g25_ps`` 23.5
     - pass
     - 394
   * - ``demux``
     - ``slow_fast_passives``
     - ``bit_errors`` 0, ``bits_compared`` 64.0, ``alias_errors`` 27.0, ``q0_hold_2g5_ps`` 17.1, ``q0_hold_1g25_ps`` 30.3
     - pass
     - 380
   * - ``demux``
     - ``fast_slow_passives``
     - run stopped: timestep too small at 2.53 ns in ``xcv_11.xq4``
     - fail (run)
     - 74
   * - ``demux``
     - ``typ_fast_passives``
     - ``bit_errors`` 0, ``bits_compared`` 64.0, ``alias_errors`` 27.0, ``q0_hold_2g5_ps`` 13.9, ``q0_hold_1g25_ps`` 24.3
     - pass
     - 348
   * - ``demux``
     - ``typ_slow_passives``
     - run stopped: timestep too small at 22 ns in ``xcv_11.xq4``
     - fail (run)
     - 382

The figures are named as the benches print them. ``baseline_shift_ui`` is the shift over the crossing slope,
``divider_ratio_jumps`` the divider ratio while the code jumps 8 steps a word, and ``alias_errors`` the errors at
the best wrong alignment. CPU seconds are for one ngspice run on a shared machine.

The three runs that stopped were repeated by hand from the deck and cells that signoff wrote, with the corner's
model sections swapped in and ``selft=0`` added to every npn13G2 instance, as the lane does. These are not the
block-deck conditions, so they do not meet the rows, but they show that the circuits work there.

.. list-table::
   :header-rows: 1
   :widths: 14 22 50 14

   * - Bench
     - Corner
     - Figures, self-heating off
     - CPU s
   * - ``demux``
     - ``fast_slow_passives``
     - ``bit_errors`` 0 of 64, ``alias_errors`` 27, ``q0_hold_2g5_ps`` 12.4, ``q0_hold_1g25_ps`` 22.4
     - 385
   * - ``demux``
     - ``typ_slow_passives``
     - ``bit_errors`` 0 of 64, ``alias_errors`` 27, ``q0_hold_2g5_ps`` 15.2, ``q0_hold_1g25_ps`` 27.1
     - 386
   * - ``clock``
     - ``fast_slow_passives``
     - ``inl_ui`` 0.0096, ``spacing_ui`` 0.0061, ``divider_ratio`` 2, ``divider_ratio_jumps`` 2,
       ``clock_edge_ps`` 64.4, ``ckd_swing_mv`` 332
     - 96

Findings
--------

The front end holds its return loss at every crossing (21.4 dB or better), and the termination moves with the
resistors, from 46.2 ohm with bcs to 53.3 ohm with wcs.

The chain is where the crossings bite. Its gain is a product of gm and R in every stage, with tails copied from
the fixed 100 uA at ``iref``, so it falls with temperature and with the sheet resistance. At
``slow_fast_passives`` it gives 23.7 dB and 6.86 GHz, below the budget's 36 dB and the specification's 7 GHz
(which the specification sets at the slow corner). At ``fast_slow_passives`` it gives 60.1 dB. The locked slow
corner hides most of this because it pairs 100 C with high resistors. The cure, a tail current that tracks VT/R,
changes the bias of every block and is not made. The rows stand in ``signoff/pending``, and the design notes
give the figures. Note that the lane was not run at any crossing, so whether 23.7 dB still carries PRBS7 through
the channel is not known.

The clock path works at every crossing that ran to its end. INL over eight codes stays below 0.01 UI, the
spacing error below 0.021 UI, and the edges into the interpolators stay at 58 ps or more. At
``slow_fast_passives`` the first divider took two short cycles right after the deck's 8-code jumps (a 25 ps
phase step that the logic never makes). With the code standing still it divides by exactly 2 there too.

The sampler and the back end carry every bit at every crossing that ran to its end. The q0 hand-off hold of
design review item L7 is 13.2 to 17.5 ps in the first 1:2 stage and 23.5 to 30.3 ps in the second, so it clears
twice a 5 ps skew allowance everywhere, with the least margin at the fast corners.

Both corners with high resistors stopped with "timestep too small" in an npn follower: the ``demux`` deck in
``xcv_11.xq4`` (a converter's follower) at ``fast_slow_passives`` (2.5 ns) and ``typ_slow_passives`` (22.0 ns),
and the ``clock`` deck in ``xdiv2a.xqf2`` at ``fast_slow_passives`` (11.3 ns). Just before the stop every node of
the converter is in its normal range and the step is at its 5 ps limit, and a copy of the ``fast_slow_passives``
run with ``selft=0`` in every npn13G2 passes the point. This is the failure of ngspice's VBIC thermal node that
the lane met, and these cases stay listed as runs that gave no value.

Self-heating and the baseline
-----------------------------

The block decks run with the kit's self-heating on, and the lane switches it off in its own copy of the cells.
``benches/chain_baseline.sp`` measures what that leaves out. It is the chain bench driven by the real bench
source (50 ohm and 200 fF a side, 30 ps edges, 40 mVppd into a matched load, no channel), which sits at its
common mode until 0.2 ns so that the operating point and the thermal nodes start balanced. Then come 51 bits of
PRBS7 and a run of 31 ones. ``baseline_shift_mv`` is the differential latch-input level at the centre of the last
bit of the run minus the level at the centre of its third bit, both taken one pad-to-latch delay after the
bit centre at the pad. By the third bit the fast response has settled (the chain has 16 GHz or more), so the
difference is the slow part alone. The bench also prints the level of an isolated one before the run
(``run_to_isolated_mv``), which mixes in the inter-symbol interference and reads about 50 mV, and the crossing
slope out of the run, with which it gives the shift in UI.

The bound comes from the timing budget of the architecture. Baseline wander has no line there, and the items
that it has sum to 0.272 UI against the 0.275 UI half eye of the limit. The 0.003 UI that is left, over the
lowest crossing slope of the three locked corners (23 mV/ps at slow), is 6.9 mV, and the shift may take either
sign. The project row ``chain_baseline_shift`` in ``signoff/snelim.toml`` holds it at every locked corner, and the
crossed configuration repeats it.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Gain at 1 MHz
     - Gain at 10 MHz
     - Gain at 100 MHz
     - Gain at 1 GHz
     - Baseline shift
     - In UI
   * - typical
     - 41.1 dB
     - 42.3 dB
     - 45.0 dB
     - 45.0 dB
     - 5.52 mV
     - 0.0017
   * - slow
     - 32.7 dB
     - 33.6 dB
     - 35.7 dB
     - 35.6 dB
     - 4.31 mV
     - 0.0019
   * - fast
     - 46.8 dB
     - 48.1 dB
     - 51.3 dB
     - 51.3 dB
     - 4.35 mV
     - 0.0010
   * - typical, ``selft=0`` copy
     - 45.6 dB
     - 45.6 dB
     - 45.6 dB
     - 45.4 dB
     - 1.96 mV
     - 0.0006

The locked corners come from ``signoff sim signoff/snelim.toml chain_baseline --corner CORNER``. The last line
is a copy of the typical run, made by hand from the deck and cells that signoff wrote, with ``selft=0`` added to
every npn13G2 instance. So the gain is not flat down to dc with self-heating on. It falls 3.0 to 4.5 dB from
100 MHz to 1 MHz in the AC analysis (at typical 2.7 dB of it between 100 and 10 MHz), while the latch-input
level over a 31-bit run moves by only 4 to 8 mV and rises rather than droops. At the crossings the shift reaches 7.6 mV at ``slow_cold`` and
7.7 mV at ``slow_fast_passives``, beyond the bound, and those rows stand in ``signoff/pending``.
