# KD1S loop study

## 1. Loop model

`sizing::loop` is a time-step model of the eight paths around one active-RC integrator. The
input reaches SUM through Rin, each decision D[i] through its 8R leg, and Cint closes the
amplifier from SUM to VINT. Comparator i samples VINT - VCM, less its offset and plus a noise
draw, on the rising edge of P[i]. Its output changes td after the edge, where td follows the
decision-time law of the comparator ("kd1s_comp: clocked comparator", section 7) at the input
difference it saw, for the rising or the falling sense. The law is read through its log fit,
or through its measured points where the fit is poor (the latch floor), and a law that gives a
time at or below zero stops the run. A decision slower than the clock's high time (10 ns) is
lost, and the output keeps its previous level.

The feedback timing is a setting of the model.

| timing | name | leg |
|---|---|---|
| held | `held` | driven from td after the sampling edge for one period (the report's timing) |
| retimed | `retimed:D` | a retiming latch samples D[i] on the phase edge D intervals after the sampling edge and drives the leg for one period |
| return to zero | `rz:D:W` | the same latch drives the leg for W phase intervals from that edge; the leg floats otherwise, and Rin = 8R / W keeps full scale at VCM plus or minus VDD/2 |

With a retiming latch, a decision that has not arrived at the latch's edge is taken as the
comparator's previous level (an unsettled decision). The D ports and the recorded bitstream are
the latches' outputs.

The amplifier is one pole, VINT - VCM = -A0 / (1 + s A0 / wu) (SUM - VCM), with VINT held
within the linear range, VDD less a headroom at each rail. Between events the two states
(VINT and SUM) are integrated exactly by the matrix exponential, with the input current linear
over each sub-step of an eighth of a phase interval (312.5 ps). With an ideal amplifier the
sine is integrated exactly. Halving the sub-step leaves every bit of a 512-word record unchanged,
with and without the amplifier (`tests/sizing_loop.rs`). Clipping is applied at the end of each
sub-step.

The tests of the model hold it to hand calculations: one path at K fs gives the textbook
first-order SQNR (50.8 dB at -6 dBFS and OSR 64) within 3 dB, zero input swings VDD T / (4 RC),
the swing at -6 dBFS matches the held-loop estimate of `sizing::swing` within 3 %, RC scales the
swing and no bit, and the amplifier settles to its DC gain and integrates as the ideal one at a
large gain.

Three settings of the model reproduce the earlier bits exactly when they are left at zero
(`tests/sizing_loop.rs` holds an edge record of the model from before they existed).

| setting | design file key | model |
|---|---|---|
| reference steps | `loop.reference_steps_mv`, one value a path, at most 50 mV | comparator i compares VINT with VCM plus its step, on top of its random offset |
| interval widths | none (a study setting) | each phase interval of a period has its own width, and every sampling, retiming and release edge moves with it, so a spacing error changes each pulse's charge; the error is at most half an interval, beyond which a sampling edge lies nearer its neighbour's instant than its own |
| late reading | `loop.late_decision`: `held`, `reset_low` or `reset_high` | what the retiming latch reads from a comparator whose decision has not arrived at its edge |

The comparator as drawn holds its previous decision in a set-reset latch, so the design reads a
late decision as the held level. A comparator whose outputs come from the latch itself shows its
reset level while it evaluates; that reading needs a retiming edge before the clock falls, less
than K/2 intervals after sampling. Decisions that miss their edge (unsettled) and decisions
slower than the clock's high time (lost) are counted over the recorded words only.

The SNDR is taken on the unpacked bitstream by `cotilo post fft` ("Bitstream analysis").

## 2. Reproduction of the first study

The first loop study (architecture, section 3) was run with a throwaway model. The same cases in
this model, 1,024 words at -6 dBFS over the 17 odd prime bins of B with 8 tone phases each (1.2 V,
ideal amplifier, no clipping), are compared below.

| case | first study median / worst (dB) | this model median / least (dB) |
|---|---|---|
| held, no delay | 40.2 / 31 | 40.4 / 30.8 |
| held, one phase interval of delay (2.5 ns) | 35.0 / 29.4 | 37.8 / 27.8 |
| held, two phase intervals of delay (5 ns) | | 35.1 / 26.4 |
| one path (K = 1) at K fs | 52 | 52.7 / 45.7 |
| return to zero, one interval, no delay | 48.7 / 46.1 | 49.0 / 44.0 |
| return to zero, one interval, two intervals late | 42.4 / 35.9 | 42.1 / 34.2 |
| return to zero, one interval, three intervals late | 39.3 / 31.3 | 39.0 / 31.9 |
| held, retimed three intervals late | about 34 | 34.1 / 25.6 |

Every case agrees within 0.7 dB in the median except one. One phase interval of delay in the held
loop costs this model 2.6 dB, where the first study lost 5.2 dB. Its figure matches this model at
two intervals (35.1 dB), so the first study most likely counted its delay from another edge. The
least figures are lower here because each bin is run at 8 tone phases instead of one.

Summing a word's eight bits into one sample reads 8 to 10 dB below the bitstream in this model
(29.9 dB against 40.4 dB median in the held loop), where the first study saw about 5 dB.

## 3. Feasibility at ss, 1.0 V, -40 C

At ss, 1.0 V, -40 C the extracted comparator decides 1 mV in 6.68 ns (falling) and 5.42 ns
(rising), and even 300 mV takes 3.37 ns and 4.47 ns. The table gives the SNDR at the tone rule
(bin 19 of 1,024 words, 32 tone phases, median / least) for each timing, with the decision-time
law of the latch floor (read through its measured points, because its log fit is poor), the
schematic and the extracted comparator. The amplifier has a DC gain
of 100 and a unity-gain frequency of 500 MHz, with 0.2 V of headroom. RC is set for each timing
so that the swing with instant decisions is 357 mV peak to peak.

| timing | RC (ns) | no delay | latch floor | schematic | extracted | unsettled share, extracted |
|---|---|---|---|---|---|---|
| held | 27.57 | 33.8 / 29.0 | 35.3 / 30.4 | 33.0 / 28.3 | 32.5 / 26.7 | 0.0001 |
| retimed:1 | 40.86 | 33.2 / 28.9 | 33.0 / 27.2 | 21.8 / 19.0 | 26.8 / 23.3 | 0.3204 |
| retimed:2 | 53.01 | 34.0 / 28.0 | 36.9 / 28.9 | 36.2 / 27.8 | 34.4 / 26.3 | 0.0484 |
| retimed:3 | 64.99 | 32.8 / 25.7 | 33.6 / 25.6 | 33.6 / 25.6 | 31.5 / 26.7 | 0.0008 |
| retimed:4 | 75.97 | 30.0 / 24.8 | 32.0 / 24.7 | 32.0 / 24.7 | 32.8 / 24.7 | 0.0001 |
| rz:1:1 | 2.44 | 41.0 / 38.0 | 39.2 / 37.8 | 23.0 / 21.4 | 19.4 / 16.2 | 0.5370 |
| rz:2:1 | 3.91 | 41.1 / 35.1 | 40.4 / 35.1 | 40.0 / 35.1 | 38.1 / 34.4 | 0.0785 |
| rz:3:1 | 4.97 | 39.0 / 34.7 | 39.0 / 34.7 | 39.0 / 34.7 | 39.4 / 34.5 | 0.0009 |
| rz:4:1 | 6.30 | 37.5 / 29.5 | 37.5 / 29.5 | 37.5 / 29.5 | 37.5 / 29.5 | 0.0001 |
| rz:2:2 | 8.27 | 37.4 / 34.3 | 37.8 / 34.3 | 37.9 / 34.4 | 37.0 / 31.7 | 0.0787 |
| rz:3:2 | 11.25 | 38.0 / 32.2 | 38.0 / 32.2 | 38.0 / 32.2 | 37.7 / 29.8 | 0.0009 |

The held loop stays below 35 dB in the median at this corner even with the latch floor's decision
times, so no comparator makes the report's timing meet Row 1 there. Return to zero for one
interval meets it in the median from a delay of two intervals. At two intervals 7.9 % of the
extracted comparator's decisions miss the latch's edge, and at three 0.09 % (those below about
0.3 mV).

## 4. Decisions

The decisions below are applied by `cotilo size` from the design file's `[loop]` and
`[integrator]` sections. The first study (sections 3 to 5) chose return to zero from the third
interval; the margin study of section 8 and the second simulation of section 9 replaced that
with the second interval.

| decision | value | reason |
|---|---|---|
| feedback timing | `rz:2:1`, return to zero for one phase interval from the edge two intervals after sampling | at 256 words 27 % to 40 % of runs read below 35 dB at the four conditions of the law, against 47 % to 55 % for `rz:3:1`, and 0.1 % to 0.4 % against 6 % to 8 % at 2,048 words (section 8.1); eight extracted comparators in ngspice at ss, 1.0 V, -40 C read a mean of 40.5 dB with 6.7 % of decisions late (section 9) |
| reference steps | none | a span of a tenth of the swing lowers the share at the law as measured by 1.9 to 3.7 points at each condition, but raises it by 4.4 points at ss_m40 with the law scaled by 0.7, and a twentieth raises it by 2.2 points at tt; the changes lie within the scatter of 320 runs (section 8.1) |
| RC | 3.57 ns (R = 1.2 kOhm, Rin = legs = 9.6 kOhm, Cint = 2.973 pF) | VINT swings 360.5 mV peak to peak at ss, 1.0 V, -40 C, 0.6 of the amplifier's 0.6 V linear range, as before |
| tone rule | the largest odd prime bin at or below B/3 | unchanged (section 4 of the first study) |
| record length | 256 words in CI (24 settling words, 5.6 us a corner) | unchanged, because the budget has no room for more ("Simulation and CI budget"); `cotilo predict` puts 30.5 %, 35.9 % and 29.7 % of runs below 35 dB at tt, ss and ff, so a landing that changes the extracted netlist fails Row 1 at one corner or more with a chance of 68.7 % on a sound design |
| comparator decision time | the largest scale of the extracted law at which the share at 256 words stays within one point of instant decisions (section 8.3) | at ss, 1.0 V, -40 C the extracted comparator must become about 1.5 times faster (scale 0.656: 4.46 / 3.51 ns at 1 mV, fall / rise) |
| spacing of the pulse-forming edges | 150 ps | the largest error of the tried list whose median at 1,024 words stays within 1 dB of equal spacing (section 8.4); Row 3 allows 200 ps |

The amplifier's DC gain (100), unity-gain frequency (500 MHz) and headroom (0.2 V) remain the
targets of the amplifier cell. They set most of the share below 35 dB at the CI record
(section 8.5).

## 5. Study tables

Each table was printed by `cotilo loop-study` (section 7). Figures are median / least SNDR at the
tone rule over 32 tone phases, with 1,024 words, unless a table says otherwise.

### 5.1 Fixed decision time

The table gives the SNDR at 1.2 V against a decision time that is the same for every input.

| timing | 0 ns | 1.25 ns | 2.5 ns | 3.75 ns | 5 ns | 6.25 ns | 7.5 ns |
|---|---|---|---|---|---|---|---|
| held | 34.1 / 29.6 | 32.8 / 30.3 | 33.1 / 28.4 | 33.9 / 29.0 | 36.1 / 27.5 | 33.7 / 29.1 | 31.1 / 26.5 |
| retimed:2 | 33.6 / 27.7 | 33.6 / 27.7 | 33.6 / 27.7 | 33.6 / 27.7 | 33.6 / 27.7 | 25.9 / 23.5 | 25.9 / 23.5 |
| rz:2:1 | 39.3 / 35.1 | 39.3 / 35.1 | 39.3 / 35.1 | 39.3 / 35.1 | 39.3 / 35.1 | 27.5 / 22.0 | 27.5 / 22.0 |
| rz:3:1 | 39.3 / 32.0 | 39.3 / 32.0 | 39.3 / 32.0 | 39.3 / 32.0 | 39.3 / 32.0 | 39.3 / 32.0 | 39.3 / 32.0 |

A retimed timing does not depend on td until td passes its latch's edge, and then loses 7 to
12 dB.

### 5.2 RC, clipping and offsets

The table gives the SNDR at ss, 1.0 V, -40 C in the `rz:3:1` timing with the extracted
comparator's law, without offsets and with four draws of per-path offsets of 5.09 mV sigma (the
extracted comparator's, "kd1s_comp: clocked comparator", section 5).

| RC (ns) | swing, largest (mV) | no offsets | offsets, 4 draws |
|---|---|---|---|
| 1.24 | 600 (clipped) | 20.1 / 19.8 | 20.3 / 19.7 |
| 2.48 | 600 (clipped) | 31.4 / 29.3 | 31.4 / 28.3 |
| 3.73 | 474 | 38.8 / 31.9 | 38.1 / 30.9 |
| 4.97 | 358 | 39.4 / 34.5 | 37.3 / 30.4 |
| 7.45 | 239 | 39.5 / 31.9 | 36.9 / 31.0 |
| 9.94 | 180 | 39.5 / 32.2 | 36.0 / 29.9 |
| 19.88 | 90 | 39.7 / 31.8 | 33.6 / 28.2 |

Without offsets the SNDR does not depend on RC until VINT clips. With offsets it falls by 2 dB
at the chosen RC and by 6 dB at 20 ns, where the offset window of 16.9 mV is a fifth of the swing.

### 5.3 Offsets and noise

The tables give the SNDR at the chosen RC against the offset sigma (four draws) and against an
input-referred noise drawn at every decision.

| offset sigma (mV) | SNDR |
|---|---|
| 0 | 39.4 / 34.5 |
| 2 | 39.0 / 31.5 |
| 4 | 38.5 / 31.2 |
| 6 | 37.4 / 30.0 |
| 10 | 35.7 / 29.3 |
| 20 | 34.4 / 28.7 |

| noise (mV rms) | SNDR |
|---|---|
| 0 | 39.4 / 34.5 |
| 0.3 | 39.8 / 32.0 |
| 1 | 39.0 / 31.7 |
| 3 | 38.8 / 33.8 |

### 5.4 Record length

The table gives the median, the sigma over 128 tone phases and the share of phases below 35 dB,
with the extracted comparator's law at each condition, at the tone rule of each length.

| condition | 256 words | 512 words | 1,024 words | 2,048 words |
|---|---|---|---|---|
| tt | 35.0, 4.97, 50 % | 37.4, 4.13, 27 % | 39.2, 3.06, 13 % | 40.2, 2.24, 7 % |
| ss | 35.0, 4.96, 49 % | 37.5, 4.08, 27 % | 39.2, 3.13, 15 % | 40.3, 2.17, 5 % |
| ff | 35.0, 4.97, 50 % | 37.4, 4.13, 27 % | 39.2, 3.06, 13 % | 40.2, 2.24, 7 % |
| ss, 1.0 V, -40 C | 35.4, 4.92, 40 % | 37.3, 4.11, 29 % | 39.1, 3.06, 16 % | 40.0, 2.42, 9 % |

The aim of 35 dB plus 2.3 sigma is 46.4 dB at 256 words, 44.5 dB at 512, 42.2 dB at 1,024 and
40.6 dB at 2,048, above the least median of each length (35.0, 37.3, 39.1 and 40.0 dB). The
scatter comes in clusters: the 64 phases of one 256-word run at tt read near 26.5, 29.5, 30.3,
35, 40 and 41 dB, because the loop falls into one of a few repeating patterns for a given tone
phase. At tt, ss and ff the bits are the same, because every decision settles before its latch's
edge and the loop scales with VDD.

### 5.5 Every odd prime bin

The table compares the tone rule's bin with all 17 odd prime bins of B at 1,024 words (8 phases
each).

