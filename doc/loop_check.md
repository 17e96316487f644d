# Loop check bench

## 1. Circuit

benches/loop_check.sp closes the KD1S loop in ngspice around eight kd1s_comp comparators, from
the schematic netlist or from the extracted layout. It is a study bench for the time-step model
of the loop, so its sources, resistors and amplifier are ideal and it is never signed off. The
input VIN reaches the summing node SUM through Rin. Each comparator output D[i] (0 or VDD)
returns to SUM through its own leg of 8R, and Cint closes the amplifier from SUM to its output
VINT. Comparator i compares VINT with VCM on the rising edge of its phase P[i] and holds D[i]
for one period. D[i] is high when VINT is above VCM, which drives current into SUM and pulls
VINT down, because the amplifier inverts. This held timing is the default. Section 6 describes
the return-to-zero timing, in which a latch retimes each decision and its leg conducts for part
of the period only.

The phases are ideal pulses from 0 to VDD at fs = 50 MHz with 50 ps edges. P[i] rises
i x 2.5 ns after P[0], and P[0] first rises at 1 ns. Each phase is high for 9.95 ns between the
ends of its edges, which is 10 ns at VDD/2. The comparator's clock of the edge record (CKO) is
P[0] itself, with no buffer delay.

The bench runs at tt, 27 C and VDD = 1.2 V unless the make variables of sections 2 and 6.2
say otherwise, with VCM = VDD/2 from an ideal source and one ngspice thread. The input is

    VIN = VCM + A sin(2 pi fin t + phase),   A = 10^(-6/20) VDD/2,   fin = bin fs / words

where t is the simulation time. The loop runs 24 periods to settle and then `words` recorded
periods. The record starts at the 25th rising edge of P[0] at VDD/2 (481.025 ns) and the run
ends `words` periods later. The parameter step (100 ps) is both the step and the maximum step of
the transient. The largest step that keeps the bits of a 10 ps run is given in "Simulation and
CI budget", section 5.

## 2. Parameters

Every parameter is a `.param` of the deck. The table gives the defaults and the make variables
that override them.

| parameter | default | make variable | use |
|---|---|---|---|
| vdd | 1.2 V | VDD | supply, phase and D levels (VCM = VDD/2) |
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
| step | 100 ps | STEP | step and maximum step of the transient |
| rz | 0 | TIMING=rz | 1 selects the return-to-zero timing (section 6) |
| delay | 3 | DELAY | phase intervals from P[i] to the latch edge of path i |
| width | 1 | WIDTH | phase intervals for which a leg conducts, 1 to 7 |

The model corner, the temperature and the comparator netlist are not parameters. They are set
by CORNER, TEMP and COMP, which section 6.2 lists.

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
`cotilo post edges`. The frame of the record is opened a quarter period before start_s, so
that period 0 starts at the first recorded edge of P[0] however start_s was rounded. Only the make variables that are set change the deck, so a run at the
defaults takes its values from the deck alone. Each folder holds the following files.

| file | contents |
|---|---|
| loop_check.sp | the deck with the kit's models, the comparator and the run's parameters |
| ngspice.log | ngspice's output |
| results.txt | `key = value` lines printed by the deck |
| time.txt | wall, user and system time of ngspice |
| loop.txt | wrdata of cko (v(p0)) and v(d0) to v(d7) over the whole run, one time column |
| loop.edges | the edge record of `cotilo post edges` |
| comp.txt | wrdata of v(p0) and the comparator outputs v(c0) to v(c7), return-to-zero runs only |
| comp.edges | the edge record of comp.txt in the frame of loop.edges, return-to-zero runs only |

results.txt gives start_s (the first recorded rising edge of P[0]), vint_max_v, vint_min_v and
swing_mv over the recorded periods, the threshold, rate, tone bin, length and input of the
run, which the conversion reads back, and the transient step (step_s). A run counts only when
every figure is printed.

