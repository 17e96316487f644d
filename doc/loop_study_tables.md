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
| held | 27.33 | 34.1 / 29.0 | 34.2 / 30.6 | 32.6 / 28.5 | 31.6 / 27.8 | 0.0000 |
| retimed:1 | 40.24 | 33.9 / 28.9 | 32.4 / 27.2 | 33.8 / 28.2 | 21.7 / 20.0 | 0.2373 |
| retimed:2 | 52.15 | 33.6 / 28.1 | 35.1 / 29.5 | 36.4 / 29.5 | 34.8 / 29.2 | 0.0003 |
| retimed:3 | 64.81 | 32.8 / 25.7 | 32.9 / 25.6 | 32.9 / 25.6 | 32.9 / 25.6 | 0.0000 |
| retimed:4 | 75.15 | 29.1 / 23.8 | 32.1 / 24.7 | 32.1 / 24.7 | 32.1 / 24.7 | 0.0000 |
| rz:1:1 | 2.44 | 40.8 / 38.0 | 39.8 / 37.8 | 40.4 / 37.8 | 22.9 / 22.2 | 0.3053 |
| rz:2:1 | 3.86 | 40.6 / 35.0 | 40.6 / 35.0 | 40.6 / 35.0 | 41.1 / 35.1 | 0.0002 |
| rz:3:1 | 4.92 | 39.1 / 31.9 | 39.1 / 31.9 | 39.1 / 31.9 | 39.0 / 31.9 | 0.0000 |
| rz:4:1 | 6.29 | 37.5 / 29.5 | 37.5 / 29.5 | 37.5 / 29.5 | 37.5 / 29.5 | 0.0000 |
| rz:2:2 | 8.20 | 37.3 / 34.2 | 37.4 / 34.2 | 37.3 / 34.2 | 38.0 / 34.2 | 0.0002 |
| rz:3:2 | 11.23 | 37.7 / 29.7 | 37.7 / 29.7 | 37.7 / 29.7 | 37.7 / 29.7 | 0.0000 |

### SNDR against a fixed decision time, tt supply

| timing | 0 ns | 1.25 ns | 2.5 ns | 3.75 ns | 5 ns | 6.25 ns | 7.5 ns |
|---|---|---|---|---|---|---|---|
| held | 34.1 / 29.6 | 32.6 / 28.5 | 33.2 / 28.4 | 33.9 / 29.0 | 36.1 / 27.5 | 33.7 / 28.6 | 30.7 / 24.9 |
| retimed:2 | 33.6 / 27.7 | 33.6 / 27.7 | 33.6 / 27.7 | 33.6 / 27.7 | 33.6 / 27.7 | 21.3 / 18.5 | 21.3 / 18.5 |
| rz:2:1 | 39.6 / 34.8 | 39.6 / 34.8 | 39.6 / 34.8 | 39.6 / 34.8 | 39.6 / 34.8 | 20.9 / 19.2 | 20.9 / 19.2 |
| rz:3:1 | 39.5 / 32.3 | 39.5 / 32.3 | 39.5 / 32.3 | 39.5 / 32.3 | 39.5 / 32.3 | 39.5 / 32.3 | 39.5 / 32.3 |

### RC at ss, 1.0 V, -40 C, timing rz:2:1, extracted law

| RC (ns) | swing, largest (mV) | no offsets | offsets of 8.3 mV sigma, 4 draws |
|---|---|---|---|
| 0.97 | 600 | 28.1 / 26.2 | 26.2 / 24.4 |
| 1.93 | 600 | 35.9 / 32.4 | 33.1 / 30.4 |
| 2.90 | 476 | 41.5 / 32.5 | 39.7 / 33.5 |
| 3.86 | 360 | 41.1 / 35.1 | 39.3 / 33.1 |
| 5.79 | 242 | 41.1 / 35.1 | 37.8 / 32.0 |
| 7.72 | 182 | 40.8 / 34.6 | 36.5 / 31.3 |
| 15.44 | 91 | 40.7 / 34.8 | 36.3 / 31.9 |

