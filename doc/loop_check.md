# Loop check bench

## 1. Circuit

benches/loop_check.sp closes the KD1S loop in ngspice around eight schematic kd1s_comp
comparators. It is a study bench for the time-step model of the loop, so its sources,
resistors and amplifier are ideal and it is never signed off. The input VIN reaches the summing
node SUM through Rin. Each comparator output D[i] (0 or VDD) returns to SUM through its own leg
of 8R, and Cint closes the amplifier from SUM to its output VINT. Comparator i compares VINT
with VCM on the rising edge of its phase P[i] and holds D[i] for one period. D[i] is high when
VINT is above VCM, which drives current into SUM and pulls VINT down, because the amplifier
inverts.

The phases are ideal pulses from 0 to VDD at fs = 50 MHz with 50 ps edges. P[i] rises
i x 2.5 ns after P[0], and P[0] first rises at 1 ns. Each phase is high for 9.95 ns between the
ends of its edges, which is 10 ns at VDD/2. The comparator's clock of the edge record (CKO) is
P[0] itself, with no buffer delay.

The bench runs at tt, 27 C and VDD = 1.2 V, with VCM = VDD/2 from an ideal source and one
ngspice thread. The input is

    VIN = VCM + A sin(2 pi fin t + phase),   A = 10^(-6/20) VDD/2,   fin = bin fs / words

where t is the simulation time. The loop runs 24 periods to settle and then `words` recorded
periods. The record starts at the 25th rising edge of P[0] at VDD/2 (481.025 ns) and the run
ends `words` periods later. The transient has a maximum step of 100 ps, the step of
`make rate` ("Simulation and CI budget", section 1).

## 2. Parameters

Every parameter is a `.param` of the deck. The table gives the defaults and the make variables
that override them.

| parameter | default | make variable | use |
|---|---|---|---|
| rin | 8 kOhm | RIN | input resistor Rin (= R) |
| rleg | 64 kOhm | RLEG | feedback leg, 8R |
| cint | 2.5 pF | CINT | integrating capacitor (Rin Cint = 20 ns) |
| a0 | 1000 | A0 | DC gain of the amplifier |
| fun | 1 GHz | FUN | unity-gain frequency of the amplifier |
| gm | 1 mS | | transconductance of the amplifier model |
| words | 512 | WORDS | recorded periods |
| bin | 7 | BIN | tone bin (fin = 683.6 kHz at the defaults) |
| phase_deg | 0 | | tone phase, set per run by `make loop-check` |
| settle | 24 | | periods before the record |

## 3. Amplifier model

The amplifier is a single pole with no clipping. A transconductor drives an internal node X,
referred to ground, and a voltage-controlled source places VINT at VCM + V(X):

    Cx dV(X)/dt = gm (V(VCM) - V(SUM)) - V(X)/Rx,   Rx = a0/gm,   Cx = gm/(2 pi fun)
    V(VINT)     = V(VCM) + V(X)

so that

    V(X)(s) = -a0 (V(SUM) - V(VCM)) / (1 + s a0/(2 pi fun))

The summing node obeys

    Cint d(V(SUM) - V(VINT))/dt = (V(VIN) - V(SUM))/Rin + sum over i of (V(D[i]) - V(SUM))/Rleg

The amplifier has no DC feedback, so the operating point alone would place VINT hundreds of
volts from VCM. SUM is therefore held at VCM for the operating point (`.ic`), which starts the
run with VINT = VCM and Cint empty. The D outputs start near mid-rail and settle on the first
edge of their phases.

With zero mean input, the loop asks a mean ones density of

    density = 1/2 - mean(VIN - VCM) Rleg / (K Rin VDD),   K = 8

and the tone of the bits is inverted against the input, with an amplitude of A Rleg/(K Rin VDD)
(0.2506 at the defaults).

## 4. Running

`make loop-check` runs the deck at the eight tone phases 0, 45, ..., 315 degrees, each in its
own folder build/loop_check/phaseN/, and then converts each run into an edge record with
`cotilo post edges`. Only the make variables that are set change the deck, so a run at the
defaults takes its values from the deck alone. Each folder holds the following files.

| file | contents |
|---|---|
| loop_check.sp | the deck with the kit's models, the comparator and the run's parameters |
| ngspice.log | ngspice's output |
| results.txt | `key = value` lines printed by the deck |
| time.txt | wall, user and system time of ngspice |
| loop.txt | wrdata of cko (v(p0)) and v(d0) to v(d7) over the whole run, one time column |
| loop.edges | the edge record of `cotilo post edges` |

