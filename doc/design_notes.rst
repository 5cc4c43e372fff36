Design notes
============

Each note is a design failure met while building the lane, with its cause and the fix. Figures are from
schematic simulations unless a note says otherwise.

Front end
---------

The first rx_input pair (Nx=1, 140 ohm between the emitters) gave 3.5 dB instead of 6 dB. The kit's VBIC
model puts 28.5 ohm of inner emitter resistance into an Nx=1 device (7.13 ohm times 4/Nx), which we had not
counted in the degeneration. The pair is now Nx=2 with 82 ohm between the emitters, which gives 6.6 dB typical,
5.7 dB slow and 7.0 dB fast at 100 MHz.

The pad link in rx_esd_pad was first the kit's Rparasitic wire element. The sign-off runner does not know it
as a kit device ("no .subckt Rparasitic"), so the run gave no value. The link is now a 10u by 0.5u rsil of about
1.3 ohm, and the termination rppd was trimmed to 48.7 ohm (w=4.1u) to keep 50 ohm at the pad.

At slow models and 0 C the bit-5 source of offset_dac sat at 0.29 V, because its 2u switch dropped 78 mV at
70 uA. The switch widths now follow the bit weight (8u for bit 5) and the DAC cascode base was raised, so the
lowest DAC drain is 0.45 V at that corner.

Every mirror in rx_input runs 7 to 14 % above N times 100 uA, because the tail drains sit at 0.6 to 0.8 V
while the reference sits at 0.44 V. The loads were sized to the measured currents, not to the nominal ones.

The rx_input dc gain is about 0.17 dB above its gain at 100 MHz. The kit's HBT model has self-heating on
(selft=1), so a dc operating-point sweep and an ac run disagree slightly. Fits of the gain should use the ac value.

In the rl bench the worst VCE and VDS printed empty at first. Vectors made after "op" belong to the op plot and
are gone from the current plot once "ac" runs, so the bench now echoes them right after "op".

Gain chain
----------

Cherry-Hooper cell level plan. With the transimpedance input x at the output level, the cascode
XQ3/XQ4 has almost no VCE (x is one VBE below its base), and lifting x alone puts two VBE across
XQ5/XQ6 at 0 C. The feedback resistor now carries about 0.5 mA of dc current from x to the output,
fed by a 500 ohm resistor from vcc, so x sits 0.5 V above the output. XQ3 then has 0.65 V and the
worst VCE in the chain is 1.32 V (transient, slow models at 0 C).

Follower sink drain too low. A 1.6 kohm drop resistor at 0.8 mA left the ch_cell follower sinks at
0.32 V, too close to the edge of saturation at the cold corner. The sink is now 0.7 mA through
1150 ohm, and the drain sits between 0.49 V (cold) and 0.79 V (fast).

Driver output short of 300 mV. With 50 ohm between the la_driver emitters, the chain's limited
swing (about 430 mVppd differential) switched only 85 % of the tail, and lap/lan reached 520 mVppd.
The degeneration is now 25 ohm with 290 fF across it, which switches the whole 4.6 mA and keeps
35 GHz at the slow corner with the four samplers in track.

Low-frequency gain and self-heating. The npn13G2 model has self-heating, and the chain gain between
10 MHz and 100 MHz rises by about 2.7 dB. Reading the gain at 10 MHz made the -3 dB point too
generous, so the chain bench reads it at 100 MHz, below the lowest PRBS7 line at 10 GBd.

ngspice control loops. In a loop, ``v(xchain.x$k.c1p)`` is read as the variable ``k.c1p`` and fails.
Writing ``v(xchain.x{$k}.c1p)`` substitutes the loop index correctly.

Clocking
--------

The operating point of the pi bench (clock path, nine latches, divider and the
register bank) did not converge. Every method stopped on a NaN from the HBT
self-heating limiter, also with node sets and a larger gmin. The bench now
starts from zero with ramped supplies (``uic``).

Starting from zero left the bias net low for over 100 ns, because it carries
about 15 pF of sink gates and the 100 uA reference has a gm near 1.5 mS. An
``.ic`` on the net was ignored under ``uic``. The bench feeds ten reference units
with 1 mA instead, which gives the same gate voltage and settles in a few ns.

A pass-gate master-slave flip-flop made the register bank more than half of the
bench run time, since every PSP device is evaluated at every time step. The
bank now uses a true single-phase clock flip-flop with 13 devices instead of 20.

In the ngspice control language ``<`` and ``>`` in a ``let`` or ``if`` are read as
redirection and fail quietly as missing files. Use ``lt``, ``gt`` and ``eq``.
``meas`` does not take ``v(a,b)`` on saved vectors either, so build the
difference with ``let`` first.

The supply ammeter of ``clk_rx`` includes the termination current that the
bench clock sources draw from vcc (about 8 mA). The bench subtracts it to show
the buffer alone.

With 40 fF across the ``clk_rx`` collectors the 10-90 % edge into the
interpolators was 52 ps at typical but 46 ps at the fast corner, below the
50 ps that keeps the interpolation linear. The cap is now 63 fF (57 ps at fast).

The pi bench simulates about 460 ns of a circuit with some 500 PSP devices and
runs close to 40 minutes a corner on one thread, mostly because the register
bank and the nine latch loads are evaluated at every 3 ps step.

Samplers and CML demultiplexers
-------------------------------

cml_latch outputs dip at every clock edge. The low output rises by 110 to 160 mV for about 20 ps
on both clock edges, in hold as well as in track. The tail node follows the clock crossover down by
half the clock swing, and the drain of the m=10 mirror (100 um of width) must then be recharged
through the clock pair, which briefly starves the upper pairs. The dip is common mode, the state is
never lost and clock-to-output stays near 10 ps, so it was left as is. A small rppd between the
mirror drain and the clock pair would hide the drain capacitance, at the cost of tail headroom.

The latch tails run about 10 % above their unit current (1.10 mA for units=10 at typ). The mirror
drain sits at 0.6 to 0.75 V while the reference diode sits at 0.44 V, and the l=0.5 um device has
noticeable channel-length modulation. The swing is 0.34 V instead of 0.30 V and the 13 latches of
the sampler bank draw 14.5 mA at typ against 13.0 mA in the power table. Not fixed, because every
tail in the lane shares the same mirror and the fix belongs in the bias scheme.

In cml_demux12 the q0 path hands data from the latch open while ck is high to the master of the
flip-flop on rising ck. The latch opens on the same edge that closes the master, so the hold at
that hand-off is only the latch clock-to-output delay (13 ps at 2.5 GHz with units=4, 23 ps at
1.25 GHz with units=2). It is the same race as inside every master-slave pair and it passed at
every corner run, but it is far below 25 % of a bit. It cannot be widened without changing the
structure of the q0 path.

The input-capacitance deck first gave the same value in track and in hold. Altering the dc value
of the clock sources with alter inside a control loop left the operating point unchanged. The deck
now sets the levels through .param values, with alterparam and reset before each analysis.

A meas on v(qp,qn) fails in a control block. Form the difference with let first and measure that.

CMOS side
---------

The first cml2cmos had a plain npn pair with its collectors on rppd loads to vcc. A pair that
must take both the clock level and the CML level cannot work that way. At the clock level its
VCE reaches 1.9 to 2.0 V, above the 1.6 V of the model, and an npn cascode with its base near
VCC - 0.3 V saturates it once the input sits at the CML level. We put a 20k/20k rppd
attenuator toward vcc in front of each base, with a MIM capacitor across the input arm. It
halves the distance to vcc, so the pair stays between about 0.8 and 1.3 V VCE over the whole
input range.

With 2 um by 0.13 um input devices the CMOS comparator of cml2cmos ran with its tail at 0.1 V
and a slow output edge. Minimum-length sg13_lv devices have a high threshold (VGS near 0.63 V
at 50 uA typical and 0.70 V cold-slow against 0.48 and 0.55 V at 0.25 um). The pair now uses
0.25 um devices, and its common mode was raised to about 0.85 V with a 0.55 divider after the
followers.

Long PMOS mirror devices (8 um by 0.25 um) lowered the VSG but loaded the mirror node so much
that the comparator's rising edge fell behind its falling edge. The duty cycle dropped to 43 %
and the delay reached 450 ps. Short 2 um by 0.13 um mirror devices gave 47 to 53 % at every
corner.

With a 4-inverter wclk chain and two local clock inverters in each of cmos_div4 and
cmos_demux14, wclk reached the load flip-flops 450 ps after the falling ck. That left only
about 140 ps of raw hold at the load at typical, short of the 200 ps quarter bit. The sg13_lv
gates here cost about 50 ps each. We now clock the div4 flip-flops from ck directly, start
a 3-inverter wclk chain at the slave node, and clock the load register from ld directly.
That brings the raw hold at the load to about 300 ps at typical.

At the slow corner the raw hold was still 195 ps at the shift register and 199 ps at the load.
The ck converter drives about 150 fF against a few fF for a data converter, so ck is 70 to 80 ps
later than the data, and the ck duty cycle grows to 56 %, which pushes wclk later. In
cmos_demux14 the shift clock now passes four local inverters instead of two and d passes four
inverters of its own. The shift edges move about 100 ps later, which brings the load hold to
259 ps, and the d delay keeps the shift hold at 280 ps (slow, raw).

A 16-bank bench at a 2 ps time step ran for more than 10 minutes for 40 bits. ngspice takes
the print step as the largest time step. One real bank with the other fifteen as 6 fF each of
cparasitic on ck and wclk, and a 10 ps print step, runs 96 bits in about 2 minutes.

The HBT model prints "The temperature limiting function received NaN" once during gmin
stepping at the operating point. The transient that follows is normal.

Channel model
-------------

Channel skin fit at the band edges. The first skin-effect fit used 6 R-L poles
placed from a third of 100 MHz to three times 20 GHz. It left 4.8 % error at the
edges of the band, and the ladder ended 0.26 dB off the model at 20 GHz. The skin
poles now reach five times past the band and there are 7 of them, which gives
1.3 % and 0.10 dB. The dielectric fit got worse with the wider span (1.5 % against
0.6 %), so it keeps 6 poles at three times.

Delay test on a lossless line. The test first took the delay from the peak of the
received bit and read 636 ps for a 667 ps line, because a lossless line keeps the
62.5 ps flat top of the bit and the peak search lands anywhere on it. The test
now times the 50 % crossing of the rising edge.

Skin sign guard. A sign error in the skin term is not seen by the check that the
skin attenuation doubles over two octaves, because the square root in the
propagation constant picks the decaying root and the ratio stays 2. The error is
caught by the loss, delay, falling-S21 and causality guards instead.

Lane program
------------

The netlist reader in the lane program first dropped the whole top level of a deck.
Its comment filter removed a title line that starts with ``*``, so the first
``.include`` was then taken as the title. The first line of a deck is now always
read as its title, as ngspice does, before comments are stripped.