benches/loop_bits.py checks the bits of a run folder without the Rust code. It reads D[i] half
a period after the edge of P[i] and orders the bits of each period from D[0] to D[7], giving a
bitstream of 8 x words bits. The SNDR is taken from its FFT, coherent and without a window, over
the in-band bins 1 to words/16 with DC and the tone bin left out of the noise. The script also
gives the delay from each phase edge to the change of its D, both at VDD/2, and from the same
edge to the change of the comparator output when the folder holds comp.txt. For a
return-to-zero run it also counts the late decisions, the changes of C[i] that come more than
delay_phases x T/8 after the edge of P[i] and so miss the retiming latch (section 6.1). Each
change is given to the last edge of its phase at or before it, and only the changes of the
recorded words count. The share is taken over words x 8 decisions. With `--reference FOLDER`
ahead of the run folders, the script also frames the words of each loop.edges as `cotilo post
fft` does and counts the bits that equal those of the reference run, which is how a transient
step is judged ("Simulation and CI budget", section 5).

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

## 6. Return-to-zero timing

### 6.1 Circuit

In the return-to-zero timing each comparator drives its own net C[i], and a retiming latch
sits between the comparator and its leg. The latch of path i samples C[i] on the rising edge of
P[(i + delay) mod 8], which comes `delay` phase intervals after P[i], and holds the level on
D[i] (0 or VDD) for one period. The leg of 8R runs from D[i] to SUM through an ideal switch,
which is closed from that same edge for `width` phase intervals and open otherwise. Rin is
8R/width, so the full scale stays at VCM +/- VDD/2, and with width 1 Rin equals the leg
resistance. The feedback has the sense of the held timing, so a high D[i] pulls VINT down.

The recorded D ports are the latch outputs, and CKO is still P[0]. The amplifier, the input,
the phases, the settling and the record are those of the held timing.

Each path has a pulse source W[i] with the edges of the phases. It rises with P[(i + delay)
mod 8] and is high for width x 2.5 ns at VDD/2. W[i] clocks the latch and closes the switch.
The parts are given in the table below.

| part | model | values |
|---|---|---|
| latch | XSPICE d_dff, data and clock through adc_bridge at VDD/2 | 1 ps clock, output and bridge delays |
| latch output | XSPICE dac_bridge | 0 or VDD, 10 ps ramps |
| leg switch | sw, controlled by W[i] | Ron = 1 ohm, Roff = 1e12 ohm, threshold VDD/2, no hysteresis |

D[i] crosses VDD/2 8 to 9 ps after W[i] does, which is 7.508 to 7.509 ns after P[i] at
delay 3. The first 9 ps of each window therefore still carry the previous bit of the path. The
XSPICE default delays of 1 ns would have made this a whole ns. The comparator outputs C[i]
drive only the bridge, which draws no current, whereas in the held timing each drives its leg.

At delay 3 and width 1 the windows of the eight legs follow one another without gap or
overlap. The table below gives the latch edge and the window of each path at these values,
counted from the rising edge of P[0] that starts the period of the decision.

| path | latch edge | window (ns) |
|---|---|---|
| 0 | P[3] | 7.5 to 10.0 |
| 1 | P[4] | 10.0 to 12.5 |
| 2 | P[5] | 12.5 to 15.0 |
| 3 | P[6] | 15.0 to 17.5 |
| 4 | P[7] | 17.5 to 20.0 |
| 5 | P[0] | 20.0 to 22.5 |
| 6 | P[1] | 22.5 to 25.0 |
| 7 | P[2] | 25.0 to 27.5 |

The edge record frames the latch outputs as it frames the comparators of the held timing
("Bitstream analysis", section 4). D[3] and D[7] change 5 ns before their capture edges, and D[0]
and D[4] 7.5 ns after the capture edges of the previous word, so at delay 3 the least setup is
4.99 ns and the least hold 7.51 ns.

### 6.2 Running

The timing is selected with make variables, and so are the corner, the temperature and the
comparator netlist, which are lines of the deck rather than parameters. The table below lists
them.

