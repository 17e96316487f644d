# gm/ID tables

## 1. Tables

The sizing code reads its device data from gm/ID tables of the three transistors that the
modulator uses. `cotilo tables` sweeps them with ngspice at the five process corners of the kit
(tt, ss, ff, sf, fs) and writes one table per device and corner as
`build/gmid/DEVICE-CORNER.tsv`. The tables are rebuilt from source by `make tables` and are not
committed.

Each corner is one ngspice run in its own folder (`build/gmid/run/CORNER/`), with one thread.
The deck loads the kit's models once with a single `.lib` line and places every device and
length as its own instance on shared gate, drain and body nodes. Its control block loops over
the temperatures and body biases, and one nested `dc` sweep of VGS and VDS covers all instances
at once. The test `models_load_once_per_corner` reads every deck and log and requires one
`.lib` line, one parsed circuit and one analysis per temperature and body bias.

A corner is the section of that name in the kit's library (`sky130.lib.spice`), and a table
follows the section name, whatever the section's devices do. The library's header ("Basic
corners") describes sf as a slow nfet with a fast pfet and fs as the reverse. The parameters
of the sf section (`parameters_fet_sf.spice`) do the opposite. They shift the threshold of
nfet_01v8_lvt by -27 mV and that of pfet_01v8_lvt by -149 mV, which lowers the nfet threshold
and raises the magnitude of the pfet threshold. In the table below, the sf section gives a
faster nfet than ff and a slower pfet than ss, and the fs section gives a slower nfet than ss
and a faster pfet than ff. The native device follows the nfet, with its lowest threshold at sf and its
highest at fs (section 3). The figures below were read from the tables at L = 0.5 um, 27 C,
VSB = 0 and VGS = VDS = 0.8 V, with pfet figures in magnitudes, by
`cotilo lookup --device DEVICE --corner CORNER --temp 27 --l 0.5 --vds 0.8 --vgs 0.8` on
tables written by `make tables` at commit 9f717c2, on 2026-12-23.

| section | nfet_01v8_lvt VTH (V) | nfet_01v8_lvt ID/W (uA/um) | pfet_01v8_lvt VTH (V) | pfet_01v8_lvt ID/W (uA/um) |
|---|---|---|---|---|
| tt | 0.522 | 20.62 | 0.375 |  9.62 |
| ss | 0.548 | 16.49 | 0.479 |  6.05 |
| ff | 0.496 | 25.35 | 0.270 | 13.79 |
| sf | 0.484 | 25.98 | 0.543 |  4.58 |
| fs | 0.560 | 15.82 | 0.199 | 15.66 |

At this bias the slowest pfet and the fastest nfet are both found at sf, and the slowest nfet
and the fastest pfet at fs, so a check over ss and ff alone misses the extremes of either
device. The crossings configuration (`signoff/kd1s_crossings.limits.toml`) holds both sf and
fs, at 1.0 V and -40 C.

## 2. Grid

The grid is set in `designs/gmid_grid.toml` and is built into the binary. The swept values are
listed below.

| axis | values |
|---|---|
| temperature | -40, 27, 125 C |
| VSB | 0 V to 1.4 V in 0.2 V steps |
| VGS | 1.4 V span in 20 mV steps, from the device's start below |
| VDS | 0.05 V to 1.4 V in 50 mV steps |

Each device is swept at one finger width, inside one width bin of the kit's models, at the
lengths below.

| device | W (um) | L (um) | VGS (V) |
|---|---|---|---|
| nfet_01v8_lvt | 2 | 0.15, 0.25, 0.5, 1, 2 | 0 to 1.4 |
| pfet_01v8_lvt | 2 | 0.35, 0.5, 1, 2 | 0 to 1.4 |
| nfet_03v3_nvt | 5 | 0.5, 0.7, 0.9 | -0.6 to 0.8 |

The native device conducts at VGS = 0, so its sweep starts lower, far enough for the V-to-I
follower at a few microamperes at ff and 125 C. The follower's source rises nearly to VDD, so
VSB reaches 1.4 V. The kit bins its model only
up to L = 0.908 um. A test requires the grid to hold every length and temperature of the
built-in design. A device drawn in another width bin has somewhat different figures per width,
and that difference was not measured.

## 3. Format

A table is tab-separated text. Its header lines start with `#` and name the kit, corner,
device, model, polarity, finger width, the axes and the number of rows. The columns are listed
below.

| column | unit | quantity |
|---|---|---|
| temp_c | C | temperature |
| l_um | um | drawn length |
| vsb_v, vgs_v, vds_v | V | bias |
| id_per_w_a_um | A/um | drain current per width |
| gm_id_per_v | 1/V | gm/ID |
| gm_gds | | intrinsic gain |
| vth_v | V | threshold, as the model reports it |
| vdsat_v | V | saturation voltage |
| cgg_per_w_ff_um | fF/um | whole gate capacitance per width |

The pfet is tabled in magnitudes (vgs is VSG, vds is VSD, vsb is VBS), and its threshold is
positive for an enhancement device, as the model reports it.

The threshold of the native device changes sign with length, corner and temperature. L = 0.5 um
lies in another bin of the kit's model (0.5 um to 0.6 um) than L = 0.7 um and 0.9 um (0.6 um
to 0.908 um). In the short bin the threshold is negative at every corner and temperature. In
the long bin it is positive at -40 C, positive at 27 C except at sf, and negative at 125 C.
The thresholds at VSB = 0, VGS = 0 and VDS = 0.05 V are listed below. They were read with
`cotilo lookup --device nfet_03v3_nvt --corner CORNER --temp T --l L --vds 0.05 --vgs 0`, on
tables written by `make tables` at commit 9f717c2, on 2026-12-23. At ss and ff the threshold
lies between those of fs and sf at every length and temperature.

