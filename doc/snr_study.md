# SNR study of the report's expressions

## 1. Expressions

"The KD1S Modulator" predicts the SNR of its first-order modulator with the expression of its
section "Hand-calculating SNR (1st Order)" and that of its second-order modulator with the
expression of its section "Hand-Calculating SNR (2nd Order)". Both are implemented by
`sizing::snr::report_snr`, which returns every term and the total:

    first order   SNR = 6.02 N + 1.76 - 20 log10(2 pi R C fs / sqrt(12))    + 30 log10 K
    second order  SNR = 6.02 N + 1.76 - 20 log10((2 pi R C fs)^2 / sqrt(80)) + 50 log10 K

R and C are the integrator's resistor and capacitor, fs is the clock of one path, K is the
number of paths and N is the number of bits of one decision. N = 1 throughout, because each
comparator decides one bit.

The terms are compared with the textbook SNR of an ideal N-bit modulator below, where the
textbook is implemented by `sizing::snr::textbook_snr`.

| term | report, first order | report, second order | textbook, first order | textbook, second order |
|---|---|---|---|---|
| quantizer | 6.02 N + 1.76 | 6.02 N + 1.76 | 6.02 N + 1.76 | 6.02 N + 1.76 |
| noise shaping | -20 log10(2 pi R C fs / sqrt(12)) | -20 log10((2 pi R C fs)^2 / sqrt(80)) | -10 log10(pi^2/3) = -5.17 | -10 log10(pi^4/5) = -12.90 |
| oversampling | 30 log10 K | 50 log10 K | 30 log10 OSR | 50 log10 OSR |

Because (2 pi R C fs)^2 / 12 = (pi^2/3)(R C fs)^2, the report's first-order shaping term equals
-10 log10(pi^2/3) - 20 log10(R C fs). It is the textbook term when R C fs = 1 and gains 20 dB
for each decade that R C fs falls below 1. The second-order term is in the same way
-10 log10(pi^4/5) - 40 log10(R C fs). The report also puts K where the textbook has the
oversampling ratio. With R C fs = 1 and K = OSR the two expressions give the same figure, and a
test requires this.

`sizing::snr::rc_for_snr` solves either expression for the RC that gives a target SNR. R, C, fs
and the target must be finite, R, C and fs above zero, and K and N at least 1. A product R C fs
that underflows or overflows is refused as well, so that no infinite SNR is returned.

## 2. Recomputed figures

The report evaluates each expression once. Its printed terms were copied from the report by
`tests/fixtures/report_tables.sh` into tests/fixtures/report_figures.tsv, and the test
tests/sizing_snr.rs recomputes them. The table gives the report's figures against the
recomputed ones (`cargo test --release --locked --test sizing_snr`, commit 68e98a3, 2026-12-23).

| figure | inputs | printed (dB) | recomputed (dB) |
|---|---|---|---|
| first-order shaping term | R = 6 kOhm, C = 1 pF, fs = 80 MHz | -1.2 | +1.20 |
| first-order K term | K = 8 | 27.09 | 27.09 |
| first-order SNR | N = 1 | 33.67 | 36.08 |
| second-order shaping term | R = 6 kOhm, C = 2 pF, fs = 80 MHz | -12.18 | -12.19 |
| second-order K term | K = 8 | 45 | 45.15 |
| second-order SNR | N = 1 | 40.59 | 40.75 |

The first-order figure differs by a sign slip. The argument of the logarithm is
2 pi (6 kOhm)(1 pF)(80 MHz) / sqrt(12) = 0.871, which is below 1, so -20 log10(0.871) is
+1.20 dB. The report enters it as -1.2 dB, and its total therefore lies two shaping terms
(2.41 dB) under the recomputed 36.08 dB. The printed 33.67 dB is never used as a reference.

The second-order figure differs because 50 log10 8 = 45.15 dB is rounded to 45 dB. The shaping
term is right to the printed digits, and the printed total lies 0.15 dB under the recomputed
40.75 dB.

Solved for 38.5 dB at fs = 50 MHz and K = 8, the first-order expression gives RC = 7.26 ns and
the second-order expression RC = 21.9 ns. Both scale as 1/fs.

