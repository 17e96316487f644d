# Comparator offset model

## 1. Model

`sizing::offset` predicts the input-referred offset sigma of kd1s_comp at one corner, supply and
temperature. It combines Pelgrom matching constants taken from the kit's models (section 3) with
the weight of each device pair in the decision, which it finds by following the comparator through
one decision with the gm/ID tables.

While CK is high, the input pair charges di1 and di2 from VSS. The switches (switch_p) hold on and
op near VDD until di has risen far enough for the latch nfets (latch_n) to pull more current than
the switches carry. On and op then fall, the cross-coupled latch regenerates, and di goes on rising
until the input pair runs out of drain voltage. A mismatch of any pair drives a current difference
into on and op, and the input does so through the switches, as gm,sw (di1 - di2). Whichever builds
the larger share of on - op before regeneration has swamped it sets the decision.

The model follows the common mode of di, on and op in time from the rising edge of CK, in steps
of 1 ps, with the node capacitances of section 4:

- di rises with the charge that one input device has delivered, which equals
  C(di) di - C(di, tail) (V(tail) - VCM). The current is that of the input stage solved at the
  given di, with the tail (gate at VSS) carrying both input devices, VINT = VCM = VDD/2 and the
  tail in deep triode below the tables' smallest VSD. V(tail) is the tail node of the same
  solution. While CK is low the input pair pulls the tail node down to about VCM, so when CK
  rises the tail's jump to its balance lifts both di nodes through the wiring between di and
  the tail, C(di, tail), before the input has integrated anything (section 10.3). The
  schematic has no such wiring, and di then starts at 0 and rises at the current over C(di).
- on and op move at (I(switch) + I(latch_p) - I(latch_n)) / C(on). The latch nfets' source is the
  node where the latch tail (gate at VDD) carries both latch nfets. A device below the tables'
  smallest VDS is in deep triode, with its current proportional to VDS.
- The difference on - op grows at a / Cd(on), where a = gm(latch_n) + gm(latch_p) - gds(switch)
  - gds(latch_n) - gds(latch_p). A current injected at time t therefore reaches the decision with
  the weight w(t) = exp(-integral of a / Cd(on) from 0 to t), up to a constant. Early on, the
  switches hold on and op and the weight grows; once the latch regenerates it falls. The window
  ends where the weight has fallen 25 e-folds below its peak, and a window that has not ended
  100 ns after CK rises is an error.
- The gain A(t) from the input to di1 - di2 follows Cd(di) dA/dt = gm(input) - gds(input) A.

A pair whose threshold is off by dVT drives gm dVT into on at every step. Referred to the input,
it weighs

    r(pair) = sum of w gm(pair) / sum of w gm(switch) A

over the window. The switch's referral is 1 / A averaged over the window, which is the gain that
the breakdown reports. The latch nfet's weight is r(latch_n) / r(switch), and likewise for the
latch pfet. The latch pairs weigh much more than a comparison of currents at the moment the
switches let go would give, because they keep acting on on - op for nanoseconds after the switches
are off and di has stopped, while regeneration at the slow corners is slow.

## 2. Terms

A pair's mismatch at equal current is dVGS = dVT - (dbeta/beta)/(gm/ID). With sigma_VT and
sigma_beta of the pair and their correlation rho, its sigma is

    sigma_pair^2 = sigma_VT^2 + (sigma_beta/(gm/ID))^2 - 2 rho sigma_VT sigma_beta/(gm/ID)

with sigma_VT = A_VT / sqrt(W L n) and sigma_beta = A_beta / sqrt(W L n) for n fingers of W by L
a side. The terms are listed below. The total is their sum in power.

| pair | gm/ID of its current-factor term | referred to the input |
|---|---|---|
| input_p | at the input stage solved with di at half its value at the window's peak | sigma_pair |
| switch_p | at the window's peak | sigma_pair x r(switch) |
| latch_n | at the window's peak | sigma_pair x r(latch_n) |
| latch_p | at the window's peak | sigma_pair x r(latch_p) |

The model makes these approximations:

- The two sides differ only by small signals about the common mode. The kickback from on and op
  onto di through the switches' gates is left out.
- Each node capacitance is a constant, estimated as in section 4, and the junction capacitances
  of the drawn devices are not counted.
- The tail, reset, clock, latch tail and set-reset latch devices carry no
  term. The tail and latch tail currents are common to both sides, the reset devices are off while
  CK is high, and the later stages switch full swings.
- A side of n fingers averages n independent draws.
- The tables give figures per width at W = 2 um, and the input fingers are drawn at other widths,
  in another width bin.
- The constants are measured at tt_mm and 27 C and used at every corner and temperature. The kit
  uses the same mismatch coefficient in every `_mm` section (mismatch_factor = 1), but the
  correlated current-factor term was measured only at 27 C and one bias.

## 3. Matching constants

### 3.1 Deck

