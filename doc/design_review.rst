Design review
=============

The plan was read before any design work by reviewers who had no part in it and saw only the requirements and
the plan. They worked concrete cases by hand and reported faults with their failing case. Every fault below was
fixed in the plan or the circuits before the first lane was built. No limit of the specification was changed.
The column "covered by" names the bench or run that shows the fix today; "not yet covered" means the part that
would show it is not built and stands on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A binary interpolator code decoded inside ``pi`` flashes a far code when several bits change at once
       (31 to 32, 63 to 0), a jump of half a period that can slip ``cml_div2``.
     - The code is decoded outside ``pi`` into two sign lines and a 16-line thermometer that fills in even
       quadrants and empties in odd ones. ``pi`` registers the 18 lines in one bank on ``wclk``.
     - ``pi`` bench, ``step_codes`` and ``divider_slips`` for the steps 15 to 16, 31 to 32, 47 to 48 and 63 to 0
       with skewed lines
   * - R2
     - high
     - Sixteen ``cmos_demux14`` with their own dividers can start in different states, so the word mixes bits
       from 8 UI apart. Identical instances settle alike in ngspice and hide it.
     - One ``cmos_div4`` makes ``wclk``, and every ``cmos_demux14`` loads on it.
     - lane, every divider started in a non-default state by ``.ic``, bits compared
   * - R3
     - high
     - The code found on the model is not the transistor eye centre, because a table of code differences
       misses the absolute clock delay (0.25 to 0.35 UI). The DAC slope and sign were not fitted either.
     - The model fits the absolute sampling instant of every code from a clock-path deck with the loaded
       sampler bank, and the DAC slope and sign from a code sweep.
     - lane, ``sampling_offset_ui`` against the transistor eye centre; ``test_fit`` on a DAC sweep of either sign
   * - R4
     - medium
     - A latch cannot retime E90 onto the rising data clock, and a latch on D180 has almost no hold time, so
       edge and data samples fall into the wrong cycle.
     - D180 and E90 are retimed by flip-flops on the rising data clock, E270 by a latch open while the data
       clock is high.
     - lane, ``edge_errors`` over every edge bit whose neighbouring sent bits are equal
   * - R5
     - medium
     - A transconductor between the chain level and the CML level sees about 2 VBE, above the 1.6 V that the
       HBT model allows; an NMOS sink under a follower sees more than 1.5 V.
     - Such transconductors are cascoded by an npn with its base near VCC - 0.3 V. Follower sinks sit behind
       an rppd drop (see S1 below).
     - lane, ``worst_vce_v`` and ``worst_vds_v`` at the operating point
   * - R6
     - high
     - Single-pole input stage and driver, the pad pole and the samplers' load leave 6.1 to 6.4 GHz at the
       slow corner, below the 7 GHz row. The receive-end 200 fF was counted twice.
     - Cells of at least 13.7 GHz, input stage and driver of at least 20 GHz, driver benched with the
       samplers in track. The lane's channel has no receive-end capacitance.
     - ``chain`` bench at every corner
   * - R7
     - high
     - Equal interpolator units and fast clock edges give 0.075 to 0.12 UI of INL, and the data sample errs by
       twice the INL.
     - ``clk_rx`` has an output pole near 5 to 6 GHz, the units are tangent-corrected, and the budget holds the
       data-to-edge spacing error to 0.09 UI.
     - ``pi`` bench, ``inl_ui`` and ``spacing_ui`` with a skewed-quadrature case
   * - R8
     - medium
     - A whole-code proportional step with four words of latency gives a limit cycle of four codes.
     - Phase accumulator with three fractional bits, proportional step 5/16 code a word, integral path for
       200 ppm, latency at most four words.
     - model bench, ``dither_ui``, ``tracking_error_ui`` and row ``loop_error``; logic bench, case
       ``ppm200_sj_1mhz``
   * - R9
     - medium
     - The timing budget summed to 0.2825 UI against 0.275 UI and left out noise jitter and residual offset.
     - Budget rewritten to 0.272 UI. The model's jitter estimate adds noise jitter and half a DAC step.
     - model bench, row ``jitter_ber`` with ``noise_jitter_ui`` and ``residual_offset_ui`` printed

Second review
-------------

These cases were found by reading the plan and the specification, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - Follower sinks and the DAC sat under npn cascodes with their bases at VDD. At VDD = 1.14 V and 0 C the
       sink drain is at 1.14 - 0.95 = 0.19 V and leaves saturation, and no sign-off corner simulates that case.
     - Every follower sink is an NMOS unit whose drain hangs from the follower emitter through an rppd drop of
       about 0.8 V, so its drain voltage no longer follows VDD. The DAC cascode bases come from a bias inside
       ``rx_input``. A project row holds the chain bandwidth with the slow models at 0 C.
     - ``chain`` bench, row ``chain_bandwidth_cold`` (slow models, 0 C, VDD 1.14 V, VCC 2.375 V)
   * - S2
     - high
     - Wrong edge words (a late E270 latch, or E90 and E270 swapped) fail no row, because the lane runs with
       fixed codes and only data bits reach ``bit_errors``.
     - ``bit_errors`` counts wrong data bits and wrong edge bits together, and the lane exits with an error when
       fewer than 100 edge bits were compared.
     - lane, rows ``prbs_typ`` and ``prbs``
   * - S3
     - high
     - ``d`` and ``e`` change one clock-to-output delay after the rising ``wclk``, and the logic capturing on the
       same edge after its clock tree can take the new word. No input delay was set for the flow.
     - ``cmos_demux14`` loads on the rising ``wclk``, which ``cmos_div4`` makes on the falling 1.25 GHz clock, and
       the logic captures ``d`` and ``e`` on the falling ``wclk`` with input delays measured on the lane.
     - the logic captures ``d`` and ``e`` on the falling ``wclk``; the input delays come with the flow, which is not
       built (pending ``flow``)

