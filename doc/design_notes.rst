Design notes
============

Each note is a design failure met while building the lane: what was seen, why, what we changed, and the run
that showed it. Figures are from schematic simulations unless a note says otherwise. Longer notes of earlier
work were folded to this form; the commit history keeps their full text.

Front end
---------

**rx_input gain short.** The first pair (Nx=1, 140 ohm between the emitters) gave 3.5 dB instead of 6 dB,
because VBIC puts 28.5 ohm of inner emitter resistance into an Nx=1 device. The pair became Nx=2 with 82 ohm,
6.6 dB typical (chain bench).

**Pad link not a kit device.** Rparasitic as the pad link gave no value in sign-off ("no .subckt"). It is now a
10u by 0.5u rsil of about 1.3 ohm, and the termination rppd was trimmed to 48.7 ohm (rl bench).

**DAC source in triode at slow and 0 C.** The bit-5 source sat at 0.29 V behind a 2u switch. Switch widths now
follow the bit weight and the DAC cascode base was raised, giving at least 0.45 V (chain bench, slow_cold).

**Mirrors above their ratio.** Every mirror of rx_input ran 7 to 14 % above N times 100 uA, because the tail
drains sit at 0.6 to 0.8 V against a 0.44 V reference. Loads were sized to the measured currents.

**Vectors lost after op.** Worst VCE and VDS printed empty in the rl bench, because vectors made after ``op``
belong to the op plot. The bench echoes them right after ``op``.

Gain chain
----------

**Cherry-Hooper cascode without VCE.** With x at the output level the cascode had almost no VCE, and lifting x
put two VBE across the second pair at 0 C. The feedback resistor now carries 0.5 mA of dc from x, which holds x
0.5 V above the output (worst VCE 1.32 V, slow at 0 C).

**Follower sink near saturation.** A 1.6 kohm drop at 0.8 mA left the ch_cell sinks at 0.32 V cold. Now 0.7 mA
through 1150 ohm, 0.49 to 0.79 V (chain bench).

**Driver swing short.** With 50 ohm of degeneration the chain's limited swing switched 85 % of the la_driver
tail. Now 25 ohm with 290 fF across it, 35 GHz at slow with the samplers in track.

**Gain read too low in frequency.** With self-heating the gain rises 2.7 dB from 10 to 100 MHz, so the chain
bench reads its reference gain at 100 MHz.

**Loop variables in node names.** ``v(xchain.x$k.c1p)`` reads ``k.c1p`` as the variable; write
``v(xchain.x{$k}.c1p)``.

Clocking
--------

**pi bench operating point.** It failed on a NaN from the HBT self-heating limiter with every method, so the
bench powers up under ``uic``. The bias net then stayed low for 100 ns (15 pF of gates on a 100 uA diode), so
the bench feeds ten reference units with 1 mA.

**Control-language traps.** ``<`` and ``>`` in ``let`` or ``if`` are redirections; use ``lt``, ``gt``, ``eq``.
``meas`` takes no ``v(a,b)``; form the difference with ``let`` first.

**clk_rx supply current.** Its ammeter includes the bench clocks' termination current (about 8 mA), which the
bench subtracts.

**Interpolator input edge too fast.** With 40 fF across the clk_rx collectors the edge was 46 ps at fast, below
the 50 ps that keeps the interpolation linear. Now 63 fF (57 ps).

**pi bench cost.** About 460 ns of some 500 PSP devices at a 3 ps step took near 40 CPU minutes a corner, mostly
the register bank and the latch loads.

Samplers and CML demultiplexers
-------------------------------

**Latch output dip.** The low output of cml_latch rises 110 to 160 mV for 20 ps at each clock edge while the
tail drain recharges through the clock pair. Common mode, state never lost, left as is.

**Latch tails 10 % high.** Channel-length modulation at 0.6 to 0.75 V drain against the 0.44 V reference; the
sampler bank draws 14.5 mA against 13.0 budgeted. The fix belongs to the bias scheme.

**q0 hand-off hold in cml_demux12.** The latch opens on the edge that closes the next master, so the hold is
its clock-to-output delay (13 ps at 2.5 GHz, 23 ps at 1.25 GHz), far below a quarter bit. It passed every corner
run and cannot be widened without changing the q0 path; the crossed rows hold it against twice a 5 ps skew.

**alter inside a loop.** Altering the dc value of a source left the operating point unchanged. Levels go
through ``.param`` with ``alterparam`` and ``reset``.

CMOS side
---------

**cml2cmos pair out of range.** A plain pair saw 1.9 to 2.0 V VCE at the clock level. A 20k/20k rppd
attenuator toward vcc, with a MIM across the input arm, keeps it at 0.8 to 1.3 V.

**Comparator threshold.** Minimum-length sg13_lv devices need 0.63 to 0.70 V of VGS; the pair uses 0.25 um
devices and a 0.85 V common mode. Long PMOS mirrors slowed the rising edge (43 % duty, 450 ps), so the mirror
stays 2 um by 0.13 um (47 to 53 % at every corner).

