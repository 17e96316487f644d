# kd1s_comp: clocked comparator

## 1. Circuit

kd1s_comp is the comparator of one KD1S slice. It compares VINT with VCM on each rising edge of
CK and holds the result on D until the next rising edge, so D drives its feedback leg for one
clock period. D is high when VINT is above VCM.

The comparator is a double-tail dynamic stage followed by a NOR set-reset latch. The first stage
is a PMOS input pair with a clocked PMOS tail. Its drains (di1, di2) are held at VSS while CK is
low and charge at a rate set by the input when CK rises. The second stage is a cross-coupled
latch with a clocked NMOS tail. Its outputs (on, op) are held at VDD by two PMOS switches whose
gates are di1 and di2, so the side whose di node rises first is released first and falls. Two
inverters drive the set-reset latch from on and op, and two equal buffers load its outputs.

The PMOS input pair is used because of the low-supply corner. At ss, 1.0 V and -40 C, with gate
and drain at mid-supply, an input device of W = 4.5 um and L = 0.35 um conducts 138 nA/um as a
pfet_01v8_lvt and 47 nA/um as an nfet_01v8_lvt (`make probe`, commit 44d4da2, 2026-12-22). The
inverters between the latch and the set-reset latch keep the state of the set-reset latch from
loading on and op unequally, which would act as hysteresis. The latch NMOS are drawn at
L = 1 um to reduce their share of the input-referred offset, at the cost of decision time.

## 2. Ports

The ports are listed below in the order of the subcircuit.

| port | direction | use |
|---|---|---|
| CK | input | clock, rising edge compares |
| VINT | input | integrator output |
| VCM | input | reference, mid-supply |
| D | output | decision, high for VINT > VCM, held one period |
| VDD, VSS | supply | 1.0 V to 1.4 V |

## 3. Devices

The input finger width is set by `cotilo size` as the least whose Pelgrom sigma at tt, 1.2 V,
27 C meets the 4.0 mV target of designs/kd1s_k8.toml ("Sizing of the KD1S modulator", section
2). The other sizes are set in that file from decision-time and offset runs of the schematic.
Each finger is one instance of the netlist.

| group | device | W per finger (um) | L (um) | fingers | use |
|---|---|---|---|---|---|
| clock_n, clock_p | nfet, pfet | 1.0, 2.0 | 0.15, 0.35 | 1 | clock inverter (ckb) |
| tail_p | pfet | 2.0 | 0.35 | 4 | input-stage tail |
| input_p | pfet | 4.89 | 0.35 | 8 each side | input pair |
| reset_n | nfet | 1.0 | 0.15 | 1 | di1, di2 reset |
| switch_p | pfet | 2.0 | 0.35 | 4 | latch release |
| latch_tail_n | nfet | 2.0 | 0.15 | 1 | latch tail |
| latch_n | nfet | 2.0 | 1.0 | 1 | latch pull-down |
| latch_p | pfet | 2.0 | 0.35 | 1 | latch pull-up |
| inv_n, inv_p | nfet, pfet | 1.0 | 0.15, 0.35 | 1 | latch output inverters |
| nor_n, nor_p | nfet, pfet | 1.0, 2.0 | 0.15, 0.35 | 1 | set-reset latch |
| buf_n, buf_p | nfet, pfet | 2.0 | 0.15, 0.35 | 1, 2 | output buffers |

## 4. Layout

cells/kd1s_comp.tcl draws the cell in Magic with the PDK's device generators and reads every size
from build/kd1s/sizes.tcl. The cell is 17.04 um wide and 24.54 um high (418.2 um2). The input
pair is placed as eight two-finger units a side in ABBABAAB order, common-centroid, with di1, di2,
on and op wired as mirror images. Well and substrate taps run under every rail. The pins are
placed so that slices abut side by side. The positions were read from the GDS of commit 68e98a3
(input fingers of 4.89 um); the rails and pins above VSS move with the input width.

| pin | layer | position (um) |
|---|---|---|
| VDD | met1 | rails at y 0.145 to 0.625 and 23.915 to 24.395, full width |
| VSS | met1 | rail at y 7.485 to 7.965, full width |
| VINT | met2 | y 19.44 to 19.72, full width |
| VCM | met2 | y 19.02 to 19.30, full width |
| CK | met3 | x 0.655 to 0.985, from the top edge |
| D | met2 | x 8.69 to 8.99, from the bottom edge |

## 5. Offset

Offset is found by benches/offset.sp, a bisection of the DC input VINT - VCM over +/-300 mV in
16 steps, one clock edge a step, for one mismatch sample a run. The table gives the figures of
40 samples at tt (1.2 V, 27 C). The rows at 4.89 um, the sized input, were measured at commit
68e98a3 on 2026-12-23: the extracted row by `signoff run signoff/kd1s.toml`, the schematic row
by `signoff sim signoff/kd1s.toml offset --schematic --samples 40`. The rows at 4.5 um, the
first layout, were measured by `make test` at commit ada0428 (extracted) and by the same
`signoff sim` command at commit 92a6f09 (schematic), both on 2026-12-22.