Review of the changed plan
--------------------------

The fixes above changed the plan in six places (C1 to C6): follower sinks behind an rppd drop and a DAC cascode
bias inside ``rx_input``, one bias net of 100 uA units, edge errors counted in ``bit_errors``, the word transfer on
the rising ``wclk`` with capture on the falling one, the exact sampler and demultiplexer tree with its bit map, and
the interpolator decode table. The changed plan was read again by a reviewer who saw only the specification and
the changed plan, with single-device ngspice runs to settle numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - medium
     - An edge stream one bit early or late is not caught. In 254 PRBS7 bits, 126 edge bits have equal
       neighbours, and for 64 of them the neighbouring edge one bit away sits on a crossing. With a fixed code
       and no noise each crossing resolves to the same side, so one of the two slips gives no error at all
       (an edge code of data - 16, or exchanged I and Q clocks, gives the early one).
     - The edge alignment is taken from the data alignment and never searched on its own. A second typical lane
       run with the edge code 8 codes (0.25 UI) off the crossings compares every edge bit, and planted copies
       that move the edge map by one bit either way must fail it.
     - alignment: lane comparison (``tests/test_compare.cpp``); the second run and its planted copies are not
       built yet (pending ``lane-edge-offset``)
   * - V2
     - medium
     - With VDD or ``iref`` absent while VCC is up, the follower sinks carry no current and their drains rise to
       about 2.0 V, above the 1.5 V that sg13_lv allows. The VDD-based cascode held them near 0 V.
     - The datasheet states the power-up order (VDD and ``iref`` before VCC). A cascode biased from VCC on each
       sink is the circuit fix if the order cannot be promised.
     - not yet covered: an operating-point bench at VCC = 2.625 V with VDD and ``iref`` at zero is not built
       (pending ``powerup-stress``)
   * - V3
     - low
     - At a quadrant boundary the sign line and the largest unit line (1.435 units after tangent correction)
       change on the same ``wclk`` edge and race. If the sign settles first on 15 to 16 the phase passes through
       that of code 17, a transient of two codes.
     - The logic moves the unit line on one ``wclk`` edge and the sign on the next, in the order that keeps the
       sign's phase at zero current while it flips.
     - decoder testbench of ``make rtl-test``, every step through the 64 codes both ways with one line moving a
       ``wclk`` and each sign flipping with no current in its phase; the ``pi`` bench (``step_codes``) still moves
       the sign and the unit line on the same ``wclk`` edge
   * - V4
     - low
     - A DAC step of 0.5 mV at the input is 1 mV at the input stage's output, which is 2.5 to 10 uA into its
       loads, not a multiple of the 100 uA unit.
     - ``offset_dac`` mirrors a scaled-down unit of its own from ``bias``, noted in the cell.
     - ``offset_dac`` cell; the offset bench prints ``dac_step_mv`` and the model fit ``dac_mv_per_code``

Checked and found to close: the bit map gives 32 consecutive bits per word with ``e[k]`` between ``d[k-1]`` and
``d[k]``; the 16 divider start states shift the word by an even number of bits, so they are rotations; the
retiming margins of 80/120, 130/70 and 130/70 ps; mid-bit sampling in both 1:2 stages and at the CMOS load;
follower sink drains between 0.38 and 0.91 V over corners with the rppd drop; DAC drains at 0.30 to 0.43 V; the
latch tail drain at 0.40 V with the slow models at 0 C; tails running 4 to 20 % above their nominal current from
the unit's output conductance, which moves the energy estimate from 22.6 to about 24 pJ/bit; and start-up of the
bias net in about 130 ns.

Review of the first lane
------------------------