| condition | all bins | rule bin 19 | largest swing (mV) |
|---|---|---|---|
| tt | 39.2 / 31.5 | 39.0 / 34.7 | 429 |
| ss | 39.3 / 31.5 | 39.0 / 31.9 | 358 |
| ff | 39.2 / 31.5 | 39.0 / 34.7 | 501 |
| ss, 1.0 V, -40 C | 39.0 / 29.9 | 39.4 / 34.5 | 358 |

### 5.6 Decision time needed

The law of the extracted comparator at each condition was scaled until the median SNDR fell
1 dB below that of instant decisions (bisection over the scale, 32 phases a point; the SNDR is not
smooth in the scale, so the figure is good to about 0.1).

| condition | no delay (dB) | largest scale | extracted td at 1 mV, fall / rise (ns) | needed at 1 mV, fall / rise (ns) |
|---|---|---|---|---|
| tt | 39.0 | 3.05 | 3.01 / 2.30 | 9.19 / 7.01 |
| ss | 39.0 | 1.43 | 5.63 / 4.31 | 8.05 / 6.16 |
| ff | 39.0 | 4.00 (the top of the search) | 1.74 / 1.32 | 6.95 / 5.28 |
| ss, 1.0 V, -40 C | 39.0 | 1.34 | 6.79 / 5.34 | 9.07 / 7.14 |

