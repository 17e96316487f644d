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

The Pelgrom prediction of the sized comparator is 4.00 mV ("Comparator offset model"), 6.5 %
below the schematic and 21 % below the extracted sigma of 40 samples.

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