| make variable | deck parameter or line | values |
|---|---|---|
| TIMING | rz | held (default) or rz |
| DELAY | delay | phase intervals, default 3 |
| WIDTH | width | 1 to 7 phase intervals, default 1 |
| CORNER | section of the `.lib` line | tt (default), ss or ff |
| TEMP | `.temp` | degrees C, default 27 |
| COMP | `.include` of kd1s_comp | schematic (cells/kd1s_comp.spice, default) or extracted (build/extracted/kd1s_comp.spice) |

With TIMING=rz the deck sets Rin to RLEG/WIDTH itself. make stops when RIN is given with
TIMING=rz, when DELAY or WIDTH is given without it, and when TIMING, CORNER or COMP has another
value. VDD and STEP (section 2) act on both timings.

The deck cannot choose its circuit with `.if`. ngspice keeps every model of the kit when a deck
holds `.if`, and the tt section of sky130.lib.spice then fails on model parameters that it never
defines (rrdl, rcrdlcon, cp1f and others). TIMING=rz therefore edits the text of each run's
deck. It comments out the held comparators, Rin and legs with `*held` and takes in the lines
marked `*rz`. Setting rz = 1 in the deck by hand does neither.

A return-to-zero run also writes comp.txt and three more lines to results.txt (rz = 1,
delay_phases and width_phases). benches/loop_bits.py takes the gain of the legs from them.

With TIMING=rz, `make loop-check` also converts each comp.txt into comp.edges with the frame
of loop.edges. `cotilo post edges` reads only the columns cko and d0 to d7, so the rule renames
c0 to c7 to d0 to d7 as it pipes the file in. The d signals of comp.edges are therefore the
comparator outputs C[i], and the command in its first line reads from /dev/stdin. A
return-to-zero run without comp.txt stops make. `make loop-cases` copies comp.edges to
tests/cases/CASE_phaseN.comp.edges for every run whose results.txt holds rz = 1, and stops
when it is missing.
With Rin = 8R/width the density that the input asks is

    density = 1/2 - mean(VIN - VCM) Rleg / (width Rin VDD) = 1/2 - mean(VIN - VCM) / VDD

and the tone of the bits has an amplitude of A/VDD (0.2506).

### 6.3 Results

The figures were made at commit 88b131c on 2026-12-23, on two cores of an 8-core machine, with
the loop of the time-step model: Rleg = 16 kOhm (R = 2 kOhm), Rin = 16 kOhm, Cint = 2.5 pF
(R Cint = 5 ns), a0 = 100 and fun = 500 MHz, at delay 3 and width 1. Each run simulates the
settling, the record and the extra period, 10.741 us at 512 words.

#### 6.3.1 Short run

The short run was

    taskset -c 2,3 make LOOP_DIR=build/loop_rz_short TIMING=rz RLEG=16k A0=100 FUN=500meg \
      WORDS=32 BIN=1 build/loop_rz_short/phase0/loop.edges

with the tone at bin 1. The loop stayed stable, with VINT between 0.401 V and 0.811 V (410 mV
of swing). Its 256 bits have a density of 0.4961, one bit from the 0.5000 that the input asks,
and the density of each word follows the input with a correlation of -0.60. The tone of the
bits lies at +179.8 degrees against the input, with an amplitude of 0.2423, so a high D still
pulls VINT down. The comparator outputs change a median 0.90 ns after their phase edge when
they rise and 1.18 ns when they fall, with the longest at 1.86 ns, and the latch outputs
7.508 to 7.509 ns after it. The run took 107.7 s of wall time for 1.141 us.

The held short run of section 5.1 was repeated at the same commit and gave the same VINT
extremes (0.287695 V and 0.865588 V) and the same figures of benches/loop_bits.py, in 56.3 s.

#### 6.3.2 Eight tone phases

The eight runs were made two at a time, and took 4,126 s of wall time together:

    taskset -c 2,3 make -j2 -k LOOP_DIR=build/loop_rz TIMING=rz RLEG=16k A0=100 FUN=500meg loop-check
    python3 benches/loop_bits.py build/loop_rz/phase*
    target/release/cotilo post fft --record build/loop_rz/phaseN/loop.edges