The times at 1 mV are the fit's; the decision time of the comparator as built needs no change for
this timing.

### 5.7 Amplifier

The table gives the SNDR at ss, 1.0 V, -40 C against the amplifier's DC gain and unity-gain
frequency at the chosen RC.

| DC gain | 250 MHz | 500 MHz | 1,000 MHz |
|---|---|---|---|
| 30 | 40.5 / 31.9 | 38.7 / 32.1 | 36.9 / 31.0 |
| 100 | 38.5 / 30.1 | 39.4 / 34.5 | 36.1 / 31.3 |
| 1000 | 40.3 / 32.0 | 40.3 / 34.9 | 38.7 / 31.8 |

The spread of 4 dB in this table is the scatter of one tone bin; over all 17 bins with 8 phases,
an ideal amplifier and a gain of 100 at 500 MHz, 1 GHz and 2 GHz read 38.9, 39.0, 39.3 and
39.1 dB in the median.

### 5.8 The report's expression

The first-order expression of "The KD1S Modulator" gives 41.8 dB at the chosen RC (R = 1.7 kOhm,
Cint = 2.926 pF). It is printed by `cotilo size` for comparison only, because the comparators see
only the sign of VINT - VCM.

## 6. Second simulation

benches/loop_check.sp ("Loop check bench") runs the loop in ngspice with eight schematic
comparators, ideal resistors and the same one-pole amplifier. `cotilo loop-check` runs the model
at each run's tone phase and parameters with the schematic comparator's law at tt, and compares
the means over the eight phases.

