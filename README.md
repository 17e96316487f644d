# Cotilo

Cotilo sizes the KD1S modulator for the SkyWater sky130 process at 1.0 V to 1.4 V and -40 C to
125 C, writes its circuit, draws its layout and carries it through sign-off on extracted
netlists. The KD1S modulator is a K-path first-order noise-shaping modulator with its own clock,
after "The KD1S Modulator" (Santiago, 2020). The specification is `signoff/kd1s.limits.toml`, and
`signoff/pending` lists every item that is not met or not built yet.

## 1. Set-up

The whole flow is two commands, run from the repository's root:

    make          # gm/ID tables, netlists and layouts from source
    make test     # the tables, cargo test, the flow, signoff run, then signoff/pending

The Rust tests of the tables read `build/gmid/`, so `cargo test` alone needs `make tables` first.

`.ci/run` calls `make test` after installing what it needs.

## 2. Tools

The table lists the tools that the flow needs on PATH.

| tool | use |
|---|---|
| cargo (Rust 1.95) | builds the `cotilo` command; crates come from crates.io |
| ngspice | gm/ID tables, benches and the bench tests |
| Magic | draws the cells (`cells/*.tcl`) |
| netgen, KLayout | called by `signoff` |
| signoff | the project's sign-off command |
| python3 with numpy | the test that checks `cotilo post fft` against numpy.fft; `.ci/run` installs Debian's python3-numpy where it is missing |

The sky130A kit must lie in `$PDK_ROOT/sky130A`.

