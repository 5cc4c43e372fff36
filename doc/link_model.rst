Link model
==========

The link model is a bit-by-bit simulation of the receive slice at 10 GBd in C++. It runs around the Verilated
logic one ``wclk`` period at a time: it hands the logic a lane word (``d``, ``e``), and it takes back the DAC
code, the interpolator lines and ``quiet``. We use it to train the logic (the codes that the transistor lane
then runs with), to estimate the BER under jitter, and as the plant of the logic bench. The model is in
``model/link.cpp``, the harness around the logic in ``harness/``. The sign-off benches ``model`` and ``lane`` are
one program, ``tools/snelim_lane.cpp``: with ``--model-only`` it fits the corner from block decks
(``model/fit.cpp``), trains and runs the jitter run, and without it it goes on to the transistor lane with the
trained codes. ``tools/snelim_model.cpp`` runs the model alone on a parameter file, and
``tools/snelim_logic_bench.cpp`` is the logic bench. Every number it uses comes from the parameter
file of one corner (``read_params``), apart from the channel, which is the project's own RLGC model.

Signal path
-----------

The source sends each bit as a level of +1 or −1, where 1 is half the launch (40 mVppd unless a run asks for
another). While the logic asserts
``quiet`` the level is 0. We add every change of level as a step through the channel and the front section. The
step response comes from one FFT at 0.5 ps: the bench source (50 Ω a side, 30 ps edges, 200 fF at the source
end), the line, the receiver's input resistance and capacitance from the parameter file as the load, and the
front section's gain, poles and zeros. On top of that the front section sees the input-referred offset,

``front_gain * (input_offset + (dac - dac_zero_code) * dac_volts_per_code)``

so a positive ``dac_volts_per_code`` raises the input as the code rises. The sum goes through the static
limiter table (held at its end values outside the table), then through the output poles, each a first-order
lag that is exact for an input that is linear between grid points (output zero k turns the section of pole k
into (1 + s/wz)/(1 + s/wp)), and is finally delayed by ``output_delay``. The grid is 1/32 UI (3.125 ps), and the latch input between grid points is interpolated
linearly.

A sampler decides on the sign of the latch input plus its own latch offset. The fit stores that offset as the
negated zero crossing of the latch's own output, so a latch that flips at +1 mV has an offset of −1 mV (review
F2). Input noise is drawn for every
decision and reaches the latch through the local small-signal gain (``front_gain`` times the limiter's slope
at that instant), so a quiet line gives the trim a smooth ones density while a limited bit hardly notices it.

Clocks and words
----------------

The rising data clock of cycle k is placed at k times 200 ps plus a phase, which starts at ``data_instant`` of
the first code. After that every code change moves the phase by the difference of the two table entries,
taken the short way round, so a step from 63 to 0 moves the clock by one code and the phase is never wrapped.
E90 follows the data clock by ``edge_instant`` of the edge code less ``data_instant`` of the data code, and the
falling samplers D180 and E270 follow at ``data_falling_instant`` and ``edge_falling_instant`` of their codes,
which the fit measures on the falling clocks.

Samples are numbered as in ``tree_words``: data 2k and 2k+1 in cycle k, edge 2k+1 and 2k+2. The word map is
read once from ``tree_words`` for the chosen divider state and is then periodic, 32 samples and 16 data clock
cycles a word. Bit 0 of each lane word is the earliest in time.

One ``wclk`` period of the harness goes as follows:

1. The model samples every cycle up to the load of the next word, with the codes registered at the last rising
   ``wclk``, and returns that word.
2. The harness reads ``dac``, ``pid_*``, ``pie_*`` and ``quiet`` from the logic. These are the lines that the
   lane registers on the coming rising edge, and they hold until the one after. The interpolator lines are
   decoded back to codes (``pi_code``), and a half-way state at a quadrant boundary (unit line moved, sign not
   yet) reads as the new code, because the sign it still holds carries no current.
3. The rising ``wclk`` is applied to the logic, then ``d`` and ``e`` and the falling edge, on which the logic
   captures them.

Register accesses take one ``wclk`` each, with the lane running meanwhile. The harness waits three words after
releasing ``rst_n`` before it uses the bus, because the logic releases its own reset two edges later.

Training and the latch-input eye
--------------------------------

Training resets the logic on a PRBS7 line with noise, runs it to RUN (at most 20,000 words), clears the error
count and checks 256 more words. The program prints the DAC code and the circular mean of the data code over
those words as ``trained_dac`` and ``trained_data_code``.

