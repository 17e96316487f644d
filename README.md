# Cotilo

Cotilo sizes the KD1S modulator for the SkyWater sky130 process at 1.0 V to 1.4 V and -40 C to
125 C, writes its circuit, draws its layout and carries it through sign-off on extracted
netlists. The KD1S modulator is a K-path first-order noise-shaping modulator with its own clock,
after "The KD1S Modulator" (Santiago, 2020). The specification is `signoff/kd1s.limits.toml`, and
`signoff/pending` lists every item that is not met or not built yet.

## 1. Set-up

Every command is run from the repository's root. A new checkout is built and tested with two
commands.

    make          # gm/ID tables, sizes, the comparator's netlist and layout, predictions
    make test     # the tables, cargo test, the flow, signoff run, then signoff/pending

### 1.1 Machine and environment

The tools of section 2 must be installed, and the first build must reach crates.io to fetch the
crates. The Makefile gives four variables the values that `.ci/run` uses whenever they are not
set, so a login with an empty environment needs no set-up. The defaults are listed below.

| variable | default | use |
|---|---|---|
| RUSTUP_HOME | /root/.rustup | rustup's folder, whose default toolchain runs cargo |
| CARGO_HOME | build/cargo under the root | the crates that cargo fetches |
| CARGO_BIN | /root/.cargo/bin | put ahead of PATH when PATH holds no cargo |
| PDK_ROOT | /opt/pdk | the folder that holds sky130A |

A value in the environment or on the command line (`make PDK_ROOT=/path/to/pdk`) takes the place
of the default. When cargo does not run or `$PDK_ROOT/sky130A` is missing, make stops before its
first recipe with one line that names the variable to set. `make clean` checks neither. Note
that `make clean` also removes build/cargo, so the next build fetches the crates again.

### 1.2 Build

`make` builds the part of the design that exists today. It writes the gm/ID tables of the five
corners and the resistor tables into build/gmid/, runs `cotilo size` into build/kd1s/, writes the
comparator's netlist (build/cells/kd1s_comp.spice), draws its layout in Magic
(build/gds/kd1s_comp.gds) and prints the predictions of section 1.5. The whole modulator, with
its clock generator, integrator and K-slice array, is planned but not built, and its parts stand
on signoff/pending.

The table gives the cost of `env -i HOME=/tmp/empty_home PATH=/usr/local/bin:/usr/bin:/bin
taskset -c 7 make` on one core, in a fresh clone of commit 376e5e4 on 2026-12-23, while other
runs held the machine's remaining cores. At commit 46751d2 the same command took 170 s, of
which 53 s for cargo build and 67 s for the tables; `cotilo size` has since added the
comparator's decision-time targets and the spacing tolerance, which run the loop model some
thousands of times.

| figure | value |
|---|---|
| wall time | 241 s |
| peak memory | 0.36 GB |
| clone after the run | 300 MB |
| build/ | 222 MB |
| target/ | 69 MB |

### 1.3 Test

`make test` writes the tables, runs `cargo test --release`, runs `make` and then
`signoff run signoff/kd1s.toml`. It prints signoff/pending last, whatever the verdict, and exits
with the exit code of `signoff run`. The Rust tests of the tables read build/gmid/, so
`cargo test` alone needs `make tables` first. `.ci/run` installs the Debian packages that are
missing and calls `make test`.

The table gives the cost of `env -i HOME=/tmp/empty_home PATH=/usr/local/bin:/usr/bin:/bin
taskset -c 6,7 make test` on two cores, in the clone of section 1.2 right after its `make`
(commit 46751d2, 2026-12-23). The run ended with SIGNOFF OPEN and exit 0.

| figure | value |
|---|---|
| wall time | 508 s, of which 97 s for the spec group and 194 s for the faults group of `signoff run` |
| peak memory | 0.93 GB |
| clone after the run | 397 MB |
| build/ | 227 MB, of which build/signoff 5.4 MB |
| target/ | 167 MB |

