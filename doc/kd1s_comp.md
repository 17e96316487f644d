# kd1s_comp: clocked comparator

## 1. Circuit

kd1s_comp is the comparator of one KD1S slice. It compares VINT with VCM on each rising edge of
CK and holds the result on D until the next rising edge, so D drives its feedback leg for one
clock period. D is high when VINT is above VCM.

The comparator is a double-tail dynamic stage followed by a NAND set-reset latch. The first stage
is a PMOS input pair with a clocked PMOS tail. Its drains (di1, di2) are held at VSS while CK is
low and charge at a rate set by the input when CK rises. The second stage is a cross-coupled
latch with a clocked NMOS tail. Its outputs (on, op) are held at VDD by two PMOS switches whose
gates are di1 and di2, so the side whose di node rises first is released first and falls. The
NAND set-reset latch takes on and op directly, as active-low reset and set. While CK is low both
sit at VDD and the latch holds D, so D keeps the last decision for the whole clock period and a
decision that has not resolved by a later edge still reads the previous one.

The PMOS input pair is used because of the low-supply corner. At ss, 1.0 V and -40 C, with gate
and drain at mid-supply, an input device of W = 4.5 um and L = 0.35 um conducts 138 nA/um as a
pfet_01v8_lvt and 47 nA/um as an nfet_01v8_lvt (`make probe`, commit 44d4da2, 2026-12-22).

The cell is drawn for two conditions. Its decision time is set at ss, 1.0 V and -40 C, where
the devices are slowest, and its offset at ff, 1.0 V and 125 C, where the input stage gives the
latch the least gain, so the mismatch of the latch nfets and the switches weighs most. An
earlier cell drove the latch outputs through two inverters into a NOR set-reset latch and a
buffer, four gates between on and D, and decided a 1 mV input in 6.68 ns at ss, 1.0 V and -40 C
when extracted. The differences from it are listed below. Section 8 gives the decision-time
study behind the first, fourth and fifth.

| change | earlier cell | this cell | reason |
|---|---|---|---|
| output stage | inverters, NOR set-reset latch, buffers | NAND set-reset latch on on and op | one gate from op to D rising, two to D falling |
| switch_p | 4 fingers | 5 fingers | less mismatch of the switches and a smaller weight of the latch nfets against them at ff, 1.0 V, 125 C |
| latch_n | 1 finger, L = 1.0 um | 2 fingers, L = 0.7 um | faster regeneration from the shorter length, and twice the area for the latch's mismatch |
| clock_n | 1 finger of 1.0 um | 2 fingers of 1.5 um | ckb falls sooner, so the tail turns on and the reset turns off sooner |
| layout | VDD shields beside the latch crossings | shields removed | 2.3 fF less from each of on and op to VDD |

A NAND gate loads on and op a little differently with D high and with D low, because its PMOS
drain sits at D. The offset therefore moves towards the previous decision by a small amount
(section 5.1).

## 2. Ports

The ports are listed below in the order of the subcircuit.

| port | direction | use |
|---|---|---|
| CK | input | clock, rising edge compares |
| VINT | input | integrator output |
| VCM | input | reference, mid-supply |
| D | output | decision, high for VINT > VCM, held one period |
| VDD, VSS | supply | 1.0 V to 1.4 V |

D is held for a whole clock period. It changes once, a decision time after the rising edge of
CK, and keeps its level through CK low, because the set-reset latch holds while on and op sit at
VDD. It is not a return-to-zero output.

In the rz:2:1 timing of the loop ("KD1S loop study", section 4) the slice's retiming latch
takes D on the phase edge two intervals (5 ns at 50 MHz) after the comparator's sampling edge
and holds it until the return-to-zero driver's interval ends one interval later. The slice
must therefore capture on that edge, with its set-up time counted against the comparator's
slowest decision: 4.02 ns at 1 mV at ss, 1.0 V, -40 C on the extracted cell (section 6), which
leaves 0.98 ns. A decision that has not resolved by the edge reads the previous decision, which
is the held reading (`late_decision = "held"`) that the loop model and the margin targets
assume. D must be loaded as in the comp_law bench (20 fF) or the slice's bench must time it at
its own load.

## 3. Devices