ngspice 45 reads a node on an instance line as the parameter of the same name once
the node sits past about the hundredth position. The lane top has 117 ports, so
``vcc`` and ``vdd`` at the end of ``Xrx`` became ``{vcc}`` and ``{vdd}``, which are
new, unconnected nodes. In the stand-in this showed as ``i(vcc) = 0`` and as data
and edge clocks swapped (every B source there read ``v(vdd)`` from the loose node).
The lane deck now names its rails ``vcc_rail`` and ``vdd_rail``. A deck with 97
ports before ``vcc`` was still correct and one with 98 was not.

The first comparison on the stand-in picked a divider state that compared fewer
bits, because it minimised the error count while the edge samples were wrong. Every
divider state only moves the word boundary by two bits, so states tie with offsets
and differ only in the bits at the ends of the window. The search now minimises the
error rate and breaks ties with the offset that the measured latency from source to
latch input gives.

ngspice 45 stopped with a segmentation fault and no message when the deck held any
``.ic`` and a current source drove a node with no other connection (``iref`` of the
stand-in lane top). Without ``.ic`` the same deck ran. The real lane loads ``iref``
with ``rx_bias``, so only the stand-in needed a load there.

Lane integration
----------------

The operating point of the whole lane did not converge. Dynamic and true gmin stepping and source stepping
all failed, as did the transient operating point. Subsets showed the trigger: the front end with the chain and
samplers, the CMOS side and the clock path without the interpolators each converged, while ``clk_rx`` driving
``pi`` failed with the HBT self-heating limiter reporting NaN. The lane now powers up from zero under ``uic``.
The rails ramp in 200 ps, and the data and clock sources hang from the vcc rail so that they ramp with it.

Under ``uic`` the first divider start states were full CML levels on the latch nodes while the rails were
still at zero. The first time point then failed (timestep too small in the input follower of ``rx_input``).
The start states are now a 100 mV imbalance on each divider's state nets, which decides the way each divider
regenerates as the rails come up.

With ``uic`` the bias net fell to 0.28 V at 3 ns although it started at 0.44 V, and every tail was nearly off.
``rx_bias`` fed the net through a 10 kohm filter, and the net carries the gates of some 900 units (about
20 pF), a time constant near 200 ns. ``rx_bias`` now copies the 100 uA reference twenty times through a PMOS
mirror into a twenty-unit diode that drives the net directly, at 2 mA from VDD. The lane program also starts the net at the level
that ``rx_bias`` alone settles to at the corner.

A first timing of the lane gave about 110 s of CPU for each nanosecond with a 2 ps step limit, so a lane of
400 bits would take over an hour. Removing the sixteen ``cmos_demux14`` and their converters cut the time to a
third, so the CMOS side dominates through its 2,600 PSP devices. A 5 ps step limit cut the time by 40 %, and the KLU solver
a further 25 %.

Every whole-lane run then stopped between 8 and 13 ns with "timestep too small", after ngspice reported that
the temperature limiting function of the HBT model received NaN. It happened with KLU and with the sparse solver,
with gear and trap integration, with a shunt conductance on every node and with any divider start state. A run
with the kit's self-heating switch off (``selft=0`` on every npn13G2) went past that point. The block benches run
with self-heating on and converge, so the lane program switches it off only in its own copy of the cell netlist.
The thermal time constant of an Nx=1 device is about 5 ns and the hottest devices (the ``la_driver`` pair) rise
about 3 K in the lane, so the change moves their VBE by a few mV.

The bias net still needs several nanoseconds after power-up, because the internal gate nodes of the PSP devices
start at zero under ``uic`` whatever the ``.ic`` on the net says (ngspice cannot address them), so the lane
compares bits from 8 ns on. The settled state for the stress figures is the last point of a separate 5 ns
power-up run.

The data interpolator code was chosen from two typical runs: with code 0 the rising data clock sat 50 ps from
the centre of the ``lap - lan`` eye (on the crossings), and with code 16 within 1 ps of it. The lane uses code 16,
with the edge interpolator at code 32.

Lane run time
-------------

The first sign-off run in CI ended after 91 minutes with the lane benches cut at their 90-minute limit: three
lanes and the interpolator bench shared the cores, and one lane took 50 to 60 CPU minutes here. A profile of the
first 3 ns of the typical lane (one ngspice run, ``rusage``) gave 1,020 time points and 3,836 Newton iterations
in 208 s, 84 % of it in device evaluation. The cause of the short steps was the bench sources: ngspice puts a
breakpoint at every corner of a PULSE or PWL source and, after each, cuts the step to a tenth of the distance to
the next breakpoint and drops to first order. The four clocks alone put 40 corners into every nanosecond, 12.5 to
37.5 ps apart, which held the lane near 3 ps a step. With the clocks and the data as sources that set no
breakpoints, the same 3 ns took 649 time points and 2,257 iterations at the 5 ps step limit.

The first such sources were behavioural (B sources of ``time``), which has no place in the lane deck. The clocks
are now sums of independent SIN sources in series, the odd harmonics up to the seventh of tanh(2.4 sin x) /
tanh(2.4), which has 29 ps edges (10 to 90 %), the full 0.6 V swing and the crossings of the old trapezoids; the
lane program computes the coefficients. A SIN source sets no breakpoint (a 10 ns test deck gave the same 2,010
time points as a B source of the same sum). The data stays the PWL source that the bench calls for. Its corners
come about ten times a nanosecond, and on the same 3 ns they cost 3,127 iterations against 2,257 with the data as
a B source, so the lane still takes about 45 CPU minutes at slow and 68 at typical when the machine is loaded.

A 10 ps step limit cut the 3 ns to 401 time points and 1,582 iterations, but did not hold up over a whole lane:
the typical and slow lanes stopped at 9.2 and 14.5 ns with "timestep too small" in the input follower ``xqfp``
of ``rx_input``, after 169 rejected steps in a rerun to 9.5 ns. With the 5 ps limit the same 9.5 ns ran with 4
rejected steps. The lane keeps the 5 ps limit and adds ``rshunt=1e12`` (1 pS from every node to ground), with
which the 10 ps rerun to 9.5 ns also went through.

Two other ways were tried on the same 3 ns and not taken. A ``cmos_demux14`` of true single-phase clock
flip-flops (100 devices against 146) cut the time per iteration by a fifth but needed half as many iterations
again, from its dynamic nodes precharging on every clock, and failed its first time point under ``uic``. A
relative tolerance of 2e-3 saved a further 17 %, but the eye and phase figures keep ngspice's default accuracy.

The interpolator bench got the same kind of clock sources. With a 10 ps step limit and B-source clocks its
typical run stopped at 5.9 ns after the HBT model's temperature limiting function received NaN in the bench's
divider, the failure that the lane met with self-heating on, so it keeps the 5 ps step.

The fast-corner lane stays slow: on its first 3 ns it took 729 time points, like the typical lane, but 6,121
Newton iterations, 8.4 a point against 4.4 at typical, so the whole lane needs some 140 CPU minutes. A relative
tolerance of 2e-3, a truncation-error factor of 14, or both together cut the iterations by at most a tenth
(runs with looser absolute tolerances were stopped before they ended). Trapezoidal integration took 3,015
iterations for the same 3 ns at fast, and whole-lane runs with it went about twice as fast at each corner, but
the slow one stopped at 32.4 ns with "timestep too small" in the input follower ``xqfp`` of ``rx_input``, the
node that stopped the 10 ps runs; the typical and fast ones were stopped at 26.5 and 16.6 ns when that was seen.
The lane keeps gear integration, and its fast corner stays on the pending list.

Logic
-----

The first latch check of ``make rtl`` looked for latch cells after synthesis and passed a test module with an
incomplete ``always_comb``. ``read_slang`` turns that block into a multiplexer that feeds its own input, so no
latch cell appears and Yosys only warns of a logic loop. The synthesis now also runs ``check -assert``, which fails
on the loop, and it still fails on an ``always_latch``.

In Icarus 13, ``$countones(a ^ b)`` on two 18-bit vectors that differ in one bit returned 7, which made the decoder
testbench report a step of several lines where one line had moved. The testbench counts the changed lines in a
loop of its own.

The first bring-up testbench modelled a line that ignores ``quiet`` as bare data with no offset, and the trim then
ended with cause "trim range" instead of "line not quiet". A line with data still carries the offset on top of
its swing, so the density is one-sided at the ends of the DAC range and near 50 % only between. With that model
the trim ends with "line not quiet" as it should. A line of noise with no data also balances the early and late
votes, so it passes LOCK and ends in a PRBS time-out. The lock time-out case therefore uses a line stuck low.

Measurement code
----------------

The word comparison ranked the divider states and offsets by error rate, and the
states do not all cover the same captured words: a state whose model starts a word
later leaves the first word or two out. A single flipped bit there made that state
win with no error, so the error vanished from ``bit_errors``. We now fix the
compared words first, as the captured words that every one of the 16 divider states
maps onto a complete model word, and rank the candidates by error count over those
words only. The cost is up to a word at each end of the window. On a synthetic
capture of 160 data clock cycles (the 32 ns that a 400-bit lane has after its 8 ns
settle), the common words hold 224 bits in most divider states and load delays, and
at least 256 only from 176 cycles on. The lane therefore needs at least 432 bits to
keep the 254 compared bits of its row.

The eye width counted every open phase of the fold. A narrow closure inside the eye
was then lost: a clean eye with one 15 ps dip at its centre read 0.56 UI where
neither half is wider than 0.42 UI. The width is now the longest open run. A run
that reaches an end of the one-UI window is followed past it, phase by phase, since
the window is only centred on the eye after a pass or two. We do not wrap the run
round to the other end of the window, because the phases there belong to the
neighbouring bit while the fold still labels them with this one.

The ladder check of ``snelim_channel`` read its ngspice tables with ``>>``. A
``nan`` ended the row early, and the row was then read past its end with the check
still passing. A transient that stopped early passed too, since the waveform holds
its last value beyond its last sample and the pulse tail there is near zero. Every
field is now read with ``strtod``, a non-finite value or a row of the wrong width
fails the check, and the transient must reach its stop time within one 0.5 ps step.

``Wave::read`` took a table cut inside its last field as a shorter number
(``-9.000`` for ``-9.0000000000e-03``). A last line without a newline now fails,
because ngspice always ends ``wrdata`` tables with one.

The stress parser skipped an instance whose subcircuit it had not read, for example
a cell loaded through ``.lib``, and the worst VCE then came from the devices that
were left. Only the kit's resistors, capacitors and ESD diodes (``rppd``, ``rsil``,
``rhigh``, ``rparasitic``, ``cap_cmim``, ``cap_rfcmim``, ``cparasitic`` and the
``diodevdd``/``diodevss`` clamps) may now stay unread, and any other unread
subcircuit is an error. A lane deck written by ``snelim_lane --deck-only`` gives
the same 3,932 kit devices before and after the change.