The table gives the held loop at tt: 1.2 V, Rin = 8 kOhm, legs of 64 kOhm, Cint = 2.5 pF
(RC = 20 ns), a DC gain of 1,000 and a unity-gain frequency of 1 GHz, 512 words with the tone in
bin 7.

| tone phase (deg) | ngspice SNDR (dB) | model SNDR (dB) | ngspice swing (mV) | model swing (mV) |
|---|---|---|---|---|
| 0 | 30.25 | 34.91 | 612.1 | 670.8 |
| 45 | 35.79 | 31.93 | 604.6 | 682.1 |
| 90 | 36.62 | 31.01 | 611.7 | 651.0 |
| 135 | 35.31 | 34.83 | 599.0 | 676.9 |
| 180 | 32.70 | 32.27 | 606.9 | 659.8 |
| 225 | 27.12 | 32.30 | 624.8 | 656.6 |
| 270 | 32.15 | 32.86 | 595.9 | 679.6 |
| 315 | 36.03 | 34.80 | 616.4 | 659.8 |
| mean | 33.25 | 33.11 | 608.9 | 667.1 |

The means agree within 0.14 dB and the swings within 9.5 %, inside the 2 dB and 15 % of the
check. Single phases differ by up to 5.6 dB, as the chaotic loop lets them. The model's median
decision time (1.12 ns) matches the deck's. With Cint doubled or halved the model's swing is
43 % low or 112 % high, and with the feedback sign inverted by a patch of the model
(tests/faults/loop_sign.patch) the check fails (`tests/loop_cross_check.rs`).

The return-to-zero timing of the design was run in the same deck with an XSPICE retiming latch
on the phase edge three intervals after sampling and an ideal switch that connects each leg for
one interval ("Loop check bench", section 6): Rin = legs = 16 kOhm, Cint = 2.5 pF (RC = 5 ns),
a DC gain of 100 and a unity-gain frequency of 500 MHz, 512 words with the tone in bin 7.

| tone phase (deg) | ngspice SNDR (dB) | model SNDR (dB) | ngspice swing (mV) | model swing (mV) |
|---|---|---|---|---|
| 0 | 36.74 | 37.03 | 423.9 | 425.1 |
| 45 | 32.51 | 32.16 | 426.9 | 422.8 |
| 90 | 40.15 | 37.03 | 427.3 | 424.6 |
| 135 | 39.35 | 32.66 | 427.1 | 423.5 |
| 180 | 32.17 | 33.30 | 424.5 | 424.2 |
| 225 | 36.11 | 37.16 | 424.9 | 422.5 |
| 270 | 39.04 | 43.31 | 424.0 | 425.1 |
| 315 | 29.02 | 41.34 | 424.9 | 423.6 |
| mean | 35.64 | 36.75 | 425.4 | 423.9 |