The input finger width is set by `cotilo size` as the least whose Pelgrom sigma meets the
4.8 mV target of designs/kd1s_k8.toml at each corner of the specification and at ff, 1.0 V,
125 C ("Sizing of the KD1S modulator", section 2). The last of these sets it. The other sizes
are set in that file from decision-time runs of the schematic and offset runs of the extracted
cell. Each finger is one instance of the netlist.

| group | device | W per finger (um) | L (um) | fingers | use |
|---|---|---|---|---|---|
| clock_n, clock_p | nfet, pfet | 1.5, 2.0 | 0.15, 0.35 | 2, 1 | clock inverter (ckb) |
| tail_p | pfet | 2.0 | 0.35 | 4 | input-stage tail |
| input_p | pfet | 15.92 | 0.35 | 8 each side | input pair |
| reset_n | nfet | 1.0 | 0.15 | 1 | di1, di2 reset |
| switch_p | pfet | 2.0 | 0.35 | 5 | latch release |
| latch_tail_n | nfet | 2.0 | 0.15 | 1 | latch tail |
| latch_n | nfet | 2.0 | 0.7 | 2 | latch pull-down |
| latch_p | pfet | 2.0 | 0.35 | 1 | latch pull-up |
| nand_n | nfet | 2.0 | 0.15 | 1 | set-reset latch, series pair, the latch output at the foot |
| nand_p | pfet | 2.0 | 0.35 | 2 | set-reset latch, parallel pair |

At ff, 1.0 V, 125 C the input pair's width does little for the offset, because the latch and
switch terms are referred to the input through a gain that does not depend on it, while its
wiring on di slows the decision at ss, 1.0 V, -40 C. The switch and latch nfet areas carry the
offset instead. Longer input devices would raise the gain at ff, 1.0 V, 125 C, but their
threshold leaves the VCM-side device too little gate drive at ss, 1.0 V, -40 C. The variants
that were tried are recorded in the commit that drew this cell.

## 4. Layout

cells/kd1s_comp.tcl draws the cell in Magic with the PDK's device generators and reads every size
from build/kd1s/sizes.tcl. The cell is 18.54 um wide and 36.19 um high (671.0 um2). The input
pair is placed as eight two-finger units a side in ABBABAAB order, common-centroid, with di1, di2,
on and op wired as mirror images. The latch crossings run between the input row and the latch
rows with no VDD shield beside them, and the two NAND gates sit in the logic rows, the gate on
op under the op column and the gate on on under the on column. Well and substrate taps run
under every rail. The pins are placed so that slices abut side by side. The positions below
were read with KLayout from the GDS that `make layouts` wrote on 2026-12-24 from the sizes of
section 3 (input fingers of 15.92 um). The rails and pins above VSS move with the input
width.

| pin | layer | position (um) |
|---|---|---|
| VDD | met1 | rails at y 0.145 to 0.625 and 35.565 to 36.045, full width |
| VSS | met1 | rail at y 7.485 to 7.965, full width |
| VINT | met2 | y 31.085 to 31.365, full width |
| VCM | met2 | y 30.665 to 30.945, full width |
| CK | met3 | x 0.875 to 1.205, from the top edge |
| D | met2 | x 9.44 to 9.74, from the bottom edge |

## 5. Offset

Offset is found by benches/offset.sp, a bisection of the DC input VINT - VCM over +/-300 mV in
16 steps, one clock edge a step, for one mismatch sample a run. The table gives the figures of
the cell of section 3 (input fingers of 15.92 um). They were measured on 2026-12-24 on the tree
committed as 5356d54 by `signoff sim signoff/kd1s.toml offset --corner C [--at vdd=V --at
temp=T] --samples N` (with `--schematic` for the schematic), the first 40 samples of every
condition being those of the rows of `signoff run`. Row 4 is judged at tt and, as the own row
offset_fast_hot_low, at ff, 1.0 V, 125 C, with 40 samples each.