Planted termination fault
-------------------------

The first circuit fault was meant to be one termination resistor of ``rx_term``
drawn twice as long. The ``rl`` bench does not catch it, because an ``rppd`` at
w = 4.1 um carries about 17 ohm of head resistance, so doubling l raises a side
from 48.7 ohm to about 80 ohm and not to 97 ohm. The schematic runs of ``signoff sim signoff/snelim.toml
rl`` on patched copies gave these return losses (the row asks for 10 dB):

.. list-table::
   :header-rows: 1

   * - Case
     - typ
     - slow
     - fast
   * - as designed
     - 22.68 dB
     - 21.35 dB
     - 22.60 dB
   * - ``XRp`` at l = 1 um
     - 13.49 dB
     - 12.10 dB
     - 15.21 dB
   * - ``XRp`` and ``XRn`` at l = 1 um
     - 11.85 dB
     - 10.68 dB
     - 13.25 dB
   * - ``XRp`` and ``XRn`` at l = 5 um
     - 2.56 dB
     - 2.30 dB
     - 2.85 dB

An 80 ohm termination still meets the row, so this is no escape of the bench. The
fault kept is a dropped decimal point, l = 5u typed for 0.5u in ``XRp`` and copied
to ``XRn``. We planted it in both resistors because the bench's ``zd`` then divided the
differential voltage by the current into the positive pad, which is exact for equal
halves only and overstates the mismatch of a single wrong resistor. The bench now takes
the differential current as half the difference of the two pad currents, which gives the
same figures for the balanced design (22.68 dB at typical) and 2.56 dB with the fault.

Link model fit
--------------

The fit (first ``build/bin/snelim_fit`` and bench ``fit``, now part of the benches ``model`` and ``lane``) runs four small decks at the corner and one clock-path deck,
all on the cells with self-heating off, as the lane sees them. The notes below are what we met while building
it, in the fit and in the circuits it measures.

The code reaches the sampler clocks late. With the interpolator register clocked once a nanosecond, a new code
moved the data clock crossing 0.4 to 0.7 ns after its word clock edge at typical and 0.7 to 0.9 ns at slow. The
register is a plain positive-edge flip-flop, so the delay lies in ``pi`` and its bias after the steered
currents change. The deck takes each code's crossing in the last 200 ps of its window and prints the move to
the next crossing, which still carries the same code, as ``*_code_creep_ps`` (up to 1 ps at slow). This costs
nothing in the lane, where the code moves at most once a 3.2 ns word. The clock crossings also move by about
0.4 ps with the latch-input data, which the sampler bank couples back into its clocks.

The clock path creeps after a start from zero. Under ``uic`` with the 200 ps supply ramp, code 0 read 2.9 ps
late at 3 ns, and the error fell by about half every nanosecond. An ``.ic`` on the mirror gate of ``rx_bias``
did not change it. An ``.ic`` of 2.2 V on the cascode base ``cb`` inside each ``pi`` made the first time point
fail (singular matrix in ``clk_rx``), because the supplies start at zero. The deck now opens its first code
window at 8 ns and closes with code 0 again, which must agree with the first window within 1 ps (0.6 ps apart at
slow).

The clock-path deck is over its budget. Two interpolators carry 580 sg13_lv devices between them, and a
nanosecond of the deck costs about 8 CPU seconds at typical (gear, KLU, 5 ps step limit, as the lane). Trapezoidal
integration or a 10 ps limit saved 15 to 25 %, but in trapezoidal runs a 10 ps limit moved crossings by up to
0.85 ps against a 5 ps limit, and 20 ps by up to 5 ps, so the lane's settings stay. At one code a nanosecond the 73 ns deck took
7 to 11 CPU minutes at typical and slow, depending on the load of the machine, and 17 at fast, against 6 for
the whole model bench.

The DAC code sweep was slow with the chain in place. With the saturated chain and the tracking latches on the
front end, 64 operating points took about 55 CPU seconds at typical, and one dc sweep of the code about 35. The
sweep now runs as a dc sweep of a code source (the six lines are B sources of it) on the front end with the
first gain cell as its only load, in 5 to 11 s, and gives the same slope to six digits.

The split node folds back. At typical the second gain cell is the first stage that loses more than 10 % of its
small-signal swing at 20 mV on the pad, so the static limiter runs from ``s1`` to the latch input. Beyond about
65 mV on the pad ``s1`` itself falls again as its own stage saturates, so the limiter table keeps only the part
of the sweep where ``s1`` rises. The latch input also eases back by about 5 mV under heavy overdrive, which the
table keeps.

The front end is noisier than its budget. ``.noise`` of the front end and chain, with the source resistors
noiseless and the latch input as the output, integrates to 0.71, 0.74 and 0.75 mV rms referred to the pad from
10 MHz to 100 GHz at typical, slow and fast, against the 0.35 mV of the link budget. The chain is much faster than planned (24.9 GHz from pad to
latch input with the lane's wire loads, against 9.6 GHz typical design), so its noise bandwidth is too. The fit
passes the figure on to the jitter run as it is.

Link model
----------

The link model adds every transition of the source as a step through the channel and the front section, so
it needs the step response to settle. With the receiver's input admittance as the load, the channel's step
response does not settle to 1e-4 of its final value within the 8 ns that the FFT gives. The pad sees 0.494 of
the open-circuit source at dc but 0.476 at 100 MHz, because the line's dc resistance gives way to its skin
resistance between about 1 MHz and 100 MHz, and that 3.5 % creeps in over microseconds. We cut the step
response where it stays within 0.2 % of its value at 8 ns (about 5.7 ns) and take that value as final. The
slow tail is left out, which moves the pad by well under 1 % of the swing and is the channel's own baseline
wander on long PRBS31 runs.

The first register write of the logic bench (PRBS31 selected in the checker register) was lost, and the case
ended in FAIL with cause PRBS time-out. The logic releases its internal reset two ``wclk`` edges after ``rst_n``
and ignores the bus until then, while the harness wrote on the first edge after ``rst_n`` rose. The harness now
runs three words after the release before it hands the bench the bus.

A parallel build (``make -j2``) now and then linked the model programs against an empty ``libverilated.a``.
Both Verilated libraries came from one recipe listed for two targets, so make could run that recipe twice at
the same time, and the two runs of Verilator's own makefile overwrote each other's archive. The two libraries
are now one grouped target.

Crossed corners
---------------

These notes come from the crossed-corner runs of ``signoff/crossed/crossed.toml`` (``make corners``), which are
not part of CI.

The chain's gain follows gm times R. At ``slow_fast_passives`` (ss MOS, slow HBTs, resistors 10 % low, 100 C,
both supplies low) the chain bench gives 23.7 dB and 6.86 GHz from pad to sampler, against 45.0 dB and 22.1 GHz
at typical and the 36 dB of the budget. An ac run at 100 MHz gives each ch_cell 1.66 there against 2.70 at
typical, with no device saturated and every sink in its range. Every stage's gain is a transconductance into a
resistor, and the tails are copies of the fixed 100 uA at ``iref``, so the gain falls with 1/T and with the sheet
resistance, stage after stage. The locked slow corner pairs 100 C with resistors 10 % high, which hides most of it
(35.7 dB). At ``fast_slow_passives`` the same chain gives 60.1 dB. We have not mended it. The usual cure is a
tail current that tracks VT/R, made in ``rx_bias`` from a PTAT current over an rppd resistor, and that changes
the bias scheme of every block, so it waits for a review of its own. The rows stand in ``signoff/pending``.

The first ``demux`` runs stopped with "timestep too small" in npn followers: ``xcv_11.xq4`` of a converter at
``fast_hot_low`` (6.6 ns, and ``xbufd.xq1`` at 7.8 ns in a copy with self-heating off), at ``fast_slow_passives``
during the supply ramp, and at ``typ_slow_passives`` at 21.2 ns. Two things changed. The deck now uses gear
integration and ``rshunt=1e12`` as the lane does, with which a copy of the ``fast_hot_low`` run went through. The
bench sources also stood on ground at ``vcc`` minus a few hundred mV from time zero, while VCC waits 0.5 ns for
VDD, so they drove sampler and buffer bases far above collectors that were still at zero. They now stand on
``vcc``, as the lines that they stand for do, and the clock deck got the same change after its
``slow_fast_passives`` run stopped on its first step in ``xclki.xq1``.

That cured ``fast_hot_low`` and ``slow_fast_passives`` but not the two corners with high resistors. The
``demux`` deck still stops in ``xcv_11.xq4`` at ``fast_slow_passives`` (2.5 ns) and ``typ_slow_passives``
(22.0 ns), and the clock deck in the divider follower ``xdiv2a.xqf2`` at ``fast_slow_passives`` (11.3 ns). At the
stop every node of the converter is in its normal range (VBE 0.78 V, VCE 0.92 V) and the step had been at its
5 ps limit, so nothing rings. Copies of all three runs with ``selft=0`` in every npn13G2 run to the end with no
bit error, so we take it for the VBIC thermal-node failure that the lane met, and the three cases stay listed.

With ss models, fast resistors and 100 C the first word that the ``demux`` deck compared, at 9 ns, held four
wrong bits and the next three none, so the start had not settled. The deck now compares from 11 ns, and the same
corner then gives 0 errors in 64 bits.

The clock deck steps the data code by 8 a word, a 25 ps phase jump that the logic never makes (it moves one code
a word). At ``slow_fast_passives`` the first divider took two short cycles (245 and 295 ps against 400) right
after such jumps, at no other corner. The deck therefore counts the divider ratio over ten cycles with the code
standing still, which gives exactly 2 there, and prints the ratio over the jumps (1.958) as a margin figure.

With self-heating on, the chain's gain is not flat to dc. At typical it is 41.1 dB at 1 MHz, 42.3 dB at 10 MHz
and 45.0 dB at 100 MHz and 1 GHz (``chain_baseline``), and a copy of the same run with ``selft=0`` in every
npn13G2 stays within 0.11 dB from 1 MHz to 1 GHz. Over a 31-bit run of ones the latch-input level rises 5.5 mV
from the third bit to the last with self-heating and 2.0 mV without, which is 0.0017 UI at the measured crossing
slope. It falls outside the 6.9 mV bound at ``slow_cold`` (7.6 mV) and ``slow_fast_passives`` (7.7 mV), which
are listed in ``signoff/pending``.

Clock recovery loop on the jitter run
-------------------------------------