| input finger | netlist | sigma (mV) | mean (mV) | abs(mean) + 3 sigma (mV) | limit |
|---|---|---|---|---|---|
| 4.89 um | schematic | 4.28 | 0.02 | 12.9 | |
| 4.89 um | extracted | 5.09 | -1.69 | 16.9 | sigma 10, window 30 |
| 4.5 um | schematic | 4.42 | 0.0 | 13.3 | |
| 4.5 um | extracted | 5.50 | -0.06 | 16.5 | sigma 10, window 30 |

The first offset model predicted 4.00 mV for the sized comparator, 6.5 % below the schematic and
21 % below the extracted sigma of 40 samples. The model of commit 01109c1, which follows the latch
through regeneration, predicts 4.45 mV without wiring and 4.65 mV with the extracted wiring
("Comparator offset model", section 8).

With one input device shrunk to a quarter of its width (fault input_shrink), the offset window
of the extracted comparator reads -144.2 mV at 4.89 um (-153.9 mV at 4.5 um), and the row
fails, as it must.

The bench reads a planted offset back within 1 mV and with its sign (tests/offset_bench.rs):
10 mV in series with VINT reads +10.004 mV, and on VCM -10.004 mV.

## 6. Decision time

benches/comp_time.sp gives the delay from CK to D, both at VDD/2, for an input of 1 mV, with D
loaded by 20 fF. The fall is the decision for -1 mV after a high decision, the rise the decision
for +1 mV after a low one. The figures below were made by
`signoff sim signoff/kd1s.toml comp_time --corner C` (with `--schematic` for the schematic, and
`--at vdd=1.0 --at temp=-40` for the last row): the schematic and the 4.5 um extracted columns
at commit 8cb11bf on 2026-12-22, the 4.89 um extracted column at commit 68e98a3 on 2026-12-23.

| corner | VDD (V) | T (C) | schematic, 4.5 um, fall / rise (ns) | extracted, 4.5 um (ns) | extracted, 4.89 um (ns) |
|---|---|---|---|---|---|
| tt | 1.2 | 27 | 1.86 / 1.54 | 3.19 / 2.36 | 3.18 / 2.36 |
| ss | 1.0 | 125 | 3.42 / 2.79 | 5.91 / 4.41 | 5.90 / 4.41 |
| ff | 1.4 | -40 | 1.09 / 0.92 | 1.86 / 1.36 | 1.85 / 1.36 |
| ss | 1.0 | -40 | 3.91 / 3.28 | 6.61 / 5.33 | 6.68 / 5.42 |

At ss, 1.0 V and -40 C, where VTH(n) + abs(VTH(p)) is close to VDD, the extracted comparator
decides a 1 mV input in 6.7 ns, within the 10 ns that CK is high at 50 MHz and a third of the
clock period. The 127 fF of extracted wiring, much of it the shields around di1, di2, on and op,
makes the extracted comparator about 1.7 times slower than the schematic.

The bench reads a planted delay back (tests/comp_time_bench.rs): an ideal 1 ns line between the
comparator and D adds 1.00 ns to the fall and to the rise.

## 7. Decision-time law

benches/comp_law.sp times the decision against the input difference, with the clock, the 20 fF
load on D and the VDD/2 thresholds of comp_time. VINT - VCM steps only while CK is low, half
way between rising edges, so every edge sees a settled input. The first edge sets D high. Each
difference of 1, 3, 10, 30, 100 and 300 mV is then decided falling (-dv after a high decision)
and rising (+dv after a low one), smallest first, on thirteen edges in 265 ns. Each D crossing
is searched for only up to the next edge, so a decision that goes the wrong way voids the run.

The figures below were made by `make comp-law` at commit 714672d on 2026-12-23. It runs
`signoff sim signoff/kd1s.toml comp_law --corner C` on the extracted and, with `--schematic`, on
the schematic comparator at tt, ss and ff, and at ss with `--at vdd=1.0 --at temp=-40`
(ss_m40), two runs at a time. `cotilo law` then writes designs/comp_law.tsv from the logs. The
whole target took 70 s of wall time on two cores, and each comparator run 12.3 s to 15.1 s.

The extracted comparator decides as follows (td in ns).

| condition | sense | 1 mV | 3 mV | 10 mV | 30 mV | 100 mV | 300 mV |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | fall | 3.177 | 2.678 | 2.320 | 2.056 | 1.846 | 1.738 |
| tt, 1.2 V, 27 C | rise | 2.361 | 2.134 | 1.855 | 1.626 | 1.486 | 1.457 |
| ss, 1.0 V, 125 C | fall | 5.902 | 5.059 | 4.421 | 3.936 | 3.536 | 3.356 |
| ss, 1.0 V, 125 C | rise | 4.413 | 4.011 | 3.507 | 3.074 | 2.784 | 2.744 |
| ff, 1.4 V, -40 C | fall | 1.849 | 1.532 | 1.324 | 1.177 | 1.059 | 0.996 |
| ff, 1.4 V, -40 C | rise | 1.356 | 1.228 | 1.071 | 0.943 | 0.861 | 0.841 |
| ss, 1.0 V, -40 C | fall | 6.679 | 6.107 | 5.592 | 4.899 | 3.855 | 3.372 |
| ss, 1.0 V, -40 C | rise | 5.421 | 5.137 | 4.900 | 4.735 | 4.571 | 4.473 |