| condition | netlist | samples | sigma (mV) | mean (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | extracted | 40 | 4.94 | -0.34 | 15.2 |
| tt, 1.2 V, 27 C | extracted | 200 | 3.98 | 0.11 | 12.1 |
| tt, 1.2 V, 27 C | schematic | 40 | 4.00 | -0.50 | 12.5 |
| ss, 1.0 V, 125 C | extracted | 40 | 5.83 | -0.45 | 17.9 |
| ff, 1.4 V, -40 C | extracted | 40 | 4.35 | -0.11 | 13.2 |
| ff, 1.0 V, 125 C | extracted | 40 | 8.74 | -0.29 | 26.5 |
| ff, 1.0 V, 125 C | extracted | 200 | 6.93 | 0.65 | 21.4 |
| ff, 1.0 V, 125 C | schematic | 40 | 7.75 | -1.81 | 25.1 |
| ss, 1.0 V, -40 C | extracted | 40 | 9.24 | -0.88 | 28.6 |
| tt, 1.0 V, 125 C | extracted | 200 | 5.23 | 0.35 | 16.0 |

The limits are a sigma of 10 mV and a window of 30 mV. Every condition meets both. At ff,
1.0 V, 125 C the input stage gives the latch the least gain, and the sigma there is the largest
of the corners and the crossing fast and hot at low supply. The first 40 samples read above
the 200 at both conditions where both were run, by 24 % at tt and 26 % at ff, 1.0 V, 125 C.
At ss, 1.0 V, -40 C the bench converts each step on the first clock edge after a DC operating
point, which reads higher there than a comparator clocked at 50 MHz.

The model of "Comparator offset model", which `cotilo size` uses, predicts 3.12 mV at tt and
4.80 mV at ff, 1.0 V, 125 C for this cell without the wiring, and the offset_mc bench with the
wiring predicts 3.50 mV at tt against 4.82 mV from its 60 samples, 27 % low, so proof_offset
stays on the list (kd1s:spec:proof_offset, with the figures at tt, ss and ff).

With one input device shrunk to a quarter of its width (fault input_shrink), the offset window
of the extracted comparator reads -84.8 mV, and the row fails, as it must.

The bench reads a planted offset back within 1 mV and with its sign (tests/offset_bench.rs):
10 mV in series with VINT must read +10 mV, and on VCM -10 mV.

### 5.1 Hysteresis

The NAND gates of the set-reset latch load on and op a little differently with D high and with
D low, so the trip point moves with the held decision. A throwaway probe deck (not committed)
bisected the offset after a +20 mV decision and after a -20 mV decision, with no mismatch, on
2026-12-24 under signoff's corner headers on the netlists of the tree of 5356d54. The table
gives the trip points in mV.

| condition | netlist | after a high decision | after a low decision |
|---|---|---|---|
| tt, 1.2 V, 27 C | extracted | +0.27 | +0.05 |
| tt, 1.2 V, 27 C | schematic | +0.16 | -0.17 |
| ff, 1.0 V, 125 C | extracted | +1.03 | -0.52 |
| ff, 1.0 V, 125 C | schematic | +1.07 | -1.10 |

The hysteresis is small against the offset sigma and far below the swing of VINT. At ff,
1.0 V, 125 C it exceeds 1 mV, so comp_law's 1 mV fall is not decided there (section 7).

## 6. Decision time

benches/comp_time.sp gives the delay from CK to D, both at VDD/2, for an input of 1 mV, with D
loaded by 20 fF. The fall is the decision for -1 mV after a high decision, the rise the decision
for +1 mV after a low one. comp_law (section 7) repeats these two decisions on its first edges
and goes on to 300 mV.

### 6.1 Rows

The decision time is gated in CI by own rows of the specification on comp_law's figures
td_fall_1mv_ns, td_rise_1mv_ns, td_fall_300mv_ns and td_rise_300mv_ns, at tt, ss and ff and at ss
with 1.0 V and -40 C. Their limits are the targets that `cotilo size` sets from the loop model
("Sizing of the KD1S modulator", section 4): the law scaled by the largest factor at which the
share of runs below 35 dB stays within one point of that of instant decisions, and never above
the ceiling of the design file, so a new sizing may tighten a row and never loosen it. `cotilo
size` writes the rows to build/kd1s/decision_rows.toml, `make views` copies them to
signoff/kd1s_decision.toml, which signoff/kd1s.toml includes, and a rebuilt check holds the two
equal. A comparator that decides more slowly than its target at any of the four conditions
fails `signoff run`. The search for the factor stops at 4, which it reaches at tt and ff.

The table gives the limits and the extracted figures of the cell of section 3 (input fingers of
15.92 um) from `make comp-law` and `make sizes` on 2026-12-24 (tree of 5356d54), in ns, as
fall / rise.

| condition | law scale | 1 mV limit | 1 mV figure | 300 mV limit | 300 mV figure |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 4 | 7.068 / 6.491 | 1.796 / 1.705 | 3.562 / 3.761 | 0.969 / 1.088 |
| ss, 1.0 V, 125 C | 1.859 | 6.170 / 5.207 | 3.503 / 3.111 | 3.013 / 2.932 | 1.915 / 1.958 |
| ff, 1.4 V, -40 C | 4 | 3.956 / 3.711 | 1.003 / 0.972 | 2.061 / 2.170 | 0.557 / 0.623 |
| ss, 1.0 V, -40 C | 1.422 | 6.020 / 5.420 | 4.020 / 3.868 | 2.638 / 4.331 | 1.735 / 3.154 |

At the crossing ff, 1.0 V, 125 C, which no row holds, `signoff sim signoff/kd1s.toml comp_law
--corner ff --at vdd=1.0 --at temp=125` on the same tree gave a 1 mV rise of 2.287 ns and
300 mV times of 1.550 / 1.339 ns, and no 1 mV fall, because the trip point after a high decision
lies above 1 mV there (section 5.1). The list names it under cotilo:build:crossings.

### 6.2 Against the earlier cell

The earlier cell (NOR set-reset latch, commit da443d4) decided as below on its extracted
netlist, in ns, from `make comp-law` at commit 714672d. Its law scale at ss, 1.0 V, -40 C was
0.656, so it was about 1.5 times too slow there for the loop's margin; the present cell has a
scale of 1.422 there.

| condition | earlier, 1 mV | present, 1 mV | earlier, 300 mV | present, 300 mV |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 3.177 / 2.361 | 1.796 / 1.705 | 1.738 / 1.457 | 0.969 / 1.088 |
| ss, 1.0 V, 125 C | 5.902 / 4.413 | 3.503 / 3.111 | 3.356 / 2.744 | 1.915 / 1.958 |
| ff, 1.4 V, -40 C | 1.849 / 1.356 | 1.003 / 0.972 | 0.996 / 0.841 | 0.557 / 0.623 |
| ss, 1.0 V, -40 C | 6.679 / 5.421 | 4.020 / 3.868 | 3.372 / 4.473 | 1.735 / 3.154 |

At ss, 1.0 V and -40 C the present cell decides 1 mV in 4.0 ns falling and 3.9 ns rising,
under the 5 ns at which the rz:2:1 timing retimes the decision, where the earlier cell took
6.7 ns. The extracted wiring still makes it about 1.6 times slower than its schematic.

The bench reads a planted delay back (tests/comp_time_bench.rs): an ideal 1 ns line between the
comparator and D adds 1.00 ns to the fall and to the rise.

## 7. Decision-time law

benches/comp_law.sp times the decision against the input difference, with the clock, the 20 fF
load on D and the VDD/2 thresholds of comp_time. VINT - VCM steps only while CK is low, half
way between rising edges, so every edge sees a settled input. The first edge sets D high. Each
difference of 1, 3, 10, 30, 100 and 300 mV is then decided falling (-dv after a high decision)
and rising (+dv after a low one), smallest first, on thirteen edges in 265 ns. Each D crossing
is searched for only up to the next edge, so a decision that goes the wrong way voids the run.

The figures below were made by `make comp-law` on 2026-12-24 on the cell of section 3 (input
fingers of 15.92 um), from the tree committed as 5356d54. It runs `signoff sim signoff/kd1s.toml comp_law --corner C` on the extracted
and, with `--schematic`, on the schematic comparator at tt, ss and ff, and at ss with
`--at vdd=1.0 --at temp=-40` (ss_m40), two runs at a time. `cotilo law` then writes
designs/comp_law.tsv from the logs. The law of the earlier cell, measured the same way at commit
714672d, is kept as tests/cases/comp_law_da443d4.tsv for the loop cases that were recorded with
it.

The extracted comparator decides as follows (td in ns).

| condition | sense | 1 mV | 3 mV | 10 mV | 30 mV | 100 mV | 300 mV |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | fall | 1.796 | 1.604 | 1.405 | 1.248 | 1.083 | 0.969 |
| tt, 1.2 V, 27 C | rise | 1.705 | 1.492 | 1.301 | 1.176 | 1.084 | 1.088 |
| ss, 1.0 V, 125 C | fall | 3.503 | 3.126 | 2.723 | 2.405 | 2.094 | 1.915 |
| ss, 1.0 V, 125 C | rise | 3.111 | 2.744 | 2.384 | 2.138 | 1.967 | 1.958 |
| ff, 1.4 V, -40 C | fall | 1.003 | 0.902 | 0.794 | 0.709 | 0.619 | 0.557 |
| ff, 1.4 V, -40 C | rise | 0.972 | 0.855 | 0.747 | 0.676 | 0.623 | 0.623 |
| ss, 1.0 V, -40 C | fall | 4.020 | 3.810 | 3.495 | 3.006 | 2.206 | 1.735 |
| ss, 1.0 V, -40 C | rise | 3.868 | 3.661 | 3.476 | 3.305 | 3.136 | 3.154 |

The schematic comparator decides as follows (td in ns).

| condition | sense | 1 mV | 3 mV | 10 mV | 30 mV | 100 mV | 300 mV |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | fall | 1.176 | 1.039 | 0.905 | 0.806 | 0.700 | 0.631 |
| tt, 1.2 V, 27 C | rise | 1.078 | 0.949 | 0.828 | 0.752 | 0.685 | 0.668 |
| ss, 1.0 V, 125 C | fall | 2.265 | 2.014 | 1.753 | 1.554 | 1.357 | 1.253 |
| ss, 1.0 V, 125 C | rise | 1.943 | 1.725 | 1.499 | 1.347 | 1.229 | 1.196 |
| ff, 1.4 V, -40 C | fall | 0.670 | 0.596 | 0.521 | 0.466 | 0.407 | 0.369 |
| ff, 1.4 V, -40 C | rise | 0.626 | 0.554 | 0.486 | 0.442 | 0.402 | 0.392 |
| ss, 1.0 V, -40 C | fall | 2.444 | 2.299 | 2.094 | 1.783 | 1.311 | 1.042 |
| ss, 1.0 V, -40 C | rise | 2.318 | 2.209 | 2.094 | 1.971 | 1.844 | 1.883 |

The first three edges are those of comp_time. tests/decision_law.rs checks on the schematic at
tt that comp_time repeats the 1 mV figures within 1 % and, with its input raised to 300 mV,
the 300 mV figures within 2 % (section 7.3).

From 1 mV to 300 mV the extracted fall shortens by a factor of 1.8 to 2.3 at every condition.
The rise shortens by a factor of 1.6 at tt, ss and ff, but only from 3.87 ns to 3.15 ns at ss,
1.0 V, -40 C, where the rise is held back by the VCM-side input device (about 0.5 V of gate
drive), so most of it does not depend on the input. The extracted comparator is 1.5 to 1.7
times slower than the schematic.

### 7.1 Fit

Each sense is fitted by least squares over the six points to

    td = t1 - slope * ln(|dv| / 1 mV)

The table gives the fits that designs/comp_law.tsv holds, with the largest residual and the
largest residual as a share of the measured td.

| condition | netlist | sense | t1 (ns) | slope (ns) | largest residual (ns) | share of td |
|---|---|---|---|---|---|---|
| tt | extracted | fall | 1.767 | 0.146 | 0.035 | 3.6 % |
| tt | extracted | rise | 1.623 | 0.110 | 0.095 | 8.8 % |
| ss | extracted | fall | 3.435 | 0.283 | 0.094 | 4.9 % |
| ss | extracted | rise | 2.977 | 0.208 | 0.167 | 8.5 % |
| ff | extracted | fall | 0.989 | 0.079 | 0.018 | 3.3 % |
| ff | extracted | rise | 0.928 | 0.063 | 0.052 | 8.4 % |
| ss_m40 | extracted | fall | 4.234 | 0.417 | 0.221 | 7.0 % |
| ss_m40 | extracted | rise | 3.812 | 0.133 | 0.099 | 3.1 % |
| tt | schematic | fall | 1.149 | 0.096 | 0.028 | 4.4 % |
| tt | schematic | rise | 1.034 | 0.073 | 0.049 | 7.3 % |
| ss | schematic | fall | 2.213 | 0.180 | 0.067 | 5.4 % |
| ss | schematic | rise | 1.872 | 0.134 | 0.088 | 7.4 % |
| ff | schematic | fall | 0.656 | 0.053 | 0.016 | 4.2 % |
| ff | schematic | rise | 0.602 | 0.042 | 0.027 | 6.9 % |
| ss_m40 | schematic | fall | 2.560 | 0.256 | 0.124 | 5.9 % |
| ss_m40 | schematic | rise | 2.295 | 0.085 | 0.071 | 3.8 % |
| ss_m40 | latch_floor | both | 1.139 | 0.221 | 0.359 | 243.4 % |
| tt | latch_floor | both | 0.287 | 0.045 | 0.024 | 39.6 % |

The log fit holds within 8.8 % of td for every comparator row. The slope shrinks as dv grows,
so the fit is high in the middle of the range and low at both ends. For the latch floor the fit
is poor, and at ss_m40 it gives -0.12 ns at 300 mV. Rows at 10 % and above are flagged by
`cotilo law`, and the latch rows stand in tests/misses.txt. The loop model reads a flagged law
in its measured form.

The loop model reads the table through `cotilo::sizing::decision`. `DecisionLaw::td_s` gives the
log fit, held at its 300 mV value above 300 mV, extended below 1 mV and infinite at 0.
`DecisionLaw::td_s_in` with `Form::Measured` reads straight lines in ln dv between the measured
points instead, with the same hold above 300 mV and the 1 mV to 3 mV line extended below 1 mV.
The latch floor must be read in that form.

### 7.2 Latch floor

benches/latch_floor.sp is a cross-coupled latch of minimum devices (pfet_01v8_lvt 2/0.35,
nfet_01v8_lvt 1/0.15, with a clocked nfet_01v8_lvt 1/0.15 tail) and 5 fF on each output. Both
outputs start near VDD with the tail off, one of them lower by dv. The time runs from the enable
edge to the lower output crossing VDD/2, and the higher output must stay above VDD/2 (it dips to
0.70 VDD at ss_m40 and 0.61 VDD at tt). The latch is symmetric, so both senses read the same.
The runs are part of `make comp-law` (`make latch-floor` alone), at the same commit and date.

The table gives td of the latch in ns.

| condition | 1 mV | 3 mV | 10 mV | 30 mV | 100 mV | 300 mV |
|---|---|---|---|---|---|---|
| ss, 1.0 V, -40 C | 1.499 | 0.716 | 0.367 | 0.230 | 0.150 | 0.086 |
| tt, 1.2 V, 27 C | 0.311 | 0.233 | 0.163 | 0.117 | 0.080 | 0.051 |

"Cotilo architecture", section 1, gives 2.1 ns for 10 mV at ss, 1.0 V, -40 C and 0.28 ns at tt
for a latch of these devices. This deck gives 0.367 ns and 0.163 ns, so it does not reproduce
those figures. The start condition behind them is not stated there. At every condition the
latch floor lies far below the comparator, whose 300 mV decisions alone take 3.37 ns and
4.47 ns at ss, 1.0 V, -40 C.

### 7.3 Checks

tests/decision_law.rs runs comp_law on the schematic comparator at tt through the test helpers
(figures from `cargo test --release --locked`, commit 714672d, 2026-12-23). With 0.5 mV planted
in series with VINT, the -1 mV fall sees -0.5 mV and slows from 1.858 ns to 1.979 ns, and the
+1 mV rise sees +1.5 mV and speeds up from 1.536 ns to 1.466 ns, still slower than the 3 mV
rise. comp_time on the same netlist gives 1.858 ns and 1.536 ns within 0.1 ps. The latch bench
is checked with an ideal linear latch in place of the devices, whose falling output reaches
VDD/2 after tau ln((VDD - dv) / dv) with tau = 100 ps. It reads that time within 0.1 ps at
every dv.

The same file reads the figures of the decision-time rows back from a second deck: comp_time
must repeat comp_law's figures on the schematic at tt within 1 % at 1 mV and 2 % at 300 mV, and
it does on the cell of section 3 (`cargo test --release --locked`, tree of 5356d54,
2026-12-24). The two senses of that law lie 9 % apart at 1 mV (1.176 / 1.078 ns) and 6 % apart
at 300 mV (0.631 / 0.668 ns), so a swapped sense fails at both inputs, as does a factor of 2.

signoff runs only the benches that a row of the specification uses, so `signoff run` runs
comp_law for the decision-time rows and leaves comp_time out. One trial of `signoff run signoff/kd1s.toml --only spec`
on 2026-12-23, with the bench of commit 714672d and a stretch row on comp_law that was not
committed, took 118 s in the spec check against 104 s without the row. Its comp_law runs took
13.8 s at tt, 15.2 s at ss and 12.2 s at ff.

## 8. Redesign study

The output stage, the clock nfet and the latch nfet's length of section 1 were chosen at ss,
1.0 V, -40 C with comp_law's deck run directly in
ngspice on variants of the netlist, written by a throwaway script that is not kept. Each variant
carried diffusion areas of W x 0.29 um per finger and the wiring capacitance per net of the
extracted earlier cell to ground, scaled by a factor. With a factor of 1 the earlier cell read
6.85 / 5.88 ns at 1 mV and 3.26 / 4.96 ns at 300 mV, against 6.68 / 5.42 ns and 3.37 / 4.47 ns
extracted. Offsets were read by `signoff sim signoff/kd1s.toml offset --schematic --samples N`
in a copy of the project whose schematic was the variant, without the wiring. All runs are of
2026-12-23. The table gives the main steps (fall / rise in ns).

| variant | wiring factor | 1 mV | 300 mV | offset sigma at tt (mV) |
|---|---|---|---|---|
| earlier cell | 1 | 6.85 / 5.88 | 3.26 / 4.96 | 4.25 (40 samples) |
| NAND set-reset latch | 1 | 5.66 / 5.54 | 2.03 / 4.58 | |
| NAND, switches 2, latch nfet L = 0.5 um | 1 | 3.55 / 3.28 | 1.66 / 2.86 | 12.1 (40 samples) |
| NAND, switches 3, latch nfet L = 0.7 um | 0.7 | 4.05 / 3.83 | 1.62 / 3.18 | 4.94 (40 samples) |
| NAND, switches 3, latch nfet L = 0.5 um | 0.7 | 3.61 / 3.41 | 1.51 / 2.93 | 6.25 (40 samples) |
| NAND, switches 3, latch nfet 2 x 2/1.0 um | 0.7 | 3.98 / 3.73 | 1.66 / 2.95 | 5.64 (40 samples) |

Fewer switch fingers and a shorter latch nfet both release the latch earlier, which speeds the
decision and lowers the gain in front of the latch's mismatch, so speed is bought with offset.
The width of the input pair hardly changed the decision time (fingers of 7 um against 4.89 um
moved it by about 1 %). Inverters and a NOR set-reset latch cost about 0.7 ns on the fall
against the NAND gates. An output driven through inverters onto a push-pull stage with a keeper
was 0.2 ns faster falling and 0.25 ns slower rising than the NAND gates, with twice the devices.

On the first layout of the redrawn cell (input fingers of 7.2 um) the time at 1 mV was
4.91 / 3.79 ns. Dropping the capacitance of each extracted net in turn showed where the time
went. The wiring of on and op cost about 1.1 ns of the fall, that of di1 and di2 1.2 ns, and
that of ckb 1.1 ns. A clock nfet of 2 fingers of 1.5 um and the removal of the VDD shields
beside the latch crossings brought it to 4.05 / 3.59 ns.

The switch count and the two latch nfet fingers were then chosen at ff, 1.0 V, 125 C from
extracted Monte Carlo runs of 120 samples on variants of the cell, each checked for decision
time at the four conditions of section 6. The message of the commit that drew the cell (5356d54)
lists the variants and their figures.