The model's jitter run gave a dither of 0.049 UI and a tracking error of 0.12 UI at typical, together well over
the 0.09 UI that the timing budget allows the loop, while the BER estimate still cleared 1e-12 by far. Two
things were wrong. The first was in the measurement. The tracking error was the largest 40 ns average of the
sampling instant against the eye centres, so it held the 0.035 UI mean offset that comes from the spacing
between the data and edge interpolators, which the budget counts as an item of its own. The dither was the
distance of the code from a 16-wclk moving average in the same run, which folds part of the slewing into it
and leaves out whatever limit cycle is longer than the window. The harness now takes the tracking error about
the run's mean, adds ``loop_error_ui`` (the same error averaged over one ``wclk``, which keeps the dither in)
and measures the dither on a clean line of its own.

With the figures mended the plan's loop still missed at typical: 0.058 UI of dither, 0.085 UI of tracking error
and a loop error of 0.104 UI (0.090 UI at slow). No gain pair helped. Over ``PROP_GAIN`` 3 to 8 and ``INT_GAIN``
2 to 48, with the 64-bit votes and one seed each, the loop error at typical stayed between 0.092 and 0.19 UI. A small proportional
step cannot follow the 1 MHz sinusoid, whose slope needs 0.26 code a word against 0.31 from a step of 5/16, and a
larger one or a faster integral raises the limit cycle. The dither comes in whole codes (0.023, 0.058 and 0.091
UI), because the code follows the rounded phase. The cause is the loop delay. The votes waited for the 2:1 stage
and the loop moved only every second ``wclk``, which put 5.3 to 7.3 ``wclk`` between an edge sample and the
settled interpolator. Removing only the interpolator's own register (one ``wclk``) in a copy of the harness left
0.093 to 0.104 UI.

The loop now has a detector of its own on each 32-bit lane word, fed straight from the capture registers, and the
filter moves every ``wclk`` with a step of ``PROP_GAIN`` thirty-seconds of a code. The rate of 5/16 code a 64-bit
word is unchanged, and the latency is 4.3 to 5.3 ``wclk``. The 64-bit detector still feeds the lock windows and
the offset tracking. On the model this gives a dither of 0.023 UI and a loop error of 0.079 UI at typical, and
0.045 UI and 0.068 UI at slow. Note that the integral register now counts per lane word, so 200 ppm reads about
210 units.

Over four random-jitter seeds, with the gains at their reset values and 1,000 words to settle, the worst loop
error was 0.079 UI at typical and 0.078 UI at slow. The clean-line dither at slow is 0.045 UI, a limit cycle one
code larger than at typical. Taken as a plain sum, that dither and the 40 ns tracking error come to 0.094 UI at
slow in the model run (0.106 UI with the worst seed), over the 0.09 UI item. We hold the loop error to the item
instead, because it is the peak that the sampling instant reaches, and the two peaks do not fall together.

Lane start and cost
-------------------

We tried to start the lane from a solved state before giving up on it for now. With the rails at their dc values
and self-heating off, a plain ``op`` of the whole lane failed at fast: the direct Newton iteration, dynamic and
true gmin stepping, source stepping and then the transient operating point all failed after 150 s of CPU. At slow
and typical the gmin stepping had not ended when the runs were stopped. Singular matrices were reported at the
sinks behind the interpolator sign switches (``xpid.t2``, ``xpid.t9``) and in ``xclki``. Note that ``.ic`` is used only by the operating point of a transient, so the
next attempt ran ``tran`` without ``uic`` and held the 36 register flip-flops of both interpolators (q, qb and
the internal nodes x, y and z at the levels of their codes) and the divider state nets at full levels. The direct
iteration still failed, and gmin stepping had not finished after more than 4 minutes of CPU at slow, typical
and fast, when the runs were stopped.

The transient operating point of ngspice (``optran 0 0 0 5p 4n 0``) did converge at slow, after 176 s of CPU,
but the bias net ended at 0.346 V and kept rising by about 2.7 mV every 100 ps in the transient that followed, so
it starts no closer than the power-up. With 10 ps and 50 ps steps it failed (timestep too small, singular matrix
at the tail resistor of ``xclki``). A power-up with the clocks and the data standing still, meant to give every
node a first guess for the operating point, had not finished 3 ns after more than 3 minutes of CPU at slow, and
we did not follow it further.

The lane therefore still powers up from zero under ``uic``. VDD comes up in 200 ps with ``iref`` already on, and
VCC ramps from 100 to 300 ps, so the sinks are biased before their drains can rise. The bias net starts at the
level of ``rx_bias`` alone at the corner. We also tried to start the DAC cascode base (``db``, 22 kohm into
0.15 pF) and the cascode base (``cb``) of ``rx_input`` at their block operating points, but with the rails still at
zero these levels forward-bias the npn bases and the first time point failed in ``xqfp``, so they start at zero.

Bits, the eye and the energy are taken only after the settle instant, which the lane program finds from the run
itself and prints as ``settle_ns``. The bias net and the latch-input common mode are averaged over 0.4 ns windows,
and each has settled from the first window after which every window stays within 1 mV of the last one. A trace
that still moves by more than 1 mV between the last two windows, or that has not settled five windows before the
end, fails the run. Because the interpolator registers load their codes on the first rising ``wclk``, the settle
instant is never earlier than the second one.

The data source is now a B source, a sum of tanh edges on the bit boundaries with 30 ps from 10 to 90 % and the
levels of the old PWL source, behind the same 50 ohm. It sets no breakpoints. On the first 2 ns at fast (one
ngspice run, ``rusage``) the lane took 500 time points, 3,632 Newton iterations (7.3 a point) and 184 s with the
PWL source, and 448 points, 1,698 iterations and 85 s with only the data source changed. The new deck took 457
points and 1,712 iterations at fast and 457 points and 1,563 iterations at typical over the same 2 ns. These
first nanoseconds hold little switching in the CMOS side, though, and whole runs cost far more (see below).

The stress figures now come from the same run as the bits. The deck copies the voltage of every collector,
emitter, drain and source node (about 2,000 nodes) over the last 3.6 ns of the run into a plot of its own and
writes it as a rawfile, and the program takes the worst VCE and VDS over every point, after checking the point
count against the header and that the window starts after the settle instant. A ``write`` line that named each of
the 2,000 vectors wrote nothing and gave no message in ngspice 45, so the whole plot is written instead.

Fast-corner iterations
~~~~~~~~~~~~~~~~~~~~~~

To find where the fast corner spent its extra Newton iterations, we removed block groups from the old deck
(PWL data) and ran 2 ns at fast under ``uic``:

.. list-table::
   :header-rows: 1

   * - Lane contents
     - Time points
     - Iterations
     - Iterations a point
     - CPU s
   * - whole lane
     - 500
     - 3,632
     - 7.3
     - 184
   * - without the CMOS side (typical corner)
     - 475
     - 1,650
     - 3.5
     - 32
   * - without the CMOS side
     - 467
     - 1,693
     - 3.6
     - 32
   * - ``cml2cmos`` units, no ``cmos_demux14`` and no ``cmos_div4``
     - 468
     - 1,695
     - 3.6
     - 51
   * - clock converter and ``cmos_div4`` only
     - 467
     - 1,703
     - 3.6
     - 49
   * - one ``cmos_demux14`` bank and its converter
     - 486
     - 2,530
     - 5.2
     - 50
   * - the same bank without its output register
     - 480
     - 2,255
     - 4.7
     - 48
   * - the same bank without keepers
     - 175
     - 10,676
     - stopped at 0.12 ns
     - 
   * - whole lane, data as the new B source
     - 448
     - 1,698
     - 3.8
     - 85

The CMOS side costs five sixths of the CPU time, and the extra iterations at fast arise in the pass-gate
flip-flops of ``cmos_demux14``. Without their keepers the run stopped at 0.12 ns (timestep too small). With
the PWL corners gone the first 2 ns at fast look like typical, but over three whole 18 ns runs at fast the lane
still took 8.8 iterations a point (about 4,300 points and 37,000 to 39,000 iterations a run), so the excess
comes back once the banks switch at full rate. It is not removed, and no cell was changed for it.

Whole runs
~~~~~~~~~~

These runs use the new deck, the uic power-up and one ngspice thread a run. CPU times are ngspice's own
``Total analysis time``.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Time points
     - Iterations a point
     - CPU
     - Settle instant
   * - slow, one run of 440 bits (``signoff sim signoff/snelim.toml lane --corner slow``)
     - 44 ns
     - 8,855
     - 4.1
     - 29.7 min (40.5 s a ns)
     - 18.4 ns
   * - slow, one run of 500 bits (the same command)
     - 50 ns
     - 10,055
     - 4.2
     - 29.9 min (35.9 s a ns)
     - 18.8 ns
   * - fast, three runs of 180 bits side by side
     - 3 x 18 ns
     - 12,940
     - 8.8
     - 82.6 min, 28.5 min the longest (91.8 s a ns)
     - 13.6 ns

The slow run compared 201 bits and 95 edge bits with no error from 18.5 ns on, so it failed the 100 edge bits
that the program asks for. Its settled latch-input eye was 499 mV high and 0.88 UI wide, the energy 19.7 pJ/bit
(79.0 mA from VCC and 8.1 mA from VDD), the worst VCE 1.221 V (``xdiv2b.xqf2``) and the worst VDS 1.308 V
(``xpid.xrs1.xm5``, a stacked device of a register flip-flop, above the 1.14 V VDD of the corner). The d and e
outputs changed between 0.127 and 0.200 ns after the rising ``wclk``. The lane now sends 500 bits, and the slow run
of 500 bits compared 261 bits and 129 edge bits with no error from 18.9 ns on, with the same eye (499 mV,
0.88 UI), energy and stress figures. Its bench took 30.3 minutes from start to end.

The late settle comes from the bias net. In the fast runs it started at 0.407 V, the level of ``rx_bias`` alone,
and its average over 0.4 to 0.8 ns was 0.28 V, because the twenty-unit diode of ``rx_bias`` drains the net while VDD is still low
and the internal gate nodes of every tail start at zero. It then rose with a time constant of a few
nanoseconds and was within 1 mV of its final 0.407 V only at about 13 ns, and the latch-input common mode
followed it. The internal gate nodes cannot be started from the deck. A single sg13_lv NMOS (m=100) whose gate net started at
0.4 V under ``uic`` read 0.149 V at the first point and 0.028 V ten points later. Its internal gate node is named
``n.xm1.nsg13_lv_nmos#GP``, but ngspice lower-cases the ``.ic`` line and then reports "IC on non-existent node"
and ignores it.

Bringing VDD up before the run starts did not help. On 2 ns at fast with VDD at its dc value from time zero and
VCC ramped over 0 to 200 ps or 300 to 500 ps, the bias net averaged 0.277 to 0.282 V over 0.4 to 0.8 ns, as with
the present ramps, so the drop comes from the gates of the tails and not from the supply order. A run side by
side therefore pays this settle again, and three runs of 180 bits at fast left only
21 data clock cycles after it, fewer than the 40 that the program needs, so the program stopped without
comparing. The split pays off only once the start costs little.