No run failed, and no log holds an error or a warning. The records were converted again with
the conversion rule that opens the frame a quarter period early (section 4). With the rule of
commit 88b131c, `cotilo post fft` refused the records of 90, 180 and 270 degrees as one word
short, because their first CKO edge fell a few attoseconds before the printed start_s. The
other five records kept the same figures.

The table gives the swing of VINT over the recorded periods and the cost of each run. CPU time
is user plus system time.

| phase (deg) | swing (mV) | VINT max (V) | VINT min (V) | wall (s) | CPU (s) | wall per us (s) | CPU per us (s) |
|---|---|---|---|---|---|---|---|
| 0 | 423.9 | 0.8109 | 0.3870 | 1079.8 | 1068.7 | 100.5 | 99.5 |
| 45 | 426.9 | 0.8131 | 0.3863 | 1020.3 | 1010.6 | 95.0 | 94.1 |
| 90 | 427.3 | 0.8139 | 0.3866 | 1017.4 | 1015.7 | 94.7 | 94.6 |
| 135 | 427.1 | 0.8133 | 0.3862 | 971.0 | 970.8 | 90.4 | 90.4 |
| 180 | 424.5 | 0.8132 | 0.3887 | 970.2 | 970.0 | 90.3 | 90.3 |
| 225 | 424.9 | 0.8128 | 0.3879 | 989.9 | 989.8 | 92.2 | 92.2 |
| 270 | 424.0 | 0.8122 | 0.3883 | 1080.5 | 1080.2 | 100.6 | 100.6 |
| 315 | 424.9 | 0.8123 | 0.3874 | 1084.5 | 1084.4 | 101.0 | 101.0 |

A run costs about twice a held run per simulated us (section 5.2). The table below gives the
figures of `cotilo post fft` for each record.

| phase (deg) | sndr_db | sum_sndr_db | setup_ns | hold_ns | late_decisions |
|---|---|---|---|---|---|
| 0 | 36.74 | 30.88 | 4.990 | 7.508 | 0 |
| 45 | 32.51 | 28.59 | 4.990 | 7.508 | 0 |
| 90 | 40.15 | 33.48 | 4.990 | 7.508 | 0 |
| 135 | 39.35 | 30.91 | 4.990 | 7.508 | 0 |
| 180 | 32.17 | 29.70 | 4.990 | 7.508 | 0 |
| 225 | 36.11 | 32.29 | 4.990 | 7.508 | 0 |
| 270 | 39.04 | 31.82 | 4.990 | 7.508 | 0 |
| 315 | 29.02 | 27.29 | 4.990 | 7.508 | 0 |
| mean | 35.64 | 30.62 | 4.990 | 7.508 | 0 |

The SNDR spreads from 29.02 dB to 40.15 dB over the eight phases, and benches/loop_bits.py
finds the same SNDR in every run to 0.01 dB. The densities lie within 3 bits of 4,096 of the
0.50000 that the input asks. In every run the tone of the bits lies within 0.2 degrees of
opposition to the input, with an amplitude of 0.2482 to 0.2505, and the density of each word
follows the input with a correlation of -0.566 to -0.585. The comparator outputs change a
median 0.90 ns after their phase edge when they rise and 1.18 ns when they fall, with the
longest at 2.41 ns, and the latch outputs 7.508 to 7.509 ns after it.

The records and the results of the runs, with the deck's Cint and amplifier lines, are kept as
test cases by `make loop-cases CASE=loop_rz_tt` (tests/cases/loop_rz_tt_phaseN.edges and .txt),
where the loop model is checked against them ("KD1S loop study", section 6).

### 6.4 Delay of two intervals at ss, 1.0 V, -40 C

The rz:2:1 timing was run at ss, 1.0 V and -40 C with the loop that `cotilo size` gives for
it: Rleg = Rin = 9.6 kOhm (R = 1.2 kOhm), Cint = 2.973 pF (R Cint = 3.57 ns), a0 = 100 and
fun = 500 MHz, with 512 words at bin 7. The figures were made at commit da6e2aa on 2026-12-23.
Each run simulates 10.741 us.

