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
transistor lane with exactly the codes the logic settled on (the benches `model` and `lane` share one fit a
corner). The front end was repaired after the review of the trained lane: a constant-gm bias core with a
start-up bench, a 7-bit offset DAC, parallel input devices, static register flip-flops, Cherry-Hooper cells with
a loop gain above 3 and sinks under the converter followers. The CMOS 1:4 now captures on four gated clocks that
`cmos_div4` makes once for all sixteen banks (48 devices a bank), and at typical and fast every lane run starts
from the lane's operating point. The chain meets 36 dB and 7 GHz at every crossed corner, the fitted input noise
is within its budget, and all 20 offset samples trim.

Still open, each in `signoff/pending` (which `make check` prints): the offset bench, the fit and each lane run
cost more CPU than their budgets; the lane's sampling-offset figure is off by whole bits since the 1:4 changed;
the slow lane's operating point stalls, so that corner keeps its held power-up; self-heating
still stops two of three fast lane runs and the typical fit, so fit and lane run without it; the logic has no
flow run yet; and nothing is drawn.

## Results

Each figure names the run that made it and is marked S (schematic) or M (link model); nothing is extracted yet.
The figures come from the sign-off run of `.ci/run` on a clean clone at commit 0835914, which ended SIGNOFF OPEN
(27 of 32 rows met, the five flow rows on the pending list). Typical is tt, 27 C, VCC 2.5 V, VDD 1.2 V; slow is ss
with the worst-case passives and HBT, 100 C, 2.375 V and 1.14 V; fast is ff with the best-case passives and HBT,
0 C, 2.625 V and 1.26 V.

| Figure | Typical | Slow | Fast | Limit | Mark, run |
|---|---|---|---|---|---|
| Bit errors, data and edge | 0 | 0 | 0 | 0 | S, lane |
| Data bits compared | 448 (two runs) | 320 (two runs) | 576 (three runs) | at least 254 | S, lane |
| Edge bits compared | 226 | 156 | 282 | | S, lane |
| Settle instant (0: started from the operating point) | 0 ns | 5.16 ns | 0 ns | | S, lane |
| Latch-input eye height | 566 mV | 625 mV | 588 mV | 250 mV at slow, extracted | S, lane |
| Latch-input eye width | 0.89 UI | 0.86 UI | 0.90 UI | 0.55 UI at slow, extracted | S, lane |
| Energy, both supplies | 23.9 pJ/bit (92.3 mA VCC, 6.7 mA VDD) | 23.8 pJ/bit | 27.0 pJ/bit | 30 pJ/bit at typical | S, lane |
| Worst npn VCE, sg13_lv VDS (settled) | 1.27 V, 1.44 V | 1.27 V, 1.37 V | 1.30 V, 1.50 V | | S, lane |
| `d`, `e` change after the rising `wclk` | 0.43 to 2.87 ns | 0.39 to 2.84 ns | 0.45 to 2.88 ns | | S, lane |
| Trained DAC code, data code | 64, 53 | 64, 56 | 64, 52 | | M, model |
| Model latch-input eye, error against the lane | 556 mV, 1.7 % | 605 mV, 3.3 % | 574 mV, 2.3 % | 20 % | M, model and lane |
| BER estimate, 200 ppm, 0.4 UIpp at 1 MHz | 2.4e-270 | 9.4e-251 | 1.4e-246 | 1e-12 | M, model |
| Loop error (one-`wclk` peak about its mean), bench seed | 0.071 UI | 0.065 UI | 0.088 UI | 0.09 UI | M, model |
| Loop error, worst of seeds 7 to 14 | 0.077 UI | 0.068 UI | 0.101 UI | | M, `snelim_model --seeds 8` on the fitted parameters (earlier run, same fit) |
| Input noise, fitted from `.noise` | 0.286 mV rms | 0.302 mV rms | 0.284 mV rms | 0.35 mV budget | S, model fit |
| DAC step at the pad | 0.509 mV | 0.598 mV | 0.477 mV | 0.5 mV design | S, model fit |
| Interpolator INL | | 0.034 UI | | 0.1 UI at slow | S, pi |
| Bandwidth, pad to latch input | 11.8 GHz | 7.77 GHz (8.96 GHz at 0 C) | 17.2 GHz | 7 GHz at slow, extracted | S, chain (slow) and model fit |
| Gain, pad to latch input | 51.8 dB | 47.2 dB | 56.6 dB | 36 dB budget | S, model fit |
| Differential return loss, 50 MHz to 5 GHz | 21.5 dB | 20.2 dB | 21.7 dB | 10 dB, extracted | S, rl |
| Baseline shift after a 31-bit run, self-heating on | 4.8 mV | 4.7 mV | 4.6 mV | 6.9 mV (project row) | S, chain_baseline |
| Input-referred offset, 20 of 20 samples | untrimmed sigma 3.7 mV; trimmed 0.29 mV or less; 0.65 mV at 100 C with the 0 C code, 0.31 mV at 0 C with the 100 C code | | | 2 mV trimmed | S, offset |
| Logic bench | 0 failures in 6 cases | | | 0 failures, 4 cases | M, logic |
| Outputs unknown after reset (Icarus) | 0 | | | 0 | reset |