**Load hold at the 1:4.** With four clock inverters in series wclk reached the load 450 ps after ck, 140 ps of
hold against 200. The div4 flip-flops now take ck directly and the load register takes ld directly (300 ps
typical); at slow the ck converter's heavier load still cost 80 ps, so the shift clock and d each pass four
inverters (259 and 280 ps, slow).

**Demux bench cost.** Sixteen banks at a 2 ps step ran over 10 minutes for 40 bits. One real bank with the other
fifteen as 6 fF each, and a 10 ps print step, run 96 bits in 2 minutes.

**HBT NaN message.** VBIC prints "temperature limiting function received NaN" once during gmin stepping; the
transient after it is normal.

Channel model
-------------

**Skin fit at the band edges.** Six poles left 4.8 % error at the edges. Seven poles to five times past the band
give 1.3 % and 0.10 dB; the dielectric keeps six poles at three times.

**Delay test on a lossless line.** The peak of the received bit lies anywhere on its flat top (636 ps read for
667 ps). The test times the 50 % crossing.

**Skin sign guard.** A sign error in the skin term keeps the two-octave ratio at 2, so the loss, delay,
falling-S21 and causality guards catch it instead.

Lane program
------------

**Title line dropped.** The comment filter removed a title starting with ``*``, so the first ``.include`` became
the title. The first line is always the title, as in ngspice.

**Nodes read as parameters.** ngspice 45 reads a node past about the hundredth position as the parameter of the
same name, so ``vcc`` and ``vdd`` at the end of ``Xrx`` became loose nodes. The deck names its rails
``vcc_rail`` and ``vdd_rail``.

**Divider state ranked by error count.** A state that compared fewer bits won. The search ranks by error rate and
breaks ties with the measured latency.

**Segmentation fault with ``.ic``.** A current source into an otherwise unconnected node crashed ngspice once any
``.ic`` was present; only the stand-in lane top had such a node.

Lane integration
----------------

**No operating point.** The whole lane's op failed every method (clk_rx into pi, HBT NaN), so the lane powered up
under ``uic``. Full CML start levels on the dividers failed the first point; a 100 mV imbalance decides them.

**Bias net collapse.** Under ``uic`` the net fell to 0.28 V through a 10 kohm filter and 20 pF of gates.
``rx_bias`` got a twenty-fold copy into a twenty-unit diode.

**Self-heating stops the lane.** Every whole lane stopped at 8 to 13 ns after the HBT NaN, with any solver or
integration; with ``selft=0`` in its own copy of the cells the lane ran. The hottest devices rise about 3 K, a few
mV of VBE.

Lane run time
-------------

**Breakpoints of the sources.** Every PULSE and PWL corner cuts the step; the four clocks held the lane near
3 ps. The clocks became sums of SIN sources (odd harmonics of tanh(2.4 sin x)), which set no breakpoint: 649
instead of 1,020 points on the first 3 ns. The data later became a B source of tanh edges (1,698 against 3,632
iterations on 2 ns at fast).

**Step limit.** 10 ps stopped the lane at 9.2 and 14.5 ns ("timestep too small" in ``xqfp``); 5 ps with
``rshunt=1e12`` held, and later 4 ps cut the rejected points at fast (3,128 points and 33 rejections against
2,648 and 105 on 12 ns).

**Fast corner iterations.** The fast lane took 7 to 9 Newton iterations a point against 4 at typical. The excess
is rejected points from the npn13G2 devices at 0 C (with every HBT at 27 C it fell to 4.0), not the CMOS side.
Tolerance, ``itl4``, ``gmin`` and solver changes did not help; the cause in the model was not found.

**Trapezoidal integration.** Twice as fast, but the slow lane stopped at 32.4 ns in ``xqfp``. Gear stays.

Logic
-----

**Latch check blind to loops.** ``read_slang`` turns an incomplete ``always_comb`` into a loop, not a latch cell,
so synthesis also runs ``check -assert``.

**Icarus ``$countones``.** It returned 7 for two 18-bit vectors one bit apart; the testbench counts in a loop.

**Line that ignores quiet.** Modelled as bare data the trim ended in "trim range"; a line with data still
carries the offset, which gives "line not quiet" as it should. The lock time-out case uses a line stuck low.

Measurement code
----------------

**A flipped bit hidden by the state search.** States that started a word later left out the bit. The compared
words are now those that every divider state maps to a whole model word, at a cost of up to a word at each end.

**Eye width over a closure.** Counting every open phase read 0.56 UI for an eye with a 15 ps dip at its centre.
The width is the longest open run.

**Ladder check read past a NaN.** Fields are read with ``strtod``, a row of the wrong width fails, and the
transient must reach its stop time.

**Cut table field.** ``Wave::read`` took ``-9.000`` for ``-9.0000000000e-03``; a last line without a newline
fails.