benches/matching.sp places 200 independent pairs of each lvt device at each of two geometries
in one deck, and `make matching` runs it at tt_mm with a fixed seed (1223) and one thread. Every
instance draws its own mismatch when the deck is parsed. The large set has the geometry of the
comparator's latch nfet (2/1) and input pfet (4.5/0.35), the small set 1/0.15 and 1/0.35. All
devices share gate and drain nodes at |VGS| = 0.45 V, near the input pair's bias at tt, 1.2 V,
and |VDS| = 0.6 V. The run takes about 75 s and 0.9 GB, because every instance copies the kit's
binned models and the parse time grows faster than the instance count.

The threshold and current-factor terms are separated with the model's own VTH. For each pair,
dVT is the difference of |VTH|, e = ln(ID,a/ID,b) is the log ratio of the drain currents, and g
is the pair's mean gm/ID, all from the same operating point. Since e = dbeta/beta - g dVT, the
current-factor difference is dbeta/beta = e + g dVT. A_VT and A_beta are the sample sigmas of
dVT and dbeta/beta times sqrt(W L), and rho is their correlation.

As a cross-check that uses the currents alone, the deck repeats the operating point at
|VGS| = 0.9 V and solves the two biases for dVT = (e2 - e1)/(g1 - g2).

### 3.2 Constants

The constants below were written by `make matching` (ngspice-45) on 2026-12-23 from
benches/matching.sp as committed in 1dc7ba1, before that commit was made.
designs/matching_tt_mm.txt is the committed copy that `cotilo size` and the tests read, and
build/matching.txt the one the target leaves in build/. The test
`committed_constants_are_what_the_deck_prints` reruns the deck in every `cargo test` and
requires the committed figures.

| device | A_VT (mV um) | A_beta (% um) | rho | gm/ID at the bias (1/V) | sigma dVGS x sqrt(W L) (mV um) |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 7.12 | 0.107 | 0.9996 | 22.9 | 7.08 |
| pfet_01v8_lvt | 15.91 | 2.29 | 1.0000 | 9.77 | 13.56 |

The kit draws one threshold shift per device and no current-factor term of its own. The current
of a shifted device nevertheless moves by less than gm/ID times the shift, so the current-factor
term comes out fully correlated with the threshold, and a device with a higher |VT| also has a
higher current factor. For the pfet at this bias the two together leave a sigma of dVGS 15%
below A_VT. The sizing code therefore carries rho and combines the two terms as in section 2,
and the test `terms_combine_to_the_measured_gate_sigma` requires the combination to give the
sigma of dVGS that the same pairs show, within 1%.

The checks of the constants are listed below. A sigma from 200 pairs has a standard error of 5%,
and a ratio of two of them about 7%.

| check | nfet | pfet |
|---|---|---|
| kit coefficient of one device x sqrt(2) (mV um) | 7.72 | 15.40 |
| A_VT of the large set against the kit | -7.7% | +3.3% |
| A_VT of the small set (mV um) | 8.54 | 16.23 |
| small set against large set (Pelgrom scaling) | 1.20 | 1.02 |
| rms of dVT minus the drawn shift (uV) | 0.37 | 22 |
| A_VT from two biases (mV um) | 7.03 | 15.12 |
| A_beta from two biases (% um) | 0.117 | 1.52 |

The kit's mismatch scales as 1/sqrt(W L) by construction, since each device draws its shift
divided by sqrt(W L), and the model's VTH follows the drawn shift to within 22 uV. The pfet sets
agree to 2%. The nfet's small set reads 20% above its large set, 2.8 standard errors, and both
lie within 11% of the kit's coefficient, so this is the scatter of 200 draws and not a failure of
the scaling. The test `constants_agree_with_the_kit_coefficient` requires every set to lie within
three standard errors of the kit's coefficient.

The two-bias split reads the pfet's A_VT 5% low and its A_beta a third low, because the
current-factor term that comes with a threshold shift is not the same at both biases, which the
split assumes. The constants are therefore taken from the model's VTH.

## 4. Node capacitances

The window depends on the ratios of four capacitances of one side: di and on in the common mode,
which set how fast the nodes move, and in the differential mode, which set how fast their
differences grow. Scaling all four only stretches time. Each gate capacitance is the tables'
cgg at |VGS| = |VDS| = VDD/2, and the estimate makes three assumptions. A gate splits its
capacitance evenly between source and drain. The drain of a device that is off carries half of
that device's cgg at VGS = 0. The half of each latch gate that lies between on and op is not
charged in the common mode and counts twice in the differential mode.

| node | common mode | differential mode adds |
|---|---|---|
| di | switch_p gates, half of input_p and reset_n at VGS = 0, wiring | twice the wiring between di1 and di2 |
| on | half of latch_n and latch_p gates, the gates of one NAND input (nand_n and nand_p), half of switch_p at VGS = 0, wiring | the latch_n and latch_p halves and the wiring between on and op, twice each |

`cotilo size` and `cotilo predict` count no wiring, since the layout follows the sizes. The
offset_mc bench counts the wiring of the netlist that it simulates (`parse_wiring`): the
capacitors on di1, di2, on and op, with a net split by resistance extraction (di1__2) taken as its
net, and each side's figure the mean of the two. A capacitor between di and the tail node is
counted in C(di) like any other and also kept apart as C(di, tail), which section 1 uses in the
common mode. The extracted redrawn cell has 13.9 fF of it on each side, from the drain and
source metal of the input fingers.