## 3. Settling of the amplifier

The report's section "Differential Amplifier" gives the settling time constant of an amplifier
of unity-gain frequency f_un in feedback beta as tau = 1/(2 pi f_un beta), with
beta = f_3dB / f_un. `sizing::settling` implements both, and also gives the number of time
constants and the part of a step still missing (exp(-t/tau)) after a time t. Beta must lie
above 0 and at most 1.

For f_un = 5.82 GHz and f_3dB = 604 MHz, beta = 0.10378 and tau = 1/(2 pi 604 MHz) = 263.5 ps,
which the report prints as 263 ps. The report prints beta as 0.103, cut rather than rounded.
With that beta the same expression gives 265.5 ps, so the printed 263 ps follows from the
unrounded beta. One phase interval of 2.5 ns is 9.49 time constants at 263.5 ps, and leaves a
settling error of 7.6e-5.

The expression is checked against ngspice with tests/cases/settling_one_pole.spice, a
transconductor driving a capacitor and a resistor (DC gain 1e5), fed back through an ideal
beta. Tau is read from the step response as (t90 - t10)/ln 9. The table gives the results
(`cargo test --release --locked --test sizing_settling -- --nocapture`, commit 68e98a3,
2026-12-23). The test requires agreement within 2%.

| point | f_un (GHz) | beta | computed tau (ps) | simulated tau (ps) |
|---|---|---|---|---|
| report amplifier | 5.82 | 0.10378 | 263.50 | 263.48 |
| quarter feedback | 2 | 0.25 | 318.31 | 318.30 |
| follower | 1 | 1 | 159.15 | 159.15 |

## 4. Comparison with the measured tables

The report measures its modulators in the tables of the sections "Tests Performed (1st Order
NS Modulator w/Large Resistors)", "Tests of the 1st Order NS Modulator w/Transmission Gates",
"2nd Order NS Modulator w/Large Resistors" and "2nd Order NS Modulator w/Transmission Gates",
and in the long-run table that follows "Doing a lengthy simulation of both modulators".
`tests/fixtures/report_tables.sh` copies them into tests/fixtures/report_tables.tsv, which is
built into `cotilo snr`. K is the Kpath = 8 of the report's printouts. Second-order rows give C1
and C2, and the expression is evaluated at C2, as the report's own hand calculation takes
C = 2 pF from its row with C2 = 2 pF. The long-run table gives no R or C, so it has no
expression.

The table below was printed by `cotilo snr` (commit 68e98a3, 2026-12-23).