`signoff` judges what the flow has built: DRC, LVS and extraction of every cell, every row of the
specification on the extracted netlists, the committed views and the planted faults. Only
`SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list, so the design is not signed off yet.

## 3. Commands

The `cotilo` command has these subcommands.

| command | writes |
|---|---|
| `cotilo tables [--grid FILE] [--out DIR] [--corners LIST] [--jobs N]` | DIR/gmid/DEVICE-CORNER.tsv, the gm/ID tables |
| `cotilo lookup --device NAME [--corner C] [--temp T] --l UM [--vsb V] --vds V (--vgs V \| --gm-id X \| --id-per-w X) [--tables DIR]` | one point of a table, on standard output; pfet voltages are magnitudes |
| `cotilo size [--design FILE] [--tables DIR] [--matching FILE] [--law FILE] [--out DIR]` | DIR/kd1s/sizing.toml, DIR/kd1s/sizes.tcl and the sizing report DIR/kd1s/sizing.md, all three or none |
| `cotilo predict [--sizing FILE] [--tables DIR] [--matching FILE] [--law FILE]` | predicted VCO frequency, integrator swing, SNDR and offset sigma at tt, ss and ff, on standard output |
| `cotilo netlist [--sizing FILE] [--out DIR]` | DIR/cells/kd1s_comp.spice from the sized comparator |
| `cotilo snr [--report-tables FILE]` | the report's SNR expressions against its measured tables, on standard output |
| `cotilo design [--design FILE]` | the checked design, as TOML, on standard output |
| `cotilo post fft (--record FILE \| --wrdata FILE HEADER)` | SNDR, fs coherence and capture margins of an edge record, on standard output |
| `cotilo post edges --wrdata FILE HEADER --out FILE` | the edge record of ngspice wrdata waveforms |
| `cotilo law [--runs DIR] [--out FILE]` | FILE (designs/comp_law.tsv), the comparator's decision time against input difference and its fits, from the run logs in DIR (build/law) |
| `cotilo loop [OPTIONS]` | SNDR and swing of the loop model over tone bins and phases, on standard output; with `--record`, the edge record of the first run |
| `cotilo loop-study [--sizing FILE] [--law FILE] [--offset-sigma-mv MV] [--words N] [--phases N] [--jobs N]` | the tables of the loop study, in Markdown, on standard output |
| `cotilo loop-check [--runs PREFIX] [--law FILE] [--condition C] [--netlist N]` | the loop model against ngspice runs of the loop check; fails when the mean SNDR differs by more than 2 dB or the swing by more than 15 % |

Without `--design` the built-in design (`designs/kd1s_k8.toml`) is used, and without `--grid`
the built-in sweep grid (`designs/gmid_grid.toml`). A bad design or grid file stops the command
with the file and the key named, and nothing is written. A design's path count K must be even and lie
from 4 to 16, because the ring runs K/2 non-overlap stages and the phase bus is planned for the
K = 4, 8 and 16 compiles. `cotilo tables` runs one ngspice per
corner, as many at once as there are cores, and prints each corner as it ends. A corner that
fails is reported at the end and leaves the tables of the other corners in place. It also
writes the resistance tables of res_xhigh_po at its low, nominal and high corners. The tables
are described in doc/gmid_tables.md.

`cotilo size` reads the design file and the tables and chooses every size that an equation
sets: the comparator's input width from the offset target, the V-to-I resistor and mirror
from the reach of the VCO over every corner, and the integrator's RC, R and Cint from the
swing and the budgets. It prints its progress and fails, writing nothing, when the design or a
table is refused or a target cannot be reached. The equations and the chosen values are
described in doc/sizing.md.

`cotilo post fft` frames one K-bit word a CKO period from an edge record and prints the in-band
SNDR of the bitstream and of the 9-level sum, the measured fs and the least setup and hold of D.
HEADER stands for `--threshold V --fs HZ --osr N --tone-bin M --words N [--start S]`, which
`cotilo post edges` writes into the record. It fails, printing no figure, on any fault of the
record or of the run. The record format and the definitions are given in doc/post_fft.md.

`cotilo loop` runs `sizing::loop`, the time-step model of the paths. Its options are listed
below. The timing, RC, R, paths and fs that are not given are read from the sizes of
`cotilo size` (`--sizing`, build/kd1s/sizing.toml by default), and the command names the file
and stops when it cannot read them. Every option is checked before any output, and the record
is written only after the whole sweep has run. `cotilo loop-study` prints every table of the
loop study from the sized design. The model and the study are described in doc/loop_study.md.

| option | default | sets |
|---|---|---|
| `--sizing FILE` | build/kd1s/sizing.toml | sizes read for the settings below that are not given |
| `--timing T` | the sized design's | `held`, `retimed:D` or `rz:D:W`, in phase intervals |
| `--rc-ns NS`, `--r-kohm KOHM` | the sized design's | R Cint and R; each leg is K R |
| `--paths K`, `--fs-mhz MHZ` | the sized design's | paths (1 to 16) and the rate of one path |
| `--vdd V` | 1.2 | supply, 1.0 V to 1.4 V |
| `--td-ns NS` | instant | a fixed decision time |
| `--law FILE`, `--condition C`, `--netlist N`, `--law-scale X` | none, tt, extracted, 1 | the comparator's decision-time law (designs/comp_law.tsv) and a factor on it |
| `--words N`, `--bins LIST`, `--phases N`, `--dbfs DB` | 1024, the odd primes of B, 1, -6 | record length, tone bins, tone phases and tone level |
| `--a0 X`, `--fun-mhz MHZ` | ideal, 1000 | the one-pole amplifier's DC gain and unity-gain frequency |
| `--range LOW,HIGH` | unclipped | the output range of VINT |
| `--offset-sigma-mv MV`, `--noise-uv UV`, `--seed N` | 0, 0, 1 | per-path offsets and input noise, drawn from the seed |
| `--substeps N`, `--jobs N` | 8, the cores | integration sub-steps an interval, and runs at once |
| `--record FILE` | none | the edge record of the first run (even K only) |

`cotilo law` reads the logs that `make comp-law` leaves in build/law, one for each condition and
netlist, and fails, writing nothing, when a log is missing, voided by an ngspice error or
lacks a figure. The law and its two forms are described in doc/kd1s_comp.md, section 7.

The Makefile has these targets besides `make` and `make test`.

| target | does |
|---|---|
| `make tables` | writes the gm/ID tables of the five corners and the resistor tables into `build/gmid/` |
| `make sizes` | runs `cotilo size` into `build/kd1s/` |
| `make predict` | prints the predictions of the sized design |
| `make matching` | reruns the Monte Carlo of device pairs that writes the matching constants, designs/matching_tt_mm.txt (about a minute and 1 GB) |
| `make table-cases` | rewrites the small tables and faulty tables of the unit tests in `tests/cases/` |
| `make bench` | times table lookups against ngspice operating points |
| `make views` | copies the built netlists into `cells/`, where they are committed |
| `make rate RATE_STEP=100p` | times 1 us of eight extracted comparators on eight phases |
| `make probe` | prints input-device currents at ss, 1.0 V, -40 C |
| `make loop-check` | runs the loop check bench at eight tone phases into `build/loop_check/` and converts each run into an edge record (doc/loop_check.md), with `TIMING=rz` in the return-to-zero timing |
| `make loop-cases CASE=NAME` | copies the records and results of a loop check into `tests/cases/NAME_phaseN.*`, where `cotilo loop-check` and its test read them |
| `make comp-law` | runs comp_law on the extracted and schematic comparator at tt, ss, ff and ss 1.0 V -40 C, and the latch floor, two at a time, then `cotilo law` into designs/comp_law.tsv (about 70 s) |
| `make latch-floor` | prints the decision times of a minimum latch at ss, 1.0 V, -40 C and at tt |

Sign-off compares the committed netlists with the built ones, so a stale view fails CI.

## 4. Repository

| path | contents |
|---|---|
| designs/ | design files (K, fs, OSR, supply, temperatures, the sizing targets and the sizes that no equation sets) and the gm/ID sweep grid |
| src/ | the `cotilo` crate |
| cells/ | Magic scripts and committed netlists of the cells |
| benches/ | ngspice testbenches, and the Rust benchmark of table lookups |
| signoff/ | sign-off configuration, locked specification, pending list |
| doc/ | cell reports, budget, design review |
| tests/ | Rust tests; `cases/` holds inputs written here, `fixtures/` data copied from "The KD1S Modulator" by `tests/fixtures/report_tables.sh` |