Self-heating stays off in the lane (``selft=0`` in the lane program's copy of the cells). With the start still a
power-up under ``uic``, the lane was not run again with it on.

Offset trim and its bench
-------------------------

offset_dac now takes its six code lines in one bank on wclk, with the flip-flop that pi uses (now the
leaf cell pi_dff). Its state is dynamic, which bites every dc bench. With wclk held high, an operating
point finds q = d through leakage, at tt, ss and ff and at 0, 27 and 100 C (all 64 codes checked on the
nominal models). With wclk held low every line reads 0. The chain and rl benches therefore hold wclk
high and print the code they read back (``dac_code``). Their typical figures did not move, apart from
the chain bandwidth (22.141 to 22.167 GHz).

The register also makes the operating point fragile under mismatch. For seeds 2 and 3 the trimmed path
failed gmin and source stepping with the registered DAC, and converged in 500 to 900 iterations with the
former static code inverters. Node sets on the register's inner nodes, written from the code
(``x``, ``y``, ``z`` and both outputs), made all three seeds converge, in 1200 to 2900 iterations (3 to
6 s). Turning HBT self-heating off did not help. In a 20-sample run two operating points still failed
every stepping method, and in one sample a registered line did not follow its input through leakage,
which the bench's read-back caught. Those runs print no figure.

The offset bench is costly for these reasons:

- A fresh operating point of the trimmed path (1654 equations) takes over a thousand Newton iterations
  of gmin stepping, and loading the kit adds 1.3 s. Plain Newton from zero does not converge.
- A code change inside a paused dc sweep (``stop`` and ``resume``) does not converge from the last
  solution, even one code at a time or with the lines ramped in 0.1 V steps, because the register's
  floating nodes must flip through subthreshold leakage. So every code and every temperature is a fresh
  operating point after ``alterparam`` and ``reset`` (``option temp`` must follow the reset, which
  restores the corner temperature). Input steps of 0.4 mV converge in a few iterations, and a resume
  costs nothing extra, so each null is found by ramping the input inside the paused sweep.
- Node sets for the whole path written from one mismatch sample cut the operating point to 10 iterations
  for that sample, but cost more than none on a sample whose offset has the other sign, because the
  chain is then limited the other way. Averaged p and n node sets did not help either.

To keep the codes few, the first search starts at the code that the untrimmed offset and the design step
of 0.5 mV predict, and each search walks one code at a time to the sign change. A sample takes about
100 s with both cross-temperature trims (30 s without), against the 3 s that 20 samples in 1 CPU
minute allow.

A trim made at one end of the temperature range does not hold at the other. Of the first seven samples
whose offset lies within the trim range, two leave more than 2 mV after the move (4.5 mV at 100 C with
the 0 C code, 2.9 mV at 0 C with the 100 C code). The code moves by up to 6 steps between 0 and 100 C,
and in two samples the 100 C trim ends at code 0 or 63. The offset tracking
in the logic must cover this.

Trim range too small for the kit's mismatch. The untrimmed offset of the 27 C run has a sigma of about
10 mV (17 samples), where the budget assumed about 4 mV, and one sample sits at +28 mV, beyond the
+-16 mV that 64 codes of 0.5 mV reach. It trims to 12.5 mV at code 0. The kit's npn13G2 carries a
10 % sigma on emitter area for every device whatever its Nx, so each pair adds about 3.7 mV of VBE
mismatch, and larger emitters would not help in simulation. The fix is open: a wider range, from a
seventh bit or a larger unit at a coarser step.

Interpolator fault
------------------

The planted fault for the row ``jitter_ber`` was first one sink of ``pi`` at the wrong size, unit 1 at m=20
instead of m=2. At typical the fit stopped with "d0 instants: code 1 to 2 steps 13.300342 ps", past its bound of
four code steps (12.5 ps). In that run the spacing from a data code to its edge code (the data code plus 16), 48
ps on the clean circuit, ran from 31 to 65 ps. Laid onto the committed typical tables, the same bend gave a
``ber_estimate`` of 6.6e-34 in ``snelim_model``, with a least margin of 0.20 UI. One heavy unit bends the table
by about the size of its own step, so a unit slip large enough to reach the row is already past the step bound.

The spacing moves only where the bend of a quadrant is not symmetric. The tangent weights are symmetric (unit j
equals unit 15 - j), so an odd quadrant empties in the same order as an even one fills, and an edge code sees the
same bend as its data code. One wrong unit breaks that symmetry, but only by about its own step. A slip that
treats I and Q differently bends the whole quadrant instead, so the fault was moved to the Q sign switches (XMqp,
XMqn), which carry all 32 units. At m=2 the slow fit accepted the tables and the model gave 7.7e-13 against
1.2e-77 on the clean slow tables, which still passes the row. At m=1 the fast fit accepted the tables with a
largest spacing error of 31 ps, and the model gave 1.2e-4 with a least margin of 0.0014 UI and 43 PRBS errors in
the jitter run, against 1.3e-86 and 0.34 UI on the clean fast tables. At typical and slow the m=1 fit stopped
earlier, on its decision-instant bound ("a sample 3.110089 ps from the instant took the wrong side" at typical,
-22.712828 ps at slow). Their clock tables also hold code steps of 12.6 to 12.8 ps at typical and up to 21.5 ps
at slow, so the step bound would have stopped them as well. The patch is kept at m=1. It is not listed as a fault
entry yet, because at typical and slow the bench stops instead of measuring the row, and the three extra model
runs of the fault check would not fit in CI's time today.

Registered DAC in the block decks
---------------------------------

Once ``offset_dac`` took its code lines through ``pi_dff`` flip-flops on ``wclk``, every dc analysis of a deck
with the DAC had to find the state of their dynamic nodes. The fit's DAC sweep (a dc sweep of the code) no longer
moved the DAC at all, because a register with its clock standing still does not pass a new code. The sweep is now
a fresh operating point for each code with ``wclk`` held high, where leakage carries each line to its input, and
node sets at the code's levels on the flip-flop nodes. At typical the 64 points take about 100 CPU seconds. Without
the node sets the point for code 29 ended in NaN at typical. At slow the point for code 63 still fails every
stepping method, so the sweep now tells a failed point by the plot it was read from (a failed ``op`` leaves no
vectors in its new plot), leaves it out and fits the line through the others, at least 48 of them from code 8 to
55. The code runs as a shell variable of a ``foreach`` loop, because a vector counter lives in the current plot
and is lost with a failed point.

The values were first echoed into the deck's log, and in the fast run a note of ngspice's ("Note: Starting dynamic
gmin stepping") landed inside an echoed line, which the reader then rejected. They now go to a file of their own.

In the ``chain`` bench at slow and 0 C the operating point converged, but the ``ac`` analysis that follows makes
its own and failed ("timestep too small" in ``xinput.xqfp``), so ``chain_bandwidth_cold`` gave no figure in the
first sign-off run with the registered DAC. The ``chain``, ``chain_baseline`` and ``rl`` benches now give the
register's nodes node sets at code 32, which brought the figure back to 16.0 GHz.

Sampling offset of the trained code
-----------------------------------

The typical lane of the sign-off run sampled 0.21 UI from the centre of its latch-input eye with the trained data
code 54. We folded the latch input and the data clock of a typical lane run at the same codes (32 and 54,
``signoff sim signoff/snelim.toml lane --corner typ``, 16 to 50 ns). The transistor eye centre sat at 20.5 ps
modulo 100 ps, within about 3 ps of where the model had put it, but the rising ``ckdp`` crossing sat at
42.3 ps modulo 200 ps, where the fit's table for code 54 gave 23.6 ps (its 19.7 ps instant less the -3.8 ps
decision instant). The difference, 18.7 ps, is the first crossing of the bench's clock source (18.75 ps), from
which the fit had measured every clock instant, while the model's data runs on the sources' own time axis. Every
sampling instant of the model was therefore 18.75 ps early.

The fit now takes the instants on the sources' time axis. At typical (``signoff sim signoff/snelim.toml model
--corner typ``) the code-0 instant moved from 51.2 to 70.0 ps, and the logic trained to data code 15, which
samples the rising half 100 ps from where code 48 would (the loop may lock either way round). Eye, BER and loop
figures of the model did not change beyond their noise (573.8 mV, 2.2e-98, 0.076 UI). The committed typical
parameter file was written again by that run, and the logic bench gives 0 failures in 6 cases on it. Note that
the lane's ``sampling_offset_ui`` takes the data clock's zero crossing as the sampling instant, so it still holds
the sampler's own decision instant (-3.8 ps, about 0.04 UI, at typical).

A short typical lane at the new codes (DAC 32, data code 15, 300 bits, through the lane program with fixed codes
under ``signoff sim`` at typical) settled at 14.8 ns and compared 64 data bits with no error. Its sampling offset
was -0.009 UI, its latch-input eye 546 mV and 0.91 UI. The run was too short for the bit rows.

Cost of the fit
---------------

The clock-path deck of the fit is now four decks of 16 codes that run side by side, each with its own start.
Deck k steps the data code from 16k to 16k + 16, so its first window repeats the last code of the deck before
(deck 1 repeats code 0 from the end of deck 4). Each code's instant comes from a window at least one whole
window after its deck's start, and the first window of every deck must agree with the same code at the end of
the deck before within 1 ps (``*_deck_seam_ps``), which takes over from the repeat of code 0 at the end of the
single deck.

The start creep comes from the bias net. Under ``uic`` the internal gate nodes of the tails start at zero and
pull the bias net from its ``.ic`` of 0.44 V down to an average of about 0.05 V over the first 200 ps, as in the
lane. The net then comes back with a time constant near 1.5 ns, and the reference node ``iref`` of ``rx_bias``,
with the gates of 21 reference units on a 100 uA source, comes back as slowly. At typical, with code 0 held, the
data clock crossing read 7.3 ps late at 3.1 ns, 1.6 ps at 4.9 ns and 0.3 ps at 6.9 ns. We now drive the reference as a B source
that adds 5 mS times the distance of ``iref`` from its operating point (from the bias deck), faded to zero over
the first nanosecond, and the source is a plain 100 uA after that. It is a stimulus outside the IP. With it the
last crossing of a window read 0.8 ps late at 3.9 ns, 0.35 ps at 4.9 ns and 0.15 ps at 5.9 ns. With the first
window at 4 ns, the first windows agreed with the decks before within 0.47 ps at typical and 0.26 ps at fast,
but at slow d0 read 1.32 ps off and the fit stopped on its 1 ps bound. At 6 ns the slow decks agree within
0.67 ps, so the bias net settles there with about 3 ns. The first window now opens at 6 ns, and a deck is 23 ns
long.

