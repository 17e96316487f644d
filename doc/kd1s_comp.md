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

The cell was redrawn for decision time at ss, 1.0 V and -40 C. The earlier cell drove the latch
outputs through two inverters into a NOR set-reset latch and a buffer, four gates between on and
D, and decided a 1 mV input in 6.68 ns there when extracted. Section 8 gives the study behind
the changes, which are listed below.

| change | before | after | reason |
|---|---|---|---|
| output stage | inverters, NOR set-reset latch, buffers | NAND set-reset latch on on and op | one gate from op to D rising, two to D falling |
| switch_p | 4 fingers | 3 fingers | less capacitance on di, earlier release |
| latch_n | L = 1.0 um | L = 0.7 um | faster regeneration; L = 0.5 um doubled the offset |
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
slowest decision: 4.26 ns at 1 mV at ss, 1.0 V, -40 C on the extracted cell (section 6), which
leaves 0.74 ns. A decision that has not resolved by the edge reads the previous decision, which
is the held reading (`late_decision = "held"`) that the loop model and the margin targets
assume. D must be loaded as in the comp_law bench (20 fF) or the slice's bench must time it at
its own load.

## 3. Devices

The input finger width is set by `cotilo size` as the least whose Pelgrom sigma at tt, 1.2 V,
27 C meets the 4.0 mV target of designs/kd1s_k8.toml ("Sizing of the KD1S modulator", section
2). The other sizes are set in that file from decision-time and offset runs of the schematic.
Each finger is one instance of the netlist.

| group | device | W per finger (um) | L (um) | fingers | use |
|---|---|---|---|---|---|
| clock_n, clock_p | nfet, pfet | 1.5, 2.0 | 0.15, 0.35 | 2, 1 | clock inverter (ckb) |
| tail_p | pfet | 2.0 | 0.35 | 4 | input-stage tail |
| input_p | pfet | 11.93 | 0.35 | 8 each side | input pair |
| reset_n | nfet | 1.0 | 0.15 | 1 | di1, di2 reset |
| switch_p | pfet | 2.0 | 0.35 | 3 | latch release |
| latch_tail_n | nfet | 2.0 | 0.15 | 1 | latch tail |
| latch_n | nfet | 2.0 | 0.7 | 1 | latch pull-down |
| latch_p | pfet | 2.0 | 0.35 | 1 | latch pull-up |
| nand_n | nfet | 2.0 | 0.15 | 1 | set-reset latch, series pair, the latch output at the foot |
| nand_p | pfet | 2.0 | 0.35 | 2 | set-reset latch, parallel pair |

The input finger grew from 4.89 um to 11.93 um, because the offset model of "Comparator offset
model" now carries the latch terms over the decision window and the shorter latch nfet raises
them, so the input pair must make up for it. The input width
hardly changes the decision time, since the input devices' own drain capacitance grows with
their current.

## 4. Layout

cells/kd1s_comp.tcl draws the cell in Magic with the PDK's device generators and reads every size
from build/kd1s/sizes.tcl. The cell is 16.84 um wide and 32.19 um high (542.1 um2). The input
pair is placed as eight two-finger units a side in ABBABAAB order, common-centroid, with di1, di2,
on and op wired as mirror images. The latch crossings run between the input row and the latch
rows with no VDD shield beside them, and the two NAND gates sit in the logic rows, the gate on
op under the op column and the gate on on under the on column. Well and substrate taps run
under every rail. The pins are placed so that slices abut side by side. The positions below
were read with KLayout from the GDS that `make layouts` wrote on 2026-12-23 from the sizes of
section 3 (input fingers of 11.93 um). The rails and pins above VSS move with the input
width.

| pin | layer | position (um) |
|---|---|---|
| VDD | met1 | rails at y 0.145 to 0.625 and 31.565 to 32.045, full width |
| VSS | met1 | rail at y 7.485 to 7.965, full width |
| VINT | met2 | y 27.095 to 27.375, full width |
| VCM | met2 | y 26.675 to 26.955, full width |
| CK | met3 | x 0.875 to 1.205, from the top edge |
| D | met2 | x 8.59 to 8.89, from the bottom edge |

## 5. Offset

Offset is found by benches/offset.sp, a bisection of the DC input VINT - VCM over +/-300 mV in
16 steps, one clock edge a step, for one mismatch sample a run. The table gives the figures of
40 samples at tt (1.2 V, 27 C) unless the row says otherwise. The rows of the redrawn cell
(NAND set-reset latch) were measured on 2026-12-23 by `signoff sim signoff/kd1s.toml offset
--samples N` (with `--schematic` for the schematic): the 7.2 um rows on the tree of cc195f7,
the 11.93 um rows on the tree of b171fa2. The rows of the earlier cell at 4.89 um were measured
at commit 68e98a3 on 2026-12-23, the extracted row by `signoff run signoff/kd1s.toml`, and the
rows at 4.5 um, its first layout, by `make test` at commit ada0428 (extracted) and by the same
`signoff sim` command at commit 92a6f09 (schematic), both on 2026-12-22.