#### 6.4.1 Extracted comparator

The eight runs were made four at a time on four cores of an 8-core machine, and took 3,346 s of
wall time together:

    make -j4 -k LOOP_DIR=build/loop_rz2_ext COMP=extracted TIMING=rz DELAY=2 CORNER=ss TEMP=-40 \
      VDD=1.0 RLEG=9.6k CINT=2.973p A0=100 FUN=500meg loop-check
    python3 benches/loop_bits.py build/loop_rz2_ext/phase*
    target/release/cotilo post fft --record build/loop_rz2_ext/phaseN/loop.edges

No run failed, and no log holds an error or a warning. The runs at 180 to 315 degrees shared
the machine with other work (load average near 14) and used about 30 % more CPU time than the
first four for the same simulation, so the first four give the rate, about 90 core-s per
simulated us. The table gives the swing of VINT over the recorded periods and the cost of each
run. CPU time is user plus system time.

| phase (deg) | swing (mV) | VINT max (V) | VINT min (V) | wall (s) | CPU (s) | wall per us (s) | CPU per us (s) |
|---|---|---|---|---|---|---|---|
| 0 | 302.5 | 0.6491 | 0.3466 | 1188.7 | 960.9 | 110.7 | 89.5 |
| 45 | 303.5 | 0.6534 | 0.3499 | 1227.8 | 967.8 | 114.3 | 90.1 |
| 90 | 299.6 | 0.6526 | 0.3530 | 1240.2 | 978.9 | 115.5 | 91.1 |
| 135 | 302.5 | 0.6535 | 0.3510 | 1173.6 | 949.2 | 109.3 | 88.4 |
| 180 | 303.8 | 0.6473 | 0.3435 | 2169.9 | 1251.2 | 202.0 | 116.5 |
| 225 | 308.9 | 0.6537 | 0.3449 | 2204.8 | 1292.9 | 205.3 | 120.4 |
| 270 | 293.6 | 0.6459 | 0.3523 | 2118.8 | 1231.4 | 197.3 | 114.6 |
| 315 | 302.8 | 0.6509 | 0.3481 | 2103.8 | 1208.4 | 195.9 | 112.5 |

The next table gives the figures of `cotilo post fft` for each record and the late decisions
that benches/loop_bits.py counts in comp.txt (section 4), out of 4,096 decisions a run.

| phase (deg) | sndr_db | sum_sndr_db | setup_ns | hold_ns | late decisions | late share |
|---|---|---|---|---|---|---|
| 0 | 42.38 | 25.30 | 7.490 | 5.008 | 266 | 6.49 % |
| 45 | 41.66 | 24.35 | 7.490 | 5.008 | 252 | 6.15 % |
| 90 | 41.42 | 26.53 | 7.490 | 5.008 | 293 | 7.15 % |
| 135 | 34.86 | 25.44 | 7.490 | 5.008 | 265 | 6.47 % |
| 180 | 42.78 | 26.34 | 7.490 | 5.008 | 275 | 6.71 % |
| 225 | 42.37 | 26.20 | 7.490 | 5.008 | 289 | 7.06 % |
| 270 | 35.79 | 24.21 | 7.490 | 5.008 | 291 | 7.10 % |
| 315 | 42.31 | 26.42 | 7.490 | 5.008 | 272 | 6.64 % |
| mean | 40.45 | 25.60 | 7.490 | 5.008 | 275.4 | 6.72 % |

The SNDR spreads from 34.86 dB to 42.78 dB over the eight phases, and benches/loop_bits.py
finds the same SNDR in every run to 0.01 dB. The densities lie within 2 bits of 4,096 of the
0.50000 that the input asks. The tone of the bits lies within 0.5 degrees of opposition to the
input, with an amplitude of 0.2493 to 0.2501, and the density of each word follows the input
with a correlation of -0.902 to -0.915. The latch outputs change 5.008 ns to 5.010 ns after
their phase edge, so `cotilo post fft` finds no late decision among them.