A start from an operating point did not work. With supplies at their dc values, ``wclk`` held high and node
sets on the register nodes of both interpolators, direct Newton, dynamic and true gmin stepping, source stepping
and ngspice's transient operating point all failed, also with the clocks moved so that the operating point saw
I low and Q high away from their edges, and also without the sampler bank and divider. The transient operating
point alone (``optran 0 0 0 50p 20n 0``) ran for over four CPU minutes without finishing, and with a 200 ps
supply ramp (``optran 0 0 0 50p 12n 200p``) its first point failed.

The window cannot be shorter. In the single deck at typical, the crossing 0.45 to 0.6 ns after a code's
``wclk`` edge was still up to 4 ps from the last crossing of the window, and the one at 0.65 to 0.8 ns up to 0.5 ps.
At 5 ps steps and about 4.4 Newton iterations a point, a nanosecond of the clock path costs 7 to 8 CPU
seconds at typical, depending on the load of the machine, so the 64 code windows alone cost about 8 CPU minutes,
over the 6 that the architecture gives the whole model bench. The split adds four starts of 6 ns and four repeated windows, 92 ns in all against
73 ns for the single deck. In the last runs on the shared machine a 23 ns deck took 3.1 to 3.3 minutes at
typical and 2.6 to 3.1 at slow, but 4.4 to 5.2 at fast, where a nanosecond costs 12 to 14 CPU seconds. Only a
shorter start would bring the fast decks under 4 minutes without more decks and more CPU time.

The DAC sweep now solves 12 codes instead of 64: each bit alone, all bits, and codes 21, 31, 42 and 62. The DAC
is binary weighted, so a least-squares fit of an offset and six bit weights gives all 64 codes, and the slope,
the offset at code 32, the worst deviation from the line and the monotonic check are taken over those as before.
A solved code that is more than a quarter of a code off the sum of its bits fails the fit. On the 64-code sweep
of the single-deck run at typical, the codes sat within 0.018 codes of the sum of their bits, and the 64 codes
rebuilt from the 12 were within 0.024 codes of the sweep.

The decision instants moved with the split. In the first typical run of the four decks (first window at 4 ns),
d0 took four samples 1.1 to 3.6 ps on the wrong side of its instant, all in the first window of a deck, and the
fit stopped on its 3 ps bound. The sampler's decision moves with the bias net more than the clock crossing does,
so decision samples now start two windows into each deck, while code instants start at the second window. The
instants also depend on the code by about 2 ps, likely because the clock edge out of ``pi`` changes with the code.
In the single deck at typical the boundary for e90 lay between -2.9 and -1.4 ps in the pass of the data edges at
codes 17 to 20, and between -5.1 and -3.4 ps in the pass at codes 41 to 44. With the same data in every deck, the
edges passed the instants at other codes, and at typical the fitted instants moved by +0.49, -0.75, -0.38 and
-0.42 ps for d0, d180, e90 and e270. ``dither_ui`` then went from 0.023 to 0.037 UI, and the old tables moved by
the same four offsets gave 0.038 UI, so the model's dither follows the offsets between the four tables.

The same data also broke the seam check at fast (d180 1.22 ps with the first window at 6 ns, 0.26 ps at 4 ns),
because the sampler bank couples the data back into its clocks, and a deck's first window and the end of the deck
before saw the data at different phases. Each deck's data now starts at the phase that one continuous run with
its windows from 8 ns on would have at that deck's first code. At typical the decision instants then came within
0.035 ps of the single deck, the four tables within 0.16, 0.26, 0.52 and 0.31 ps, and ``dither_ui`` and
``loop_error_ui`` within 0.001 UI. At fast d0, d180 and e90 came within 0.03 ps and e270 moved by 1.46 ps. The
seams still hold more than the start. A code that has just been stepped to is not quite settled at the end of its
window (``*_code_creep_ps``, up to 1.2 ps at fast), while a deck's first code has been held since the start, and
the seams reached 0.82 ps at typical (d180) and 0.92 ps at fast (d0) against the 1 ps bound.

Fast-corner time step
---------------------

The extra Newton iterations of the fast lane do not come from the CMOS side. We took the 16 ``cmos_demux14`` banks
and their converters out of the lane (``ck``, ``cmos_div4`` and everything in front stayed) and ran 10 ns under
``uic`` with fixed codes (DAC 32, data code 53 at fast and 54 at typical). The fast run still took 8.1 iterations
a point, against 4.0 at typical. The other way round, the 16 banks, ``cmos_div4`` and 17 converters driven by
tanh-shaped CML clock and PRBS sources took 3.4 iterations a point at fast, and one bank 3.3 at fast and 3.1 at
typical. The banks make each iteration dear (the whole lane costs about three times the lane without them at
fast), but they do not add iterations.

The excess is made of rejected time points. ngspice 45 lets Newton run to at least 100 iterations at a time point
whatever ``itl4`` says (``itl4=4`` gave the same counts to the iteration), and a point that fails there is
thrown away and retried with an eighth of the step. Taking 100 iterations off for each rejected point, every
fast run below falls to 3.7 to 4.9 iterations a point, which is where typical is. In a copy of the ``demux``
bench with its CMOS part taken out, the failures come in threes (the step goes from 5 ps down to 10 fs) some 25
to 45 ps after a ``ckd`` edge, when the latches and the first divider switch.

They come from the npn13G2 devices at 0 C. Runs of 10 ns of the lane without the banks, fast corner unless noted:

Solved lane start
-----------------

The lane program can now start the lane from a solved state (``--solved-start``). It is not the default yet,
because the run that provides the levels costs nearly as much as the power-up it replaces (see below). The start
takes two ngspice runs.

The first, the still run, is the lane with its clocks standing at fixed levels and the data source holding the
first bit, powered up under ``uic`` with the usual ramps, divider imbalance and bias level. It runs for 20 ns with
the lane's 5 ps step limit, and its last points are written as an ascii rawfile. The clocks stand in the middle
of the data clock's half period around t=0, at the sign it has at t=0, so that the dividers see a full clock. The lane run then
holds every net of the lane at its still level with ``.ic``, with the rails at their dc values from t=0 and
without ``uic``. ngspice solves the operating point at t=0 with the held nets fixed, which is local to each device
and sets the internal nodes that no ``.ic`` can name, the PSP gate nodes among them, and then releases the nets.
Two groups of levels are replaced. The bias net and ``iref`` take the ``rx_bias`` operating point, since the still
run ends up to a millivolt short of it. The 42 register flip-flops of both interpolators and the DAC take the
levels of their codes (x, p1 and z at not d, y precharged with ``wclk`` low or at d with ``wclk`` high, q and qb),
because the still run never clocks them. Every register output is saved, and when none leaves its code's side of
VDD/2 during the run, the program drops the rule that the settle instant lies after the second rising ``wclk``,
since the codes are then in place from t=0. Otherwise the rule stands as before.

Three kinds of node are left to the operating point: device-internal nodes, nets inside kit subcircuits
(substrate, thermal and resistor body nodes) and npn emitters. Emitters are left free because ngspice's Newton
iteration does not converge on an npn that is off with all its terminals held. A single ``npn13G2`` with
collector 2.5 V and base 2.2 V, every terminal held, converged directly for VBE of 0.3 V and above and went to
gmin stepping for 0.2 V and below, whatever the tolerances. In the lane such devices are the hold pairs of
latches whose outputs are far apart (``cml_demux12`` at four units). With every net held but the emitters, each
block converged in 6 to 30 iterations, and so did the whole lane.

Holding is costly in ngspice itself. For every held node and every Newton iteration of the operating point, it
clears the node's matrix row by looking up each of the circuit's some 22,000 unknowns, so an iteration took
about 3 s with 3,510 held nodes and 2.3 s with 1,810 (the kit-internal nets no longer held), against 0.03 s in
the transient. The whole-lane operating point took 24 iterations either way.

Runs by hand at typical, code 54, from the lane program's decks (schematic, self-heating off):

.. list-table::
   :header-rows: 1

   * - Run
     - Time points
     - Iterations a point
     - Rejected points
   * - fast
     - 2,242
     - 8.1
     - 90
   * - fast at 27 C
     - 2,097
     - 5.0
     - 27
   * - fast with typical MOS models
     - 2,117
     - 6.1
     - 31
   * - fast with typical HBT models
     - 2,084
     - 5.6
     - 14
   * - fast, data source held still
     - 2,251
     - 8.2
     - 77
   * - fast, ``rx_input`` HBTs at 27 C (``dtemp``)
     - 2,210
     - 7.7
     - 76
   * - fast, 2.5 ps step limit
     - 4,040
     - 4.0
     - 1
   * - typical
     - 2,052
     - 4.0
     - 5

In the CML copy of the ``demux`` bench (12 ns) the fast corner took 5.8 iterations a point with 45 rejected
points, and typical 3.8 with 3. With every MOS device at 27 C (``trise``) the fast run did not change (45
rejected), and with every HBT at 27 C (``dtemp``) it dropped to 4.0 with 6 rejected. The same copy with step
limits of 5, 4, 3 and 2.5 ps took 16,971, 14,548, 16,535 and 18,829 iterations and had 45, 9, 0 and 0 rejected
points. The lane now uses a 4 ps step limit. Over 12 ns of the whole lane (one run each, machine shared with
other jobs) that gives:

.. list-table::
   :header-rows: 1

   * - Corner and step limit
     - Time points
     - Iterations a point
     - Rejected points
     - CPU s a ns
   * - fast, 5 ps
     - 2,648
     - 7.8
     - 105
     - 81.3
   * - fast, 4 ps
     - 3,128
     - 5.7
     - 33
     - 64.5
   * - typical, 5 ps
     - 2,453
     - 4.1
     - 5
     - 39.4
   * - typical, 4 ps
     - 3,046
     - 3.9
     - 3
     - 43.7

So the fast lane still costs about 1.5 times typical, and the 33 points left are failures of the same kind.
We did not find which term of the HBT model fails at 0 C, and no circuit change was tried for it. The latch and
divider pairs run with their collector-base junctions forward-biased by up to 0.33 V at fast (``show`` at 8 ns),
which is a candidate. Several settings did not help on the lane without the banks: ``abstol=1e-10`` (7.3
iterations a point, 71 rejected), ``vntol=1e-5`` (8.2, 93), ``delmin=1p`` (no change), Sparse instead of KLU
(8.6, stopped at 9.8 ns with "timestep too small" in ``xinput.xqfp``) and the HBTs of the whole lane at 27 C
(stopped at 8.3 ns in the same device). Nor did ``gmin=1e-10`` or leaving out ``rshunt`` in the CML copy of the
``demux`` bench (51 rejected points each).