**Unread subcircuits in the stress parser.** Only the kit's passives and ESD clamps may stay unread.

Planted termination fault
-------------------------

An rppd at w = 4.1 um carries about 17 ohm of head resistance, so one termination resistor drawn twice as long
gives 80 ohm, not 97, and still meets the row (13.5 dB at typical). The kept fault is l = 5u typed for 0.5u in
both resistors (2.56 dB at typical). The bench takes the differential current as half the difference of the pad
currents, exact for unequal halves.

Link model fit
--------------

**Code creep.** A new code moves the clock crossing 0.4 to 0.9 ns after its wclk edge (in ``pi`` and its bias),
so each code's instant is read in the last 200 ps of its window and the creep is printed.

**Start creep of the clock decks.** Under ``uic`` the PSP gate nodes start at zero and pull the bias net down, and
``iref`` recovers slowly. A B source adds 5 mS times the distance of ``iref`` from its operating point, faded out
over 1 ns, and the first window opens at 6 ns.

**DAC sweep cost.** 64 operating points took 100 CPU s and code 63 failed at slow with the dynamic registers. The
sweep solves 12 codes and fits an offset and one weight a bit.

**Limiter table folds back.** Beyond 65 mV on the pad ``s1`` falls again, so the table keeps the rising part.

**Noise over budget.** ``.noise`` integrates to 0.71 to 0.75 mV rms against 0.35 mV, because the chain is 2.3 times
wider than planned.

**Sampling offset.** The fit took every instant from the clock source's first crossing (18.75 ps), while the
model runs on the sources' time axis, so the typical lane sampled 0.21 UI off centre. Instants are now on the
sources' axis (0.004 UI at typical).

**Split clock decks.** Four decks of 16 codes side by side; seams within 1 ps, the data in each deck starting at
the phase of one continuous run (the sampler bank couples data into its clocks).

Link model
----------

**Step response that never settles.** The line's dc resistance gives way to skin resistance between 1 and
100 MHz, a 3.5 % creep over microseconds. The step is cut where it stays within 0.2 % of its value at 8 ns.

**Lost first register write.** The logic ignores the bus until two edges after reset; the harness waits three
words.

**Empty libverilated.a.** Two parallel runs of one recipe overwrote each other; the libraries are a grouped
target.

Crossed corners
---------------

**Chain gain follows gm times R.** 23.7 dB and 6.86 GHz at ``slow_fast_passives`` with tails copied from a fixed
100 uA. The cure is a VT/R tail current (front-end repairs below).

**Followers stop the demux and clock decks.** "Timestep too small" in ``xcv_11.xq4`` at ``fast_slow_passives``
and ``typ_slow_passives`` and in ``xdiv2a.xqf2``; copies with ``selft=0`` ran, so it is the VBIC thermal node.
Bench sources now stand on ``vcc``, and the decks use gear and ``rshunt`` as the lane.

**Divider short cycles after code jumps.** The clock deck jumps 8 codes, which the logic never does; the ratio
is counted with the code standing still.

**Baseline shift.** With self-heating the latch-input level rises 5.5 mV over a 31-bit run at typical, 7.6 and
7.7 mV at ``slow_cold`` and ``slow_fast_passives`` against 6.9.

Clock recovery loop
-------------------

**Measurement.** The tracking error held the fixed spacing offset, and the dither window folded in the slewing.
The harness takes the error about its mean, adds the one-wclk ``loop_error_ui`` and measures dither on a clean line.

**Loop delay.** The planned loop gave 0.104 UI at typical with 5.3 to 7.3 wclk of delay, whatever the gains. A
detector on every lane word and a filter step every wclk brought 4.3 to 5.3 wclk and 0.079 UI; decoders on the
filter's next code took one more wclk off (0.071, 0.074, 0.077 UI at typical, slow and fast with the bench seed).

**Fast corner over seeds.** Over seeds 7 to 14 the fast corner reaches 0.093 UI. Its interpolators' INL (code
steps 1.9 to 5.9 ps) goes whole into the sampling instant at the 200 ppm sweep rate. Six attempts (integral gain,
integral limit, loop delay, move threshold, slewing gain, a learned INL table) are in the commit history; the
INL table met the row but was not adopted after review ("Review of the INL table in the loop filter").

Lane start and cost
-------------------

**No solved start.** Op, gmin and source stepping and the transient operating point all failed on the whole lane
with the dynamic registers, and ``.ic`` on PSP gate nodes is ignored. A two-run solved start (a still run, then
every net held) converged in 24 iterations but cost as much as the power-up.

**Bias held through power-up.** ``iref`` recharged through 21 unit gates for 4 ns whatever its ``.ic``. The
bench held ``iref`` and the bias net at their block levels through 1 ohm until 2 ns; the lane then settled at the
second rising wclk (4.7 to 5.5 ns).

**Settle check against a wandering level.** The latch-input level wanders 0.6 mV with the data; the final value is
the mean of the last five windows.