| cell | input finger | netlist | sigma (mV) | mean (mV) | abs(mean) + 3 sigma (mV) | limit |
|---|---|---|---|---|---|---|
| redrawn | 11.93 um | extracted | 6.72 | -1.01 | 21.2 | sigma 10, window 30 |
| redrawn | 11.93 um | extracted, 200 samples | 6.52 | -0.42 | 20.0 | sigma 10, window 30 |
| redrawn | 7.2 um | schematic | 5.21 | -0.36 | 16.0 | |
| redrawn | 7.2 um | extracted | 8.30 | 1.01 | 25.9 | sigma 10, window 30 |
| earlier | 4.89 um | schematic | 4.28 | 0.02 | 12.9 | |
| earlier | 4.89 um | extracted | 5.09 | -1.69 | 16.9 | sigma 10, window 30 |
| earlier | 4.5 um | schematic | 4.42 | 0.0 | 13.3 | |
| earlier | 4.5 um | extracted | 5.50 | -0.06 | 16.5 | sigma 10, window 30 |

The redrawn cell trades offset for speed (section 8). At 7.2 um, the first input width of the
redrawn cell, the extracted sigma was 8.30 mV, and the offset model of "Comparator offset
model", which `cotilo size` uses, widened the input to 11.93 um for its 4.0 mV target. The
extracted sigma there is 6.72 mV, within the 10 mV of the specification with a window of
21.2 mV against 30 mV. The model, which now counts how the wiring between di and the tail node
lifts di when CK rises, predicts 4.65 mV at tt for this cell, 32 % below the 60-sample Monte
Carlo of the offset_mc bench (6.81 mV), so proof_offset stays on the list
(kd1s:spec:proof_offset, with the figures at tt, ss and ff). "Comparator offset model", section
10, gives the analysis. On the earlier cell the model held within 15 %, 22 % and 13 % at tt, ss
and ff.

With one input device shrunk to a quarter of its width (fault input_shrink), the offset window
of the extracted comparator reads -94.0 mV at 11.93 um (-144.2 mV for the earlier cell at
4.89 um), and the row fails, as it must.

The bench reads a planted offset back within 1 mV and with its sign (tests/offset_bench.rs):
10 mV in series with VINT reads +10.004 mV, and on VCM -10.004 mV.

### 5.1 Hysteresis

The NAND gates of the set-reset latch load on and op a little differently with D high and with
D low. A throwaway probe deck (not committed) bisected the offset after a +20 mV decision and
after a -20 mV decision, with typical models and no mismatch, on the schematic at tt, 1.2 V,
27 C with input fingers of 7.2 um. It read +0.45 mV and -0.48 mV, a hysteresis of 0.93 mV,
where the earlier cell read none within the deck's 0.6 uV step. The first extracted layout read
+0.27 mV and -0.39 mV. The hysteresis is a seventh of the offset sigma and far below the swing
of VINT.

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
share of runs below 35 dB stays within one point of that of instant decisions. `cotilo size`
writes the rows to build/kd1s/decision_rows.toml, `make views` copies them to
signoff/kd1s_decision.toml, which signoff/kd1s.toml includes, and a rebuilt check holds the two
equal. A comparator that decides more slowly than its target at any of the four conditions
fails `signoff run`. The search for the factor stops at 4, which it reaches at tt and ff.

The table gives the limits and the extracted figures of the redrawn cell (input fingers of
11.93 um) from `make comp-law` on 2026-12-23 (tree of b171fa2), in ns, as fall / rise.

| condition | law scale | 1 mV limit | 1 mV figure | 300 mV limit | 300 mV figure |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 4 | 7.586 / 6.671 | 1.960 / 1.728 | 3.562 / 3.761 | 0.967 / 1.041 |
| ss, 1.0 V, 125 C | 1.719 | 6.170 / 5.207 | 3.688 / 3.124 | 3.013 / 2.932 | 1.893 / 1.881 |
| ff, 1.4 V, -40 C | 4 | 4.267 / 3.850 | 1.099 / 0.995 | 2.061 / 2.170 | 0.557 / 0.599 |
| ss, 1.0 V, -40 C | 1.547 | 6.589 / 5.509 | 4.259 / 3.611 | 2.638 / 4.331 | 1.719 / 2.891 |

### 6.2 Against the earlier cell

The earlier cell (NOR set-reset latch, commit da443d4) decided as below on its extracted
netlist, in ns, from `make comp-law` at commit 714672d. Its law scale at ss, 1.0 V, -40 C was
0.656, so it was about 1.5 times too slow there for the loop's margin; the redrawn cell has a
scale of 1.547 there.