The comparator outputs change a median 4.64 ns after their phase edge when they rise and
4.80 ns to 4.86 ns when they fall, with the longest at 10.80 ns. 2,203 of the 32,768 decisions
(6.72 %) came after the latch edge 5 ns after their phase edge, against 7.9 % for the extracted
comparator in the loop model at this timing ("KD1S loop study", section 3). No comparator output
changed twice within one period. The comp.edges records made from the same comp.txt files by
the rule of section 6.2 (commit 5389898) give the same counts.

#### 6.4.2 Schematic comparator

The eight runs with the schematic comparator were made in the same way, four at a time on four
cores, and took 1,994 s of wall time together:

    make -j4 -k LOOP_DIR=build/loop_rz2_sch COMP=schematic TIMING=rz DELAY=2 CORNER=ss TEMP=-40 \
      VDD=1.0 RLEG=9.6k CINT=2.973p A0=100 FUN=500meg loop-check

No run failed, and no log holds an error or a warning. The table gives the swing of VINT over
the recorded periods and the cost of each run.

| phase (deg) | swing (mV) | VINT max (V) | VINT min (V) | wall (s) | CPU (s) | wall per us (s) | CPU per us (s) |
|---|---|---|---|---|---|---|---|
| 0 | 302.9 | 0.6543 | 0.3514 | 1092.4 | 919.4 | 101.7 | 85.6 |
| 45 | 294.5 | 0.6455 | 0.3510 | 1108.9 | 938.8 | 103.2 | 87.4 |
| 90 | 298.2 | 0.6465 | 0.3483 | 1078.7 | 911.1 | 100.4 | 84.8 |
| 135 | 300.2 | 0.6508 | 0.3507 | 1101.8 | 928.1 | 102.6 | 86.4 |
| 180 | 302.6 | 0.6526 | 0.3500 | 909.2 | 867.8 | 84.7 | 80.8 |
| 225 | 302.9 | 0.6529 | 0.3500 | 872.9 | 828.7 | 81.3 | 77.2 |
| 270 | 301.4 | 0.6521 | 0.3507 | 890.6 | 850.0 | 82.9 | 79.1 |
| 315 | 300.4 | 0.6512 | 0.3507 | 884.0 | 843.8 | 82.3 | 78.6 |

The next table gives the figures of `cotilo post fft` and the late decisions of
benches/loop_bits.py, as in section 6.4.1.

| phase (deg) | sndr_db | sum_sndr_db | setup_ns | hold_ns | late decisions | late share |
|---|---|---|---|---|---|---|
| 0 | 46.55 | 32.41 | 7.490 | 5.008 | 0 | 0 % |
| 45 | 39.03 | 32.05 | 7.490 | 5.008 | 1 | 0.02 % |
| 90 | 44.19 | 31.14 | 7.490 | 5.008 | 3 | 0.07 % |
| 135 | 45.22 | 33.73 | 7.490 | 5.008 | 0 | 0 % |
| 180 | 37.19 | 31.44 | 7.490 | 5.008 | 0 | 0 % |
| 225 | 45.29 | 35.32 | 7.490 | 5.008 | 1 | 0.02 % |
| 270 | 44.66 | 34.39 | 7.490 | 5.008 | 0 | 0 % |
| 315 | 46.31 | 35.04 | 7.490 | 5.008 | 2 | 0.05 % |
| mean | 43.55 | 33.19 | 7.490 | 5.008 | 0.9 | 0.02 % |

The SNDR spreads from 37.19 dB to 46.55 dB, 3.1 dB above the extracted set in the mean, and
benches/loop_bits.py finds the same SNDR in every run to 0.01 dB. The densities lie within one
bit of 4,096 of 0.50000, the tone of the bits within 0.3 degrees of opposition to the input
with an amplitude of 0.2493 to 0.2499, and the word densities follow the input with a
correlation of -0.843 to -0.851. The comparator outputs change a median 2.72 ns after their
phase edge when they rise and 2.77 ns to 2.79 ns when they fall, with the longest at 6.53 ns,
and 7 of the 32,768 decisions (0.02 %) came after the latch edge. The comp.edges records give
the same counts.
