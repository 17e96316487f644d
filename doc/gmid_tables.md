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
positive for an enhancement device, as the model reports it. The native device's threshold is
negative.

The models' `cgg` output holds only the intrinsic gate charge. At the cross-check points of
section 5 it was 19% below the small-signal gate capacitance for nfet_01v8_lvt and 43% below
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
command line, for example:

    cotilo lookup --device nfet_03v3_nvt --corner ff --temp 125 --l 0.5 --vsb 0.5 --vds 0.6 --gm-id 12

## 5. Cross-check

The tables were compared with a direct ngspice run of one device at tt and 27 C, at a bias
between grid nodes in VGS, VDS and VSB. The direct run takes ID from the drain source, gm and
gds from central differences over plus or minus 1 mV of gate voltage and 10 mV of drain
voltage, Cgg from the gate's small-signal current at 1 MHz, and VTH and VDSsat from the model.
The limit is 2% on every figure. The test also requires that a threshold of the wrong sign and
a gm doubled or halved fail the same comparison. The errors below were made by
`cargo test --release --test gmid_tables -- --nocapture` at commit 1dd7782 on 2026-12-23.

| device | L (um) | VSB, VGS, VDS (V) | ID | gm | VTH | gm/gds | VDSsat | Cgg |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.5 | 0.1, 0.55, 0.625 | 0.33% | 0.65% | 0.11% | 0.19% | 1.16% | 0.07% |
| pfet_01v8_lvt | 0.5 | 0.1, 0.55, 0.625 | 0.58% | 0.06% | 0.20% | 0.44% | 0.35% | 0.31% |
| nfet_03v3_nvt | 0.5 | 0.5, 0.05, 0.625 | 0.24% | 0.89% | 0.10% | 0.11% | 0.01% | 0.45% |

Only tt at 27 C was cross-checked. The other corners and temperatures come from the same deck
and reader, and were not compared with direct runs.
