# Tables of the loop study

Written by `cotilo loop-study --sizing build/kd1s/sizing.toml --law designs/comp_law.tsv --words 1024 --phases 32` from the sizes and decision-time laws named. Regenerate rather than edit.

### Reproduction

| case | SNDR median / least (dB) | runs |
|---|---|---|
| held, no delay | 40.4 / 30.8 | 136 |
| held, one interval (2.5 ns) | 37.8 / 27.8 | 136 |
| held, two intervals (5 ns) | 35.1 / 26.4 | 136 |
| one path at K fs | 52.7 / 45.7 | 24 |
| return to zero, one interval, no delay | 49.0 / 44.0 | 136 |
| return to zero, one interval from two intervals late | 42.1 / 34.2 | 136 |
| return to zero, one interval from three intervals late | 39.0 / 31.9 | 136 |
| held, retimed three intervals late | 34.1 / 25.6 | 136 |

### Feasibility at ss, 1.0 V, -40 C

| timing | RC (ns) | no delay | latch floor | schematic | extracted | extracted, unsettled a decision |
|---|---|---|---|---|---|---|
| held | 27.29 | 34.0 / 29.0 | 34.0 / 29.6 | 33.5 / 28.8 | 32.3 / 29.8 | 0.0000 |
| retimed:1 | 40.18 | 33.5 / 28.4 | 32.3 / 27.2 | 32.6 / 27.1 | 21.8 / 19.2 | 0.2414 |
| retimed:2 | 52.08 | 33.6 / 28.1 | 36.4 / 29.5 | 36.4 / 29.5 | 34.2 / 27.7 | 0.0004 |
| retimed:3 | 64.70 | 32.8 / 25.7 | 32.9 / 25.6 | 32.9 / 25.6 | 32.9 / 25.6 | 0.0000 |
| retimed:4 | 75.04 | 29.2 / 23.8 | 30.8 / 24.7 | 30.8 / 24.7 | 30.8 / 24.7 | 0.0000 |
| rz:1:1 | 2.44 | 40.8 / 38.0 | 39.8 / 37.8 | 39.2 / 37.7 | 23.1 / 21.7 | 0.3379 |
| rz:2:1 | 3.86 | 40.6 / 35.0 | 40.6 / 35.0 | 40.6 / 35.0 | 41.0 / 35.1 | 0.0004 |
| rz:3:1 | 4.92 | 39.0 / 31.9 | 39.0 / 31.9 | 39.0 / 31.9 | 39.0 / 31.9 | 0.0000 |
| rz:4:1 | 6.19 | 37.5 / 29.4 | 37.5 / 29.4 | 37.5 / 29.4 | 37.5 / 29.4 | 0.0000 |
| rz:2:2 | 8.17 | 37.6 / 34.2 | 37.6 / 34.2 | 37.6 / 34.2 | 38.4 / 34.1 | 0.0004 |
| rz:3:2 | 11.21 | 37.6 / 29.7 | 37.6 / 29.7 | 37.6 / 29.7 | 37.6 / 29.7 | 0.0000 |

### SNDR against a fixed decision time, tt supply

| timing | 0 ns | 1.25 ns | 2.5 ns | 3.75 ns | 5 ns | 6.25 ns | 7.5 ns |
|---|---|---|---|---|---|---|---|
| held | 34.1 / 29.2 | 32.6 / 28.6 | 33.2 / 28.4 | 33.9 / 29.0 | 36.0 / 27.5 | 33.7 / 28.6 | 31.2 / 26.8 |
| retimed:2 | 33.8 / 27.7 | 33.8 / 27.7 | 33.8 / 27.7 | 33.8 / 27.7 | 33.8 / 27.7 | 22.3 / 18.1 | 22.3 / 18.1 |
| rz:2:1 | 39.5 / 34.8 | 39.5 / 34.8 | 39.5 / 34.8 | 39.5 / 34.8 | 39.5 / 34.8 | 22.4 / 19.2 | 22.4 / 19.2 |
| rz:3:1 | 39.5 / 32.3 | 39.5 / 32.3 | 39.5 / 32.3 | 39.5 / 32.3 | 39.5 / 32.3 | 39.5 / 32.3 | 39.5 / 32.3 |

### RC at ss, 1.0 V, -40 C, timing rz:2:1, extracted law