Note that the ``demux`` bench itself stops at the locked fast corner after 2.3 ns ("timestep too small" in
``xcv_11.xq4``) with self-heating on, as it does at the crossed corners with fast HBTs at 0 C. A copy with
``selft=0`` carried its 64 bits with no error at fast (5.2 iterations a point, q0 holds of 11.5 and 20.0 ps) and
at typical (4.0 iterations a point, 14.2 and 25.1 ps).

At the 4 ps limit, 500-bit runs with fixed codes (``signoff sim`` on a scratch copy of the configuration whose lane
command carries ``--dac 32 --pi-code N``) carried PRBS7 with no error at typical (code 54: 224 data and 111 edge
bits, eye 545 mV and 0.90 UI, 41.7 CPU minutes, 4.2 iterations a point) and at slow (code 55: 224 and 112 bits,
510 mV and 0.89 UI, 38.0 CPU minutes, 3.8 iterations a point). The last sign-off figures at 5 ps were 543 mV and
0.90 UI at typical and 503 mV and 0.88 UI at slow, from other runs. The typical run compared one word fewer than
the sign-off run (224 against 256 bits, settled at 16.0 ns in both), which we have not explained yet.
The fast run of 500 bits (code 53) also ended, for the first time: no error in 256 data and 128 edge bits,
settled at 14.8 ns, eye 607 mV and 0.90 UI, 27.1 pJ/bit, 54.9 CPU minutes (65.9 s a ns, 5.5 iterations a point).

     - CPU
     - Result
   * - still run, clocks standing at their t=0 levels, data at +20 mV, 20 ns with 50 ps steps
     - 83 s (slow 80 s, fast 90 s)
     - bias net 0.44045 V at 20 ns (slow 0.46285 V, fast 0.40741 V), still rising 0.06 mV a ns at typical
       and 0.27 mV a ns at slow
   * - lane run from its last point, 3,510 held nets, 4 ns
     - operating point 91 s, then 44 s a ns (826 points, 4.9 iterations a point)
     - bias net 0.4406 to 0.4409 V and latch-input level 2.3367 to 2.3379 V in every 0.4 ns window from t=0,
       so the bias settles in the first window and the level, which moves about 1 mV with the data, at 2.0 ns
   * - operating point alone with 1,810 held nets
     - 55 s
     - converged in 24 iterations

What did not work:

- ``.ic`` on every net with the rails still ramping from zero: the operating point sees the rails at zero and
  ran for more than 4 minutes without converging.
- Holding npn emitters as well: the direct iteration failed and gmin stepping needed some 60 more iterations
  (about 3 minutes for the whole lane at the cost above).
- Holding only the nets of the lane top (148 after the emitters): the operating point failed dynamic and true
  gmin stepping after 2,340 iterations and 449 s.
- Levels from the first 3 ns of the still run with the bias net replaced: on release the bias net fell to
  0.410 V and rose by about 1.5 mV every 0.2 ns, as slowly as after the power-up.
- VDD at its dc value from t=0 in the still run (VCC still ramped): it stopped at its first time point with
  "timestep too small" in ``xinput.xqfp`` at typical.
- Register levels by ``.ic`` in the still run under the VDD ramp: 0.5 ns took 79 s.
- The data source at zero difference in the still run, or clocks standing at their t=0 levels for a code
  whose data clock crosses near t=0 (code 54): the data clock stood at only 30 to 50 mV while the bias net was
  low, the dividers stayed undecided (c2 and c4 at zero difference, the 100 mV start imbalance gone with the
  ramp), and the still run became chaotic. Changing the bias start level by 0.5 mV or the data source from a V
  to a B source turned a run of 30 to 41 s for 3 ns into one of more than 4 minutes. The still run now stands
  the clocks in the middle of the data clock's half period around t=0, at the sign it has at t=0.
- With that change the still runs were still slow (more than 7 CPU minutes at typical and fast), and at slow
  the still run stopped at 1.23 ns with "timestep too small" in ``xinput.xqfp``, the input follower failure
  that the 5 ps step limit of the lane avoids.

With the 5 ps step limit the still run ran through at typical and fast (code 54 and 53, decks written by the
lane program with ``--deck-only --solved-start``) in 514 and 570 CPU s for 20 ns (4,060 and 4,079 points). Both
ended with the dividers decided (c2 and c4 at 0.32 to 0.34 V difference), the data clock at 0.28 and 0.30 V and
the bias net at 0.44046 and 0.40741 V. That is about 26 CPU s a simulated ns, against 36 and 92 for the lane
itself at typical and fast, so the solved start saves little at typical and about half of the power-up at fast
(some 630 s with its operating point against some 1,380 s). A cheaper still run is the open part.

Lane runs of 4 ns from the last point of these still runs (1,810 held nets, emitters and kit-internal nets free,
bias net at its still level, registers not replaced, code 54, run by hand from the lane's power-up deck with the
rails at dc and without ``uic``) converged in 24 iterations of the operating point at both corners, in 115 s at
typical and 96 s at fast on a loaded machine, and then took 51 and 79 CPU s a ns. In 0.4 ns windows the bias net
stayed within 0.6 mV (typical) and 0.4 mV (fast) of its last window from t=0, and the latch-input level within
1 mV from 2.0 ns at both corners. That level moves by about 1 mV from window to window with the data, which puts
the settle instant of such a start near 2 ns, while the second rising ``wclk`` falls at about 4.7 ns unless the
registers start at their codes. The slow still run with 20 ps steps had not reached 20 ns after 18 CPU minutes
and was stopped.

A whole run through the lane program at typical (``signoff sim`` with ``--dac 32 --pi-code 54 --bits 100
--solved-start``) took 549 CPU s for the still run, held 1,762 nets with the registers at their codes, solved the
operating point in 43 s and ran 10 ns at 56.8 CPU s a ns (2,087 points, 5.5 iterations a point). It then stopped
in the settle check: the latch-input level moved by 1.24 mV between its last two 0.4 ns windows (2.33802 V, then
2.33678 V), so no bit was compared. The level moves by about 1 mV with the data even when settled, so short runs
can fail this check whatever the start.

Settle instant against a wandering level
----------------------------------------