`CI=true taskset -c 6,7 bash .ci/run` took 637 s on two cores in another fresh clone of commit
46751d2 on 2026-12-23, and ended with SIGNOFF OPEN and exit 0. At commit 376e5e4 `.ci/run`
with an empty HOME on cores 0 and 1 took 729 s and ended the same way.

### 1.4 Verdict

The last line of `signoff run` holds the verdict. The verdicts and their exit codes are listed
below.

| last line | meaning | exit code |
|---|---|---|
| SIGNOFF PASS | every check passed or had nothing to judge, and the design is signed off | 0 |
| SIGNOFF OPEN | every failure stands on signoff/pending, so the design is not signed off yet | 0 |
| SIGNOFF FAIL | a check failed that signoff/pending does not hold | 1 |
| SIGNOFF ERROR | a configuration cannot be read | 2 |

Only SIGNOFF PASS is signed off. The report of the run, with the verdict, the figures and the
items of every check, is written to build/signoff/kd1s/report.json, and each tool's script,
command line and log lie beside it. Every run empties that folder first.

### 1.5 Predictions

`make predict` prints the predictions of the sized design at the three corners of the
specification (tt 1.2 V 27 C, ss 1.0 V 125 C, ff 1.4 V -40 C), from the gm/ID tables and the
loop model with the extracted comparator's decision-time law. Its title line states the tone,
the number of phases and the feedback timing. The columns and the rows of
signoff/kd1s.limits.toml that they answer are listed below.

| column | contents | specification row |
|---|---|---|
| corner, VDD (V), T (C), R | the corner, with its resistor corner | the `[[corner]]` entries |
| f at 0.3 V (MHz) | path frequency at Vctl = 0.3 V, given as "below" a bound when the current falls under the tables | vco_low, proof_vco |
| f at VDD (MHz) | path frequency at Vctl = VDD, marked "(ceiling)" where the V-to-I current is held by its upper bound | vco_high, proof_vco |
| Vctl for fs (V) | control voltage for 50 MHz per path, or "not reached" | fft_clock, phases_clock, supply_clock |
| swing p-p (mV) | median peak-to-peak integrator swing over the 256-word phases | proof_swing |
| SNDR median / least (dB) | median and least SNDR over 128 tone phases of a 256-word record, as in CI | sndr |
| SNDR, 2048 words (dB) | median and least SNDR over 32 tone phases of a 2,048-word record, the long form of the crossings run | sndr (kd1s_crossings) |
| below 35 dB | share of runs below Row 1's limit at the CI record, over 16 tone phases and 8 draws of offsets of 6.72 mV sigma at the tone rule's bin | sndr |
| offset sigma (mV) | Pelgrom sigma of the comparator's input offset | offset, offset_window, proof_offset |

Below the table `make predict` prints the chance that a landing which changes the extracted
netlist fails Row 1 at one corner or more on a sound design, one minus the product of the three
corners' passing shares.

The clock rows hold the benches to 50 MHz after their Vctl search within 0.3 V to VDD, so a
"not reached" means that the search will fail. A short record falls into a few clusters of
SNDR, so the median at 256 words needs many phases and the least lies well below it. At commit
5356d54 (`make predict`, 2026-12-24) the 256-word columns read 41.7 dB to 41.8 dB median and
26.8 dB least at every corner, the 2,048-word columns 40.9 dB to 41.0 dB median and 37.1 dB
least, and the shares below 35 dB 39.1 %, 35.2 % and 34.4 % at tt, ss and ff. The target took
14 s on one core at commit cca672a (`taskset -c 6 make predict` right after
`taskset -c 6,7 make` in a working copy, 2026-12-23, while a CI run held cores 0 and 1).

## 2. Tools

The table lists the tools that the flow needs on PATH.