The first transistor lane was read as a whole: cell netlists, lane deck, the latch-input eyes at typical and slow,
a transient of the chain at slow with a clean input, and the run times. The new parts of the plan (logic, model,
benches and their budget) were then read by one reviewer who saw only the specification, the changed plan and the
measured figures. No limit of the specification was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - The lane cost 7 to 21 CPU seconds a bit (45, 68 and about 140 CPU minutes at slow, typical and fast), the
       fast lane was cut at its time limit, and CI already took 96 of its 120 minutes.
     - The data source is a smooth B source behind the real 50 ohm and 200 fF, so it sets no breakpoints; the
       stress figures come from the same run as the bits; the lane prints its own CPU time, time points and
       iterations. With the start fixed (see L2) the lane sends 440 bits in one run at typical and slow and
       three runs of 260 bits side by side at fast, and the model and lane benches share one fit a corner.
     - lane figures ``ngspice_cpu_minutes``, ``longest_run_cpu_minutes`` and ``iterations_per_point``, the CPU
       table in the README: the whole ``.ci/run`` took 54.5 minutes at commit d828e9c. Not met: the lane runs cost
       38, 36 and 116 CPU minutes at typical, slow and fast in that run, the longest 41 against 20, and the fast
       corner still needs 7.1 iterations a time point (pending ``lane-budget``)
   * - L2
     - high
     - The lane powered up from zero under ``uic`` and compared bits from 8 ns, while the latch-input level was
       still rising until about 16 ns at slow. The 235 mV slow eye was the start, not the design.
     - VDD and ``iref`` come up ahead of VCC, and bits, eye and energy are taken only after the settle instant,
       which the lane finds from the bias net and the latch-input level and prints as ``settle_ns``. No
       operating point of the whole lane converged (gmin and source stepping, transient operating point, node
       sets on every register), so the lane still powers up under ``uic``, but the bench holds ``iref`` and
       the bias net at the levels of ``rx_bias`` alone for the first 2 ns, and the lane settles by the second
       rising ``wclk``.
     - lane ``settle_ns`` (4.7, 5.5 and 4.7 ns at typical, slow and fast), row ``latch_eye_height`` (505 mV at
       slow on the schematic over 288 compared bits)
   * - L3
     - high
     - One trim at bring-up does not hold from 0 to 100 C, because the VBE part of the offset follows absolute
       temperature and the DAC current does not.
     - The logic tracks the offset in RUN from the edge samples at transitions and steps the DAC a code at a
       time. The offset bench also trims at one end of the range and measures at the other.
     - logic bench case ``offset_drift_0_to_100c``; project rows ``offset_trimmed_hot`` and
       ``offset_trimmed_cold``, which measure a one-time trim and miss (pending), so the tracking is needed
   * - L4
     - medium
     - Self-heating was on in the block decks and off in the lane, and with it on the chain's gain rises about
       3 dB from 1 to 100 MHz, while the README claimed a gain flat to dc.
     - Fit and lane take their cells through one function that switches self-heating off. A chain bench with
       self-heating on and a 31-bit run prints the baseline shift, and the README states the measured gain.
     - project row ``chain_baseline_shift`` (5.5 mV at typical); a lane with self-heating on ran at typical
       but stopped at 0.37 ns at fast in a ``cml2cmos`` output follower (design notes, "Self-heating in the
       lane with the held start"), so fit and lane keep it off
   * - L5
     - medium
     - A trim on a line that is not quiet reported success, up to 11 mV off.
     - After the search the logic reads the density three codes either side and fails with cause "line not
       quiet" unless it is one-sided both ways.
     - logic bench case ``line_not_quiet``
   * - L6
     - low
     - The chain limits softly, so part of the channel's ISI reaches the samplers.
     - The fit takes the model's static limiter from dc sweeps of every stage, so the model limits as softly.
     - row ``model_eye_agreement``
   * - L7
     - low
     - In ``cml_demux12`` the q0 hand-off has only a latch's clock-to-output of hold, below 25 % of a bit.
     - The 25 % rule holds between clock domains; inside one domain the hold must be at least twice the local
       clock skew.
     - crossed-corner ``demux`` deck, q0 hold 13 to 18 ps at 2.5 GHz and 23 to 30 ps at 1.25 GHz
       (``doc/corners.rst``)
   * - L8
     - low
     - The power table gave ``rx_bias`` 0.2 mA of VDD, but its twenty-unit driver draws 2 mA.
     - The measured VDD current stands in the README.
     - lane ``vdd_ma``

Measurement code
----------------

The lane's measurement code was read by one more reviewer, who reproduced each fault with a small program. Each
fix came with a test that failed before it (the test and the fix are separate commits).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - The alignment search kept the candidate with the lowest error rate. A candidate that drops the first word or
       two ties with the true one only when there is no error, so one flipped bit in the first two captured words
       vanished and the lane still reported 0 errors.
     - The compared words are fixed first, as those that every divider state maps completely, and the candidates
       are ranked by error count over them. The lane simulates enough bits to keep 254 compared.
     - ``tests/test_compare.cpp``, an error planted in the first and in the last compared bit
   * - M2
     - high
     - The eye width counted every open phase. A clean eye with a 15 ps dip at its centre read 0.56 UI while its
       longest open run is 0.42 UI.
     - The width is the longest contiguous open run, followed past the ends of the one-UI window.
     - ``tests/test_eye.cpp``, split eye with the dip at the centre and 15 ps either side
   * - M3
     - medium
     - The worst VCE and VDS came from one instant of a running lane, the last point of a 5 ns power-up, and the
       reader did not check the point count.
     - The figures are the maxima over a window of at least one ``wclk`` period after the settle instant, from the
       same run as the bits, and the reader checks the point count against the header.
     - lane ``worst_vce_v`` and ``worst_vds_v``; the window reader is tested in ``tests/test_lane.cpp``
   * - M4
     - medium
     - ``snelim_channel --check`` accepted a ladder transient that stopped early.
     - The check fails unless the transient reaches its stop time within one step.
     - ``tests/test_channel.cpp``, a transient cut at 2.5 of 3 ns through a stand-in for ngspice
   * - M5
     - medium
     - A ``nan`` field in an ngspice table ended the row early, and the row was then read past its end.
     - Every field is parsed with ``strtod``, and non-finite values and rows of the wrong width fail.
     - ``tests/test_channel.cpp``, ``nan`` fields and a short row
   * - M6
     - medium
     - ``Wave::read`` accepted a table cut inside its last field.
     - A last line without a newline fails.
     - ``tests/test_eye.cpp``, ``tests/cases/wave_cut_field.dat``
   * - M7
     - low
     - The stress parser silently dropped an instance whose subcircuit it had not parsed.
     - An unread subcircuit fails unless it is one of the kit's resistors, capacitors or ESD clamps.
     - ``tests/test_stress.cpp``, a cell loaded through ``.lib`` and an ``sg13_hv_nmos``
   * - M8
     - low
     - A test check restated the definition of the error count and could not fail.
     - Replaced by the planted-error test of M1.
     - ``tests/test_compare.cpp``

Review of the changed loop
--------------------------

On the link model the planned loop, whose detector voted on 64-bit words and whose filter moved every second
``wclk``, left a sampling error of 0.104 UI at typical against the timing budget's 0.09 UI. The loop now votes on
every 32-bit lane word and moves every ``wclk`` with half the step, which gives 0.079 UI. The changed plan was read
by one reviewer who saw only the specification and the changed plan and worked with hand arithmetic and a
behavioural loop model of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - medium
     - With the gains now per lane word, a proportional gain left at the old 5/16 code acts every ``wclk`` and
       gives 0.10 UI of error. Gain and integral then sum above half a code a ``wclk``, and two boundary steps
       the same way can follow each other.
     - The register map gives the gains in their new units (``PROP_GAIN`` in 1/32 code a lane word, reset 5),
       and the decoder moves one line a ``wclk`` whatever the code does (C3). No write limit was added.
     - register map in ``doc/logic.rst``; logic bench at the reset gains
   * - C2
     - medium
     - The integral had no clamp below one code a ``wclk``, so a dead line could wind it to about 1500 ppm.
     - The integral is clamped at 5/16 code a lane word (305 ppm) and cleared in RESET.
     - ``make rtl-test`` (200 ppm bring-up), logic bench; the model's jitter run gives the same loop error
   * - C3
     - medium
     - At a quadrant boundary the code can now step back on the next ``wclk`` while the sign flip of the first
       step is still due, which a decoder that schedules both steps would turn into a two-code excursion.
     - The decoder works on its own registered lines: each ``wclk`` it moves either the unit line or the sign
       toward the code, and flips a sign only while its side carries no current, so a step back simply drops the
       pending flip.
     - decoder testbench for every single step both ways; not yet covered: no case reverses the code on the
       next ``wclk`` at a boundary
   * - C4
     - low
     - A sentence of the old plan still says the code moves at most one step a word.
     - The logic document says one step a lane word.
     - ``doc/logic.rst``
   * - C5
     - low
     - The loop row averages the sampling error over one ``wclk``, which hides up to about 0.008 UI that single
       bits see.
     - Not changed. The BER estimate is taken bit by bit and is unaffected.
     - row ``loop_error``; ``jitter_ber``

Review of the INL table in the loop filter
------------------------------------------

To bring the loop error at the fast corner under 0.09 UI, two changes to the loop filter were proposed: the
decoders take the filter's next code (one ``wclk`` less loop delay), and a 16-entry table learned from the
votes corrects the phase of each code position. The change went to a reviewer who saw only the specification
and the changed plan. The reviewer worked with a bang-bang loop model of its own, whose loop error without the
table (0.087 to 0.095 UI) is higher than the link model's, so its figures compare with and without the table
rather than standing alone. The table was not adopted; the shorter decode was.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - Id
     - Severity
     - Fault
     - Fix
     - Covered by
   * - T1
     - high
     - The table learns the loop's own lag whenever the line does not sweep one way. At 0 ppm, or any offset
       below the 126 ppm that 0.4 UIpp at 1 MHz slews, the codes at each turning point vote away from the centre
       and their entries run to the one-code limit, and the corrected phases can lose their order. With no INL
       and 0 ppm plus the jitter, the loop error rose from 0.082 to 0.087 UI to 0.121 to 0.129 UI.
     - Table not adopted. A later table must learn only during a steady one-way sweep and keep the corrected
       phases in order.
     - not kept; ``loop_error`` met by the shorter decode alone
   * - T2
     - high
     - At 64/1024 code a vote the entries take about five correlated dither votes a pass and wander to the limit
       with no INL: 0.087 to 0.095 UI became 0.102 to 0.103 UI at 200 ppm with the jitter.
     - Table not adopted; a later one needs a step of 1/64 code or less and a run on the link model at a corner
       with no INL, with and without it.
     - not kept
   * - T3
     - high at a low integral gain
     - A common offset of all 16 entries has no restoring force and trades against the integral register.
     - Table not adopted; a later one must be zero-mean.
     - not kept
   * - T4
     - medium
     - The one-code limit of each entry is smaller than the INL that the plan's own INL limit allows.
     - Table not adopted. The INL of the fast interpolators is better cured at its source (``clk_rx`` edges,
       ``pi`` unit weights).
     - not kept
   * - T5
     - medium
     - A vote is charged to the code of 4 ``wclk`` earlier, shorter than the loop delay, so at 326 ppm a third to
       two thirds of the votes land on a neighbouring entry.
     - Table not adopted.
     - not kept
   * - T6
     - medium
     - The next-code path now runs from the vote registers through the filter into the decoder registers in one
       ``wclk`` (about 4 ns in sg13_lv at slow by the reviewer's gate estimate, against 3.2 ns less the derate).
     - Kept with the shorter decode; the flow's slack check must show it. The table would have lengthened it.
     - not yet covered: the flow rows are pending
   * - T7
     - medium-low
     - Code override might bypass a decoder fed from the next code.
     - The override sets the filter's target, and the next code follows it, so the decoders see the override.
     - ``rtl/snelim_loop_filter.sv``; bring-up testbench check that the lines show the code on every edge
   * - T8
     - low
     - Reset and sequencer states of the table were not defined.
     - Moot without the table.
     - not kept
   * - T9
     - low
     - Odd quadrants empty the thermometer, so the unit lines run in reverse order there, and mismatch and I/Q
       skew do not repeat every 16 codes.
     - Moot without the table; the data clock's INL stays in the spacing item of the timing budget.
     - ``pi`` bench ``spacing_ui``
   * - T10
     - low
     - With one step a word and 1.9 ps steps the loop follows only about 298 ppm through runs of short steps.
     - Not changed. It is part of why the fast corner keeps little margin (0.093 UI over seeds 7 to 14).
     - ``snelim_model --seeds 8``; pending ``loop-error-margin``

The reviewer found the shorter decode sound on its own (0.093 to 0.089 UI in its model with no INL), and no fault
in the table's effect on offset tracking, on PRBS31 or on the edge code.

Review of the trained lane
--------------------------

The trained lane was read as a whole, with its cells, lane deck, logic, model, fit and measurement code, and its
figures beside them. The circuit findings below were taken up in the front-end repairs. The logic (G1 to G4) and
model (F1 to F5) findings of the same review belong to the next piece of work and are not listed here yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - high
     - The untrimmed offset is npn area mismatch of the front (a 10 % area spread a device whatever its Nx),
       sigma 8 to 10 mV, so a 6-bit trim of +-16 mV covers only 1.9 sigma and about 3 % of lanes cannot trim.
     - The DAC has seven bits, +-32 mV in 128 codes of 0.5 mV. The input followers and the pair are eight and
       six parallel Nx=1 instances a side, which averages their mismatch (untrimmed sigma 3.7 mV over 20
       samples in a block run of the offset bench).
     - ``offset`` bench, rows ``offset_trimmed`` and ``offset_untrimmed``, 20 figures of 20 since a code step
       away from 27 C starts afresh; the bench's CPU time is still over its budget (pending ``offset-bench``)
   * - K2
     - high
     - A trim made at one temperature misses at the other by up to 4.5 mV, because the VBE part of the offset
       follows absolute temperature and the DAC step did not.
     - The DAC unit current is a fixed fraction of the bias unit, which now follows VT/R (K3).
     - rows ``offset_trimmed_hot`` and ``offset_trimmed_cold``
   * - K3
     - high
     - With slow devices and low passives the chain fell to 23.7 dB and 6.86 GHz, because every tail copied a
       fixed 100 uA and each stage's gain followed gm R, with a Cherry-Hooper loop gain near 1.
     - ``rx_bias`` is a delta-VBE core over an rppd, so every tail carries a VT/R current; its copy has headroom
       for 1.36 times the typical current at 1.14 V. The cells' loop gain is 3.5 to 5.1.
     - crossed corners (``make corners``), ``chain`` rows ``chain_gain`` and ``chain_bandwidth`` at every
       crossing; ``chain`` prints ``cell_loop_gain``; ``startup`` rows ``bias_unit_typ`` and
       ``bias_copy_headroom``
   * - K4
     - medium
     - Input noise 0.745 mV rms against a 0.35 mV budget, because the chain was 2.3 times wider than designed
       and the Nx=1 input devices gave half the noise power.
     - Chain designed for 7.5 to 8 GHz at slow (11.4 GHz typical) and parallel input devices.
     - ``chain`` prints ``input_noise_mv``; the model fit's noise feeds ``jitter_ber``
   * - K5
     - medium
     - ``pi_dff`` was dynamic: no state at dc, 1.45 V across a 1.2 V device, a failed whole-lane operating
       point, 3 offset samples with no figure and a held start.
     - ``pi_dff`` is a static transmission-gate master-slave register (18 devices). Benches hold each master
       node at its code through 1 kohm, because gmin stepping wipes a static latch.
     - ``offset`` and ``rl`` read the code back; at typical and fast the lane bench starts every run from the
       whole lane's operating point, found by Newton from a start deck of its own, and slow keeps the held start
       because its operating point stalls (pending ``lane-operating-point``); the stress item stays pending
       (``vds-above-vdd``)
   * - K6
     - medium
     - Runs with self-heating stopped in followers at the extremes: divider followers at 1.2 mA in Nx=1, and
       converter followers with no sink.
     - Divider followers at Nx=2, and a unit sink under each converter follower. The stops remained. No device
       warms by more than 3.9 K: a Newton iteration turns NaN and ngspice first catches it at a VBIC thermal
       node. A 1 ns supply ramp took the typical lane bench through with self-heating on, but two of three fast
       runs and the typical fit still stopped, so fit and lane keep ``selft=0``.
     - crossed ``clock`` rows met at every crossing; crossed ``demux`` now runs at ``typ_slow_passives`` and
       still stops at two crossings (pending ``self-heating``)
   * - K7
     - high
     - Half of the lane's CPU time went to the sixteen ``cmos_demux14`` (2,336 of 3,389 PSP devices).
     - Four capture flip-flops a bank on four gated clocks made once in ``cmos_div4``, 48 devices a bank and 102
       in the generator (0.37 of the old count in all); the plan was reviewed before building (Q1 to Q9 below).
     - README profile; crossed ``demux`` rows; pending ``demux-cost`` (a quarter not reached)
   * - K8
     - low
     - The ``ch_cell`` cascodes were forward-biased by 0.17 V base to collector.
     - The feedback resistor runs from the collector to the input, and the cascode base is a bias unit through
       3 kohm below VCC, so it tracks the VT/R currents (base 32 to 45 mV below the collector, 0 to 100 C).
     - ``chain`` prints ``worst_cascode_vbc_v`` at every corner and crossing

Review of the changed plan, second round
----------------------------------------

The plan changed by the findings above was read again by one fresh reviewer, who worked the cases between the
parts. The items taken up in the front-end repairs:

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P2
     - high
     - Halving the CMOS 1:4 cannot bring the lane to 30 CPU seconds a simulated ns, and the fast corner would
       need 64 CPU minutes against 40.
     - Budget each corner from the measured ratio, split the bits over two runs at typical and slow and three at
       fast, start from the lane's operating point, and cut the 1:4 to about a quarter.
     - README CPU table and profile; the operating-point start holds at typical and fast, not at slow, and the
       1:4 is at 0.33 of the reviewed bank (pending ``lane-operating-point``, ``demux-cost``)
   * - P3
     - medium
     - The budget lines did not add up (fit twice a corner, offset bench at 100 CPU s a sample, ``pi`` bench at
       29 CPU minutes).
     - Every line from a measured cost with its means named.
     - README CPU table; ``pi`` bench now about 13 CPU minutes at slow (codes in short words where the phase
       has settled)
   * - P4
     - medium
     - With VT/R tails the twenty-unit copy delivered 83 to 87 % of its current at 1.14 V, the slow to typical
       bandwidth ratio is about 0.7, the worst headroom moves to 100 C, and the core must start at dc.
     - Copy and tail drains sized for 1.12 and 1.36 times the typical current; chain designed at slow; the core
       runs from VDD, starts at dc through its ``iref`` kick, and benches print its current.
     - ``startup`` bench (both supply orders at slow and fast, 0 and 100 C); benches print ``bias_core_ua``;
       headroom at 100 C still shows latch pairs in soft saturation (pending ``headroom-hot``)

Review of a changed plan for the CMOS 1:4
-----------------------------------------

To reach the quarter of K7, we proposed five changes to the plan (D1 to D5). ``cmos_div4`` becomes a 2-bit
Johnson counter on the falling 1.25 GHz clock whose four windows gate that clock into four capture clocks g0 to
g3 and their complements, each driven once to all sixteen banks. Each ``cmos_demux14`` keeps only four capture
flip-flops, flip-flop k on the rising gk, with q0 and q1 passed through one latch each open during g2, so that the
four outputs are stable together around the falling ``wclk``. That is 40 devices a bank and about 90 in the
shared generator, against 72 a bank today. One fresh reviewer read only the specification and that plan and
worked timing cases with estimated gate delays (FO4 of 25, 40 and 65 ps at fast, typical and slow). The design
was then built with the fixes in the last column: 48 devices a bank with a data buffer and two non-inverting
latches, and 102 in the generator. The figures are from the crossed ``demux`` bench (schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - high
     - The capture edge moves behind a NAND, an inverter and a shared taper, about 215 ps at slow against about
       125 ps for today's two local inverters, so with clock skew and a 5 % duty error the hold against the
       converter's data falls to about 95 to 145 ps at slow against the 200 ps rule.
     - Budget gating delay, skew, duty error and flip-flop hold at 170 ps or less at slow at the far bank, and
       gate one stage earlier (inside the clock converter), split the line drivers, or delay d to match.
     - gated lines on ck two gates late, NAND2 and inverter for gk, and a long-channel data buffer in each bank:
       ``cmos_hold`` 361 to 448 ps at four crossings, taken from the later gk/gkb crossing
   * - Q2
     - high
     - A 4-device latch inverts, so q0 and q1 of every bank, 16 of the 32 data and edge bits, would come out
       inverted, and the detector would vote the wrong way.
     - A 6-device latch (64 devices more in the lane), or the inversion written into the bit map of the logic,
       the model and the lane comparison.
     - 6-device latches, bit map unchanged; the lane bench compares every bit
   * - Q3
     - medium
     - gk and gkb differ by one gate, 18 ps at fast and 48 ps at slow, and both latches of a capture flip-flop
       are open together at the falling gk, while d already holds the next bit; the race through master and
       slave takes about 38 ps at fast.
     - Equal stage counts for gk and gkb, paired routes, and an overlap limit of about 10 ps at the far bank
       measured by the demux bench at every crossing.
     - gkb from one NAND2 sized to match: the bench prints ``gate_overlap_ps``, 6.0 to 10.2 ps (10.2 at
       ``slow_fast_passives``)
   * - Q4
     - medium
     - The window decode settles about 290 ps after a falling ck at slow; with a 55/45 duty cycle the low half is
       360 ps, 68 ps of margin, and past about 13 % duty error a runt pulse on the previous gated clock writes
       the next bit.
     - A duty bound on the CMOS clock (45 to 55 % at every crossing) and a settle rule, with the plan's 150 to
       250 ps corrected to about 110 to 290 ps.
     - the bench prints the window margin to the rising ckd, 169 to 304 ps; the converted ck is high 59 % of
       the period at ``slow_fast_passives``, outside the proposed 45 to 55 % bound (pending ``demux-cost``)
   * - Q5
     - medium
     - Capture slaves and output latches now hold charge for 2.8 ns instead of 1.6 ns, while their masters
       toggle, which allows about 270 pA of leakage for a 0.3 V droop; fast and hot is not among the
       sign-off corners.
     - The droop computed from the kit's ff off current at 100 C and that corner added to the demux bench, or
       weak keepers on the six storage nodes a bank.
     - the bench prints ``storage_droop_mv``, 20 mV or less on one bank; ff at 100 C and 1.26 V not run
   * - Q6
     - medium
     - g2 and g2b carry twice the gates of the other lines, so bit 2 is captured about 30 ps later at slow,
       and the lines across sixteen banks have no wire estimate.
     - Drivers sized to their load or dummy load on the other lines, an estimated 300 um of wire on each, and
       each line's arrival at the far bank measured.
     - g2 drivers 1.5 times the others and 60 fF of estimated wire on each line: spread 3.3 ps or less; wire
       resistance not modelled
   * - Q7
     - low
     - Only one of the eight Johnson edges places the falling ``wclk`` in the logic's window, and a dc start
       leaves the counter's dynamic nodes near mid-rail.
     - Name the edge (w0 = 11, w1 = 01, w2 = 00, w3 = 10 and ``wclk`` the first counter bit) and seed the
       counter or drop the first words.
     - windows as proposed, ``wclk`` from the first counter bit, and the lane seeds the counter
   * - Q8
     - low
     - The count is about 464 devices saved, not 420, and eight tapered drivers put the generator at 100 to 130
       devices; with the Q2 and Q5 fixes the saving falls to about 208 devices and the typical lane to about
       39 CPU seconds a simulated ns against 40.
     - Restate the count after the fixes.
     - 870 devices against 1,194; typical lane profile 34.7 CPU seconds a simulated ns on a shared machine
   * - Q9
     - low
     - The rows on the boundary cover q0 and q1 only through the output latches, and the bench must load each
       converter with four masters and each q with the logic's pins and route.
     - Name the rows for every output and the loads in the plan.
     - the bench loads each line with four real banks and twelve as capacitors, and the lines' wire

The reviewer found sound: the counter's four states are legal and a start state rotates every bank and ``wclk``
alike, the decode is free of static hazards, the gated pulses stay at least about 330 ps wide at slow, the
output latches meet 200 ps against the capture flip-flops by about 1.2 ns, the 800 ps rows keep about 360 to
410 ps to spare, and the clock power falls by about 0.3 mW.

Review of the repaired front end
--------------------------------

The repaired front end was read as a whole, cells, parent netlists, the start-up, offset, pi, chain and demux
decks and the lane program's measurement code, beside a clean-clone CI run. Two fresh reviewers took the circuits
and the measurements, and worked by reading and arithmetic. The model findings F1 to F5 of the review of the
trained lane are taken up here too. No limit of the specification was changed. Each check below came with a test
or a planted copy that failed on the code before it (design notes, "Checks that can fail").

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - From the operating point every register already held its trained code, so ``wclk`` never loaded one; a
       copy with the data register bank's ``wclk`` pin on ground passed.
     - The start deck holds every register one code off; the lane fails when a register is off its code from the
       second rising ``wclk`` on, which is also the earliest settle instant, and prints the load instant.
     - ``tests/test_word_clock.cpp``; planted ``pi_data_wclk_grounded`` fails the lane (applied by hand)
   * - T2
     - high
     - The start-up bench could not fail on a core that never starts, and the cell's own ``.nodeset`` steered
       every operating point to the running state.
     - End levels against the running level, in %, with rows; a start from rest in which only the kick can start
       the core; the ``.nodeset`` moved into the decks.
     - rows ``bias_end_right_order``, ``bias_end_wrong_order``, ``bias_start_from_rest``; fault
       ``rx_bias_kick_grounded``
   * - T3
     - medium
     - The 100 C points of the offset bench were feared to run near 108 C.
     - A thermometer outside the IP voids the run unless it reads its target within 0.1 C. In the product deck
       the points sat at 99.999 C already, because the kit's models carry ``temper`` expressions.
     - offset bench prints ``thermometer_0c``, ``thermometer_27c``, ``thermometer_100c``; planted copy with the
       hot options at 91 C fails (applied by hand)
   * - T4
     - medium
     - Nothing in CI timed ``d`` and ``e`` against the falling ``wclk`` that captures them.
     - The lane prints ``dout_setup_ns`` and ``dout_hold_ns``.
     - rows ``dout_setup``, ``dout_hold`` (0.8 ns); ``tests/test_word_clock.cpp``
   * - T5
     - medium
     - The clock sources hung from the rail, so the energy left out 16 mA of clock-input termination.
     - Every lane source returns to ground through a follower of the rail; the clock-input current is printed.
     - ``energy``; ``tests/test_deck.cpp``
   * - T6
     - medium
     - The word map still described a shift-register 1:4, so the sampling offset read -4 UI and the model's word
       latency was off by one C4 period.
     - The map follows the gated 1:4 in the lane and the model; the offset is taken modulo one bit; the lane
       fails on a whole-bit latency mismatch.
     - row ``sampling_offset``; ``tests/test_sampling.cpp``
   * - T7
     - high
     - The BER estimate weighed time margins only, and flattered small launches.
     - Each sample adds a voltage tail under the input noise and the residual offset; the smallest launch that
       meets 1e-12 is printed.
     - ``jitter_ber``, ``min_launch_mvppd``; ``tests/test_link.cpp``; fault ``model_voltage_referral``
   * - F1
     - high
     - The model and lane benches shared one fit through a cache.
     - The cache is gone and the fit was cut to 3.7 to 5.8 CPU minutes a corner in the sign-off run at
       ac30fea; each bench fits for itself.
     - ``fit_cpu_minutes`` in both benches
   * - F2 to F5
     - low to medium
     - Latch offset sign, eye folded by decision, no certain error for a wrong decision, noise and slope taken at
       different nodes.
     - Negated threshold; eye by the sent bit; certain errors and a failing jitter run; both at the latch input,
       with the margin in sigma.
     - ``tests/test_fit.cpp``, ``tests/test_link.cpp``; ``model_eye_agreement``, ``jitter_ber``
   * - H1, P8
     - high
     - The offset DAC broke before it made at a carry, 6.96 mV*ns and a wrong bit at slow.
     - NAND-latch drivers on a strobe after ``wclk``, of 1 to 16 unit devices, so every pair makes before it
       breaks and the lines turn within 2 ps.
     - ``carry`` bench: the repaired cell gave no error and 0.21 mV*ns against 0.05, but it is not taken
       yet because the fast fit's operating point fails with it; the product's cell fails both rows (pending)
   * - H2, P7
     - medium
     - The clock path was signed off at a stand-in bias, on one edge, without mismatch.
     - ``pi`` bench from ``rx_bias`` on both crossings; a mismatch bench of the clock path; four Nx=1 devices
       for each switching and follower device of ``clk_rx``, ``pi`` and ``clk_buf``.
     - ``pi_inl`` met; ``clock_duty_error`` 0.083 UI against 0.018, pending
   * - H3
     - medium
     - The data converters overdrove the 1:4's data buffer past VDD.
     - A drive parameter on ``cml2cmos`` (1u/2u for the data converters) and an estimated wire on each output.
     - row ``lane_vds_vdd``, pending with ``vds-above-vdd``
   * - H5, P6
     - medium
     - ``iref`` was documented as an enable, while a VCC-up standby overstresses every sink.
     - ``iref`` is the start-up kick; the datasheet gives the power-up and power-down order; a power-up stress
       bench with VCC alone.
     - rows ``powerup_vds``, ``powerup_vgd`` (pending, as foreseen) and ``powerup_vce``
   * - H6
     - low
     - The ``rx_input`` pair ran 0.46 V forward base to collector at 100 C.
     - Cascode base at VCC - 0.13 V; the block benches print the worst base-collector voltage at 0 and 100 C.
     - chain, rl, offset, chain_baseline, pi and clock benches; latch and divider pairs stay in pending
       ``headroom-hot``

H4 and P9, bias sent as currents to each block group, belong with the drawn blocks and are not built yet. P10
keeps the order of the plan, drawn blocks before the flow.
