# Sizing of the KD1S modulator

## 1. Flow

`cotilo size` reads the design file and the kit's tables and sets every size that an equation
decides. The design file (`designs/kd1s_k8.toml`) holds the specification's K, fs, OSR, supply
range and temperatures, the sizes that no equation sets and the targets of the sizing. The gm/ID
tables and the resistance tables come from `cotilo tables`, and the matching constants from
`make matching` ("Comparator offset model", section 3). The outputs are listed below.

| file | contents |
|---|---|
| build/kd1s/sizing.toml | every chosen size and its figure of merit, read by `cotilo netlist` and `cotilo predict` |
| build/kd1s/sizes.tcl | the sizes for the Magic cell scripts |
| build/kd1s/sizing.md | the sizing report: each chosen value, the equation that chose it, and the predictions |

`cotilo predict` prints, at the three corners of the specification, the VCO frequency at
Vctl = 0.3 V and at VDD, the Vctl that gives 50 MHz, the peak-to-peak swing of VINT at -6 dBFS,
the SNDR of the loop model and the comparator's offset sigma. `make` runs both. The figures in
this document were made by `make sizes predict`, at commit ef8b939 on 2026-12-23 for section 3
and at commit 5356d54 on 2026-12-24 for sections 2, 4, 5 and 6, after the comparator was
redrawn for its offset at ff, 1.0 V, 125 C ("kd1s_comp: clocked comparator", section 1).

## 2. Comparator

The input finger width is the least whose Pelgrom sigma meets the design's target at each
corner of the specification and at ff with the lowest supply and the highest temperature
(ff, 1.0 V, 125 C), rounded up to 0.01 um. The model and its comparison with Monte Carlo runs
are in "Comparator offset model". At ff, 1.0 V, 125 C the input stage gives the latch the least
gain, so that point sets the width. The model reads the extracted sigma there 1.4 to 1.8 times
low (4.80 mV predicted against 6.93 mV over 200 samples and 8.74 mV over the first 40, those of
the offset row), so the target of 4.8 mV aims at 7 mV to 9 mV, under the specification's 10 mV. The
other devices of the comparator are set in the design file from decision-time and offset runs
("kd1s_comp: clocked comparator", sections 3 and 8).

| value | chosen |
|---|---|
| input finger | W = 15.92 um, L = 0.35 um, 8 fingers a side |
| predicted sigma | 3.12 mV at tt, 3.58 mV at ss, 2.80 mV at ff, 4.80 mV at ff, 1.0 V, 125 C |

## 3. V-to-I stage and ring

The native follower (nfet_03v3_nvt, drain at VDD, gate at Vctl) drives R from its source into
an NMOS diode (nfet_01v8_lvt), whose current is mirrored to the ring. The stage current solves

    I = (Vctl - VTH) / R,    VTH = VGS,nvt(I, VSB = Vs, VDS = VDD - Vs) + VGS,n(I)

with both gate voltages from the gm/ID tables at the corner and temperature. Near Vctl = VDD
the follower enters triode, and the current is bounded by

    I <= (VDD - VDS,nvt - VGS,n(I)) / R

where VDS,nvt is the follower's saturation voltage. The lesser of the two is taken. The linear
branch also stops where the follower's VDS falls to 50 mV, the least of the tables.

The ring of K/2 non-overlap stages with a crossover runs K starved delays a period. Each delay
charges the stage load C to a fraction x of VDD with the mirrored current M I, so

    f = M I / (K C x VDD)

The load C is an estimate of one starved stage (30 fF, x = 0.5) until the clock cells are
drawn, and the NAND delay is not included, which makes the predicted frequency high, most of
all at ss, 1.0 V, -40 C.

Row 2 needs f at Vctl = VDD above 50 MHz and f at 0.3 V below it at every corner, supply and
temperature. Because f is proportional to I/VDD, the sizing takes the least I/VDD at
Vctl = VDD and the greatest at 0.3 V over the five process corners, the three temperatures,
both supply limits and the three resistor corners (90 conditions), and calls their ratio the
window. The resistor is the longest of the tried lengths whose window reaches the design's
4.0, found by bisection, and M puts 50 MHz at the geometric middle of the window. Where the
current at 0.3 V lies below the least the tables hold, that least current is used as its
bound.