**Self-heating at fast.** With the held start the fast lane stopped at 0.37 ns in ``xrx.xcv_e270_11.xq4``, a
cml2cmos follower with no sink, so fit and lane kept ``selft=0``.

Offset trim and its bench
-------------------------

**Dynamic registers at dc.** With wclk held high leakage carries q to d; with it low every line reads 0. Benches
hold wclk high and read the code back. Node sets on the register nodes were needed for mismatch seeds, and in 20
samples two operating points still failed and one line did not follow.

**Bench cost.** Every code and temperature needed a fresh operating point of 3 to 6 s, about 100 s a sample.

**Trim across temperature.** A trim at one end missed by up to 4.5 mV at the other, because the VBE offset
follows absolute temperature and the DAC current did not.

**Trim range.** The untrimmed sigma is 8 to 10 mV from npn area mismatch (10 % a device whatever its Nx), and one
sample at +28 mV lies beyond the +-16 mV of 64 codes.

Interpolator fault
------------------

One wrong unit bends the interpolator table by about its own step, so the fit's step bound stops it before the
row moves. A wrong Q sign switch bends a whole quadrant: at m=1 the fast fit gave 1.2e-4, but at typical and slow
the fit stopped on its bounds, so the patch is written and not listed.

Front-end repairs
-----------------

These notes come from block runs on the schematic while the bias core, the seven-bit DAC, the static registers,
the followers, the gain chain and the CMOS 1:4 were reworked. Each names the bench and corner of the run.

**Core operating point with gmin stepping.** The first delta-VBE core (100 uA, Nx=1) made the chain bench's
operating point fail at typical and at slow 0 C after the HBT NaN message. Nx=4 emitters (0.2 K of self-heating)
and a node set near the running state inside ``rx_bias`` made chain and rl converge at every corner.

**Slow core start.** A 100 uA core with 1 um mirror devices took 78 ns to settle its 13 pF mirror gate from a
cold start. The core runs at 400 uA a side with 0.5 um devices and a stronger kick; a cold start with a
250-unit load now takes 9 to 13 ns (scratch deck, typical to slow).

**Kick leakage.** A 10 um kick device leaked 553 nA into the running core at ff and 100 C; a small device on a
high gate leaks 0.47 uA.

**Gain of rx_input capped by the DAC.** A +-32 mV range puts a standing DAC current through the 0.15 V load drop,
which caps the pair's gain at about 0.15 V over (VT plus the inner emitter drop plus 16 mV), 3.3 to 3.6. Injection
at the tails has the same bound. The stage stops at 10.5 dB typical (rl bench), short of the 12 dB aimed at.

**Static registers at dc.** Node sets alone did not hold a static latch: gmin stepping wipes it, and the rl bench
read code 0 for 64. Benches hold each register's master node at its code through 1 kohm as well (under 1e-5 uA at
the solution, printed as ``register_hold_ua`` or ``dac_hold_ua``). Loading a code with a wclk edge inside a dc
sweep picked the wrong state, so the offset bench holds wclk high.

**Offset samples that do not solve.** With the samplers biased, some mismatch samples failed every stepping
method. The offset bench now holds the sampler clocks at zero and reads the decision at the latch input, which
leaves the samplers' own offset out of the trim (estimated under 0.02 mV at the pad). ``itl2=200`` cured a
continuation that aborted at 0 C; 3 of 20 samples still fail a continuation point and every fallback.

**Cherry-Hooper loop gain against bandwidth.** An Nx=1 transimpedance pair gave 27.3 dB and a loop gain of 1.48
(28.5 ohm of emitter resistance). At Nx=3 with 1 kohm of feedback the loop gain was 3.12 but the chain reached
5.4 GHz, from the Miller charge at x. Cross-coupled 4.9 fF neutralization and a tracking bleed of half the pair
current gave 10.8 to 11.8 GHz (chain, typical).

**Cascode bleed that does not track.** A resistor-only bleed from VCC left the cascode at -0.004 V base to
collector at ``fast_hot_low``; a diode plus 3 kohm gives -0.032 V.

**Baseline shift at fast.** 7.45 mV with a partly switched driver (chain_baseline, fast); an Nx=4 driver pair
brings 4.69 mV. ``chain_baseline`` at ``fast_hot_low`` stopped with "timestep too small" in a follower and then in
the core until the bench took a 2 ps step limit.

**Followers do not cure the self-heating stops.** With a unit sink under each cml2cmos follower and Nx=2 divider
followers, the crossed ``demux`` deck still stops at ``fast_slow_passives`` (2.83 ns), ``typ_slow_passives``
(0.67 ns, inside the VCC ramp) and now ``typ_fast_passives`` (9.64 ns), and the fast lane with self-heating at
0.246 ns. Setting ``selft=0`` on the named device only moves the name to another device at the same instant, and
a 0.1 fF change on the ``ck`` wire moves the stop. A slower VCC ramp runs through. The NaN comes from a VBIC
thermal node during the fast VCC ramp of the power-up, and ngspice names the last self-heating instance in the
netlist. Fit and lane keep ``selft=0``.

