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

The five decisions below are applied by `cotilo size` from the design file's `[loop]` and
`[integrator]` sections.

| decision | value | reason |
|---|---|---|
| feedback timing | `rz:3:1`, return to zero for one phase interval from the edge three intervals after sampling | the highest least SNDR at ss, 1.0 V, -40 C with the extracted comparator (39.4 / 34.5 dB); every decision above 0.3 mV settles before the latch's edge at every corner, so the loop's bits do not depend on the comparator's speed |
| RC | 4.97 ns (R = 1.7 kOhm, Rin = legs = 13.6 kOhm, Cint = 2.926 pF) | VINT swings 357 mV peak to peak at ss, 1.0 V, -40 C, 0.6 of the amplifier's 0.6 V linear range; a smaller RC clips (RC 2.48 ns reads 31.4 dB), and a larger one lets the offsets count more (section 5.2) |
| tone rule | the largest odd prime bin at or below B/3 (bin 5 of 256 words, 19 of 1,024, 41 of 2,048) | the second and third harmonics fall in B and count as distortion; the rule bin reads near the median of all odd prime bins (39.0 against 39.2 dB at tt, 1,024 words), so it is not a favourable pick |
| record length and aim | 256 words in CI (24 settling words, 5.6 us a corner) | the aim of 35 dB plus 2.3 sigma is not reached at any length up to 2,048 words (section 5.4); at 256 words the model predicts that 40 % to 50 % of tone phases read below 35 dB at each corner, which is the rate of false fails of Row 1 in CI. Longer records do not fit the CI budget |
| comparator decision time | within the extracted comparator's law scaled by 1.34 at ss, 1.0 V, -40 C and 1.43 at ss (1.0 V, 125 C) | the largest scale of the law that keeps the median SNDR within 1 dB of instant decisions; the extracted comparator is 1.34 to 4 times faster than needed at every condition (section 5.6) |

The amplifier's DC gain (100), unity-gain frequency (500 MHz) and headroom (0.2 V) are the
targets that the amplifier cell must meet; the model was not run with the amplifier as built,
because it is not drawn yet.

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

The figures were made by the runs below, all on 2026-12-23.

| figures | command | commit |
|---|---|---|
| decision-time laws | `make comp-law` (designs/comp_law.tsv) | 714672d |
| sections 2 to 5 | `make sizes`, then `cotilo loop-study` (its tables are kept in doc/loop_study_tables.md) | 335f7c5; the comparator columns equal those of 1b0c441 |
| clusters of section 5.4 | `cotilo loop --vdd 1.2 --rc-ns 4.97 --r-kohm 1.7 --timing rz:3:1 --law designs/comp_law.tsv --condition tt --a0 100 --fun-mhz 500 --range 0.2,1.0 --words 256 --bins 5 --phases 64` | 1b0c441 |
| all-bin medians of section 5.7 | `cotilo loop --vdd 1.0 --words 1024 --phases 8 --timing rz:3:1 --rc-ns 4.97 --r-kohm 1.7 --range 0.2,0.8 --law designs/comp_law.tsv --condition ss_m40`, with and without `--a0 100 --fun-mhz F` | 1b0c441 |
| section 6, held | `make loop-cases` (deck of ba017a8), then `cotilo loop-check` | 1b0c441 |
| section 6, return to zero | `make loop-check LOOP_DIR=build/loop_rz TIMING=rz RLEG=16k A0=100 FUN=500meg` (deck of 88b131c), `make loop-cases CASE=loop_rz_tt` with the same settings, then `cotilo loop-check --runs tests/cases/loop_rz_tt` | 4cf9404 |
