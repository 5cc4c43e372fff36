# Snelim

Snelim is the receive input of a 10 GBd NRZ retimer in an optical module, on IHP SG13G2. It terminates and limits
the signal of the module's TIA chip after the module substrate, recovers the clock at half rate with two phase
interpolators, and hands 64-bit words to the module logic at 156.25 MHz. The signal path is npn13G2 CML on a
2.5 V supply (VCC). Bias, control, the CMOS demultiplexer and the logic are sg13_lv CMOS on 1.2 V (VDD).

What sets the design apart is the chain from pad to sampler. It is dc-coupled end to end, with no inductor and no
offset-cancellation loop. The input stage subtracts a current set by a 7-bit DAC (+-32 mV at the pad in codes of
0.5 mV), and the logic trims the offset against the data samplers themselves while the input is quiet, then keeps
tracking it from the edge samples, so one trim cancels the offset of every stage, samplers included. Every tail
in the lane carries a current proportional to VT/R from a constant-gm core in `rx_bias` (delta-VBE of an npn
pair over an rppd), so the gain of every stage holds over resistor and temperature corners and the DAC step
follows the VBE part of the offset. The four Cherry-Hooper cells run with a loop gain of 3.5 to 5.1 and are
designed for 7.5 to 8 GHz from pad to latch input at the slow corner.

```
 rxp/rxn -> rx_esd_pad -> rx_term (50 ohm rppd to VCC) -> rx_input -> 4 x ch_cell -> la_driver -> sampler_bank
                                          ^                                          D0 D180 | E90 E270, retimed
                                     offset_dac <- dac[6:0], on wclk                            |
 clki, clkq 5 GHz -> clk_rx -> pi (data code) -> clk_buf -> data clock   4 x cml_demux12 at 2.5 GHz
                           -> pi (edge code) -> clk_buf -> edge clock    8 x cml_demux12 at 1.25 GHz
 data clock -> cml_div2 -> cml_div2 -> cml2cmos -> cmos_div4 -> wclk, g0-g3  16 x cml2cmos, 16 x cmos_demux14
                                                                        -> d[31:0], e[31:0] at 312.5 MHz
 iref -> rx_bias (constant-gm core, twenty-unit copy) -> bias net of every tail and the DAC unit
 d, e -> snelim_logic (rtl/): capture on the falling wclk, trim, CDR, PRBS checkers, registers, 2:1
      -> word[63:0] at 156.25 MHz;  dac[6:0], pid/pie lines back to the lane
```

## Status

Every block of the data path is a transistor netlist of the kit's devices, and the logic is synthesisable
SystemVerilog. The lane is trained by its own logic: at each corner the link model is fitted from block decks,
the Verilated logic runs on it through trim, lock and PRBS check, and the bench `lane` then runs the whole
transistor lane with exactly the codes the logic settled on. The benches `model` and `lane` each run their own
fit, which now costs 4 to 6 CPU minutes a corner. Every lane run powers up with its registers one code off its
trained code, and the first `wclk` must load them.

The checks found unable to fail in the review of the repaired front end were rebuilt, each with a test or a
planted copy that fails on the code before: the register load, the start-up from rest, a thermometer in the
offset bench, the setup and hold of `d` and `e` at the falling `wclk`, the clock-input current in the energy, the
word map of the gated CMOS 1:4 with the sampling offset, and the link model's statistical eye in time and
voltage. The cells were repaired where the review pointed: the `rx_input` cascode base, the converter drive, four
Nx=1 devices for each switching and follower device of the clock path, and `iref` as the start-up kick only.

Still open, each in `signoff/pending` (which `make check` prints): the clock path's duty-cycle error from device
mismatch (0.083 UI at 3 sigma against 0.018); the offset DAC still breaks before it makes at a carry, because its
repaired cell does not yet find its operating point at fast; the loop error at fast (0.096 UI against 0.09);
VDS above VDD at the CMOS 1:4 and its divider; the power-up stress with VCC up and VDD at zero, which the power
order of the datasheet avoids; self-heating, which the fit and lane still leave off; the logic has no flow run
yet; and nothing is drawn.

## Results