**CMOS 1:4 keepers.** Resistor keepers fought the pass gates (a slave took 300 ps to rise and no word output
moved), and NMOS-only pass gates left the master at 0.48 V. The kept flip-flop has transmission gates and
always-on weak inverters (12 devices). Without the two extra shift-clock inverters the load hold was 206.7 ps at
``slow_fast_passives``; with them 273.9 ps.

**Fit creep with the static registers.** The static ``pi_dff`` takes up to 0.55 ns from clock to line at slow,
so a code settles later in its window, and the clock decks' seam check read 1.035 ps against 1 ps at typical
(model bench). Moving the word clock ahead of the window let the next code into the last crossings of a window
(creep 4.4 ps). The windows are now 1.2 ns (seam 0.34 to 0.43 ps at typical), at 20 % more fit time.

**Whole-lane operating point.** With the static registers and node sets on 709 latch nodes the lane's
operating point still failed Newton and dynamic gmin stepping at typical, and true gmin stepping had not ended
after 11 CPU minutes. Cuts of the lane converge without the sixteen ``cmos_demux14`` (clock path with real
levels, 33 CPU s) and fail with them. The lane keeps its held start, now holding every net of ``rx_bias``,
because the core's mirror gate had not settled when only ``iref`` and the bias net were released (bias net at
0.34 V at 10 ns).

**Fit pole bound at slow.** With the VT/R chain the slow fit stopped on "output pole at 1.42 GHz". The chain
droops gently from about 0.5 GHz (0.1 dB at 1 GHz, 0.6 dB at 3 GHz from ``s1`` to the latch input), and the
output fit meets that with a pole near 1.4 GHz and a zero beside it within its 3 % error. Output poles may now
lie down to 1 GHz.

**Runs one word short.** With the static registers the typical lane settled at 5.5 ns (slow 3.4 ns, fast 4.6 ns)
and a run of 256 bits compared only three words, from 10.3 to 19.8 ns, against the four that two runs need at
typical. A run now sends 320 bits at typical and slow and 288 at fast (lane benches at the three corners on the
integration, 256 and 224 bits a run).

Second pass on cost and start
-----------------------------

**Keeper-less CMOS 1:4.** Both latches of each flip-flop are now a transmission gate and an inverter, 72 devices
a bank. Because the slaves open earlier, the load hold at ``slow_fast_passives`` fell from 339 to 223 ps against
the 200 ps rule (demux bench), so one delay stage stays on the shift clock. A stored level at ff and 100 C held
more than 60 times the 1.6 ns it must (scratch deck), and a stored high steps up 0.09 V at fast from clock
feedthrough.

**Whole-lane operating point, CML side.** With the keeper-less banks the lane's operating point still fails
(typical, NaN at ``iref`` and a singular matrix at the ``clk_rx`` follower sink), and a cut with the sixteen banks
replaced by a stub fails the same way at the ``rx_input`` cascode-base node. The demultiplexers are no longer
what holds it back.

**Self-heating with a slower ramp.** VDD over 1 ns and VCC from 0.5 to 1.5 ns took the lane through the
power-up with self-heating on, and the typical lane bench ran through with 0 errors. At fast two of three runs of
288 bits stopped at 1.37 and 3.77 ns, although no device had warmed by more than 3.9 K; the NaN is born in a
Newton iteration and only caught at a thermal node. The fit's clock decks stopped at typical in a ``cml_div2``
follower at 2.18 ns. Fit and lane stay at ``selft=0`` and keep the slower ramp.

**Shorter fit decks.** A strong hold on the ``rx_bias`` nets let the first code window open at 2 ns instead of
6 ns, with 1.1 ns windows. The simulated time fell by a fifth, but the loaded machine gave no CPU back, and the
fast decision instants moved enough to lift ``loop_error`` to 0.0907 UI against 0.09, so the fit was left as it
was. A code settles 0.7 ns after its word-clock edge and a quadrant step 1.1 ns, which rules out 0.5 ns windows.

**Offset samples that stop at a NaN.** With the sampler clocks held at zero, the samplers' emitters float on
leakage, and in 9 of 20 samples a thermal node of those devices turned NaN at the first operating point, after
which every stepping method failed. The samplers are out of the offset bench, which moves the latch-input sum by
about 0.1 uV. A fresh point at 100 C failed even for one diode-connected npn13G2, so the 100 C leg is reached from
27 C by continuation in 9 K steps. Node sets made fresh points converge but sent every later point to gmin
stepping, so the bench has none. Sample 18 still fails its first code step at 100 C, and every code change falls
back on gmin stepping at the DAC's crossover (offset bench, typical, 20 samples, 22.1 CPU minutes).

Third pass on the offset bench
------------------------------

