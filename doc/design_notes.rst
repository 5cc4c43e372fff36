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