### Offsets and noise at ss, 1.0 V, -40 C, RC 3.86 ns

| offset sigma (mV) | SNDR, 4 draws |
|---|---|
| 0 | 41.1 / 35.1 |
| 2 | 39.8 / 33.9 |
| 4 | 39.3 / 33.9 |
| 6 | 39.6 / 33.3 |
| 10 | 38.3 / 32.8 |
| 20 | 36.0 / 31.5 |

| input noise (mV rms) | SNDR |
|---|---|
| 0 | 41.1 / 35.1 |
| 0.3 | 42.1 / 34.9 |
| 1 | 39.1 / 34.7 |
| 3 | 39.3 / 35.3 |

### Amplifier at ss, 1.0 V, -40 C

| DC gain | 250 MHz | 500 MHz | 1000 MHz |
|---|---|---|---|
| 30 | 38.6 / 33.6 | 39.6 / 34.7 | 39.2 / 32.1 |
| 100 | 37.5 / 34.2 | 41.1 / 35.1 | 39.0 / 34.8 |
| 1000 | 38.6 / 34.4 | 41.4 / 34.5 | 40.0 / 34.7 |

### Record length at the tone rule, 128 phases

| condition | 256 words: median, sigma (dB), below 35 dB | 512 words: median, sigma (dB), below 35 dB | 1024 words: median, sigma (dB), below 35 dB | 2048 words: median, sigma (dB), below 35 dB |
|---|---|---|---|---|
| tt | 41.8, 5.63, 23 % | 41.7, 4.17, 22 % | 41.2, 2.68, 0 % | 41.3, 2.09, 0 % |
| ss | 41.7, 5.77, 25 % | 41.7, 4.21, 22 % | 41.3, 2.64, 0 % | 41.5, 2.11, 0 % |
| ff | 41.8, 5.63, 23 % | 41.7, 4.17, 22 % | 41.2, 2.68, 0 % | 41.3, 2.09, 0 % |
| ss_m40 | 42.1, 5.38, 20 % | 41.8, 3.85, 17 % | 41.4, 2.67, 1 % | 41.6, 2.07, 0 % |

| words | largest sigma (dB) | aim, 35 dB + 2.3 sigma | least median (dB) | aim reached | largest share below 35 dB | simulated per corner (us) |
|---|---|---|---|---|---|---|
| 256 | 5.77 | 48.3 | 41.7 | no | 25 % | 5.6 |
| 512 | 4.21 | 44.7 | 41.7 | no | 22 % | 10.7 |
| 1024 | 2.68 | 41.2 | 41.2 | yes | 1 % | 21.0 |
| 2048 | 2.11 | 39.8 | 41.3 | yes | 0 % | 41.5 |

### Every odd prime bin of B, 1024 words, 8 phases each

| condition | all bins median / least | rule bin 19 median / least | swing, largest (mV) |
|---|---|---|---|
| tt | 39.7 / 34.3 | 40.6 / 35.0 | 432 |
| ss | 39.8 / 34.3 | 40.6 / 35.0 | 360 |
| ff | 39.7 / 34.3 | 40.6 / 35.0 | 504 |
| ss_m40 | 39.7 / 32.0 | 41.1 / 35.1 | 360 |

### Decision time needed

| condition | SNDR, no delay | largest law scale within 1 dB | extracted td at 1 mV, fall / rise (ns) | needed at 1 mV (ns) |
|---|---|---|---|---|
| tt | 40.6 | 3.24 | 1.79 / 1.63 | 5.81 / 5.27 |
| ss | 40.6 | 1.68 | 3.39 / 2.93 | 5.70 / 4.92 |
| ff | 40.6 | 4.00 | 1.01 / 0.94 | 4.05 / 3.77 |
| ss_m40 | 40.6 | 1.44 | 4.13 / 3.54 | 5.95 / 5.10 |