| tool | use |
|---|---|
| cargo (Rust 1.95, through rustup) | builds the `cotilo` command; crates come from crates.io |
| ngspice | gm/ID tables, benches and the bench tests |
| Magic | draws the cells (`cells/*.tcl`) |
| netgen, KLayout | called by `signoff` |
| signoff | the project's sign-off command |
| make, patch, rsync | the flow and `signoff`, which applies each fault's patch with `patch -p1`; `.ci/run` installs the Debian packages where they are missing |
| python3 with numpy | the test that checks `cotilo post fft` against numpy.fft; `.ci/run` installs Debian's python3-numpy where it is missing |

`signoff` judges what the flow has built: DRC, LVS and extraction of every cell, every row of the
specification on the extracted netlists, the committed views and the planted faults. The own
rows of the comparator's decision time (signoff/kd1s_decision.toml, written by `cotilo size`)
and the project's own rows (signoff/kd1s_own.toml, Row 4 at ff, 1.0 V, 125 C) are included
beside the locked specification.

## 3. Commands

The `cotilo` command has these subcommands.

| command | writes |
|---|---|
| `cotilo tables [--grid FILE] [--out DIR] [--corners LIST] [--jobs N]` | DIR/gmid/DEVICE-CORNER.tsv, the gm/ID tables |
| `cotilo lookup --device NAME [--corner C] [--temp T] --l UM [--vsb V] --vds V (--vgs V \| --gm-id X \| --id-per-w X) [--tables DIR]` | one point of a table, on standard output; pfet voltages are magnitudes, and the length, gm/ID and ID/W must be above 0 |
| `cotilo size [--design FILE] [--tables DIR] [--matching FILE] [--law FILE] [--out DIR]` | DIR/kd1s/sizing.toml, DIR/kd1s/sizes.tcl, the sizing report DIR/kd1s/sizing.md and the comparator's decision-time rows DIR/kd1s/decision_rows.toml, all four or none |
| `cotilo predict [--sizing FILE] [--tables DIR] [--matching FILE] [--law FILE]` | predicted VCO frequency, integrator swing, SNDR and offset sigma at tt, ss and ff, on standard output |
| `cotilo netlist [--sizing FILE] [--out DIR]` | DIR/cells/kd1s_comp.spice from the sized comparator |
| `cotilo offset-mc --samples N --process P --vdd V --temp C (--header F --netlist F --dir DIR \| --log F) [--seed S] [--wiring F] [--deck F] [--sizing F] [--tables DIR] [--matching F]` | the offset Monte Carlo of bench offset_mc in one ngspice, and its sigma against the offset model's prediction, on standard output (doc/offset_model.md), with the deck (benches/offset_mc.sp), the sizes (build/kd1s/sizing.toml), the tables (build/gmid) and the constants (designs/matching_tt_mm.txt); N is 2 to 1000, P is tt, ss or ff, and the last seed S + N - 1 (S is 1 by default) is at most 999999 |
| `cotilo snr [--report-tables FILE]` | the report's SNR expressions against its measured tables, on standard output |
| `cotilo design [--design FILE]` | the checked design, as TOML, on standard output |
| `cotilo post fft (--record FILE \| --wrdata FILE HEADER)` | SNDR, fs coherence and capture margins of an edge record, on standard output |
| `cotilo post edges --wrdata FILE HEADER --out FILE` | the edge record of ngspice wrdata waveforms |
| `cotilo law [--runs DIR] [--out FILE]` | FILE (designs/comp_law.tsv), the comparator's decision time against input difference and its fits, from the run logs in DIR (build/law) |
| `cotilo loop [OPTIONS]` | SNDR and swing of the loop model over tone bins and phases, on standard output; with `--record`, the edge record of the first run |
| `cotilo loop-study [--sizing FILE] [--law FILE] [--offset-sigma-mv MV] [--words N] [--phases N] [--jobs N] [--margin]` | the tables of the loop study, or with `--margin` those of its margin study, in Markdown, on standard output |
| `cotilo loop-check [--runs PREFIX] [--law FILE] [--condition C] [--netlist N]` | the loop model against ngspice runs of the loop check, with the schematic comparator's law unless `--netlist` says otherwise; with the shares of runs below 35 dB and, where PREFIX_phaseN.comp.edges holds the comparator outputs, the shares of decisions that miss their retiming edge; fails when the mean SNDR differs by more than 2 dB or the swing by more than 15 % |