**Code steps at 100 C.** In sample 18 a code step at 100 C from the last point failed dynamic and true gmin
stepping and source stepping, and ngspice went on to its transient operating point until the time-out. A fresh
start with the new code (27 C, then 9 K steps to 100 C) holds, so every code step away from 27 C now starts
afresh, and the bench gives 20 figures of 20 (offset bench, typical, 20 samples, 18.5 CPU minutes with four at a
time).

**Newton at 0 C.** At 0 C a resumed point fails Newton from its own solution, with nothing changed, and falls
back on gmin stepping, while at 27 C and 50 C it follows. Tolerances, ``gmin``, ``rshunt``, KLU and ``itl2`` up
to 1000 changed nothing. A cut down to ``rx_bias`` and the pair, tail, cascodes and loads of ``rx_input`` fails
the same way, and the same cut without the two cascodes follows, so the cascoded pair holds it (scratch decks,
sample 1). The bench's fresh start at 0 C is therefore one point, and every value is read at the last point
through a mask that also serves a vector of one point.

**Code steps at 27 C.** A code step fails Newton from the last point and falls back on gmin stepping, whether the
chain stays in limiting or not, and whatever the step's hold resistors or line offset. The search keeps two or
three such steps.

**Input pair in soft saturation.** The operating points of the offset deck show the ``rx_input`` pair with its
base-collector junction forward-biased by 0.33, 0.36 and 0.43 V at 0, 27 and 100 C (VCE down to 0.30 V at
100 C). Its cascode base sits 0.27 V under VCC and its base one VBE under the pad. The item stays in
``signoff/pending`` (headroom-hot).

CMOS 1:4 on gated clocks
------------------------

The sixteen banks now hold four capture flip-flops each, on four gated clocks that ``cmos_div4`` makes once
for all of them, 48 devices a bank and 102 in the generator (870 PSP devices against 1,194). The plan was read
before building (design review, "Review of a changed plan for the CMOS 1:4").

**Generator too slow.** Gating ck behind a NAND3 and a transmission gate put the gated edge 185 to 240 ps behind
ck at typical (scratch deck), which would have taken the capture hold under 200 ps at slow. A NAND2 and an
inverter for gk, and one NAND2 sized to match it for gkb, brought the edge to 115 ps at typical (demux bench)
with gk and gkb crossing within 10 ps.

**Thin capture hold.** Against the converter's output the hold was 227.6 ps at typical. A two-inverter buffer on
d in each bank, with long channels, delays the data to match the gate and loads the converter with one gate
instead of four masters: 303 ps at typical and 274 ps at ``slow_cold``.

**Windows late at a long ck high.** At ``slow_fast_passives`` the converted ck is high 59 % of the period, and
the counter's windows settled 338 ps after its fall, 18 ps after the next rise. Larger counter devices made it
worse. The gated lines now take ck two gates late (ckd), and the bank buffer was slowed to match, which leaves
169 ps of window margin there.