| value | chosen |
|---|---|
| native follower | W = 5 um, L = 0.9 um, one finger |
| NMOS diode | W = 2 um, L = 1 um, one finger |
| resistor | W = 0.69 um, L = 5 um, 15.77 kOhm at the nominal corner |
| mirror ratio | 3 |
| window | 4.2, least at VDD at fs, 1.0 V, -40 C, R high; greatest at 0.3 V at sf, 1.0 V, 125 C, R low |
| margins | f(VDD) at least 1.78 x 50 MHz, f(0.3 V) at most 50 MHz / 2.35 |

The corners are the kit's section names. By its parameters the fs section holds the slowest
nfet and native device and the sf section the fastest, against the library's header text
("gm/ID tables", section 1), which places the ends of the window at fs and sf rather than at ss
and ff.

With the short resistor the follower stays in saturation at Vctl = VDD at ss, 1.0 V, -40 C
(4.59 uA on the linear branch against a ceiling of 10.8 uA at the nominal resistor), so the
ceiling does not set vco_high. It binds only with long resistors, as in the triode cases
below.

The stage current was compared with ngspice operating points of the same stage
(`cargo test --release --test sizing_kit`). The table below gives the cases.

| corner | VDD (V) | T (C) | Vctl (V) | resistor (um) | predicted (uA) | ngspice (uA) | error |
|---|---|---|---|---|---|---|---|
| ss | 1.0 | -40 | 1.0 | 5 | 4.592 | 4.603 | -0.24 % |
| ss | 1.0 | -40 | 1.0 | 20 (triode) | 5.118 | 5.201 | -1.60 % |
| ss | 1.0 | -40 | 0.8 | 20 | 3.270 | 3.276 | -0.16 % |
| ff | 1.0 | 125 | 0.3 | 5 | 0.616 | 0.617 | -0.15 % |
| ff | 1.4 | -40 | 1.4 | 5 | 20.28 | 20.31 | -0.13 % |
| tt | 1.2 | 27 | 0.7 | 5 | 2.328 | 2.330 | -0.08 % |
| tt | 1.2 | 27 | 1.2 | 5 | 13.35 | 13.37 | -0.15 % |
| tt | 1.2 | 27 | 1.2 | 20 (triode) | 8.849 | 9.371 | -5.57 % |

The triode cases use a follower of four fingers at L = 0.5 um and a diode of two fingers at
L = 0.5 um, whose follower reaches VDS of about 14 mV in ngspice, below the tables. The
largest error, -5.6 %, comes from that floor.

The resistor of res_xhigh_po has no temperature coefficient in ngspice (design review, finding
W2), so the window covers only its process corners. A follower at L = 0.5 um leaves a window
of at most 2.83 (finding W4).

## 4. Integrator

Each decision drives its 8R leg for one phase interval, from the phase edge two intervals after
its sampling edge, and the leg floats otherwise ("KD1S loop study", section 4). Rin is then
8R, so full scale stays VCM plus or minus VDD/2.

The comparators see only the sign of VINT - VCM, so RC is sized from the swing. `cotilo size`
runs the loop model (`sizing::loop`) at ss, 1.0 V, -40 C with the extracted comparator's
decision-time law and the amplifier targets of the design file (DC gain 100, unity-gain
frequency 500 MHz, 0.2 V of headroom at each rail), over 16 tone phases of 1,024 words at the
tone rule. RC is corrected until the largest peak-to-peak swing of VINT at -6 dBFS is 0.6 of
the amplifier's linear range (360 mV of 0.6 V). R is the least that keeps the mean current of
the resistors at 1.2 V (each leg carries VDD/2 over K R for an eighth of the time, and Rin the
tone) within 100 uA and Cint within 1,500 um2 of MIM, whose capacitance per area is read from
the kit's nominal parameters (2 fF/um2). Cint binds.