Without `--design` the built-in design (`designs/kd1s_k8.toml`) is used, and without `--grid`
the built-in sweep grid (`designs/gmid_grid.toml`). A bad design or grid file stops the command
with the file and the key named, and nothing is written. A design's path count K must be even and lie
from 4 to 16, because the ring runs K/2 non-overlap stages and the phase bus is planned for the
K = 4, 8 and 16 compiles, and its `loop.record_words` may not exceed the 65,536 words that the
loop model runs. A design may leave out `loop.reference_steps_mv` and `loop.late_decision`. The
steps then stay at zero for every path (`reference_steps_mv = []`), and a decision that misses
its retiming edge reads the level held before it (`late_decision = "held"`), as `cotilo design`
prints. `cotilo tables` runs one ngspice per
corner, as many at once as there are cores, and prints each corner as it ends. A corner that
fails is reported at the end and leaves the tables of the other corners in place. It also
writes the resistance tables of res_xhigh_po at its low, nominal and high corners. The tables
are described in doc/gmid_tables.md.

`cotilo size` reads the design file and the tables and chooses every size that an equation
sets: the comparator's input width from the offset target at the worst of the specification's
corners and ff at the lowest supply and highest temperature, the V-to-I resistor and mirror
from the reach of the VCO over every corner, and the integrator's RC, R and Cint from the
swing and the budgets. From the loop model it also sets the comparator's decision-time target
at each condition of its law and the spacing tolerance of the pulse-forming phase edges, and
writes the targets as own rows of the specification on the comparator's comp_law bench, which
`make views` commits as signoff/kd1s_decision.toml, so that a slower comparator fails CI. A
target never exceeds the design's `[decision_ceiling]`, so a new sizing may tighten a row and
never loosen it. It
prints its progress and fails, writing nothing, when the design or a
table is refused or a target cannot be reached. The VCO counts as unreached when its mirror
would need more than 64 units or when no Vctl from 0.3 V to VDD gives fs at one of the three
corners of the specification. The equations and the chosen values are
described in doc/sizing.md.

`cotilo post fft` frames one K-bit word a CKO period from an edge record and prints the in-band
SNDR of the bitstream and of the 9-level sum, the measured fs and the least setup and hold of D.
HEADER stands for `--threshold V --fs HZ --osr N --tone-bin M --words N [--start S]`, which
`cotilo post edges` writes into the record. V must lie strictly between the least and greatest
v(cko), and S must come before the last crossing of the waveforms. It fails, printing no figure,
on any fault of the record or of the run. The record format and the definitions are given in
doc/post_fft.md.

`cotilo loop` runs `sizing::loop`, the time-step model of the paths. Its options are listed
below. The timing, RC, R, paths and fs that are not given are read from the sizes of
`cotilo size` (`--sizing`, build/kd1s/sizing.toml by default), and the command names the file
and stops when it cannot read them. A setting from that file that the run cannot take is
refused with the file and its key named. Every option is checked before any output, and the
record is written only after the whole sweep has run. A run without `--range` whose VINT leaves
the rails (0 V to VDD) is refused, because no loop that can be built gives its figures. `cotilo loop-study` prints every table of the
loop study from the sized design. The model and the study are described in doc/loop_study.md.