Each figure names the run that made it and is marked S (schematic) or M (link model); nothing is extracted yet.
The figures come from the sign-off run of `.ci/run` on a clean clone at commit ac30fea, which ended SIGNOFF
OPEN (34 of 46 rows met, every other row on the pending list, and the four planted faults caught). Typical is tt,
27 C, VCC 2.5 V, VDD 1.2 V; slow is ss with the worst-case passives and HBT, 100 C, 2.375 V and 1.14 V; fast is
ff with the best-case passives and HBT, 0 C, 2.625 V and 1.26 V.

| Figure | Typical | Slow | Fast | Limit | Mark, run |
|---|---|---|---|---|---|
| Bit errors, data and edge | 0 | 0 | 0 | 0 | S, lane |
| Data bits compared | 320 (two runs) | 320 (two runs) | 320 (two runs) | at least 254 | S, lane |
| Edge bits compared | 162 | 165 | 163 | | S, lane |
| Settle instant (second rising `wclk` after the power-up) | 7.33 ns | 7.76 ns | 7.57 ns | | S, lane |
| Latch-input eye height | 566 mV | 625 mV | 590 mV | 250 mV at slow, extracted | S, lane |
| Latch-input eye width | 0.89 UI | 0.86 UI | 0.91 UI | 0.55 UI at slow, extracted; 0.70 UI project row | S, lane |
| Energy, both supplies | 28.1 pJ/bit (109.0 mA VCC, 6.6 mA VDD) | 27.7 pJ/bit | 31.5 pJ/bit | 30 pJ/bit at typical | S, lane |
| Clock-input termination current, part of the VCC current | 16.0 mA (4.0 pJ/bit) | 15.6 mA | 16.5 mA | | S, lane |
| `d`, `e` setup and hold at the falling `wclk` | 1.19 ns, 1.18 ns | 1.23 ns, 1.11 ns | 1.16 ns, 1.21 ns | 0.8 ns (project rows) | S, lane |
| Sampling instant against the eye centre | -0.013 UI | 0.021 UI | 0.000 UI | 0.05 UI (project row) | S, lane |
| Worst npn VCE, sg13_lv VDS over VDD | 1.27 V, 1.19 | 1.27 V, 1.18 | 1.30 V, 1.17 | VDS at most VDD (project row, pending) | S, lane |
| Largest npn13G2 dissipation an emitter unit, its warm-up | 0.94 mW, 10.7 K | 0.95 mW, 10.7 K | 1.03 mW, 11.7 K | | S, lane |
| Trained DAC code, data code | 64, 53 | 64, 56 | 64, 52 | | M, model |
| Model latch-input eye, error against the lane | 556 mV, 1.7 % | 605 mV, 3.2 % | 574 mV, 2.7 % | 20 % | M, model and lane |
| BER estimate, 200 ppm, 0.4 UIpp at 1 MHz, and its least margin | 7.3e-29, 10.1 sigma | 2.6e-43, 13.0 sigma | 4.7e-18, 7.5 sigma | 1e-12 | M, model |
| Smallest launch that meets 1e-12 | 9.1 mVppd | 9.1 mVppd | 10 mVppd | | M, model |
| Loop error (one-`wclk` peak about its mean), bench seed | 0.073 UI | 0.074 UI | 0.096 UI | 0.09 UI | M, model |
| Fit cost | 3.8 CPU minutes | 3.7 | 5.3 | 6 | S, model fit |
| Input noise, fitted from `.noise` | 0.286 mV rms | 0.303 mV rms | 0.284 mV rms | 0.35 mV budget | S, model fit |
| DAC step at the pad | 0.509 mV | 0.597 mV | 0.477 mV | 0.5 mV design | S, model fit |
| Interpolator INL, both crossings, bias from `rx_bias` | | 0.034 UI | | 0.1 UI at slow | S, pi |
| Data-clock duty-cycle error, 20 mismatch samples | -0.070 to +0.083 UI (mean +- 3 sigma) | | | 0.018 UI (project row, pending) | S, clock_mismatch |
| Bandwidth, pad to latch input, -3 dB against the gain at 100 MHz | 11.9 GHz | 7.91 GHz (8.99 GHz at 0 C) | 17.3 GHz | 7 GHz at slow, extracted | S, chain (slow) and model fit |
| Gain, pad to latch input | 51.8 dB | 47.2 dB | 56.6 dB | 36 dB budget | S, model fit |
| Differential return loss, 50 MHz to 5 GHz | 21.5 dB | 20.2 dB | 21.7 dB | 10 dB, extracted | S, rl |
| Baseline shift after a 31-bit run, self-heating on | 4.8 mV | 4.7 mV | 4.6 mV | 6.9 mV (project row) | S, chain_baseline |
| Input-referred offset, 20 of 20 samples, thermometer within 0.1 C | untrimmed sigma 3.64 mV; trimmed 0.26 mV or less; 0.65 mV at 100 C with the 0 C code, 0.30 mV at 0 C with the 100 C code | | | 2 mV trimmed | S, offset |
| Bias core end level against its running level, every power-up | 1e-4 % or less | | | 1 % (project rows) | S, startup |
| Worst sg13_lv VDS with VCC alone at 2.625 V | | 2.62 V | 2.62 V | 1.5 V (project row, pending) | S, powerup |
| Logic bench | 0 failures in 6 cases | | | 0 failures, 4 cases | M, logic |
| Outputs unknown after reset (Icarus) | 0 | | | 0 | reset |