**Bench vectors.** ngspice reads ``$k.s`` and ``$bank[`` as variables, so the first run printed a setup of
-2.9e11 ps. The bench copies such vectors to plain names first.

Lane start from its operating point
-----------------------------------

At typical and fast every lane run now starts from the lane's operating point. Newton reaches it in 35 to 72
iterations, with no stepping, from the node voltages of a start deck that the bench runs first: the same lane
powered up under uic as before, with the registers also held to their codes until 2 ns, the clocks frozen at
their t=0 levels from 2.6 ns and the data input standing high, then low (lane bench, typical, 448 bits with 0
errors, first compared bit at 4.74 ns instead of about 16 ns).

**Still sources slow the power-up.** With the data and clocks as constant V sources from t=0 the first 100 ps of
the start deck took about 4,000 Newton iterations and 130 to 160 CPU seconds. The same levels as B sources took
168 iterations and 6.9 s, and the clocks now run until 2.6 ns before they freeze. The cause was not found.

**Step limit of the start deck.** A 50 ps limit stopped the slow start deck at 1.2 ns in an ``rx_bias`` device.
The start deck keeps the runs' 4 ps.

**Slow operating point stalls.** At slow the operating point made no progress from the start deck's levels in 10
CPU minutes under KLU and 4 under Sparse, with no gmin step begun and ngspice outside the device models. Slow
keeps the held power-up (pending ``lane-operating-point``).

**Sampling offset off by whole bits.** With the gated 1:4 the lane bench printed the sampling instant 4.01, 1.99
and 4.00 UI before the eye centre at typical, slow and fast (sign-off run at 0835914), against about 0.01 UI
before. The eye is folded by the sent bit and did not move, but the time of each compared sample comes from its
place in the word, and the gated 1:4 changed that latency by whole bits. Not fixed yet (pending
``lane-sampling-offset``).

**Profile start at untrained codes.** A 4 ns profile from the operating point at codes 64 and 15 fell back to gmin
and source stepping and was stopped after 7 CPU minutes, while every lane run at its trained codes found its
operating point directly. The README profile uses the held power-up, as the earlier one did.

Checks that can fail
--------------------

The review of the repaired front end found checks that could not fail. Each repair below came with a unit test
or a planted copy that failed on the code before it. Figures are from block runs of the benches named, on the
schematic, unless the sign-off run is named.

**Register load never exercised (T1).** From the operating point the start deck held every register at its
trained code, so ``wclk`` never had to load ``pi`` or ``offset_dac``, and a copy with the data interpolator's
``wclk`` pin on ground compared 160 bits at typical without an error. The start deck now holds each register
one code off (the data code one step toward the middle of its quadrant with its edge code, the DAC at 63), while
the code lines carry the trained codes. The lane fails if any register output is off its code from the second
rising ``wclk`` on, and the settle instant is never earlier than that edge. At typical the nine registers that
start off load 0.26 ns after the first rising ``wclk``, and the grounded copy fails at 4.73 ns
(``tests/faults/pi_data_wclk_grounded.patch``, applied by hand, not a listed fault). Slow powers up under uic,
where the registers took their codes while VDD rose under a high ``wclk``, so the power-up holds them off too.

**Start-up bench that passed a dead core (T2).** The bias core has a loop gain of about 8 at very low current,
so leakage or any fast supply edge starts it, and a copy with the kick gate on ground passed every 1 us
power-up. A start from rest now holds the core off while VDD comes up and ramps ``iref`` with VCC down, so only
the kick can start it: the kick-less copy ends 98 to 99.997 % off (fault ``rx_bias_kick_grounded``). The cell's
``.nodeset`` moved into the decks, the uic ones too (without it the demux bench compared start-up bits at slow
and 0 C).

**Offset bench temperatures (T3).** A resumed ``dc temp`` sweep ran 108 C on a one-resistor deck, but in the
offset bench the points sat at 99.999 C, because a resume re-evaluates ``temper`` expressions and the kit's HBT
models carry one. The bench now has a thermometer outside the IP (1 mA into 1 kohm, tc1 = 1e-3) and prints no
offset figure unless every point reads its target within 0.1 C; a planted copy at 91 C fails. A lost fresh start
had never failed a sample (a length test on a missing vector is always false), and now does.

**Capture timing of d and e (T4).** The lane measured its outputs only after the rising ``wclk``. It now prints
the least time of any ``d`` or ``e`` change before and after the falling ``wclk`` that captures the word (1.19 and
1.18 ns at typical, rows of 0.8 ns).

**Clock sources on the rail (T5).** The clock sources hung from ``vcc_rail``, so the 16 mA of the clock-input
terminations bypassed ``Vcc``. Every lane source now returns to ground through a follower of the rail (a deck
test checks it), and the typical energy went from 23.9 to 28.1 pJ/bit.

**Sampling offset off by whole bits (T6).** The word map still described the CMOS 1:4 as a shift register that
loads four captures on the rising ``wclk``. The gated 1:4 captures the last slot of a word after the rising
``wclk``, from the second stage's outputs of that same C4 edge, so the old map labelled every word one C4 period
(8 samples) late, and the comparison's search over divider states absorbed part of that: -4.01, -1.99 and -4.00
UI. The map now follows the gated 1:4 in the lane and the link model, the offset is taken modulo one bit (-0.012
UI at typical on the same waveforms), and the lane fails when the map's latency and the correlation's differ by
whole bits. The RTL's bit order did not change.

**Statistical eye of the model (T7, F2 to F5).** The fit now stores the negated latch threshold, the sign the
model adds. The model eye is folded by the sent bit, because folding by its own decisions read 42.9 mV open on a
front end slow enough to close the eye. A wrong decision is a certain error, and the bench fails when the jitter
run's checker counts errors. Noise and slope are taken at the latch input (noise jitter 0.005 to 0.033 UI at
typical), and each sample adds a voltage tail under the input noise, so 5 mVppd now gives 9e-4 where the
time-only estimate gave 2e-14 at 4 mVppd.

Cell repairs
------------