The model reads 1.11 dB high in the mean and its swing 0.4 % low, inside the check's bars. Every
decision arrived at its latch 7.51 ns after the phase edge, with no late decision
(`cotilo post fft` gives a setup margin of 4.99 ns and a hold margin of 7.51 ns in every run).

## 7. Runs

The figures were made by the runs below, all on 2026-12-23. The margin study of section 8 took
20 minutes on eight shared cores.

| figures | command | commit |
|---|---|---|
| decision-time laws | `make comp-law` (designs/comp_law.tsv) | 714672d |
| sections 2 to 5 | `make sizes`, then `cotilo loop-study` (its tables are kept in doc/loop_study_tables.md) | 335f7c5; the comparator columns equal those of 1b0c441 |
| clusters of section 5.4 | `cotilo loop --vdd 1.2 --rc-ns 4.97 --r-kohm 1.7 --timing rz:3:1 --law designs/comp_law.tsv --condition tt --a0 100 --fun-mhz 500 --range 0.2,1.0 --words 256 --bins 5 --phases 64` | 1b0c441 |
| all-bin medians of section 5.7 | `cotilo loop --vdd 1.0 --words 1024 --phases 8 --timing rz:3:1 --rc-ns 4.97 --r-kohm 1.7 --range 0.2,0.8 --law designs/comp_law.tsv --condition ss_m40`, with and without `--a0 100 --fun-mhz F` | 1b0c441 |
| section 6, held | `make loop-cases` (deck of ba017a8), then `cotilo loop-check` | 1b0c441 |
| section 6, return to zero | `make loop-check LOOP_DIR=build/loop_rz TIMING=rz RLEG=16k A0=100 FUN=500meg` (deck of 88b131c), `make loop-cases CASE=loop_rz_tt` with the same settings, then `cotilo loop-check --runs tests/cases/loop_rz_tt` | 4cf9404 |
| section 8, decision-time targets, spacing tolerance | `cotilo size` (build/kd1s/sizing.toml), `cotilo predict` for the shares of section 8.2 | 91d91b0 |
| section 8 tables | `make loop-margin` (added at 92987be), that is `cotilo loop-study --margin --sizing build/kd1s/sizing.toml --law designs/comp_law.tsv`, written to doc/loop_margin_tables.md | 91d91b0 |
| section 9, extracted comparators | `make -j4 LOOP_DIR=build/loop_rz2_ext COMP=extracted TIMING=rz DELAY=2 CORNER=ss TEMP=-40 VDD=1.0 RLEG=9.6k CINT=2.973p A0=100 FUN=500meg loop-check` (deck of da6e2aa), copied to tests/cases/loop_rz2_ss_m40_ext, then `cotilo loop-check --runs tests/cases/loop_rz2_ss_m40_ext --condition ss_m40 --netlist extracted` | 439d6c4 |
| section 9, schematic comparators | the same with `LOOP_DIR=build/loop_rz2_sch COMP=schematic`, copied by `make loop-cases CASE=loop_rz2_ss_m40_sch`, then `cotilo loop-check --runs tests/cases/loop_rz2_ss_m40_sch --condition ss_m40 --netlist schematic` | 92987be |
| section 9, short runs and the sampling probe | `make LOOP_DIR=build/probe_X TIMING=rz DELAY=2 RLEG=9.6k CINT=2.973p A0=100 FUN=500meg WORDS=32 BIN=1 COMP=schematic` with `VDD=1.0` or `CORNER=ss TEMP=-40`; the probe was a copy of the model that decides at a later event, not kept | 439d6c4 |

## 8. Loop margin

The margin study counts runs, because a 256-word record falls into a few repeating patterns for
a given tone and scatters by about 5 dB in clusters. Each point of the CI record holds 320 runs:
every odd prime bin of B (3, 5, 7, 11 and 13), 8 tone phases each and 8 draws of per-path offsets
at the extracted comparator's sigma of 5.09 mV. The 1,024- and 2,048-word points hold 1,088 and
1,920 runs in the same way. Each timing runs at the RC that `cotilo size` gives it (3.57 ns for
`rz:2:1`, 4.89 ns for `rz:3:1`), with the amplifier of the design (DC gain 100, 500 MHz, 0.2 V
of headroom). The full tables are kept in doc/loop_margin_tables.md (section 7); this section
gives their summaries.

### 8.1 Timing and reference steps

The table compares the two timings with the extracted law as measured and no steps. The
unsettled share counts the decisions that miss their retiming edge or are lost.