The estimate was checked against capacitances read from an ngspice AC analysis at 10 GHz, with
di held at 0.45 V and on and op at 1.0 V through inductors, at tt on commit da443d4 on
2026-12-23. The probe deck is not in the repository. The table gives both, in fF.

| netlist | di, estimate / AC | di differential | on | on differential |
|---|---|---|---|---|
| schematic | 31.8 / 26.2 | 31.8 / 25.9 | 13.7 / 13.0 | 28.6 / 26.0 |
| extracted (wiring counted) | 44.9 / 43.3 | 49.2 / 47.2 | 26.0 / 27.4 | 44.0 / 43.7 |

## 5. Verification

### 5.1 Hand calculations and errors

tests/sizing_offset.rs checks the model against closed-form calculations on two small tables
whose ln(ID/W) is linear, whose gm/ID falls linearly with VGS and whose cgg is 1 fF/um, so that
the tables interpolate them exactly. The cases are listed below.

| case | checks |
|---|---|
| `referrals_at_a_constant_gain_by_hand` | with a constant gain every referral is gm / (gm,sw A), whatever the weights |
| `referrals_of_a_growing_gain_by_hand` | a gain A k over weights e^(-a k) refers the switches as (1 - e^(-a)) / (A e^(-a)), which a squared weight or a doubled gain misses by about 2 |
| `capacitance_by_hand` | the four node capacitances as sums of gate widths, with and without wiring |
| `wiring_by_hand` | the capacitors of a small netlist summed on di and on, the pairs apart, and a schematic with none |
| `tail_coupling_by_hand` | capacitors from di to the tail node (one of them on a split net) counted in C(di) and in C(di, tail), the tail's own capacitor in neither, a garbled value refused with its line |
| `tail_coupling_starts_di_by_hand` | with a tail node that rises 0.1 V a volt of di, di starts at C(di, tail) (T0 - VCM) / (C(di) - 0.1 C(di, tail)), which a doubled coupling misses by 2, and every referral rises |
| `tail_coupling_just_inside_and_past_its_limits` | a coupling equal to C(di) is taken, and one 0.1 % above it, a negative one and NaN are refused |
| `each_term_matches_a_hand_calculation` | the latch current against the latch tail, the tail node, each pair's VT, current-factor and combined sigma, and the total |
| `tail_in_deep_triode_balances_by_hand` | the tail current below 50 mV of VSD against the inputs |
| `window_depends_on_capacitance_ratios` | three times every capacitance leaves the referrals within 1 %, and twice Cd(on) raises the latch nfet's by more than 10 % |

The same file covers the inverse, missing and garbled constant files, constants out of range, a
window with no input, garbled wiring, a temperature or length that the tables do not hold, a
corner without tables and devices without width or fingers.

### 5.2 Referral against planted thresholds

A voltage source in series with the gates of one side's devices shifts their threshold exactly.
With typical models and no mismatch, benches/offset.sp reads back the shift referred to the input.
The tables give the referral of a 20 mV shift, less the offset read with no shift. The tt column
of the schematic comes from `cargo test --release --locked --test sizing_offset -- --nocapture`
at commit 01109c1 on 2026-12-23, and its cases hold the switches within 15 %, the latch nfet
within 25 % and the latch pfet within 0.05. The other planted figures were read on 2026-12-23 by
a probe script that is not in the repository, on the netlists of commit da443d4: the committed
schematic and the extracted netlist of `signoff extract`. The model columns are those of
section 8.

The table gives the schematic (comparator with input fingers of 4.89 um).

| pair | tt model | tt planted | ss model | ss planted | ff model | ff planted |
|---|---|---|---|---|---|---|
| input_p | 1 | 1.00 | 1 | 1.00 | 1 | 1.00 |
| switch_p | 0.251 | 0.249 | 0.279 | 0.284 | 0.239 | 0.231 |
| latch_n | 0.402 | 0.381 | 0.511 | 0.537 | 0.350 | 0.331 |
| latch_p | 0.032 | 0.014 | 0.049 | 0.026 | 0.030 | 0.012 |

The table gives the extracted comparator, with its wiring counted in the model.

| pair | tt model | tt planted | ss model | ss planted | ff model | ff planted |
|---|---|---|---|---|---|---|
| switch_p | 0.271 | 0.303 | 0.301 | 0.338 | 0.257 | 0.282 |
| latch_n | 0.468 | 0.552 | 0.605 | 0.772 | 0.403 | 0.476 |
| latch_p | 0.034 | 0.022 | 0.054 | 0.039 | 0.032 | 0.020 |

On the schematic the model lies within 7 % of every planted switch and latch nfet referral. On
the extracted netlist it reads the switches 9 % to 11 % low and the latch nfet 15 % to 22 %
low, so some of what the layout adds is still missing (section 2). The first model, which compared
the currents at the moment the switches let go, referred the latch nfet at 0.144 at tt, 0.145 at
ss and 0.124 at ff.