| condition | earlier, 1 mV | redrawn, 1 mV | earlier, 300 mV | redrawn, 300 mV |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 3.177 / 2.361 | 1.960 / 1.728 | 1.738 / 1.457 | 0.967 / 1.041 |
| ss, 1.0 V, 125 C | 5.902 / 4.413 | 3.688 / 3.124 | 3.356 / 2.744 | 1.893 / 1.881 |
| ff, 1.4 V, -40 C | 1.849 / 1.356 | 1.099 / 0.995 | 0.996 / 0.841 | 0.557 / 0.599 |
| ss, 1.0 V, -40 C | 6.679 / 5.421 | 4.259 / 3.611 | 3.372 / 4.473 | 1.719 / 2.891 |

At ss, 1.0 V and -40 C the redrawn cell decides 1 mV in 4.3 ns, under the 5 ns at which the
rz:2:1 timing retimes the decision, where the earlier cell took 6.7 ns. The extracted wiring
still makes it about 1.7 times slower than its schematic.

The bench reads a planted delay back (tests/comp_time_bench.rs): an ideal 1 ns line between the
comparator and D adds 1.00 ns to the fall and to the rise.

## 7. Decision-time law

benches/comp_law.sp times the decision against the input difference, with the clock, the 20 fF
load on D and the VDD/2 thresholds of comp_time. VINT - VCM steps only while CK is low, half
way between rising edges, so every edge sees a settled input. The first edge sets D high. Each
difference of 1, 3, 10, 30, 100 and 300 mV is then decided falling (-dv after a high decision)
and rising (+dv after a low one), smallest first, on thirteen edges in 265 ns. Each D crossing
is searched for only up to the next edge, so a decision that goes the wrong way voids the run.

The figures below were made by `make comp-law` on 2026-12-23 on the redrawn cell of section 1
with input fingers of 11.93 um, from the tree committed as b171fa2. It runs `signoff sim signoff/kd1s.toml comp_law --corner C` on the extracted
and, with `--schematic`, on the schematic comparator at tt, ss and ff, and at ss with
`--at vdd=1.0 --at temp=-40` (ss_m40), two runs at a time. `cotilo law` then writes
designs/comp_law.tsv from the logs. The law of the earlier cell, measured the same way at commit
714672d, is kept as tests/cases/comp_law_da443d4.tsv for the loop cases that were recorded with
it.

The extracted comparator decides as follows (td in ns).

| condition | sense | 1 mV | 3 mV | 10 mV | 30 mV | 100 mV | 300 mV |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | fall | 1.960 | 1.699 | 1.439 | 1.234 | 1.063 | 0.967 |
| tt, 1.2 V, 27 C | rise | 1.728 | 1.544 | 1.321 | 1.147 | 1.042 | 1.041 |
| ss, 1.0 V, 125 C | fall | 3.688 | 3.243 | 2.768 | 2.381 | 2.055 | 1.893 |
| ss, 1.0 V, 125 C | rise | 3.123 | 2.810 | 2.415 | 2.090 | 1.887 | 1.881 |
| ff, 1.4 V, -40 C | fall | 1.099 | 0.961 | 0.817 | 0.703 | 0.609 | 0.557 |
| ff, 1.4 V, -40 C | rise | 0.995 | 0.892 | 0.764 | 0.663 | 0.601 | 0.599 |
| ss, 1.0 V, -40 C | fall | 4.259 | 3.701 | 3.296 | 2.815 | 2.104 | 1.719 |
| ss, 1.0 V, -40 C | rise | 3.611 | 3.423 | 3.218 | 3.045 | 2.896 | 2.891 |

The schematic comparator decides as follows (td in ns).

| condition | sense | 1 mV | 3 mV | 10 mV | 30 mV | 100 mV | 300 mV |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | fall | 1.159 | 1.030 | 0.881 | 0.764 | 0.669 | 0.616 |
| tt, 1.2 V, 27 C | rise | 1.089 | 0.959 | 0.811 | 0.705 | 0.642 | 0.629 |
| ss, 1.0 V, 125 C | fall | 2.169 | 1.955 | 1.694 | 1.477 | 1.299 | 1.212 |
| ss, 1.0 V, 125 C | rise | 1.915 | 1.713 | 1.464 | 1.269 | 1.149 | 1.127 |
| ff, 1.4 V, -40 C | fall | 0.669 | 0.597 | 0.511 | 0.444 | 0.391 | 0.362 |
| ff, 1.4 V, -40 C | rise | 0.640 | 0.567 | 0.480 | 0.417 | 0.379 | 0.372 |
| ss, 1.0 V, -40 C | fall | 2.255 | 2.084 | 1.879 | 1.605 | 1.213 | 1.001 |
| ss, 1.0 V, -40 C | rise | 2.122 | 1.981 | 1.855 | 1.742 | 1.640 | 1.669 |