| corner | T (C) | VTH at L = 0.5 um (V) | VTH at L = 0.7 um (V) | VTH at L = 0.9 um (V) |
|---|---|---|---|---|
| tt |  -40 | -0.100 |  0.102 |  0.102 |
| tt |   27 | -0.188 |  0.036 |  0.036 |
| tt |  125 | -0.317 | -0.061 | -0.061 |
| fs |  -40 | -0.040 |  0.162 |  0.162 |
| fs |  125 | -0.257 | -0.001 | -0.001 |
| sf |  -40 | -0.159 |  0.042 |  0.042 |
| sf |   27 | -0.248 | -0.024 | -0.024 |
| sf |  125 | -0.377 | -0.121 | -0.121 |

The threshold moves by less than 0.2 mV between VDS = 0.05 V and 1.4 V, and the body effect
raises it to 0.238 V at VSB = 1.4 V (tt, 27 C, L = 0.9 um, VDS = 0.6 V).

The models' `cgg` output holds only the intrinsic gate charge. At the tt cross-check points at
L = 0.5 um (section 5) it was 19% below the small-signal gate capacitance for nfet_01v8_lvt and 43% below
for nfet_03v3_nvt, so the tables add the overlap outputs `cgso`, `cgdo` and `cgbo` to it.

The reader refuses a table of another kit, an unknown corner or device, a header that does not
match the file name, a garbled or short row, a row off the grid, a point listed twice and a
table with fewer rows than its axes hold. Each message names the file and the line.

## 4. Lookup

`gmid::Table::at` interpolates within the grid. The current is interpolated in its logarithm
and the other figures linearly, in VSB, VDS and VGS. Temperature and length must be swept
values, because the models change between length bins. A bias outside the swept range is
refused, never extrapolated. `Table::solve_vgs` finds the VGS for a given ID/W, or for a given
gm/ID on the strong-inversion side of its peak. `cotilo lookup` prints one point from the
command line. Its length, gm/ID and ID/W must be above zero, and a value at or below zero is
refused with the option named. An example is given below.

    cotilo lookup --device nfet_03v3_nvt --corner ff --temp 125 --l 0.5 --vsb 0.5 --vds 0.6 --gm-id 12

## 5. Cross-check