### 5.3 Monte Carlo of the schematic

The comparator with input fingers of 4.5 um at tt, 1.2 V, 27 C was run in 40 and 200 schematic
samples by `signoff sim signoff/kd1s.toml offset --schematic --samples N` on commit 187ba24 on
2026-12-23 (4.42 mV and 4.78 mV). The model now predicts 4.59 mV for it (commit 01109c1), 3.9 %
above the 40 samples and 3.9 % below the 200. The test
`prediction_at_tt_against_recorded_monte_carlo` holds it to 25 % of the recorded 4.42 mV.

## 6. Monte Carlo bench offset_mc

### 6.1 Bench

The row proof_offset compares the prediction with a Monte Carlo of the extracted comparator at
tt, ss and ff. Its bench, offset_mc in signoff/kd1s.toml, is a command that signoff runs once for
each corner:

    target/release/cotilo offset-mc --samples 60 --seed 1 --process "$SIGNOFF_PROCESS"
      --vdd "$SIGNOFF_VDD" --temp "$SIGNOFF_TEMP" --header "$SIGNOFF_HEADER"
      --netlist "$SIGNOFF_NETLIST" --wiring "$SIGNOFF_NETLIST" --dir "$SIGNOFF_DIR"

`cotilo offset-mc` first computes the prediction at the corner's process, VDD and temperature from
the sizes in build/kd1s/sizing.toml, the tables in build/gmid and designs/matching_tt_mm.txt,
with the wiring of the simulated netlist. It then writes the corner's model header with the
kit's mismatch switched on, and the deck benches/offset_mc.sp with the sample count and the first
seed set, into the run folder, and runs it in one ngspice. Each sample's offset is found as in
benches/offset.sp, by bisection of VINT - VCM over +/-300 mV in 16 steps, one clock edge a step.
The command prints the figures below.

| figure | meaning |
|---|---|
| pred_err_pct | abs(predicted - Monte Carlo sigma) / Monte Carlo sigma x 100, the row's figure |
| mc_sigma_mv | sample sigma of the offsets (n - 1) |
| mc_mean_mv | mean of the offsets |
| pred_sigma_mv | predicted sigma |

A sample outside the bracket, a run cut short, a line that does not parse, a seed out of turn,
samples that all read the same and a missing prediction each stop the command with exit code 1
and no figure. A message about a log line names the field (index, seed, vos_mv or the closing
count) and quotes at most the first 32 characters of a long one. tests/offset_mc.rs covers each
of them.

The process must be tt, ss or ff, the corners whose headers signoff writes. The counts, the
process, the header, the netlist, the deck and the wiring are all checked and read before the
run folder is made, so a refused run leaves no folder, and a folder that was there keeps what it
held. Each message names the option (`--samples`, `--seed`, `--process`, `--header FILE`,
`--netlist FILE`, `--deck FILE`, `--wiring FILE`).

### 6.2 Mismatch redrawn in one ngspice

The kit's mismatch is drawn when ngspice reads the netlist, and `reset` keeps the draw. The deck
therefore calls `setseed N` and then `mc_source` before each sample, which reads the circuit
again and draws every device anew. Sample k uses seed 1 + k. signoff gives proof_offset no seed
of its own, since the row has no samples, so SIGNOFF_SEED is empty and the seeds are fixed in
the command.

The header that signoff writes holds `.option seed=1`, and mc_source reads that again with every
sample. The first run of the bench gave 3.70331 mV for all four samples because of it. The
command therefore drops the seed from the header's options, as well as setting MC_MM_SWITCH to 1,
which is the only card in which the kit's `_mm` sections differ from the others.