| timing | condition | 256 words: median / 2nd percentile / least (dB) | below 35 dB | unsettled | 1,024 words: median, below 35 dB | 2,048 words: median, below 35 dB |
|---|---|---|---|---|---|---|
| rz:2:1 | tt | 37.4 / 29.4 / 26.2 | 28.4 % | 0.00 % | 39.7, 7.9 % | 40.5, 0.4 % |
| rz:2:1 | ss | 36.2 / 29.5 / 27.2 | 36.6 % | 0.95 % | 39.8, 6.8 % | 40.6, 0.3 % |
| rz:2:1 | ff | 37.2 / 29.3 / 26.6 | 26.6 % | 0.00 % | 39.6, 7.7 % | 40.6, 0.3 % |
| rz:2:1 | ss_m40 | 36.4 / 28.5 / 27.1 | 40.3 % | 7.02 % | 40.1, 5.6 % | 40.7, 0.1 % |
| rz:3:1 | tt | 35.2 / 26.7 / 23.9 | 47.8 % | 0.00 % | 38.4, 19.3 % | 39.2, 6.6 % |
| rz:3:1 | ss | 34.7 / 26.5 / 26.0 | 54.7 % | 0.00 % | 38.1, 21.4 % | 39.1, 7.8 % |
| rz:3:1 | ff | 35.4 / 26.7 / 26.1 | 46.6 % | 0.00 % | 38.5, 19.8 % | 39.4, 6.0 % |
| rz:3:1 | ss_m40 | 34.6 / 26.5 / 26.2 | 54.7 % | 0.06 % | 38.2, 21.1 % | 38.9, 8.1 % |

A delay of two intervals lowers the share below 35 dB at 256 words by 14 to 20 points at every
condition, and at 2,048 words from 6 % to 8 % to below 0.5 %. It does so although 7 % of the
extracted comparator's decisions miss their edge at ss, 1.0 V, -40 C.

Reference steps rise evenly from the first path to the last over a span given as a fraction of
the swing (360 mV), so 0.05 and 0.1 are spans of 18 mV and 36 mV. The table gives the share
below 35 dB at 256 words in the `rz:2:1` timing against the scale of the extracted law.

| condition | law scale | no steps | span 0.05 | span 0.1 |
|---|---|---|---|---|
| tt | 1 | 28.4 % | 30.6 % | 24.7 % |
| tt | 0.8 | 28.4 % | 30.6 % | 24.7 % |
| tt | 0.7 | 28.4 % | 30.6 % | 24.7 % |
| tt | 0.6 | 28.4 % | 30.6 % | 24.7 % |
| ss | 1 | 36.6 % | 30.3 % | 33.4 % |
| ss | 0.8 | 29.4 % | 28.4 % | 28.4 % |
| ss | 0.7 | 29.1 % | 29.4 % | 29.4 % |
| ss | 0.6 | 30.0 % | 29.4 % | 30.0 % |
| ff | 1 | 26.6 % | 25.6 % | 24.4 % |
| ff | 0.8 | 26.6 % | 25.9 % | 24.4 % |
| ff | 0.7 | 26.6 % | 25.6 % | 24.4 % |
| ff | 0.6 | 26.6 % | 25.6 % | 24.4 % |
| ss_m40 | 1 | 40.3 % | 35.6 % | 38.4 % |
| ss_m40 | 0.8 | 33.1 % | 27.8 % | 30.3 % |
| ss_m40 | 0.7 | 29.4 % | 29.1 % | 33.8 % |
| ss_m40 | 0.6 | 29.4 % | 29.1 % | 29.4 % |

No span lowers the share at every condition and scale. The span of 0.1 lowers it by 1.9 to
3.7 points with the law as measured, but raises it by 4.4 points at ss, 1.0 V, -40 C with the
law scaled by 0.7, and the span of 0.05 raises it by 2.2 points at tt. These moves are of the
size of the scatter of 320 runs, so the steps stay at zero.

### 8.2 Record length

With `rz:2:1` the median rises from 36.2 to 37.4 dB at 256 words to 40.5 to 40.7 dB at 2,048 words,
and the 2nd percentile from about 29 dB to about 36 dB. The long form of Row 1 (2,048 words, the
crossings configuration) therefore carries the proof, while the CI record at 256 words fails a
sound design often. `cotilo predict` counts that chance over 16 tone phases and 8 offset draws at
the tone rule's bin, the bin the fft bench runs: 30.5 % at tt, 35.9 % at ss and 29.7 % at ff, so
a landing that changes the extracted netlist fails Row 1 at one corner or more with a chance of
68.7 % (one minus the product of the passing shares).

### 8.3 Decision time needed

`cotilo size` searches, at each condition of the law, the largest scale of the extracted
comparator's law at which the share below 35 dB at 256 words (the 320 runs of section 8.1) stays
within one point of that of instant decisions. It bisects from a scale of 4 in 8 steps; because
the share is not smooth in the scale, the result is one boundary of the search, good to about
0.02. The table gives the targets that it wrote ("Sizing of the KD1S modulator", section 5).

| condition | share, instant decisions | law scale | share at that scale | 1 mV, fall / rise (ns) | 300 mV, fall / rise (ns) |
|---|---|---|---|---|---|
| tt | 28.75 % | 1.641 | 28.75 % | 4.937 / 3.766 | 2.617 / 2.205 |
| ss | 29.06 % | 0.875 | 29.69 % | 4.928 / 3.770 | 2.717 / 2.219 |
| ff | 26.88 % | 2.734 | 26.88 % | 4.750 / 3.610 | 2.485 / 2.133 |
| ss, 1.0 V, -40 C | 29.06 % | 0.656 | 28.44 % | 4.455 / 3.506 | 2.217 / 2.890 |

The extracted comparator meets its target at tt and ff, and must become about 1.15 times faster
at ss and 1.5 times faster at ss, 1.0 V, -40 C. At the law as measured the share there is
40.3 % against 29.1 % with instant decisions. The targets are those of the comparator issue.