The latch-input eye is then folded from a run at exactly these codes, without noise or jitter, over about 400
PRBS7 bits once the tree has filled, with the same folding code as the transistor lane. As in the lane, each
bit is sorted by the bit that was sent, not by the model's decision (review F3). The latency from the source
to the latch input is the lag of the largest correlation between the latch input and the sent PRBS7, searched
up to 4 ns in 1 ps steps, and each data sample is taken against the bit sent one latency earlier. A model whose
decisions go wrong therefore reads a closed eye, and an eye that stays open while the sampling phase sits off
its centre reads the same height at every code. ``model_eye_wrong_decisions`` counts the decisions that differ
from the sent bit.

Jitter run
----------

The jitter run trains and then runs 1,600 words (5.12 µs, just over five periods of the sinusoid) in RUN with
the logic tracking:

* the source runs 200 ppm fast and carries 0.4 UIpp of sinusoidal jitter at 1 MHz;
* every sampling instant gets 0.01 UI rms of random jitter, drawn with a fixed seed.

For every data sample we keep the instant without the random jitter, the zero crossings of the noise-free
latch input (latch offset included) on either side within one UI, the bit that was sent one latency earlier,
and the voltage at the instant. That voltage is the limiter input less its threshold, referred to the pad
through ``front_gain``, and it is read one output lag before the sampling instant. The output lag is the mean
delay from a limiter-input crossing to the latch-input crossing that follows it, measured on the model's own
crossings (about 12 ps at typical, shorter than the output section's 15 ps of group delay because the edges
are limited).

Each sample's error rate is the sum of three Gaussian tails, a statistical eye in time and voltage (review T7):

* each time margin, less the time loss, under the timing sigma, and a side with no crossing adds nothing;
* the voltage toward the sent bit, less the residual offset, under ``input_noise_rms``.

A decision that differs from the sent bit counts as a certain error (review F4). Near a crossing the time and
voltage tails see the same noise, so the sum errs high. ``ber_estimate`` is the mean over every data sample.