| table            | row | order | R (kOhm) | C, C2 (pF) | RC (ns) | fs (MHz) | K   | OSR | report (dB) | parallel (dB) | series (dB) | textbook (dB) |
| ---------------- | --: | ----: | -------: | ---------: | ------: | -------: | --: | --: | ----------: | ------------: | ----------: | ------------: |
| order1_resistors |   1 |     1 |      5.0 |        1.0 |     5.0 |      100 |   8 |  64 |       35.72 |         33.66 |       33.78 |         56.79 |
| order1_resistors |   2 |     1 |      6.0 |        1.0 |     6.0 |       80 |   8 |  64 |       36.08 |         37.13 |       37.65 |         56.79 |
| order1_resistors |   3 |     1 |      6.0 |        1.0 |     6.0 |       80 |   8 |  64 |       36.08 |         39.26 |       39.65 |         56.79 |
| order1_resistors |   4 |     1 |      6.0 |        1.0 |     6.0 |       80 |   8 |  64 |       36.08 |         34.46 |       35.05 |         56.79 |
| order1_resistors |   5 |     1 |      6.0 |        1.0 |     6.0 |       80 |   8 |  64 |       36.08 |         33.19 |       33.85 |         56.79 |
| order1_resistors |   6 |     1 |      6.0 |        1.0 |     6.0 |       80 |   8 |  64 |       36.08 |         35.76 |       38.54 |         56.79 |
| order1_gates     |   1 |     1 |      5.0 |        1.0 |     5.0 |      100 |   8 |  64 |       35.72 |         29.68 |       29.21 |         56.79 |
| order1_gates     |   2 |     1 |      6.0 |        1.0 |     6.0 |       80 |   8 |  64 |       36.08 |         35.81 |       34.62 |         56.79 |
| order1_gates     |   3 |     1 |      6.0 |        2.0 |    12.0 |       80 |   8 |  64 |       30.06 |         31.16 |       34.62 |         56.79 |
| order1_gates     |   4 |     1 |      6.0 |        0.8 |     4.8 |       80 |   8 |  64 |       38.01 |         33.00 |       31.42 |         56.79 |
| order2_resistors |   1 |     2 |      5.0 |        1.0 |     5.0 |      100 |   8 |  64 |       52.08 |         30.53 |       30.49 |         85.19 |
| order2_resistors |   2 |     2 |      5.0 |        1.0 |     5.0 |      100 |   8 |  64 |       52.08 |         31.10 |       30.63 |         85.19 |
| order2_resistors |   3 |     2 |      5.0 |        2.0 |    10.0 |      100 |   8 |  64 |       40.04 |         28.83 |       29.12 |         85.19 |
| order2_resistors |   4 |     2 |      6.0 |        2.0 |    12.0 |       80 |   8 |  64 |       40.75 |         38.95 |       38.76 |         85.19 |
| order2_gates     |   1 |     2 |      6.0 |        1.0 |     6.0 |       80 |   8 |  64 |       52.79 |         29.99 |       33.12 |         85.19 |
| order2_gates     |   2 |     2 |      6.0 |        1.0 |     6.0 |       80 |   8 |  64 |       52.79 |         27.56 |       30.31 |         85.19 |
| order2_gates     |   3 |     2 |      6.0 |        1.0 |     6.0 |       80 |   8 |  64 |       52.79 |         27.56 |       28.89 |         85.19 |
| long_run         |   1 |     1 |        - |          - |       - |       80 |   8 |  64 |           - |         34.57 |       34.92 |         56.79 |
| long_run         |   2 |     2 |        - |          - |       - |       80 |   8 |  64 |           - |         34.05 |       35.08 |         85.19 |

The expression does not follow the measurements. The first-order rows at 6 kOhm, 1 pF and
80 MHz share one expression figure (36.08 dB), while their measured parallel SNR spans 33.19 dB
to 39.26 dB with the input amplitude and frequency, which the expression does not contain. With
transmission gates at 6 kOhm the expression ranks C = 0.8 pF above 1 pF above 2 pF (38.01,
36.08 and 30.06 dB). The measured parallel SNR puts 1 pF first and 2 pF last (35.81, 33.00 and
31.16 dB), and the series SNR reads the same at 1 pF and 2 pF (34.62 dB), with 0.8 pF lowest
(31.42 dB). Of the second-order rows, only the row that the report chose for its hand
calculation lies within 2 dB of the expression (40.75 dB against 38.95 dB parallel). The
parallel SNR of the other rows lies 11 dB to 25 dB under it. The textbook ideal at OSR = 64 (56.79 dB and 85.19 dB) lies far above
every measured figure.

## 5. Consequences for this design

The comparators see only the sign of VINT - VCM. In a loop with no delay and no offset, scaling
RC scales VINT - VCM at every instant and changes no decision, so the bit stream and its SNR do
not depend on RC. The shaping term of the report's expression, which credits 6 dB for each
halving of RC in the first order, therefore does not size this loop. RC enters only through
effects that do not scale with it: the comparator's offset, its decision time (which grows as
its input shrinks), clipping of VINT and the amplifier's finite gain and bandwidth.

RC is sized from the swing instead. The peak-to-peak swing of VINT at -6 dBFS must stay inside
the amplifier's linear output range at ss, 1.0 V and -40 C, and must be large against the
comparator's offset window of plus or minus 30 mV. The SNDR is predicted by the time-step model
of the eight paths, which includes the held decisions, the decision time, the offsets and the
clipping. `cotilo snr` prints the report's expressions for comparison only, and no limit or
size is taken from them.