The typical lane of the sign-off run with 580 bits stopped in its settle check ("latch-input level settles only in
the last windows of the run"). The bias net had settled by 27 ns, but the latch-input common mode, averaged over
0.4 ns windows, wandered by about 0.6 mV either way with the data pattern from 17 ns to the end, and its last
window happened to sit 0.5 mV above the mean. Windows 1.0 to 1.1 mV below that last window then turned up to the
end of the run. The check now takes the mean of the last five windows as the final value and judges every window
against it, and a trace still moves when that mean differs by more than the tolerance from the mean of the five
windows before. The tolerance stays 1 mV. ``test_lane`` holds a settled level with a 0.6 mV wander whose last
window sits at its top, which failed before the change. Read again with the new check (``snelim_lane --reuse``
on the run's own waveforms), the same typical run settled at 16.0 ns and compared 320 data and 159 edge bits with
no error, with a latch-input eye of 548 mV and 0.90 UI and a sampling offset of 0.004 UI.

Sign-off run with the mended fit
--------------------------------

In the sign-off run of ``.ci/run`` at commit 5253d93 (fit instants on the sources' time axis, four clock decks,
4 ps step limit, 580 bits, 100-minute bench limit) the fast lane finished for the first time inside the sign-off
run: 0 errors in 352 data and 177 edge bits, settled at 14.8 ns, eye 609 mV and 0.92 UI, 27.1 pJ/bit, 82.7
minutes from start to end (69.7 CPU minutes for the lane run at 72 CPU seconds a simulated ns). Slow carried 320
data and 161 edge bits with no error. The lanes sampled 0.004, 0.040 and 0.012 UI from their eye centres at
typical, slow and fast, against 0.21 UI before the fit was mended.

The same run missed ``loop_error`` at fast: 0.095 UI against 0.09 (tracking error 0.076 UI, dither 0.031 UI),
where the earlier fit, which locked at data code 54, had given 0.087 UI. With the instants on the sources' time
axis the fast logic locks at code 15. The fitted code steps there are 1.9 to 2.9 ps, against 2.4 to 4.2 ps
around code 54, so each code moves less phase, the loop's gain in phase is lower and it follows the 1 MHz jitter
less closely. Typical (code 15) gave 0.071 UI and slow (code 17) 0.074 UI. We have not changed the loop or the
interpolator for it; the row is on the pending list.

A fresh slow lane with the new check and the codes of the sign-off run (``signoff sim`` with ``--dac 32 --pi-code
17``) settled at 18.8 ns and compared 320 data and 161 edge bits with no error, as in the sign-off run.

Bias held through power-up
--------------------------

The 15 to 19 ns of power-up came from the reference pin, not from the bias net alone. A deck of ``rx_bias``
with 900 unit gates on the bias net, run at typical under ``uic`` with the lane's ramps, showed that neither the
``.ic`` of ``iref`` nor that of ``bias`` survives the first time point (both read about 0 V there); we did not
find out why. ``iref`` is then charged by its own 100 uA through 21 unit
gates and reached 0.435 V only at 4 ns, and the twenty-fold copy that charges the bias net followed it. In the
lane the bias net then rose with a time constant of about 2.4 ns from 0.31 V at 2 ns, and the latch-input level
followed it.

Holding only the bias net through 10 ohm until 2 ns did not help in the lane (typical, code 15, 160 bits). The
net stood 10 mV low during the hold and crept up over 10 ns after it, because ``iref`` was still charging. The
bench now holds both ``iref`` and the bias net at the levels of ``rx_bias`` alone at the corner through 1 ohm
until 2 ns and releases them linearly by 2.5 ns, after which the hold sources carry no current. Both are
nets the bench may drive: ``iref`` is the IP's reference pin, and the bias net sits at the operating point of
its own block. In the same 160-bit runs the bias net was within 0.15 mV of its final 0.4406 V from 0.8 ns on at
typical, and the latch-input level stood at 2.3373 V, the level the 580-bit sign-off run reached after 16 ns. The
settle instant is now set by the second rising ``wclk``, which loads the interpolator registers: 4.66 ns at
typical, 5.54 ns at slow and 4.70 ns at fast. The fast run cost 93 CPU s a simulated ns over its first 16 ns
(6.8 Newton iterations a point), against 72 over the 58 ns of the sign-off run.

A run still loses about 80 bits beyond its settle instant to the channel, the demultiplexers and the word in
flight at its end: the 160-bit runs compared one 32-bit word. The lane therefore sends 440 bits in one run at
typical and slow, and three runs of 260 bits side by side at fast, where a simulated ns costs about 1.5 times as
much. Every run must compare at least 85 data bits.

The model bench and the lane bench fitted the same blocks at the same corner twice in every sign-off run (11 to
19 CPU minutes each time). They now share one fit: the first bench to take the lock runs it and leaves the
parameters and the fit's figures in ``fitcache`` under the run's folder, keyed on the program, the header, the
set of subcircuits, the parent netlists and the corner's settings, and the other bench reads them and prints
``fit_cpu_minutes = 0``. ``test_fitcache`` checks that a changed cell, header, parent netlist or supply fits
again, and that a failed fit leaves nothing behind. The fit now runs its four clock decks in one round, four
ngspice runs at a time.

Self-heating in the lane with the held start
--------------------------------------------

With the start no longer a long power-up, the lane was run once more with HBT self-heating on (the cells as
signoff writes them, ``--self-heating``, 160 bits, DAC code 32, data code 15, under ``signoff sim`` on a scratch
copy of the configuration). At typical it ran through and settled at 4.66 ns, as without self-heating, at 48.7
CPU s a simulated ns. At fast it stopped at 0.37 ns with "timestep too small" in ``xrx.xcv_e270_11.xq4``, the
VBIC instance of an output follower of a ``cml2cmos`` converter, the same device that stops the ``demux`` bench
at the fast corner with self-heating on. The fit and the lane must use the same device settings, so both keep
self-heating off (``selft=0`` in their copies of the cells), and ``chain_baseline`` measures its effect on its
own.

Loop error at the fast corner
-----------------------------

The sign-off run at 5253d93 gave a loop error of 0.095 UI at fast against the 0.09 UI of the timing budget. The
trained code turned out to matter less than we thought. In the jitter run the 200 ppm offset carries the code
through all 64 codes five times, and because 200 ppm moves the sampling phase by exactly one clock period in each
period of the 1 MHz sinusoid, the steepest slope (326 ppm) always lands on the same codes. The fitted code steps
of the fast interpolators run from 1.9 to 5.9 ps in a pattern that repeats every quadrant, which is an INL of
6.3 ps peak to peak against 4.1 ps at typical and 2.6 ps at slow. Swept past at up to 6.5 MHz, far above the
loop's bandwidth, that INL goes almost whole into the sampling instant. In the worst runs at fast the one-wclk
error reached +0.08 UI where the short steps lie (codes 24 to 31) and -0.077 UI next to the 5.8 ps steps (codes
39 and 55).

We found no fault in the measurement. With the codes held and no jitter it reads 0.006 to 0.007 UI at every
corner, which is the floor left by the data-dependent crossings. A copy of the fast parameter file with every
code step set to 3.125 ps gives 0.069 UI worst over seeds 7 to 14 (0.067 UI with the kept logic), so the INL
costs the fast corner about 0.027 UI.

Every figure below is from the link model with the Verilated logic, on the parameter files that the model bench
wrote in that sign-off run. ``build/bin/snelim_model --params FILE --seeds 8`` runs the jitter run with seeds 7
to 14 and prints the worst loop error. The bench itself uses seed 7. The attempts that were not kept ran the same
jitter run on copies of the logic.

.. list-table::
   :header-rows: 1

   * - Logic
     - Typical
     - Slow
     - Fast
   * - before, seeds 7 to 14
     - 0.084
     - 0.074
     - 0.097
   * - before, seeds 7 to 10
     - 0.076
     - 0.074
     - 0.097
   * - 1: reset ``INT_GAIN`` 3, seeds 7 to 10
     - 0.089
     - 0.064
     - 0.104
   * - 1: reset ``INT_GAIN`` 4, seeds 7 to 10
     - 0.096
     - 0.064
     - 0.102
   * - 2: integral limit 352 or 480, seeds 7 to 10
     - 0.076
     - 0.074
     - 0.097
   * - 3: decoders on the next code (kept)
     - 0.075
     - 0.074
     - 0.093
   * - 3 with ``INT_GAIN`` 4
     - 0.082
     - 0.065
     - 0.089
   * - 3 with ``INT_GAIN`` 6
     - 0.071
     - 0.065
     - 0.092
   * - 3 with ``INT_GAIN`` 4 and limit 480
     - 0.086
     - 0.066
     - 0.091
   * - 4: code moves at 3/8 of a code
     - 0.075
     - 0.064
     - 0.096
   * - 4: code moves at 5/8 of a code
     - 0.079
     - 0.074
     - 0.093
   * - 5: integral step times 4 after 8 equal votes
     - 0.075
     - 0.069
     - 0.097
   * - 5: integral step times 3 after 6 equal votes
     - 0.081
     - 0.068
     - 0.091
   * - 6: learned INL, 16/1024 code a vote
     - 0.070
     - 0.071
     - 0.087
   * - 6: learned INL, 32/1024, seeds 7 to 12
     - 0.075
     - 0.070
     - 0.084
   * - 6: learned INL, 64/1024, seeds 7 to 12
     - 0.079
     - 0.080
     - 0.077

Attempt 1, the reset integral gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A faster integral should follow the swing in codes a word that the INL asks for. At fast the integral
has to move from about -130 to -300 units and back within every quadrant, and at ``INT_GAIN`` 2 it takes some
80 wclk for that. Gains of 3 and 4 helped slow a little but made typical and fast worse. We take it that the
larger integral steps raise the limit cycle as much as they shorten the lag.

Attempt 2, the integral limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the steepest slope the short codes ask for 0.52 code a wclk, more than the 5/32 step and the 320-unit limit
give together. We raised the limit to 352 (the most that keeps the code from stepping on two wclk in a row) and to
480. No figure moved. With ``INT_GAIN`` 2 the integral never came closer than -302 to the limit, so the loop is
held back by how fast the integral moves and not by where it stops.

Attempt 3, one wclk less loop delay (kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decoders used to register the filter's code register, so a new code reached the interpolator lines a wclk
after the filter had chosen it. They now register the filter's next code, and the lines change on the same edge as
the code register. The loop delay goes from 4.3 to 5.3 wclk down to 3.3 to 4.3 wclk. The reset gains, the
proportional step and the one-step-a-word rule are unchanged, and so are the trained codes (DAC 32, data codes
15, 17 and 15 at typical, slow and fast). The model bench with seed 7 now gives 0.071, 0.074 and 0.077 UI at
typical, slow and fast (tracking error 0.052, 0.056 and 0.058 UI, dither 0.039, 0.023 and 0.017 UI), against 0.071,
0.074 and 0.095 UI before. Note that the decoders now sit behind the filter inside one wclk. After a generic
Yosys synthesis the longest path grows from 91 to 97 cells and now runs from the detector's vote registers into
the decoder registers, so the flow's slack check must cover it once the flow script exists. The bring-up
testbench now checks in its 200 ppm case that the lines show the code register's value on every edge. The old
logic fails that check (lines behind on 410 of 1974 edges). ``make rtl``, ``make rtl-test`` (951 checks), ``make
test``, the logic bench (0 failures in 6 cases, and 4 with the planted detector swap) and the reset test (0
unknown outputs) pass.

On top of this change, raising ``INT_GAIN`` or the limit only traded one corner against another (see the table).

Attempt 4, where the code moves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code follows the rounded accumulator, so it moves once the accumulator leads it by half a code. Moving at 3/8
of a code answers a slew sooner, and at 5/8 the code should dither less. Neither changed the fast figure beyond
the spread of the seeds.

Attempt 5, a faster integral only while slewing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A run of equal votes longer than the loop delay means the loop is slewing rather than dithering, so we tried
multiplying the integral step by 3 or 4 after 6, 8 or 10 equal votes. The fast corner stayed between 0.091 and
0.097 UI (after 10 votes 0.082, 0.073 and 0.091 UI), and typical got worse.

Attempt 6, an INL table learned from the votes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The INL repeats every 16 codes, so we kept a 16-entry table of the phase error of each code position, nudged by
every vote against the code that was in use four wclk earlier. The code was then chosen against the corrected
phases of its neighbours. The table only learns while the code sweeps, and in the jitter run the measured window
starts right after training, before it has settled. With 4,000 more words before the window (a scratch copy
of the jitter run, seeds 7 to 10) a gain of 8/1024 gave 0.075 UI at fast against 0.090 UI for the kept logic.
Without the wait a larger gain (64/1024) gives 0.079, 0.080 and 0.077 UI at typical, slow and fast (worst over
seeds 7 to 14), so it meets the row at every corner but costs typical and slow a little.

Because the table changes the loop filter of the plan, the change went to a review against the specification
and the changed plan before it was adopted. The review ran a bang-bang loop model of its own and found two high
faults. A vote only tells on which side of the crossing the code sits, so whenever the line does not sweep one way
(0 ppm, or any offset below the 126 ppm that 0.4 UIpp at 1 MHz slews) the codes at each turning point vote away
from the centre and their entries run to the one-code limit; in that model the loop error rose from 0.082 to 0.087
UI to 0.121 to 0.129 UI at 0 ppm with the jitter and no INL. And at 64/1024 a code that is passed in about two
words takes five correlated dither votes, so the entries wander to the limit even with no INL. It also found that
a common offset of all 16 entries trades freely against the integral, that the 4 wclk charge delay is shorter
than the loop delay, and that code override bypasses the table. The table was therefore not kept. Its fixes
(learn only during a steady one-way sweep, a much smaller step, a zero-mean table, a longer charge delay) are in
the design review, "Review of the INL table in the loop filter".

What is left
~~~~~~~~~~~~

With the bench's own seed the row is met at every corner (0.071, 0.074 and 0.077 UI), but over seeds 7 to 14 the
fast corner still reaches 0.093 UI (typical 0.075, slow 0.074), so there is no margin there. The INL of the fast interpolators is the cause, and the remedy belongs in the
interpolator and its clock edges (``clk_rx`` and ``pi`` at the fast corner), or in an INL correction in the logic
like attempt 6. Neither was done here.

Sign-off run with the held start
--------------------------------

The sign-off run of ``.ci/run`` on a clean clone at commit d828e9c took 54.5 minutes (4 for the build and
tests). Every lane carried PRBS7 with no error: 288 data and 141 edge bits at typical, 288 and 140 at slow and 384
and 191 at fast (three runs of 128 data bits), settled at 4.66, 5.54 and 4.70 ns, with latch-input eyes of 548,
505 and 608 mV and the same energy and stress figures as the 580-bit runs before. The fast lane bench took 49.9
minutes from start to end (fit 18.4 CPU minutes, its three runs 115.9, the longest 40.6) and set the run's
length. The model benches read the lane benches' fits and took a few seconds each. A run of the same lane code an
hour earlier took 48.5 minutes, with 94.7 CPU minutes for the fast runs, so the machine's speed varied by about a
tenth between the two runs.

The run at commit 566560a, which only moved the lane program's corner defaults into a function of their own,
gave the same figures bit for bit but took 59.9 minutes: the fast lane took 53.9 minutes from start to end at 93
CPU seconds a simulated ns, against 73 and 89 in the two runs before. The whole run is now just inside its 60
minutes, and the fast lane's cost is the next thing to cut.