| option | default | sets |
|---|---|---|
| `--sizing FILE` | build/kd1s/sizing.toml | sizes read for the settings below that are not given |
| `--timing T` | the sized design's | `held`, `retimed:D` or `rz:D:W`, in phase intervals |
| `--rc-ns NS`, `--r-kohm KOHM` | the sized design's | R Cint and R; each leg is K R, and Rin and the legs must draw less than the 1.5 mA of row idd |
| `--paths K`, `--fs-mhz MHZ` | the sized design's | paths (1 to 16) and the rate of one path |
| `--vdd V` | 1.2 | supply, 1.0 V to 1.4 V |
| `--td-ns NS` | instant | a fixed decision time |
| `--law FILE`, `--condition C`, `--netlist N`, `--law-scale X` | none, tt, extracted, 1 | the comparator's decision-time law (designs/comp_law.tsv) and a factor on it; the netlist is `extracted`, `schematic` or `latch_floor` (tt and ss_m40 only) |
| `--words N`, `--bins LIST`, `--phases N`, `--dbfs DB` | 1024, the odd primes of B, 1, -6 | record length (at most 65,536 words), tone bins (each once, inside B), tone phases (at most 4,096, and at most 65,536 runs in all) and tone level (at most 0 dBFS) |
| `--a0 X`, `--fun-mhz MHZ` | ideal, 1000 | the one-pole amplifier's DC gain and unity-gain frequency |
| `--range LOW,HIGH` | unclipped | the output range of VINT, in V |
| `--offset-sigma-mv MV`, `--noise-uv UV`, `--seed N` | 0, 0, 1 | per-path offsets and input noise, drawn from the seed |
| `--substeps N`, `--jobs N` | 8, the cores | integration sub-steps an interval, and runs at once, each 1 to 256 |
| `--record FILE` | none | the edge record of the first run (even K only) |
| `--steps-mv LIST` | the sized design's | each comparator's reference step against VCM in mV, path 0 first, at most 50 mV |
| `--spacing-ps PS` | 0 | phase spacing error: one interval of each half period long by PS, the other intervals of that half short by an equal share, at most half an interval (1,250 ps at 8 paths and 50 MHz) |
| `--late NAME` | the sized design's | reading of a decision that misses its retiming edge: `held`, `reset_low` or `reset_high` |

`cotilo law` reads the logs that `make comp-law` leaves in build/law, one for each condition and
netlist, and fails, writing nothing, when a log is missing, voided by an ngspice error or
lacks a figure. The law and its two forms are described in doc/kd1s_comp.md, section 7.

The Makefile has these targets besides `make` and `make test`.

| target | does |
|---|---|
| `make tables` | writes the gm/ID tables of the five corners and the resistor tables into `build/gmid/` |
| `make sizes` | runs `cotilo size` into `build/kd1s/` |
| `make predict` | prints the predictions of the sized design |
| `make loop-margin` | writes the margin tables of the loop study to doc/loop_margin_tables.md (about 20 minutes on eight cores) |
| `make matching` | reruns the Monte Carlo of device pairs that writes the matching constants, designs/matching_tt_mm.txt (about a minute and 1 GB) |
| `make table-cases` | rewrites the small tables and faulty tables of the unit tests in `tests/cases/` |
| `make bench` | times table lookups against ngspice operating points |
| `make views` | copies the built netlists into `cells/` and the decision-time rows into `signoff/kd1s_decision.toml`, where they are committed |
| `make rate RATE_STEP=100p` | times 1 us of eight extracted comparators on eight phases |
| `make probe` | prints input-device currents at ss, 1.0 V, -40 C |
| `make loop-check` | runs the loop check bench at eight tone phases into `build/loop_check/` and converts each run into an edge record (doc/loop_check.md), with `TIMING=rz` in the return-to-zero timing, and `CORNER`, `TEMP`, `VDD`, `COMP` and `STEP` for the condition, the comparator netlist and the time step |
| `make loop-cases CASE=NAME` | copies the records and results of a loop check into `tests/cases/NAME_phaseN.*`, where `cotilo loop-check` and its test read them |
| `make comp-law` | runs comp_law on the extracted and schematic comparator at tt, ss, ff and ss 1.0 V -40 C, and the latch floor, two at a time, then `cotilo law` into designs/comp_law.tsv (about 2 minutes) |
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