The energy at fast is above 30 pJ/bit, where the specification sets no limit. The worst VDS lies above VDD in the
CMOS 1:4's word-clock divider and data buffer (`signoff/pending`). A short transistor run proves no low error
rate, and ngspice's devices are silent in a transient, so the lane's counts are bits simulated and not an error
rate. The BER is an estimate of the link model: each sample's time margin under 0.01 UI rms random jitter and the
input noise over the latch-input slope, and its voltage at the instant under the input noise, less a residual
offset of 1.2 DAC codes at 100 C; the estimate is an extrapolation of Gaussian tails. The lane and the fit run
their HBTs with the kit's self-heating switched off (`signoff/pending`, self-heating); `chain_baseline` measures
its effect on its own.

The training trace of the typical model (`make plots` at ebc515e, from `tests/cases/link_params_typ.txt`, which an
earlier fit wrote at typical, its latch offset since negated to the model's sign): the sequencer trims the DAC
with the line quiet, locks the data interpolator code and checks PRBS7.

![Training trace, typical corner, link model](doc/img/training_trace.png)

The bathtub of the jitter run on the same model, 200 ppm with 0.4 UIpp at 1 MHz and 0.01 UI rms random jitter, each sample weighed in time and voltage:

![Bathtub, typical corner, link model](doc/img/bathtub.png)

The latch-input eyes of the typical and slow lanes of the run at ac30fea (schematic, trained codes, one trace for
each compared data bit after the settle instant; `tools/plot_eye.gp` draws any lane run's `latch_eye.dat`):

![Latch-input eye, typical corner](doc/img/eye_typ.png)

![Latch-input eye, slow corner](doc/img/eye_slow.png)

## Bench cost

The table gives each bench's time from the run of `.ci/run` at commit ac30fea on 8 cores, read from the run
folders by `build/bin/snelim_runtimes`, which CI prints at its end, with the CPU minutes that the lane and model
benches print for their own ngspice runs. Every ngspice run has one thread, and each bench runs its own fit. The
machine carried more ngspice runs than cores while the lanes, the offset samples and the clock mismatch samples
ran together, which inflates every CPU figure. It is a benchmark, not a test.

| Bench | Corner | Minutes, start to end | ngspice CPU minutes | Budget, CPU minutes | Note |
|---|---|---|---|---|---|
| lane (fit, training, lane) | typical | 21.1 | 4.3 fit, 34.6 lane (two runs, the longest 17.4) | 6 fit, two runs of 15 | runs over budget, 30.2 CPU s a simulated ns |
| lane | slow | 20.1 | 4.0 fit, 33.3 lane (two runs, the longest 16.7) | 6, two runs of 15 | runs over budget, 28.8 CPU s a simulated ns |
| lane | fast | 26.3 | 5.8 fit, 42.0 lane (two runs, the longest 21.2) | 6, runs of 20 | longest run over budget, 37.3 CPU s a simulated ns; sets the run's length |
| model (fit, training, jitter run, launch search) | typical, slow, fast | 3.4, 3.2, 4.4 | 3.8, 3.7, 5.3 | 6 | |
| pi | slow | 12.9 | | 15 | |
| offset | 20 samples at typical | 16.3 in all | | 15 in all | |
| clock_mismatch | 20 samples at typical | 32.1 in all | | | about 1 CPU minute a sample |
| carry | slow | 2.8 | | | |
| powerup | slow and fast at 0 and 100 C | 0.9 to 1.7 each | | | |
| rl | each corner | 0.3 to 0.4 | | 3 with chain | |
| chain | slow, slow at 0 C | 1.3, 0.3 | | | |
| chain_baseline | each corner | 0.9 to 1.3 | | | |
| startup | slow and fast at 0 and 100 C, typical | 0.2 each | | | |
| logic | once | 0.2 | | 1 | |
| reset | once | below 0.1 | | 1 | |

The whole run took 33.1 minutes and 183 CPU minutes, within the 50 minutes and 200 CPU minutes asked: about 4
for the build and tests, 26 for the sign-off benches (set by the fast lane) and 4 for the four fault checks,
whose model fault reruns the model bench at three corners. The run before, at 0835914 with a shared fit, took
48.5 minutes.

The profile below is older and comes from a short typical lane (`SNELIM_LANE_OPTIONS="--profile 4 --dac 64 --pi-code 15 --power-up"
signoff sim -j 1 signoff/snelim.toml lane --corner typ` at commit 0835914, on an otherwise idle machine after the
sign-off run, schematic, one ngspice thread, ended by `rusage all`). Its 4 ns include the held power-up, as in
the earlier profile at ddc69f8 with the 72-device CMOS 1:4 beside it.

| Item | 4 ns of the typical lane, gated CMOS 1:4 | The same at ddc69f8, 72-device 1:4 |
|---|---|---|
| CPU time | 106.7 s, 26.7 s a simulated ns (40 asked) | 167.1 s, 41.8 s a simulated ns |
| Device evaluation (matrix load) | 89.5 s, 83.9 % | 141.7 s, 84.8 % |
| Factor, solve | 6.6 s, 2.3 s | 10.9 s, 3.8 s |
| Time points, Newton iterations | 1,047, 4,134 (3.9 a point) | 1,047, 4,105 (3.9 a point) |

In the sign-off run at 0835914 the whole typical lane cost 38.2 CPU seconds a simulated ns, slow 37.1 and fast
50.1, against 30.2, 28.8 and 37.3 at ac30fea with the lighter load of the shorter fits.

## Channel

The channel is the project's own model (`model/channel.cpp`): 30 mm of 100 ohm differential stripline behind a
3 mm 80 ohm flex joint, an RLGC ladder with skin-effect and dielectric branches, 4.0 dB of loss at 5 GHz between
100 ohm ports. The tool `build/bin/snelim_channel` writes the ladder for ngspice and checks its pulse response and
loss against an inverse FFT of the model's own S21. No compliance with any standard is claimed.

![Channel loss](doc/img/channel_loss.png)

## Using it

| Command | What it does |
|---|---|
| `make` | builds the model, the Verilated logic, the lane program and the tests, and writes the channel ladder |
| `make check` | builds everything, runs the tests, lints and synthesises the logic, runs its testbenches, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/` (the README's test command, which `.ci/run` calls) |
| `make lane` | runs the bench `lane` at the typical corner (fit, training, transistor lane) and prints its figures, with a progress line from each run every 4 simulated ns |
| `SNELIM_LANE_OPTIONS="--profile 4" make lane` | a 4 ns typical lane at the trained codes whose CPU time ngspice breaks down (`rusage all`); any option of `snelim_lane` can go there |
| `make rtl`, `make rtl-test` | Verilator lint and Yosys synthesis of the logic with no latch; its Icarus testbenches |
| `make model`, `make plots` | the link model on the committed typical parameters; the plots above (needs gnuplot) |
| `make corners` | the crossed corners, outside CI (`doc/corners.rst`) |

The project needs `signoff`, the sign-off command of this workplace, to judge its rows. Only a last line of
SIGNOFF PASS is signed off. The run ends SIGNOFF OPEN today, with every row that fails on the pending list.
It also needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, g++, make, Verilator,
Icarus Verilog and Yosys with `read_slang`; `.ci/run` installs g++ and make and checks for the rest.

## Documents

- `doc/datasheet.rst`: pins, operating conditions, register map and performance for a user of the IP.
- `doc/logic.rst`: the logic, its bring-up sequence, clock recovery and registers.
- `doc/link_model.rst`: the link model, its fit and the logic bench.
- `doc/corners.rst`: the crossed corners and what they found.
- `doc/design_review.rst`: the faults found in the plan and the first lane, their fixes and what covers them.
- `doc/design_notes.rst`: the design failures met while building the blocks, with cause and fix.