**Offset DAC carry (H1, P8).** Each switch pair was driven from ``q`` and ``qb`` of its register, ``qb`` one
inverter later, so the pair broke before it made, and lines of 0.5 to 8 um of switch gate arrived 20 to 160 ps
apart. At 64 to 63 the DAC passed through far codes: 25 mV peak and 6.96 mV*ns input-referred at slow, with a
wrong bit at 40 mVppd (carry bench, today's cell as ``tests/faults/offset_dac_break_before_make.patch``). A NAND
latch now drives each pair, set or reset by a strobe that rises about 0.45 ns after ``wclk``, once every register
has settled. The gate that turns on rises first and its partner falls only after it. Every driver is built of
1, 1, 1, 2, 4, 8 and 16 unit devices, as the switches are; scaling by width left the narrow drivers 10 to 20 ps
behind. The carry bench now gives no error and 0.21 mV*ns at slow, over the 0.05 of its row: the rest is charge
on the switch source nodes, which follow ``idacp`` and ``idacn`` through the triode switches, and those sit about
50 mV apart away from code 64. Make-before-break also lifts the gate that stays on to 1.30 V at slow.
The repaired cell is not in the product yet: with it the operating point of the fit's front deck at fast failed
Newton, both gmin steppings and source stepping, its dc sweep fell back on gmin stepping at about 30 points, and
the summing nodes and the bias net wobbled from point to point (``idacp`` 0.480 to 0.538 V), so the fast fit
stopped on its bounds. The cause was not found in the time given, and the lane keeps the old cell.

**Duty-cycle error of the clock path (H2, P7).** A mismatch bench of the clock path (20 samples at typical)
measured -0.188 to +0.189 UI against the review's estimate of 0.028 UI, because the kit's area draw also scales
RE and RB (8.4 mV one sigma for an Nx=1 pair at 1 mA). Four Nx=1 devices for each switching and follower device
of ``clk_rx``, ``pi`` and ``clk_buf`` bring it to -0.070 to +0.083 UI, still over 0.018. They lifted the ``pi``
quadrant bases by about 50 mV, so its cascode base moved to VCC - 0.2 V.

**Converter drive (H3).** The data converters' last inverter at 4u/8u drove one 7 fF input with 5 to 10 ps edges
and kicked the 1:4's first buffer 0.23 V past VDD at typical. At 1u/2u with an estimated 25 ohm and 10 fF wire
the excess is 0.17 V (demux bench), and a trial at 0.5u/1u gave little more, so the rest is the input edge
coupling onto that lightly loaded buffer inside ``cmos_demux14``.

**Power-up with VCC alone (H5, P6, V2).** ``iref`` is the start-up kick and no enable. The power-up stress bench
solves the lane with VCC at 2.625 V and VDD and ``iref`` at zero: every sink hung from an emitter or a resistor to
VCC carries no current and its drain follows, up to 2.62 V on an sg13_lv drain against 1.5 V, as the review
foresaw. The datasheet sets the power order instead (VDD, ``iref``, then VCC, and VCC down first).

**rx_input cascode base (H6).** The input pair's collector sits one VBE under the cascode base, so at VCC - 0.27 V
the pair ran 0.46 V forward base to collector at 100 C. With the top divider resistor at 1.2 kohm and the lower
one longer by the same amount, so the sink drain is unchanged, the base sits near VCC - 0.13 V, and the pair
stays at 0.29 V at 100 C and 0.22 V at 0 C. The slow bandwidth rose from 7.77 to 7.91 GHz, and noise, gain and
return loss moved by less than 0.3 %.

Fit cost
--------

The fit cost 7.7 CPU minutes at typical on an idle machine and 20 to 30 in a loaded sign-off run, and 95 % of it
went to the four clock-path decks. In each of them 656 of about 795 PSP devices were the registers of the two
interpolators, which switch once a window but were evaluated at every time point. The clock decks now take a copy
of the cells in which each ``pi_dff`` keeps only its output stage, driven from its line, so the switch gates see
their real drive (per-code instants within 0.2 ps of the full circuit at typical). The codes run in two decks of
0.8 ns windows side by side. The decks start mid-quadrant, because a code on a quadrant boundary leaves one branch
without current and its tail drifts with its history (2.2 ps between two decks at slow), and the two codes at each
boundary get 1.2 ns windows for the branch that gets its current back (2.8 ps of creep at slow otherwise). The fit
took 2.9, 3.1 and 4.0 CPU minutes at typical, slow and fast in block runs (3.7 to 5.8 in the sign-off run at
ac30fea, with the clock path's parallel devices and a loaded machine), and each bench now runs its own: the
shared fit cache is gone.

Lock detector on a clean line
-----------------------------

The lock detector asked the 64-bit early and late votes to balance within a quarter, while the loop settles by
balancing its steps, one a 32-bit lane word by that word's majority. One interpolator code (about 4.2 ps) is
wider than the spread of the crossings on a clean line, so the settled loop dithers between the two codes around
the crossing, and one of them votes almost all one way. With the reworked typical fit and the gated 1:4's word
map, the loop dithered between codes 53 and 54 (57 and 43 % of the time) with its votes 24 to 29 % apart, and
training ended in a lock time-out; the old map had passed with 23 %, by chance. The windows now balance the
loop's early and late steps within the same quarter, with the same 8 votes a word. A clean-line case of the
bring-up testbench fails on the old sequencer, and a loop held 9 codes off centre still times out.

Lane start at every corner
--------------------------

With every register held one code off, the fast lane's operating point failed Newton and both gmin steppings,
and source stepping landed with the registers already at their codes, so the load check stopped the run. At
typical, with the repaired offset DAC in, the run's operating point failed as a transient operating point. Every
corner now takes the held power-up, as slow did, with the registers held off through it, so each run spends
192 bits on its start.