### 8.4 Phase spacing

A spacing error makes one interval of each half period long by the error and the other three
short by a third of it each, as at Row 3's limit, and every sampling, retiming and release edge
moves with it. The table gives `rz:2:1` at ss, 1.0 V, -40 C with the extracted law, at 1,024
words over every odd prime bin, 2 tone phases and 4 offset draws a point (136 runs).

| spacing error (ps) | long pulse charge | median (dB) | 2nd percentile (dB) | least (dB) | below 35 dB | unsettled | runs |
|---|---|---|---|---|---|---|---|
| 0.0 | +0.00 % | 40.1 | 33.2 | 32.9 | 7.4 % | 7.00 % | 136 |
| 6.2 | +0.25 % | 40.0 | 35.2 | 34.1 | 2.2 % | 6.99 % | 136 |
| 12.5 | +0.50 % | 40.0 | 33.3 | 32.5 | 7.4 % | 6.98 % | 136 |
| 25.0 | +1.00 % | 39.6 | 34.2 | 32.7 | 5.1 % | 7.02 % | 136 |
| 50.0 | +2.00 % | 39.7 | 34.7 | 33.8 | 4.4 % | 7.10 % | 136 |
| 75.0 | +3.00 % | 39.9 | 34.6 | 34.3 | 3.7 % | 7.13 % | 136 |
| 100.0 | +4.00 % | 39.7 | 34.9 | 34.2 | 2.9 % | 7.24 % | 136 |
| 150.0 | +6.00 % | 39.1 | 33.0 | 32.3 | 5.9 % | 7.53 % | 136 |
| 200.0 | +8.00 % | 38.2 | 33.7 | 32.4 | 6.6 % | 7.98 % | 136 |

The median stays within 1 dB of equal spacing up to 150 ps and falls by 1.9 dB at 200 ps. With
offsets the loop's patterns are already broken, so the first asymmetry costs little, and the
shares below 35 dB move within the scatter of 136 runs. `cotilo size` takes 150 ps as the
tolerance of the pulse-forming edges, which the phases bench will hold as an own row.

### 8.5 Amplifier

The margin at the CI record is set mostly by the amplifier. The table gives `rz:2:1` at ss,
1.0 V, -40 C with the extracted law as measured and no steps (the 320 runs of section 8.1)
against the amplifier's DC gain and unity-gain frequency.

| DC gain | unity-gain frequency (MHz) | median (dB) | 2nd percentile (dB) | least (dB) | below 35 dB | unsettled | runs |
|---|---|---|---|---|---|---|---|
| 100 | 500 | 36.4 | 28.5 | 27.1 | 40.3 % | 7.02 % | 320 |
| 100 | 2000 | 37.1 | 29.3 | 28.4 | 32.2 % | 7.37 % | 320 |
| 1000 | 500 | 38.0 | 29.6 | 27.2 | 24.7 % | 6.83 % | 320 |
| 1000 | 2000 | 39.2 | 29.7 | 28.5 | 25.6 % | 7.13 % | 320 |
| 100000 | 500 | 41.4 | 30.0 | 29.0 | 10.0 % | 6.80 % | 320 |
| ideal | ideal | 42.0 | 30.1 | 29.4 | 7.8 % | 7.26 % | 320 |

With the amplifier of the design, 40.3 % of runs read below 35 dB; with an ideal one, 7.8 %,
which is the figure that a model without an amplifier gave at the review. The DC gain matters
most: a gain of 1,000 brings the share to about 25 %, and one of 100,000 to 10 %. With a finite
gain SUM sits off VCM by VINT/A0, so each leg's current depends on VINT; why that costs this much
at the CI record was not studied further. This is a target for the amplifier of the
integrator issue; the design file keeps a gain of 100 until that amplifier is sized, and the
share stays far above the 10 % that the plan expected.

## 9. Second simulation at a delay of two intervals

The loop check deck ("Loop check bench", section 6) was run in the chosen timing at ss, 1.0 V,
-40 C, with the sized loop (legs and Rin of 9.6 kOhm, Cint = 2.973 pF), the amplifier of the
design (DC gain 100, 500 MHz), 512 words with the tone in bin 7 and 8 tone phases. The deck keeps
the comparator outputs ahead of the retiming latches as an edge record of their own, and a
decision whose output changes later than two intervals after its phase edge counts as unsettled.
`cotilo loop-check` runs the model with the extracted comparator's law at the same condition.

The table gives the eight extracted comparators (kd1s_comp as signoff extracts it).

| tone phase (deg) | ngspice SNDR (dB) | model SNDR (dB) | ngspice swing (mV) | model swing (mV) | ngspice unsettled | model unsettled |
|---|---|---|---|---|---|---|
| 0 | 42.38 | 37.72 | 302.5 | 358.8 | 6.49 % | 7.15 % |
| 45 | 41.66 | 34.91 | 303.5 | 358.7 | 6.15 % | 6.93 % |
| 90 | 41.42 | 39.88 | 299.6 | 359.2 | 7.15 % | 7.30 % |
| 135 | 34.86 | 34.62 | 302.5 | 358.5 | 6.47 % | 7.25 % |
| 180 | 42.78 | 38.15 | 303.8 | 359.4 | 6.71 % | 7.06 % |
| 225 | 42.37 | 33.97 | 308.9 | 357.9 | 7.06 % | 7.03 % |
| 270 | 35.79 | 40.25 | 293.6 | 358.8 | 7.10 % | 7.25 % |
| 315 | 42.31 | 35.19 | 302.8 | 359.3 | 6.64 % | 7.28 % |
| mean | 40.45 | 36.84 | 302.1 | 358.8 | 6.72 % | 7.16 % |