The schematic comparator decides as follows (td in ns).

| condition | sense | 1 mV | 3 mV | 10 mV | 30 mV | 100 mV | 300 mV |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | fall | 1.858 | 1.673 | 1.485 | 1.340 | 1.228 | 1.164 |
| tt, 1.2 V, 27 C | rise | 1.536 | 1.350 | 1.165 | 1.032 | 0.961 | 0.933 |
| ss, 1.0 V, 125 C | fall | 3.416 | 3.102 | 2.775 | 2.511 | 2.303 | 2.208 |
| ss, 1.0 V, 125 C | rise | 2.788 | 2.474 | 2.149 | 1.899 | 1.757 | 1.719 |
| ff, 1.4 V, -40 C | fall | 1.091 | 0.979 | 0.869 | 0.786 | 0.722 | 0.683 |
| ff, 1.4 V, -40 C | rise | 0.912 | 0.801 | 0.691 | 0.614 | 0.572 | 0.554 |
| ss, 1.0 V, -40 C | fall | 3.949 | 3.721 | 3.433 | 2.994 | 2.339 | 2.026 |
| ss, 1.0 V, -40 C | rise | 3.324 | 3.141 | 2.998 | 2.877 | 2.745 | 2.733 |

The first three edges are those of comp_time, and the 1 mV figures repeat section 6 within its
rounding at every corner on the extracted comparator. At tt, comp_time gave 3.1765 ns and
2.3608 ns (`signoff sim signoff/kd1s.toml comp_time --corner tt`, commit 4c75a2c, 2026-12-23)
against 3.1766 ns and 2.3607 ns here.

From 1 mV to 300 mV the extracted fall shortens by a factor of 1.8 to 2.0 at every condition.
The rise shortens by a factor of 1.6 at tt, ss and ff, but only from 5.42 ns to 4.47 ns at ss,
1.0 V, -40 C, so most of the rise there does not depend on the input. The extracted comparator
is 1.5 to 1.7 times slower than the schematic.

### 7.1 Fit

Each sense is fitted by least squares over the six points to

    td = t1 - slope * ln(|dv| / 1 mV)

The table gives the fits that designs/comp_law.tsv holds, with the largest residual and the
largest residual as a share of the measured td.

| condition | netlist | sense | t1 (ns) | slope (ns) | largest residual (ns) | share of td |
|---|---|---|---|---|---|---|
| tt | extracted | fall | 3.010 | 0.248 | 0.167 | 8.2 % |
| tt | extracted | rise | 2.296 | 0.167 | 0.113 | 7.7 % |
| ss | extracted | fall | 5.632 | 0.443 | 0.270 | 7.5 % |
| ss | extracted | rise | 4.308 | 0.311 | 0.208 | 7.6 % |
| ff | extracted | fall | 1.737 | 0.145 | 0.112 | 8.8 % |
| ff | extracted | rise | 1.320 | 0.095 | 0.061 | 7.3 % |
| ss_m40 | extracted | fall | 6.789 | 0.598 | 0.181 | 4.7 % |
| ss_m40 | extracted | rise | 5.342 | 0.165 | 0.079 | 1.5 % |
| tt | schematic | fall | 1.810 | 0.123 | 0.058 | 4.9 % |
| tt | schematic | rise | 1.469 | 0.107 | 0.077 | 8.2 % |
| ss | schematic | fall | 3.337 | 0.217 | 0.107 | 4.9 % |
| ss | schematic | rise | 2.681 | 0.193 | 0.138 | 8.1 % |
| ff | schematic | fall | 1.061 | 0.072 | 0.034 | 4.9 % |
| ff | schematic | rise | 0.872 | 0.064 | 0.045 | 8.1 % |
| ss_m40 | schematic | fall | 4.087 | 0.354 | 0.161 | 5.0 % |
| ss_m40 | schematic | rise | 3.273 | 0.106 | 0.066 | 2.4 % |
| ss_m40 | latch_floor | both | 1.139 | 0.221 | 0.359 | 243.4 % |
| tt | latch_floor | both | 0.287 | 0.045 | 0.024 | 39.6 % |

The log fit holds within 8.8 % of td for every comparator row. The slope shrinks as dv grows, so
the fit is high in the middle of the range and low at both ends. For the latch floor the fit is
poor, and at ss_m40 it gives -0.12 ns at 300 mV. Rows above 10 % are flagged by `cotilo law`,
and the latch rows stand in tests/misses.txt.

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

signoff runs only the benches that a row of the specification uses, so `signoff run` leaves
comp_law out, as it does comp_time. One trial of `signoff run signoff/kd1s.toml --only spec`
on 2026-12-23, with the bench of commit 714672d and a stretch row on comp_law that was not
committed, took 118 s in the spec check against 104 s without the row. Its comp_law runs took
13.8 s at tt, 15.2 s at ss and 12.2 s at ff.