The test `samples_differ_and_a_seed_repeats` runs the schematic at tt twice, with seeds 1 and 2
and with seeds 2 and 3. On commit cf4d08d on 2026-12-23 it read 2.43072 mV and -1.21307 mV, then
-1.21307 mV and 0.215148 mV, so the samples differ and seed 2 repeats to the last digit. The
draws depend on the start-up file that signoff gives ngspice (`set ngbehavior=hsa`): by hand
without it, seed 1 of the extracted comparator read 1.39618 mV, and under signoff's file
3.70331 mV. The matching constants of section 3 are the same either way (`make matching`'s deck,
run under signoff's file on 2026-12-23, printed every constant unchanged).

### 6.3 Sample count and cost

The command takes 2 to 1000 samples. The first seed must be at least 1 and the last, the first
seed plus the count less one, at most 999999. The deck forms each seed as an ngspice vector and
prints it with six significant digits, so seed 1000000 reaches `setseed` as 1E+06, which
ngspice-45 takes as seed 1.

A sample takes 18 transient runs of 9 ns and one reading of the circuit. In the run of section
6.4 it took 3.98 s at tt, 4.14 s at ss and 4.62 s at ff on one core each, on the extracted netlist,
while other runs held the machine's other cores. The 200-sample runs took 4.08 s, 4.22 s and
4.52 s a sample.

60 samples a corner cost about 13 minutes of one core for the three corners, about 6.5 minutes
on CI's two cores. The spec group, with the 40 samples of the offset rows, took 609 s on two
cores (`signoff run signoff/kd1s.toml --only spec -j 2`). The sigma of 60 samples has a standard
error of 9.2 %, against 5.0 % for 200, so a model error above about 15 % can fail the 25 % row by
chance after the comparator is redrawn.

### 6.4 Results

The table gives the figures of `signoff run signoff/kd1s.toml --only spec -j 2` on commit cf4d08d
on 2026-12-23, with the extracted comparator of input fingers of 4.89 um. proof_offset passed at
every corner, with 22.19 % at ss the worst.

| corner | VDD (V) | T (C) | Monte Carlo sigma (mV) | mean (mV) | predicted (mV) | pred_err_pct |
|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | 5.464 | -1.08 | 4.650 | 14.90 |
| ss | 1.0 | 125 | 6.707 | -1.14 | 5.219 | 22.19 |
| ff | 1.4 | -40 | 4.994 | -1.10 | 4.355 | 12.80 |

The same bench with 200 samples, whose first 60 are the draws above, is given below. The samples
were drawn by `cotilo offset-mc --samples 200 --seed 1` with the header and netlist that signoff
writes and its start-up file, on commit da443d4 with the deck as later committed in cf4d08d, on
2026-12-23. The predictions are those of the same command with `--log` on commit cf4d08d.

| corner | Monte Carlo sigma (mV) | mean (mV) | predicted (mV) | pred_err_pct |
|---|---|---|---|---|
| tt | 5.107 | -0.76 | 4.650 | 8.96 |
| ss | 6.224 | -0.76 | 5.219 | 16.16 |
| ff | 4.680 | -0.81 | 4.355 | 6.96 |

The 40-sample offset row of the same signoff run read 5.086 mV with a mean of -1.69 mV, as do the
first 40 of these draws, so the two benches draw alike.

### 6.5 Redrawn comparator

The comparator was then redrawn for decision time ("kd1s_comp: clocked comparator", section 1),
with a NAND set-reset latch on the latch outputs, three switch fingers and the latch nfet at
L = 0.7 um, and `cotilo size` widened its input fingers to 11.93 um with this model. The table
gives the figures of `signoff run signoff/kd1s.toml` on the tree of b171fa2 on 2026-12-23.
proof_offset misses at every corner, and kd1s:spec:proof_offset stands on the list with these
figures. Section 10 gives the analysis.

| corner | Monte Carlo sigma (mV) | mean (mV) | predicted (mV) | pred_err_pct |
|---|---|---|---|---|
| tt | 6.811 | -0.93 | 4.189 | 38.50 |
| ss | 8.472 | -0.90 | 5.054 | 40.35 |
| ff | 5.822 | -0.77 | 3.661 | 37.12 |

### 6.6 Comparator redrawn for ff, 1.0 V, 125 C

The comparator was then redrawn for its offset at ff, 1.0 V, 125 C ("kd1s_comp: clocked
comparator", section 1), with five switch fingers and two latch nfet fingers, and `cotilo size`
now sets the input finger from this model at the worst of the specification's corners and that
crossing, which gives 15.92 um. The table gives the figures of `signoff run signoff/kd1s.toml`
on the tree of 5356d54 on 2026-12-24. proof_offset still misses at every corner, and
kd1s:spec:proof_offset stands on the list with these figures.

| corner | Monte Carlo sigma (mV) | mean (mV) | predicted (mV) | pred_err_pct |
|---|---|---|---|---|
| tt | 4.823 | -0.48 | 3.503 | 27.37 |
| ss | 5.747 | -0.57 | 4.025 | 29.96 |
| ff | 4.192 | -0.29 | 3.068 | 26.80 |

## 7. Attempts

The model was changed in the steps below, each for a physical reason, with no factor fitted to
the Monte Carlo. The errors are against the 200 samples of section 6.4. Steps 3 and 4 were
intermediate code and are not in the history. Step 2 is a check and not a model: it puts the
planted referrals of the extracted comparator (section 5.2) into the sum of section 2, with the
pair sigmas of the first model.

| step | model | tt | ss | ff |
|---|---|---|---|---|
| 1 | switches let go when they carry the latch current at VSD = VDD/2 (first model) | -21.7 % | -34.7 % | -17.6 % |
| 2 | planted referrals of the extracted comparator in the Pelgrom sum | -4.3 % | -7.6 % | -3.6 % |
| 3 | decision window, latch nfet source at VSS, no wiring | -14.4 % | -24.1 % | -11.5 % |
| 4 | as 3, with the extracted wiring | -11.2 % | -20.0 % | -8.9 % |
| 5 | decision window with the latch tail, no wiring (`cotilo size`, `cotilo predict`) | -12.8 % | -21.3 % | -10.0 % |
| 6 | as 5, with the extracted wiring (bench offset_mc) | -9.0 % | -16.2 % | -7.0 % |

Step 1 saw the latch nfet only at the moment the switches let go. Step 3 follows the decision in
time, so the latch pairs act for as long as regeneration takes, which at ss, 1.0 V, 125 C is
10 ns to 15 ns. Step 4 adds the 15 fF of wiring on each di and the 14 fF on each of on and op, which
slow the regeneration against the integration. Step 5 puts the latch nfets' source where the latch
tail carries their current, 0.10 V to 0.14 V above VSS at the three corners, which lowers their
current and slows the regeneration further. Without the wiring, the 60 draws of the bench read
26.98 % at ss, over the row's limit, so the proof rests on counting the extracted wiring.

## 8. Results

The breakdown of the sized comparator (input fingers of 4.89 um) with the extracted wiring, as
`cotilo offset-mc` printed it in the run of section 6.4 (commit cf4d08d, 2026-12-23), is listed
below. Each sigma at the gates is that of the pair, and each term at the input is one sigma.

| pair | tt at the gates (mV) | tt at the input (mV) | ss at the gates | ss at the input | ff at the gates | ff at the input |
|---|---|---|---|---|---|---|
| input_p | 3.652 | 3.652 | 3.672 | 3.672 | 3.587 | 3.587 |
| switch_p | 6.148 | 1.668 | 6.755 | 2.036 | 5.569 | 1.432 |
| latch_n | 4.842 | 2.267 | 4.885 | 2.957 | 4.785 | 1.927 |
| latch_p | 17.603 | 0.601 | 17.208 | 0.928 | 17.720 | 0.576 |
| total | | 4.650 | | 5.219 | | 4.355 |

The decision windows behind it are listed below.

| corner | gain | latch source (V) | peak (ns) | di at the peak (V) | on at the peak (V) | window (ns) | di, on (fF) | differential (fF) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.687 | 0.112 | 0.30 | 0.512 | 1.050 | 8.4 | 44.9, 26.0 | 49.2, 44.0 |
| ss | 3.318 | 0.098 | 0.51 | 0.488 | 0.889 | 14.7 | 44.8, 25.4 | 49.1, 42.2 |
| ff | 3.889 | 0.135 | 0.19 | 0.588 | 1.211 | 4.7 | 46.7, 27.0 | 50.9, 46.3 |

Without wiring, as `cotilo size` and `cotilo predict` see the design, the totals are 4.451 mV at
tt, 4.897 mV at ss and 4.212 mV at ff (`cotilo offset-mc --log` without `--wiring`, commit
1b15b2c, 2026-12-23). At ss, 1.0 V, -40 C the window lasts 41 ns and the total is 4.843 mV.

The sizing target of that time, 4.0 mV at tt, was met at 4.89 um by the first model.
With this model `cotilo size` sets the input fingers to 6.46 um (`cotilo size --tables build/gmid
--out build/probe/size` on commit 01109c1, 2026-12-23), so the netlist, the layout and the
committed view change with the next `make`.

## 9. Interface

The module's public functions are listed below.

| function | returns |
|---|---|
| `read_matching(path)` | `Matching`, the constants of nfet and pfet, from a file of `name = value` lines such as build/matching.txt |
| `breakdown(&Comparator, &Matching, tables, &Condition)` | `Breakdown`, each pair's `Term`, the gain, the total and the operating point, with no wiring |
| `breakdown_with_wiring(&Comparator, &Matching, tables, &Condition, &Wiring)` | the same with the wiring of an extracted netlist |
| `parse_wiring(file, text)` | `Wiring`, each side's capacitance on di and on, the couplings between the sides and the coupling of di to the tail node (fF) |
| `capacitance(&Tables, &Comparator, &Condition, &Wiring)` | `Capacitance`, the node capacitances of section 4 |
| `decision_window(&Tables, &Comparator, &Condition, &Capacitance)` | `Window`, the steps and the peak of section 1 |
| `window_referrals(&[Step])` | `Referrals` of the switch, latch nfet and latch pfet |
| `input_width(&Comparator, &Matching, tables, &Condition, target_mv, l_um, fingers)` | the input finger width (um) whose total sigma is the target |

`Condition` holds the corner, VDD and temperature, and `tables` is the folder of the gm/ID
tables. The temperature must be a tabled one and every length a tabled length. The inverse keeps
the other devices as given and searches finger widths from 1.68 um, the input minimum of the
design rules, to 100 um. A target already met at 1.68 um, or not met at 100 um, is an error that
names the sigma at that end, never a clamped width. At tt, 1.2 V, 27 C, halving the sigma of the
comparator with 4.5 um fingers to 2.30 mV needs fingers of 27.7 um.

A missing constants file is an error that names the file and `make matching`. A garbled or
missing value is an error that names the file and the value, and so are the bounds in the
table below. A_VT of bulk CMOS lies from about 1 mV um in thin-oxide nodes to about 30 mV um in
thick oxide, and the bounds are set wider than that. They are fixed rather than set against the
kit coefficients that the same file holds (avt_nfet_kit_mv_um, avt_pfet_kit_mv_um), because one
edit could move both.

| constant | accepted range |
|---|---|
| avt_nfet_mv_um, avt_pfet_mv_um | 0.5 to 50 mV um |
| abeta_nfet_pct_um, abeta_pfet_pct_um | 0 to 10 % um |
| rho_nfet, rho_pfet | -1 to 1 | A capacitor of the wiring without two nodes and a value, or with a
value that is not a capacitance, is an error that names the file and the line. A coupling of di
to the tail that is negative or larger than C(di) is an error of the window.

## 10. Redrawn comparator

### 10.1 Planted shifts

Two probes shift the threshold of one side's devices of a group by +20 mV and by -20 mV, and
the referral is the difference of the two offsets over 40 mV, which cancels the offset and the
hysteresis of the NAND set-reset latch. The gate probe puts a source in series with the gates,
as in section 5.2. The threshold probe gives the devices a copy of the kit's lvt subcircuit
with one added instance parameter in its delvto expression. The kit's `_mm` mismatch of these
devices is a single delvto draw per device, with a sigma of 10.89 mV um (pfet) and 5.456 mV um
(nfet) over sqrt(W L), so the threshold probe reads what the Monte Carlo draws. The two differ
because a delvto shift does not move the current exactly as the same shift of the gate does
(section 3.2).

Both probes ran under signoff's corner headers and start-up file, with the mismatch off, on
cells/kd1s_comp.spice and on the netlist of `signoff extract signoff/kd1s.toml kd1s_comp`, both
of the tree of fe70e4e (input fingers of 11.93 um), on 2026-12-23, by a probe script that is not
in the repository. The table gives the gate referrals, with the model's referrals (1 / gain and
weight / gain) before and after attempt 1 of section 10.4.

| pair | netlist | tt planted | tt model before / after | ss planted | ss model before / after | ff planted | ff model before / after |
|---|---|---|---|---|---|---|---|
| input_p | schematic | 1.000 | 1 | 1.000 | 1 | 0.992 | 1 |
| switch_p | schematic | 0.270 | 0.257 / 0.257 | 0.303 | 0.283 / 0.283 | 0.236 | 0.232 / 0.232 |
| latch_n | schematic | 0.526 | 0.486 / 0.486 | 0.702 | 0.618 / 0.618 | 0.443 | 0.403 / 0.403 |
| latch_p | schematic | 0.009 | 0.018 / 0.018 | 0.017 | 0.028 / 0.028 | 0.023 | 0.017 / 0.017 |
| input_p | extracted | 1.000 | 1 | 1.000 | 1 | 1.001 | 1 |
| switch_p | extracted | 0.347 | 0.270 / 0.308 | 0.377 | 0.296 / 0.330 | 0.325 | 0.243 / 0.277 |
| latch_n | extracted | 0.719 | 0.525 / 0.611 | 0.943 | 0.677 / 0.765 | 0.603 | 0.431 / 0.502 |
| latch_p | extracted | 0.015 | 0.018 / 0.022 | 0.026 | 0.030 / 0.035 | 0.014 | 0.018 / 0.022 |

The NAND gates, the reset nfets, the tail, the latch tail and the clock inverter were planted
the same way. On the NAND input devices (nand_n, nand_p, and those whose gates are D and db) no
referral reached 0.026, and on the others none reached 0.031, and most read within the
bisection's scatter of about 0.5 mV. At the kit's sigmas all of these groups together add
0.12 mV, 0.15 mV and 0.27 mV in power at tt, ss and ff on the extracted netlist, and at most
0.77 mV on the schematic (ff), where the scatter dominates. The NAND gates therefore add no
term that the model lacks, and their load is already counted in C(on).

The threshold probe gives the terms at the input of the table below (mV), each the referral
times the kit's sigma of the pair. Their sum in power is the sigma of the population that the
Monte Carlo samples.

| netlist | corner | input_p | switch_p | latch_n | latch_p | all groups |
|---|---|---|---|---|---|---|
| schematic | tt | 2.36 | 2.00 | 3.56 | 0.11 | 4.72 |
| schematic | ss | 2.39 | 2.50 | 4.68 | 0.26 | 5.83 |
| schematic | ff | 2.19 | 1.56 | 3.10 | 0.05 | 4.18 |
| extracted | tt | 2.36 | 2.47 | 4.86 | 0.21 | 5.95 |
| extracted | ss | 2.40 | 2.98 | 6.29 | 0.41 | 7.38 |
| extracted | ff | 2.32 | 1.97 | 4.19 | 0.17 | 5.18 |

### 10.2 Monte Carlo against the planted sum

The delvto of every device was read back from ngspice for seeds 1 to 60, drawn as the bench
draws them, and each sample's offset was predicted as the sum of each device's shift times its
group's threshold referral, divided among the group's fingers. Against the 60 samples of
`cotilo offset-mc --samples 60 --seed 1` at tt (tree of fe70e4e, 2026-12-23, the extracted run
equal to the signoff row to the last digit) the sum reads as follows.

| netlist | Monte Carlo sigma (mV) | sum of the planted terms, same draws (mV) | correlation | rms difference (mV) |
|---|---|---|---|---|
| schematic | 4.154 | 4.164 | 1.000 | 0.08 |
| extracted | 6.811 | 6.818 | 0.999 | 0.25 |

The offset is linear in the draws, and the four pairs of section 2 carry all of it, so the
model's form can describe the redrawn cell. The draws of seeds 1 to 60 happen to fall 12 %
below the population on the schematic and 14 % above it on the extracted netlist, and the
extracted 200 samples of "kd1s_comp: clocked comparator", section 5, read 6.52 mV, 10 % above.
Because ss and ff reuse the same draws, the three corners of proof_offset read high together.
A model equal to the population of section 10.1 would read 12.7 %, 12.9 % and 11.0 % at tt, ss
and ff.

### 10.3 Where the wiring acts

Single classes of capacitors were removed from the extracted netlist and the gate probe rerun
at tt (same tree and date).

| netlist | switch_p | latch_n |
|---|---|---|
| extracted | 0.347 | 0.719 |
| without di to tail (13.9 fF a side) | 0.280 | 0.599 |
| without di1 to di2 and on to op | 0.327 | 0.669 |
| without di1 to on and di2 to op | 0.344 | 0.678 |
| without any wiring capacitor | 0.261 | 0.489 |
| without the drawn junctions (ad, as, pd, ps) | 0.378 | 0.820 |
| clock inverter replaced by an ideal ckb source | 0.345 | 0.715 |

The coupling between di and the tail weighs most. A transient of the extracted cell at tt with
no mismatch shows why. While CK is low the tail node sits at 0.648 V, 48 mV above VCM. It
reaches 0.97 V about 0.3 ns after CK rises, and through the coupling it lifts di while the
input has integrated little, so the switches let go at a lower gain. The junctions of the
drawn devices, which the model leaves out, lower the referrals, so they do not explain the
shortfall, and neither does the delay of ckb behind CK.

### 10.4 Attempts

Each attempt changed one term for the physical reason given. The Monte Carlo figures are the 60
samples of the signoff row of section 6.5, and the predictions are those of `cotilo offset-mc
--log` on the logs of that run, with the wiring of its netlist, on 2026-12-23.

| attempt | change | tree | tt | ss | ff | pred_err_pct tt / ss / ff |
|---|---|---|---|---|---|---|
| 0 | model of section 1 before the change | fe70e4e | 4.189 | 5.054 | 3.661 | 38.50 / 40.35 / 37.12 |
| 1 | di starts on the charge that the tail couples into it (section 1) | 3d777c7 | 4.651 | 5.559 | 4.008 | 31.72 / 34.38 / 31.16 |
| 2 | as 1, with each pair's current-factor term at its gm/ID over the window | 3d777c7 and a change not committed | 4.736 | 5.630 | 4.081 | 30.46 / 33.55 / 29.90 |

`signoff run signoff/kd1s.toml --only spec -j 3` on the tree of 3d777c7 (2026-12-23, 340 s for
the spec group) read 31.72 %, 34.38 % and 31.16 % for proof_offset, the figures of attempt 1,
and the offset row 6.72 mV over its 40 samples.

Attempt 1 is kept. It closes a third to a half of the gap between the model's and the planted
switch and latch nfet referrals of the extracted netlist at every corner, and it leaves the
schematic's prediction unchanged.

Attempt 2 weighs a pair's current-factor difference, which drives I dbeta/beta into on at every
step, by the weighted sum of the current over the window instead of by gm/ID at the window's
peak. It moves the switches' gm/ID from 3.00 to 3.43 at tt. The threshold probe gives the
switches a delvto referral of 0.67 times their gate referral (extracted, tt), which corresponds
to a gm/ID of about 4.3 in the combination of section 2, so the step goes the right way but
covers less than half of the gap. Attempt 2 changes the input finger that `cotilo size` picks
(section 10.5), and it still misses the row, so it is not committed.

The terms still missing at tt on the extracted netlist, against section 10.1, are listed below.

| pair | model after attempt 1 (mV) | planted (mV) | referral | pair sigma |
|---|---|---|---|---|
| switch_p | 1.76 | 2.47 | 0.308 against 0.347 | 5.70 mV against 7.10 mV |
| latch_n | 3.55 | 4.86 | 0.611 against 0.719 | 5.80 mV against 6.76 mV |

The pair sigmas compare the model's with the threshold referral over the gate referral times
the kit's sigma. For the latch nfet, 7.7 % of its gap is the constant of section 3.2, which is
the estimate of 200 pairs, and the rest is that a delvto shift moves the latch nfet's current
more than a gate shift (by 3.7 %), where the model's correlated current-factor term makes it
less. To hold against these draws the prediction must reach 5.11 mV, 6.35 mV and 4.37 mV at
tt, ss and ff, which needs most of these gaps of 13 % to 25 % closed, so the row stays on the
list.

### 10.5 Sizing

`cotilo size --tables build/gmid --out DIR` on 2026-12-23 picks input fingers of 11.93 um with
attempt 1 (commit 3d777c7), the same as before, because the schematic that the sizing sees has
no wiring to the tail. With attempt 2 it picks 12.35 um. The committed comparator is unchanged.
