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

### SNDR against a fixed decision time, tt supply

| timing | 0 ns | 1.25 ns | 2.5 ns | 3.75 ns | 5 ns | 6.25 ns | 7.5 ns |
|---|---|---|---|---|---|---|---|
| held | 34.1 / 29.6 | 32.8 / 30.3 | 33.1 / 28.4 | 33.9 / 29.0 | 36.1 / 27.5 | 33.7 / 29.1 | 31.1 / 26.5 |
| retimed:2 | 33.6 / 27.7 | 33.6 / 27.7 | 33.6 / 27.7 | 33.6 / 27.7 | 33.6 / 27.7 | 25.9 / 23.5 | 25.9 / 23.5 |
| rz:2:1 | 39.3 / 35.1 | 39.3 / 35.1 | 39.3 / 35.1 | 39.3 / 35.1 | 39.3 / 35.1 | 27.5 / 22.0 | 27.5 / 22.0 |
| rz:3:1 | 39.3 / 32.0 | 39.3 / 32.0 | 39.3 / 32.0 | 39.3 / 32.0 | 39.3 / 32.0 | 39.3 / 32.0 | 39.3 / 32.0 |

### RC at ss, 1.0 V, -40 C, timing rz:3:1, extracted law

| RC (ns) | swing, largest (mV) | no offsets | offsets of 5.1 mV sigma, 4 draws |
|---|---|---|---|
| 1.24 | 600 | 20.1 / 19.8 | 20.3 / 19.7 |
| 2.48 | 600 | 31.4 / 29.3 | 31.4 / 28.3 |
| 3.73 | 474 | 38.8 / 31.9 | 38.1 / 30.9 |
| 4.97 | 358 | 39.4 / 34.5 | 37.3 / 30.4 |
| 7.45 | 239 | 39.5 / 31.9 | 36.9 / 31.0 |
| 9.94 | 180 | 39.5 / 32.2 | 36.0 / 29.9 |
| 19.88 | 90 | 39.7 / 31.8 | 33.6 / 28.2 |

### Offsets and noise at ss, 1.0 V, -40 C, RC 4.97 ns

| offset sigma (mV) | SNDR, 4 draws |
|---|---|
| 0 | 39.4 / 34.5 |
| 2 | 39.0 / 31.5 |
| 4 | 38.5 / 31.2 |
| 6 | 37.4 / 30.0 |
| 10 | 35.7 / 29.3 |
| 20 | 34.4 / 28.7 |

| input noise (mV rms) | SNDR |
|---|---|
| 0 | 39.4 / 34.5 |
| 0.3 | 39.8 / 32.0 |
| 1 | 39.0 / 31.7 |
| 3 | 38.8 / 33.8 |

### Amplifier at ss, 1.0 V, -40 C

| DC gain | 250 MHz | 500 MHz | 1000 MHz |
|---|---|---|---|
| 30 | 40.5 / 31.9 | 38.7 / 32.1 | 36.9 / 31.0 |
| 100 | 38.5 / 30.1 | 39.4 / 34.5 | 36.1 / 31.3 |
| 1000 | 40.3 / 32.0 | 40.3 / 34.9 | 38.7 / 31.8 |

### Record length at the tone rule, 128 phases

| condition | 256 words: median, sigma (dB), below 35 dB | 512 words: median, sigma (dB), below 35 dB | 1024 words: median, sigma (dB), below 35 dB | 2048 words: median, sigma (dB), below 35 dB |
|---|---|---|---|---|
| tt | 35.0, 4.97, 50 % | 37.4, 4.13, 27 % | 39.2, 3.06, 13 % | 40.2, 2.24, 7 % |
| ss | 35.0, 4.96, 49 % | 37.5, 4.08, 27 % | 39.2, 3.13, 15 % | 40.3, 2.17, 5 % |
| ff | 35.0, 4.97, 50 % | 37.4, 4.13, 27 % | 39.2, 3.06, 13 % | 40.2, 2.24, 7 % |
| ss_m40 | 35.4, 4.92, 40 % | 37.3, 4.11, 29 % | 39.1, 3.06, 16 % | 40.0, 2.42, 9 % |

| words | largest sigma (dB) | aim, 35 dB + 2.3 sigma | least median (dB) | aim reached | largest share below 35 dB | simulated per corner (us) |
|---|---|---|---|---|---|---|
| 256 | 4.97 | 46.4 | 35.0 | no | 50 % | 5.6 |
| 512 | 4.13 | 44.5 | 37.3 | no | 29 % | 10.7 |
| 1024 | 3.13 | 42.2 | 39.1 | no | 16 % | 21.0 |
| 2048 | 2.42 | 40.6 | 40.0 | no | 9 % | 41.5 |

### Every odd prime bin of B, 1024 words, 8 phases each

| condition | all bins median / least | rule bin 19 median / least | swing, largest (mV) |
|---|---|---|---|
| tt | 39.2 / 31.5 | 39.0 / 34.7 | 429 |
| ss | 39.3 / 31.5 | 39.0 / 31.9 | 358 |
| ff | 39.2 / 31.5 | 39.0 / 34.7 | 501 |
| ss_m40 | 39.0 / 29.9 | 39.4 / 34.5 | 358 |

### Decision time needed

| condition | SNDR, no delay | largest law scale within 1 dB | extracted td at 1 mV, fall / rise (ns) | needed at 1 mV (ns) |
|---|---|---|---|---|
| tt | 39.0 | 3.05 | 3.01 / 2.30 | 9.19 / 7.01 |
| ss | 39.0 | 1.43 | 5.63 / 4.31 | 8.05 / 6.16 |
| ff | 39.0 | 4.00 | 1.74 / 1.32 | 6.95 / 5.28 |
| ss_m40 | 39.0 | 1.34 | 6.79 / 5.34 | 9.07 / 7.14 |