| RC (ns) | swing, largest (mV) | no offsets | offsets of 6.7 mV sigma, 4 draws |
|---|---|---|---|
| 0.97 | 600 | 28.1 / 26.2 | 26.5 / 24.0 |
| 1.93 | 600 | 36.3 / 32.7 | 33.7 / 30.5 |
| 2.90 | 476 | 41.0 / 32.5 | 40.2 / 32.8 |
| 3.86 | 360 | 41.0 / 35.1 | 39.3 / 32.9 |
| 5.79 | 242 | 39.8 / 35.3 | 38.4 / 32.1 |
| 7.72 | 182 | 41.8 / 35.0 | 37.1 / 32.9 |
| 15.44 | 91 | 39.7 / 34.9 | 35.6 / 32.6 |

### Offsets and noise at ss, 1.0 V, -40 C, RC 3.86 ns

| offset sigma (mV) | SNDR, 4 draws |
|---|---|
| 0 | 41.0 / 35.1 |
| 2 | 39.9 / 33.8 |
| 4 | 39.6 / 33.9 |
| 6 | 39.5 / 33.4 |
| 10 | 38.3 / 32.8 |
| 20 | 36.0 / 31.5 |

| input noise (mV rms) | SNDR |
|---|---|
| 0 | 41.0 / 35.1 |
| 0.3 | 41.9 / 34.9 |
| 1 | 39.7 / 34.5 |
| 3 | 39.3 / 34.7 |

### Amplifier at ss, 1.0 V, -40 C

| DC gain | 250 MHz | 500 MHz | 1000 MHz |
|---|---|---|---|
| 30 | 38.5 / 32.2 | 39.4 / 32.2 | 39.1 / 32.1 |
| 100 | 37.3 / 34.4 | 41.0 / 35.1 | 39.0 / 34.8 |
| 1000 | 38.6 / 34.4 | 41.4 / 34.6 | 40.4 / 34.6 |

### Record length at the tone rule, 128 phases

| condition | 256 words: median, sigma (dB), below 35 dB | 512 words: median, sigma (dB), below 35 dB | 1024 words: median, sigma (dB), below 35 dB | 2048 words: median, sigma (dB), below 35 dB |
|---|---|---|---|---|
| tt | 41.8, 5.63, 23 % | 41.7, 4.17, 22 % | 41.2, 2.68, 0 % | 41.3, 2.09, 0 % |
| ss | 41.7, 5.77, 25 % | 41.7, 4.19, 22 % | 41.3, 2.63, 0 % | 41.4, 2.09, 0 % |
| ff | 41.8, 5.63, 23 % | 41.7, 4.17, 22 % | 41.2, 2.68, 0 % | 41.3, 2.09, 0 % |
| ss_m40 | 41.8, 5.20, 20 % | 41.6, 3.86, 18 % | 41.5, 2.73, 0 % | 41.5, 2.19, 0 % |

| words | largest sigma (dB) | aim, 35 dB + 2.3 sigma | least median (dB) | aim reached | largest share below 35 dB | simulated per corner (us) |
|---|---|---|---|---|---|---|
| 256 | 5.77 | 48.3 | 41.7 | no | 25 % | 5.6 |
| 512 | 4.19 | 44.6 | 41.6 | no | 22 % | 10.7 |
| 1024 | 2.73 | 41.3 | 41.2 | no | 0 % | 21.0 |
| 2048 | 2.19 | 40.0 | 41.3 | yes | 0 % | 41.5 |

### Every odd prime bin of B, 1024 words, 8 phases each

| condition | all bins median / least | rule bin 19 median / least | swing, largest (mV) |
|---|---|---|---|
| tt | 39.7 / 34.3 | 40.6 / 35.0 | 432 |
| ss | 39.7 / 34.4 | 40.6 / 35.1 | 360 |
| ff | 39.7 / 34.3 | 40.6 / 35.0 | 504 |
| ss_m40 | 39.9 / 32.0 | 41.0 / 35.1 | 360 |

### Decision time needed

| condition | SNDR, no delay | largest law scale within 1 dB | extracted td at 1 mV, fall / rise (ns) | needed at 1 mV (ns) |
|---|---|---|---|---|
| tt | 40.6 | 4.00 | 1.90 / 1.67 | 7.59 / 6.67 |
| ss | 40.6 | 2.06 | 3.59 / 3.03 | 7.39 / 6.24 |
| ff | 40.6 | 4.00 | 1.07 / 0.96 | 4.27 / 3.85 |
| ss_m40 | 40.6 | 1.37 | 4.26 / 3.56 | 5.84 / 4.88 |