| value | chosen |
|---|---|
| RC | 3.86 ns |
| R | 1.3 kOhm |
| Rin, feedback leg | 10.4 kOhm each |
| Cint | 2.971 pF, 1,485 um2 |
| resistor current at 1.2 V | 76.1 uA |
| swing at ss, 1.0 V, -40 C | 359.5 mV peak to peak |

`sizing::swing` keeps the held loop's swing with no delay as a closed-form check of the model
(VDD T / (4 RC) at zero input).

## 5. Comparator and phase targets

The loop sets two targets for the cells still to be drawn ("KD1S loop study", sections 8.3 and
8.4). The comparator's decision time at each condition of its law is the largest scale of the
extracted law at which the share of runs below 35 dB at 256 words (every odd prime bin, 8 tone
phases, 8 offset draws of 6.72 mV sigma, section 6) stays within one point of
that of instant decisions. The search stops at a scale of 4. Each time is then held at or
below the design's ceiling (`[decision_ceiling]` of designs/kd1s_k8.toml, the rows of commit
32424f3), so that a new comparator or law may tighten a row and never loosen it. The targets
are also own rows of the specification on the comparator's comp_law bench ("kd1s_comp: clocked
comparator", section 6.1).
The spacing tolerance of the pulse-forming phase edges is the largest error of a fixed list
(0 to 200 ps) whose median SNDR at 1,024 words stays within 1 dB of equal spacing, at ss, 1.0 V,
-40 C.

| condition | law scale | 1 mV, fall / rise (ns) | 300 mV, fall / rise (ns) | held at the ceiling |
|---|---|---|---|---|
| tt | 4 | 7.068 / 6.491 | 3.562 / 3.761 | both 300 mV times |
| ss | 1.859 | 6.170 / 5.207 | 3.013 / 2.932 | all four |
| ff | 4 | 3.956 / 3.711 | 2.061 / 2.170 | both 300 mV times |
| ss, 1.0 V, -40 C | 1.422 | 6.020 / 5.420 | 2.638 / 4.331 | both 300 mV times |

The 300 mV times are held at every condition, because they are a larger share of the 1 mV
times in the present law than in the law behind the ceiling, so the scaled law passes the
ceiling there first. The pulse-forming edges may be spaced
unevenly by up to 200 ps.

## 6. Predictions

The predictions at the corners of the specification are listed below. The swing is the median
over the tone's phases and is the figure that proof_swing will hold against the fft bench. The
SNDR is the median and the least over 128 tone phases of the CI record (256 words, bin 5), and
over 32 phases of 2,048 words (bin 41), in the loop model with the extracted comparator's
decision-time law of each corner ("KD1S loop study", section 1). The share below 35 dB counts
16 tone phases and 8 offset draws at bin 5.

| corner | VDD (V) | T (C) | R | f at 0.3 V (MHz) | f at VDD (MHz) | Vctl for 50 MHz (V) | swing p-p (mV) | SNDR, 256 words (dB) | SNDR, 2,048 words (dB) | below 35 dB | offset sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | nom | 1.1 | 278.0 | 0.705 | 429 | 41.8 / 26.8 | 41.0 / 37.1 | 39.1 % | 3.12 |
| ss | 1.0 | 125 | high | 5.7 | 205.0 | 0.608 | 358 | 41.7 / 26.8 | 40.9 / 37.1 | 35.2 % | 3.58 |
| ff | 1.4 | -40 | low | 0.2 | 400.1 | 0.758 | 501 | 41.8 / 26.8 | 41.0 / 37.1 | 34.4 % | 2.80 |

The median is 41.7 to 41.8 dB at 256 words at all three corners. With offset draws of 6.72 mV
sigma 34 % to 39 % of runs read below 35 dB, so a landing fails Row 1 at one corner or more with
a chance of 74.1 % on a sound design. Each share is of 128 runs, with a standard error of about
4 points. The offset sigma of the loop model's draws stays at 6.72 mV, the extracted sigma at tt
of the cell before this one, which lies between the present cell's figures at tt and at ff,
1.0 V, 125 C ("kd1s_comp: clocked comparator", section 5). The table was printed by
`make predict` at commit 5356d54 on 2026-12-24.