The late decisions agree: 6.72 % in ngspice against 7.16 % in the model, run by run within 1
point. The mean SNDR does not: the model reads 3.61 dB low, with 37.5 % of runs below 35 dB
against 12.5 %, and its swing is 18.8 % high, so the check's bars of 2 dB and 15 % are missed.
The case set stands in tests/cases/loop_rz2_ss_m40_ext and is the listed miss
`loop_rz2_ss_m40_extracted` of `tests/loop_cross_check.rs`.

The swing points at the cause. Short runs of 32 words with schematic comparators put the
deck's swing 3.5 % below the model's at tt and 1.2 V, 13 % below at tt and 1.0 V, and 18 % below
at ss, -40 C and 1.2 V, so the gap grows as the comparator slows. The model samples VINT at the
clock edge, while the comparator's first stage integrates its input for a time after the edge,
during which each return-to-zero pulse moves VINT by about 44 mV, an eighth of its swing. A probe with a
copy of the model that samples VINT 1.25 ns to 2 ns after the edge read 38.8 to 39.8 dB and 299
to 309 mV against the same runs, within 1.7 dB and 2 % of swing. That delay was fitted to these
runs and is not a measured figure of the comparator, so the model used by the study still
samples at the edge. Its error lies on the pessimistic side of the choice of timing, because
ngspice reads the chosen timing 3.6 dB better than the model does.

The chosen timing was run with eight schematic comparators too, at the same condition and
settings, against the model with the schematic comparator's law.

| tone phase (deg) | ngspice SNDR (dB) | model SNDR (dB) | ngspice swing (mV) | model swing (mV) | ngspice unsettled | model unsettled |
|---|---|---|---|---|---|---|
| 0 | 46.55 | 41.45 | 302.9 | 385.7 | 0.00 % | 0.07 % |
| 45 | 39.03 | 32.68 | 294.5 | 385.9 | 0.02 % | 0.07 % |
| 90 | 44.19 | 42.91 | 298.2 | 388.2 | 0.07 % | 0.00 % |
| 135 | 45.22 | 42.10 | 300.2 | 387.5 | 0.00 % | 0.00 % |
| 180 | 37.18 | 42.62 | 302.6 | 387.9 | 0.00 % | 0.02 % |
| 225 | 45.29 | 41.51 | 302.9 | 386.8 | 0.02 % | 0.02 % |
| 270 | 44.66 | 42.34 | 301.4 | 388.1 | 0.00 % | 0.02 % |
| 315 | 46.31 | 42.10 | 300.4 | 387.4 | 0.05 % | 0.00 % |
| mean | 43.55 | 40.96 | 300.4 | 387.2 | 0.02 % | 0.03 % |

Almost no decision misses its edge (0.02 % against 0.03 %), and ngspice reads 43.55 dB in the
mean, 3.1 dB above the extracted comparators. The model again reads low (2.59 dB) with its
swing high (28.9 %); this set is the listed miss `loop_rz2_ss_m40_schematic`. The same probe,
sampling 1 ns after the edge, matched the swing (300.0 mV) but read 39.1 dB, so a later sample
explains the swing and not all of the SNDR. The comparator's sampling instant at that corner is
to be measured by the comparator bench.

## 10. Redrawn comparator

The comparator was redrawn for decision time ("kd1s_comp: clocked comparator", sections 1 and 8),
and its law replaced designs/comp_law.tsv on 2026-12-23. doc/loop_study_tables.md was
regenerated with the new law and the new offset sigma of 6.72 mV (`cotilo loop-study --sizing
build/kd1s/sizing.toml --law designs/comp_law.tsv --words 1024 --phases 32`, 72 s on three
cores). The prose and tables of sections 2 to 9 still quote the earlier law, of commit 714672d,
which tests/cases/comp_law_da443d4.tsv keeps for the recorded loop cases. The margin tables of
section 8 (doc/loop_margin_tables.md) were not run again, because `make loop-margin` takes
about 20 minutes on eight cores.

In the feasibility table at ss, 1.0 V, -40 C, rz:2:1 with the extracted comparator now reads
the median and least SNDR of instant decisions, and the share of decisions that miss their
retiming edge falls from 7.85 % to 0.04 %. `cotilo size` puts the law scale of the margin
targets at 4, 1.719, 4 and 1.547 at tt, ss, ff and ss, 1.0 V, -40 C, against 1.641, 0.875, 2.734
and 0.656 for the earlier cell, so the comparator is inside the loop's margin at every condition.
`cotilo predict` gives 39.1 %, 35.2 % and 32.8 % of runs below 35 dB at tt, ss and ff and a
landing fail chance of 73.5 %, against 30.5 %, 35.9 %, 29.7 % and 68.7 % before. The shares are
of 128 runs a corner, with a standard error of about 4 points each. With the decision time no
longer costing share, the offsets set it: the instant-decision share at ss, 1.0 V, -40 C is
33.8 % at 6.72 mV sigma against 29.1 % at 5.09 mV.