results.txt gives start_s (the first recorded rising edge of P[0]), vint_max_v, vint_min_v and
swing_mv over the recorded periods, and the threshold, rate, tone bin, length and input of the
run, which the conversion reads back. A run counts only when every figure is printed.

benches/loop_bits.py checks the bits of a run folder without the Rust code. It reads D[i] half
a period after the edge of P[i] and orders the bits of each period from D[0] to D[7], giving a
bitstream of 8 x words bits. The SNDR is taken from its FFT, coherent and without a window, over
the in-band bins 1 to words/16 with DC and the tone bin left out of the noise. The script also
gives the delay from each phase edge to the change of its D, both at VDD/2.

## 5. Results

The figures were made at commit c8ea89f on 2026-12-23, on four cores of an 8-core machine. The
short run was

    taskset -c 4-7 make LOOP_DIR=build/loop_short WORDS=32 BIN=1 build/loop_short/phase0/results.txt

with the tone at bin 1 (1.5625 MHz), so that the 32 words hold one cycle. The eight runs at the
defaults were made four at a time, and took 1,008 s of wall time together:

    taskset -c 4-7 make -j4 -k build/loop_check/phase{0,45,90,135,180,225,270,315}/results.txt
    python3 benches/loop_bits.py build/loop_check/phase*

`make loop-check` then stopped at the conversion, because `cotilo post edges` was not built
yet at that commit. The deck was then given a column named cko for the converter and one more
period at the end, so that the last word has both capture edges (commit ba017a8), and the eight
runs were made again with it on 2026-12-23. Their swings and the SNDR that `cotilo post fft`
reads from their records equal the figures below, because the extra period only follows the
recorded words. `make loop-cases` copied them to tests/cases/loop_check_tt_phaseN.*, where the
loop model is checked against them ("KD1S loop study", section 6).

### 5.1 Short run

The short run kept VINT between 0.288 V and 0.866 V (578 mV of swing). Its 256 bits have a
density of 0.5000, and the density of each word follows the input with a correlation of -0.55.
The tone of the bits lies at -178.0 degrees against the input, with an amplitude of 0.2553.
The D outputs change a median 0.88 ns after a rising phase edge when they rise and 1.12 ns when
they fall. The run took 52.8 s of wall time for 1.121 us.

The same deck without `.options klu` took 64.2 s for the same bits, run at the same time on
another core, so KLU saves 18 %. ngspice 45 reports "Using KLU as Direct Linear Solver".

### 5.2 Eight tone phases

Each run simulates 10.721 us. The table gives the swing of VINT over the recorded periods, the
cost of each run and the figures of benches/loop_bits.py. CPU time is user plus system time.

| phase (deg) | swing (mV) | VINT max (V) | VINT min (V) | wall (s) | CPU (s) | wall per us (s) | CPU per us (s) | density | SNDR (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 612.1 | 0.9071 | 0.2950 | 513.0 | 509.3 | 47.8 | 47.5 | 0.49927 | 30.25 |
| 45 | 604.6 | 0.9071 | 0.3025 | 512.9 | 509.1 | 47.8 | 47.5 | 0.50024 | 35.79 |
| 90 | 611.7 | 0.9011 | 0.2893 | 500.4 | 496.1 | 46.7 | 46.3 | 0.50000 | 36.62 |
| 135 | 599.0 | 0.9090 | 0.3100 | 498.1 | 493.9 | 46.5 | 46.1 | 0.50024 | 35.31 |
| 180 | 606.9 | 0.9030 | 0.2961 | 499.7 | 493.7 | 46.6 | 46.0 | 0.50049 | 32.70 |
| 225 | 624.8 | 0.9073 | 0.2825 | 493.0 | 487.1 | 46.0 | 45.4 | 0.50098 | 27.12 |
| 270 | 595.9 | 0.8994 | 0.3035 | 495.3 | 487.4 | 46.2 | 45.5 | 0.50049 | 32.15 |
| 315 | 616.4 | 0.9040 | 0.2876 | 487.4 | 480.4 | 45.5 | 44.8 | 0.50024 | 36.03 |

No run failed, and no log holds an error or a warning. The mean SNDR of the eight phases is
33.25 dB, with a spread from 27.12 dB to 36.62 dB. The density asked by the input is 0.50000
in every run, and the densities lie within 4 bits of 4,096 of it. In every run the tone of the
bits lies between -179.5 and -179.0 degrees against the input, with an amplitude of 0.2526 to
0.2546, and the density of each word follows the input with a correlation of -0.536 to -0.544,
so the feedback has the sign that the circuit intends. The median delay from phase edge to D
is 0.88 ns to 0.89 ns for a rise and 1.12 ns for a fall in every run, with the longest at
2.32 ns.