.. list-table:: Terms of the estimate
   :header-rows: 1
   :widths: 30 70

   * - Term
     - Value
   * - timing sigma
     - random jitter (0.01 UI rms) and noise jitter added in power. The noise jitter is ``input_noise_rms`` over
       the mean crossing slope of the latch input, referred to the pad through the small-signal gain at the latch
       threshold (``front_gain`` times the limiter's slope there), so noise and slope are taken at one node after
       the band limit (review F5).
   * - residual offset
     - 1.2 DAC steps (half a code of trim and 0.7 code of tracking deadband) at 100 °C, scaled from the fitted
       step with absolute temperature (review P5). In time it is this voltage over the crossing slope of the
       limiter input, because an input offset moves the limiter input's crossings and the limited edges follow.
   * - duty-cycle error
     - 0.018 UI, the timing budget's line for clock-path mismatch (review H2, P7)
   * - baseline wander
     - 0.003 UI, the timing budget's line (review P7)
   * - time loss
     - residual offset in time, duty-cycle error and baseline wander together

For example, at the committed typical parameters the latch input crosses at 33.9 mV/ps, which is 0.087 mV/ps at
the pad through the 51.8 dB gain, so 0.286 mV of noise gives 0.033 UI of noise jitter. At 40 mVppd the
estimate is set by time (10.4 sigma), while at 5 mVppd the least voltage margin is 2.1 sigma and the estimate
rises to about 1e-3.

The estimate extrapolates Gaussian tails far beyond the 51,264 bits that the run decides, so the program quotes
it with its least margin in sigma (``ber_margin_sigma``, the smaller of the time and voltage margins over every
sample). It then repeats the jitter run at other launches, halving or doubling from 40 mVppd and bisecting to
2 %, and prints the smallest launch whose run reaches RUN with no checker error and an estimate of 1e-12 or less
(``min_launch_mvppd``). The bench fails when the jitter run's checker counts any error, after every figure is
printed.

The error of a sampling instant is its distance from the centre of its own eye. Its mean over the run is the
centre offset, which comes from the spacing between the data and edge interpolators and is budgeted with that
spacing, so the loop figures are taken about it. The tracking error is the largest 40 ns average of the error,
and the loop error the largest average over one ``wclk`` (3.2 ns), which keeps the dither in. Both averages are
there to take out the data-dependent spread of the crossings. The loop error is the figure for the timing
budget's item on loop dither and tracking error (0.09 UI), because the largest dither and the largest tracking
error need not fall on the same word. The bathtub repeats the estimate with every instant moved by the same
amount, from −0.5 to 0.5 UI, with the voltage term held at its value at the instant.

The dither is measured apart from the jitter run. A second training on a line without frequency offset or
jitter (noise stays on) is followed by 1,600 words in RUN, and ``dither_ui`` is the largest distance of the data
clock phase from its mean over them. For example, a dither of 0.023 UI at the typical parameters is a peak of 0.73 codes.

.. list-table:: Figures of ``snelim_model``
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``trained_dac``, ``trained_data_code``
     - codes that training settles on
   * - ``training_words``, ``training_prbs_errors``
     - words from reset to RUN, and PRBS7 errors over the 256 words after it
   * - ``model_eye_height_mv``, ``model_eye_width_ui``
     - latch-input eye at the trained codes
   * - ``model_latency_ns``, ``model_eye_wrong_decisions``
     - source to latch input by correlation, and decisions of the eye run against the sent bit
   * - ``ber_estimate``, ``worst_bit_ber``
     - mean and largest estimate over the jitter run's data samples
   * - ``ber_margin_sigma``, ``time_margin_sigma``, ``voltage_margin_sigma``
     - least margin of any sample in time (after the time loss) and in voltage (after the residual offset), in
       sigma, and the smaller of the two
   * - ``least_margin_ui``
     - smallest distance from a sampling instant to an edge of its eye
   * - ``dither_ui``
     - peak of the data clock phase about its mean on a clean line
   * - ``tracking_error_ui``, ``loop_error_ui``
     - peaks of the sampling error about the centre offset in the jitter run, averaged over 40 ns and one ``wclk``
   * - ``centre_offset_ui``
     - mean of the sampling instants against the eye centres over the whole run
   * - ``random_jitter_ui``, ``noise_jitter_ui``, ``gaussian_sigma_ui``
     - rms terms of the timing sigma, and their sum
   * - ``residual_offset_ui``, ``duty_cycle_error_ui``, ``baseline_wander_ui``
     - the three parts of the time loss
   * - ``residual_offset_mv``, ``input_noise_uv``
     - the voltage terms, input-referred
   * - ``crossing_slope_mv_per_ps``, ``limiter_slope_mv_per_ps``
     - input-referred crossing slopes at the latch input and at the limiter input
   * - ``jitter_bits``, ``jitter_wrong_decisions``, ``jitter_prbs_errors``
     - data samples kept, decisions against the sent bit, and the checker's error count over them
   * - ``min_launch_mvppd``
     - smallest launch that meets 1e-12 in the jitter run

``snelim_model`` takes the temperature the parameters were fitted at from ``--temp``, or from the corner named
in the file (typical 27 °C, slow 100 °C, fast 0 °C); the model bench takes it from signoff.

``make model`` runs the program on ``model_params`` (the committed typical file by default) and leaves the training
trace and the bathtub in ``build/model_run``, and ``make plots`` draws them.

Logic bench
-----------

The logic bench (bench ``logic``) runs the Verilated logic on the model with one parameter file of the typical
corner. Each case is judged on what the logic and the model report, and a case that misses is listed by name.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Case
     - Line
     - Passes when
   * - ``prbs7_bring_up``
     - PRBS7 with noise
     - RUN and locked, no error in 256 words, DAC within 2 codes of the offset's null
   * - ``prbs31``
     - PRBS31, checker set to PRBS31 during RESET
     - RUN, no error in 256 words, checker still PRBS31
   * - ``ppm200_sj_1mhz``
     - PRBS7, 200 ppm and 0.4 UIpp at 1 MHz
     - as bring-up, then locked with no error for 5 µs
   * - ``offset_beyond_trim_range``
     - input offset 24 mV against the 16 mV trim
     - FAIL with cause trim range
   * - ``line_not_quiet``
     - data keeps running while ``quiet`` is asserted
     - FAIL with cause line not quiet
   * - ``offset_drift_0_to_100c``
     - the offset moves by 2 mV over 20 µs in RUN
     - residual offset within 1 mV once the drift ends, no error, still RUN

The 2 mV drift is what a 4 mV VBE offset trimmed at one end of the temperature range leaves at the other. It
runs far faster than any temperature change, to keep the case short, so it is a harder test of the tracking
than the part will meet.

Limits of the model
-------------------

* The channel's step response is cut where it stays within 0.2 % of its value at 8 ns. The skin-effect tail
  after that (a few percent of the pad swing over microseconds) is left out.
* Self-heating droop (``baseline_shift``) is a first-order average of the latch input's sign with a time
  constant of 31/3 UI, scaled so that a 31-bit run gives the fitted shift.
* Noise is drawn at the decisions only, so it does not pass through the output section's poles.
* Random jitter sits on the sampling instants, not on the source edges.
* The voltage at the instant is read at the limiter input, one measured output lag early, because the limiter
  input is the last node where the signal is still linear in the pad voltage.