The lane also printed a sampling instant 4.01, 1.99 and 4.00 UI before the eye centre at typical, slow and fast.
That figure is wrong by whole bits: it takes each sample's time from its place in the word, whose latency the
gated CMOS 1:4 moved (`signoff/pending`, lane-sampling-offset); in the run at d98f179 it was within 0.013 UI of
the centre. The worst VDS lies above VDD at the data buffer of the CMOS 1:4 (`signoff/pending`). With the gated
1:4, `d` and `e` change at four instants in the word, each at least 0.8 ns from the falling `wclk` on which the
logic captures them (demux bench at five crossings).
A short transistor run proves no low error rate, and ngspice's devices are silent in a transient, so the lane's
counts are bits simulated and not an error rate. The BER is an estimate of the link model with 0.01 UI rms random
jitter, the input noise from `.noise` and a residual offset of half a DAC step. The lane and the fit run their
HBTs with the kit's self-heating switched off, because with it on two of three fast lane runs and the typical
fit stop (design notes, "Self-heating with a slower ramp"); `chain_baseline` measures its effect on its own.

The training trace of the typical model (`make plots`, from `tests/cases/link_params_typ.txt`, which the fit wrote
at typical): the sequencer trims the DAC with the line quiet, locks the data interpolator code and checks PRBS7.

![Training trace, typical corner, link model](doc/img/training_trace.png)

The bathtub of the jitter run on the same model, 200 ppm with 0.4 UIpp at 1 MHz and 0.01 UI rms random jitter:

![Bathtub, typical corner, link model](doc/img/bathtub.png)

The latch-input eyes of the typical and slow lanes of the run at 0835914 (schematic, trained codes, one trace for
each compared data bit after the settle instant; `tools/plot_eye.gp` draws any lane run's `latch_eye.dat`):

![Latch-input eye, typical corner](doc/img/eye_typ.png)

![Latch-input eye, slow corner](doc/img/eye_slow.png)

## Bench cost

The table gives each bench's time from the run of `.ci/run` at commit 0835914 on 8 cores, read from the run
folders by `build/bin/snelim_runtimes`, which CI prints at its end, with the CPU minutes that the lane program
and the offset deck print for their own ngspice runs. Every ngspice run has one thread. The fit runs once a
corner, in whichever of the lane and model benches starts first (the lane bench in this run), with its four clock
decks at once. The machine carried more ngspice runs than cores while the fits, the offset samples and the lanes
ran together, which inflates every CPU figure. It is a benchmark, not a test.

| Bench | Corner | Minutes, start to end | ngspice CPU minutes | Budget, CPU minutes | Note |
|---|---|---|---|---|---|
| lane (fit, training, start deck, lane) | typical | 36.6 | 19.9 fit, 2.5 start deck, 44.8 lane (two runs, the longest 22.9) | 6 fit, two runs of 15 | over budget, 38.2 CPU s a simulated ns |
| lane | slow | 32.1 | 19.0 fit, 42.7 lane (two runs, the longest 21.4) | 6, two runs of 15 | over budget, 37.1 CPU s a simulated ns, held power-up |
| lane | fast | 43.1 | 29.7 fit, 2.3 start deck, 78.1 lane (three runs, the longest 26.5) | 6, three runs of 20 | over budget, 50.1 CPU s a simulated ns; sets the run's length |
| model (training, jitter run on the shared fit) | each corner | 1.4 to 4.3 | 0 (fit counted in the lane bench) | 6 | |
| pi | slow | 15.3 | | 15 | |
| offset | 20 samples at typical | 42.8 in all, beside the lanes | 20.0 | 15 in all | over budget |
| rl | each corner | 0.2 to 0.4 | | 3 with chain | |
| chain | slow, slow at 0 C | 1.2, 0.4 | | | |
| chain_baseline | each corner | 1.3 to 2.1 | | | |
| startup | slow and fast at 0 and 100 C, typical | 0.2 to 0.3 each | | | |
| logic | once | 0.3 | | 1 | |
| reset | once | below 0.1 | | 1 | |

The whole run took 48.5 minutes, within the 50 asked for the front-end repairs: about 4 for the build and tests,
43 for the sign-off benches (set by the fast lane) and under one for the two fault checks. The run before, at
d98f179 with the 72-device CMOS 1:4 and the held power-up at every corner, took 47.5 minutes, and a repeat 54.0.

The profile of a short typical lane (`SNELIM_LANE_OPTIONS="--profile 4 --dac 64 --pi-code 15 --power-up"
signoff sim -j 1 signoff/snelim.toml lane --corner typ` at commit 0835914, on an otherwise idle machine after the
sign-off run, schematic, one ngspice thread, ended by `rusage all`). Its 4 ns include the held power-up, as in
the earlier profile at ddc69f8 with the 72-device CMOS 1:4 beside it.

| Item | 4 ns of the typical lane, gated CMOS 1:4 | The same at ddc69f8, 72-device 1:4 |
|---|---|---|
| CPU time | 106.7 s, 26.7 s a simulated ns (40 asked) | 167.1 s, 41.8 s a simulated ns |
| Device evaluation (matrix load) | 89.5 s, 83.9 % | 141.7 s, 84.8 % |
| Factor, solve | 6.6 s, 2.3 s | 10.9 s, 3.8 s |
| Time points, Newton iterations | 1,047, 4,134 (3.9 a point) | 1,047, 4,105 (3.9 a point) |

In the sign-off run, with the machine loaded past its cores, the whole typical lane cost 38.2 CPU seconds a
simulated ns, slow 37.1 and fast 50.1. At fast the lane takes 5.9 Newton iterations a point against 4.4 at
typical. The same profile started from the operating point at codes 64 and 15 fell back to gmin and source
stepping and was stopped after 7 CPU minutes, while every run of the lane bench at its trained codes found its
operating point directly (pending, lane-operating-point).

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
| `make check` | builds everything, runs the tests, lints and synthesises the logic, runs its testbenches, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/` |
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