The first three edges are those of comp_time. tests/decision_law.rs checks on the schematic at
tt that comp_time repeats the 1 mV figures within 1 % and, with its input raised to 300 mV,
the 300 mV figures within 2 % (section 7.3).

From 1 mV to 300 mV the extracted fall shortens by a factor of 1.9 to 2.5 at every condition.
The rise shortens by a factor of 1.7 at tt, ss and ff, but only from 3.61 ns to 2.89 ns at ss,
1.0 V, -40 C, where the rise is held back by the VCM-side input device (about 0.5 V of gate
drive), so most of it does not depend on the input. The extracted comparator is 1.5 to 1.9
times slower than the schematic, against 1.5 to 1.7 for the earlier cell.

### 7.1 Fit

Each sense is fitted by least squares over the six points to

    td = t1 - slope * ln(|dv| / 1 mV)

The table gives the fits that designs/comp_law.tsv holds, with the largest residual and the
largest residual as a share of the measured td.

| condition | netlist | sense | t1 (ns) | slope (ns) | largest residual (ns) | share of td |
|---|---|---|---|---|---|---|
| tt | extracted | fall | 1.897 | 0.176 | 0.076 | 7.9 % |
| tt | extracted | rise | 1.668 | 0.128 | 0.101 | 9.7 % |
| ss | extracted | fall | 3.590 | 0.322 | 0.140 | 7.4 % |
| ss | extracted | rise | 3.030 | 0.232 | 0.175 | 9.3 % |
| ff | extracted | fall | 1.067 | 0.097 | 0.041 | 7.4 % |
| ff | extracted | rise | 0.962 | 0.074 | 0.057 | 9.4 % |
| ss_m40 | extracted | fall | 4.259 | 0.448 | 0.093 | 4.4 % |
| ss_m40 | extracted | rise | 3.562 | 0.134 | 0.091 | 3.2 % |
| tt | schematic | fall | 1.131 | 0.098 | 0.041 | 6.6 % |
| tt | schematic | rise | 1.044 | 0.084 | 0.062 | 9.8 % |
| ss | schematic | fall | 2.130 | 0.174 | 0.073 | 6.0 % |
| ss | schematic | rise | 1.854 | 0.145 | 0.102 | 9.0 % |
| ff | schematic | fall | 0.654 | 0.055 | 0.024 | 6.7 % |
| ff | schematic | rise | 0.616 | 0.049 | 0.036 | 9.6 % |
| ss_m40 | schematic | fall | 2.324 | 0.228 | 0.081 | 4.9 % |
| ss_m40 | schematic | rise | 2.077 | 0.085 | 0.076 | 4.6 % |
| ss_m40 | latch_floor | both | 1.139 | 0.221 | 0.359 | 243.4 % |
| tt | latch_floor | both | 0.287 | 0.045 | 0.024 | 39.6 % |

The log fit holds within 9.8 % of td for every comparator row. The slope shrinks as dv grows,
so the fit is high in the middle of the range and low at both ends. For the latch floor the fit
is poor, and at ss_m40 it gives -0.12 ns at 300 mV. Rows at 10 % and above are flagged by
`cotilo law`, and the latch rows stand in tests/misses.txt. The loop model reads a flagged law
in its measured form. A first layout of the redrawn cell, with input fingers of 7.2 um, had
four rise rows between 10.0 % and 10.5 %.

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

The same file reads the figures of the decision-time rows back from a second deck. On the
redrawn schematic at tt (input fingers of 11.93 um, 2026-12-23, the test's decks run directly
in ngspice) comp_time gives 1.159 ns and 1.089 ns at 1 mV, equal to comp_law's, and with its
input raised to 300 mV 0.610 ns and 0.632 ns against comp_law's 0.616 ns and 0.629 ns. The
test holds them within 1 % at 1 mV and 2 % at 300 mV. The two senses lie 6 % apart at 1 mV,
so a swapped sense fails there, but only 2 % apart at 300 mV, where the read-back catches a
factor of 2 and not a swap.

signoff runs only the benches that a row of the specification uses, so `signoff run` leaves
comp_law out, as it does comp_time. One trial of `signoff run signoff/kd1s.toml --only spec`
on 2026-12-23, with the bench of commit 714672d and a stretch row on comp_law that was not
committed, took 118 s in the spec check against 104 s without the row. Its comp_law runs took
13.8 s at tt, 15.2 s at ss and 12.2 s at ff.

## 8. Redesign study

The changes of section 1 were chosen at ss, 1.0 V, -40 C with comp_law's deck run directly in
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