Each case compares one table lookup with a direct ngspice run of one device at the same corner,
temperature, length and bias. The bias lies between grid nodes in VGS, VDS and VSB, so the
interpolation is tried. The direct run (`gmid::check::deck`) takes ID from the drain source,
gm and gds from central differences of that current over plus or minus 1 mV of gate voltage
and 10 mV of drain voltage, Cgg from the gate's small-signal current at 1 MHz, and VTH and
VDSsat from the model. The limit is 2 % on every figure. The test also requires that a
threshold of the wrong sign and a gm doubled or halved fail the same comparison. A case that
misses the limit stays in the test and is listed in `tests/misses.txt` with its cause.

The table's gm and gm/gds are the model's own operating-point outputs (`gm`, `gds`), and the
test compares them with the central differences of the direct run at the device's terminals.
The two differ by more than interpolation, because the kit's subcircuit places source and
drain resistances of nrs = nrd = 0.14/w squares outside the model (`models_fet.spice`,
`.param` line of each subcircuit). The model's gm and gds are taken behind them, at the
internal nodes, and lie above the terminal figures by a share that grows with the current.
Both are lowered by nearly the same factor, so gm/gds is hardly changed. The resistances are
listed below.

| device | W (um) | sheet resistance (Ohm/sq) | source or drain (Ohm) |
|---|---|---|---|
| nfet_01v8_lvt | 2 | 89.1/w + 443.5 = 488 | 34 |
| pfet_01v8_lvt | 2 | 361/w + 1489 = 1670 | 117 |
| nfet_03v3_nvt | 5 | 89.1/w + 443.5 = 461 | 13 |

The pfet has the largest resistance. At L = 0.35 um and tt, 27 C its table gm lies 0.85 %
above the terminal figure at 8.9 uA and 2.73 % above it at 54 uA, where the case is a listed
miss. The sizing reads gm from the tables, so it credits a device in strong inversion with
somewhat more gm than its terminals give.

The errors of every case are listed below. They were made by
`cargo test --release --locked --test gmid_tables -- --nocapture --test-threads 2` at commit
56c1c6a on 2026-12-23, on tables written by `make tables` at commit 9f717c2.

| device | corner | T (C) | L (um) | VSB, VGS, VDS (V) | ID | gm | VTH | gm/gds | VDSsat | Cgg | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | tt |  27 | 0.5  | 0.1, 0.55, 0.625 | 0.33% | 0.65% | 0.11% | 0.19% | 1.16% | 0.07% | pass |
| pfet_01v8_lvt | tt |  27 | 0.5  | 0.1, 0.55, 0.625 | 0.58% | 0.06% | 0.20% | 0.44% | 0.35% | 0.31% | pass |
| nfet_03v3_nvt | tt |  27 | 0.5  | 0.5, 0.05, 0.625 | 0.24% | 0.89% | 0.10% | 0.11% | 0.01% | 0.45% | pass |
| pfet_01v8_lvt | tt |  27 | 0.35 | 0.1, 0.55, 0.625 | 0.33% | 0.85% | 0.21% | 0.15% | 0.04% | 0.44% | pass |
| pfet_01v8_lvt | tt |  27 | 0.35 | 0.1, 0.95, 0.625 | 0.12% | 2.73% | 0.21% | 0.06% | 0.03% | 1.77% | listed miss (gm) |
| nfet_01v8_lvt | ss | -40 | 0.5  | 0.1, 0.65, 0.625 | 0.80% | 0.93% | 0.09% | 0.57% | 1.14% | 0.11% | pass |
| pfet_01v8_lvt | ff | 125 | 0.5  | 0.1, 0.55, 0.625 | 0.17% | 0.83% | 0.93% | 0.07% | 0.02% | 0.58% | pass |
| nfet_03v3_nvt | fs | -40 | 0.7  | 0.5, 0.35, 0.625 | 0.59% | 0.46% | 0.11% | 0.07% | 0.08% | 0.25% | pass |

The sf corner, the nfet lengths 0.15, 0.25, 1 and 2 um, the pfet lengths 1 and 2 um and the
native length 0.9 um were not compared with direct runs. They come from the same deck and
reader as the cases above.
