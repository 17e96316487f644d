# Comparator offset model

## 1. Model

`sizing::offset` predicts the input-referred offset sigma of kd1s_comp at one corner, supply and
temperature. It combines Pelgrom matching constants taken from the kit's models (section 3) with
the bias of each device pair, which it finds in the gm/ID tables.

While CK is high, the input pair charges di1 and di2 from VSS with nearly constant currents. The
switches (switch_p) hold on and op at VDD until their gates, di1 and di2, have risen far enough
for the latch nfet (latch_n) to pull more current than a switch can carry. That happens at the
release voltage Vrel on di. An input difference dVin changes the two currents by
dI/I = (gm/ID)in dVin, and both di nodes reach Vrel after about t = C Vrel / I, so at release
they differ by

    dVdi = (gm/ID)in Vrel dVin,    A = (gm/ID)in Vrel

A threshold error that moves the release of one side by dV at di is therefore dV/A at the input.

The release voltage is VDD - VSG,sw, where VSG,sw is the gate drive at which the switches of one
side, at VSD = VDD/2, carry the current of one latch nfet at VGS = VDS = VDD. A first estimate
that puts the release at VDD - |VT,sw| gives A of about 8.5 at tt, 1.2 V, 27 C, twice the gain
of 3.9 that a threshold planted on the switches shows (section 4). The latch nfet draws 116 uA
there, and the switches stop carrying it at VSG = 0.76 V, far above their |VT| of 0.29 V.

The input stage is solved for the tail node voltage at which the tail (gate at VSS) supplies the
current of both input devices, with VINT = VCM = VDD/2 and di at Vrel/2, halfway through the
integration. (gm/ID)in is read at that bias.

## 2. Terms

A pair's mismatch at equal current is dVGS = dVT - (dbeta/beta)/(gm/ID). With sigma_VT and
sigma_beta of the pair and their correlation rho, its sigma is

    sigma_pair^2 = sigma_VT^2 + (sigma_beta/(gm/ID))^2 - 2 rho sigma_VT sigma_beta/(gm/ID)

with sigma_VT = A_VT / sqrt(W L n) and sigma_beta = A_beta / sqrt(W L n) for n fingers of W by L
a side. The terms are listed below. The total is their sum in power.

| pair | gm/ID of its current-factor term | referred to the input |
|---|---|---|
| input_p | (gm/ID)in at the integration bias | sigma_pair |
| switch_p | at VSG,sw and VSD = VDD/2 | sigma_pair / A |
| latch_n | at VGS = VDS = VDD | sigma_pair x (gm/ID)ln / (gm/ID)sw / A |
| latch_p | none | 0 |

The latch nfet's term follows from the release condition. At release a switch and a latch nfet
carry the same current, so a threshold error dVT of the latch nfet moves the release on di by
gm,ln dVT / gm,sw = (gm/ID)ln / (gm/ID)sw x dVT. The latch pfet has VSG = VSD = 0 while on and
op sit at VDD, so it carries no current and has no first-order term. It acts only after
regeneration has begun.

The model makes these approximations:

- The input and tail currents are constant during the integration, and the di capacitances are
  equal and linear.
- Below the tables' smallest VSD of 50 mV the tail is in deep triode, and its current is taken
  as proportional to VSD. At ss, 1.0 V, -40 C the tail node sits 23 mV below VDD.
- The latch nfet's source is taken at VSS, and the drop across the latch tail is neglected.
- The tail, reset, clock, output inverter, set-reset latch and buffer devices carry no term.
  The tail current is common to both sides, the reset devices are off while CK is high, and the
  later stages switch full swings.
- A side of n fingers averages n independent draws.
- The tables give figures per width at W = 2 um, and the input fingers are drawn at 4.5 um, in
  another width bin.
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

## 4. Verification

### 4.1 Hand calculations and errors

tests/sizing_offset.rs checks every term against a closed-form calculation on two small tables
whose ln(ID/W) is linear and whose gm/ID falls linearly with VGS, so that the tables interpolate
them exactly. The case gives each pair a different sigma, gm/ID and correlation sign, so a
missing sqrt, a factor of 2, a swapped term or a wrong sign of rho changes the result. The same
tests cover the inverse, missing and garbled constant files, constants out of range, a
temperature or length that the tables do not hold, a corner without tables and devices without
width or fingers.

### 4.2 Referral against planted thresholds

A voltage source in series with the gates of one side's devices shifts their threshold exactly.
With typical models and no mismatch, the offset bench (benches/offset.sp) reads back the shift
referred to the input. The table gives the referral of a 20 mV shift at tt, 1.2 V, 27 C on the
committed comparator (input fingers of 4.89 um) from
`cargo test --release --locked --test sizing_offset -- --nocapture` at commit 68e98a3 with
the test's comparator taken from the committed netlist, on 2026-12-23.

| pair | model | planted |
|---|---|---|
| input_p | 1 | 1.00 (within 5%) |
| switch_p | 1/A = 0.239 | 0.249 |
| latch_n | 0.144 | 0.381 |
| latch_p | 0 | 0.014 |

The gain of the integrating stage is within 4% of the planted figure, and the test
`switch_referral_against_planted_threshold` holds it within 15%. The latch nfet's term is 2.6
times too small. Its mismatch keeps acting while on and op fall and regenerate, after the
switches have let go, and the first-order release condition of section 2 does not see that. The
latch pfet's planted referral is small, as the model expects, but not zero. The test
`latch_referrals_from_planted_thresholds` holds the latch pfet within 0.05 of the planted
referral and the latch nfet within 25 %. The latch nfet case fails and stays in as a listed
miss (tests/misses.txt, offset_latch_n_referral).

### 4.3 Monte Carlo of the schematic

The predicted sigma of the comparator with input fingers of 4.5 um at tt, 1.2 V, 27 C is compared
below with Monte Carlo runs of the schematic. The 40-sample row is the one recorded in the
comparator report (kd1s_comp: clocked comparator, section 5), which `signoff sim
signoff/kd1s.toml offset --schematic --samples 40` reproduced to the last digit on commit 187ba24
on 2026-12-23. The 200-sample row is from the same command with `--samples 200`, run the same
day, whose first 40 samples are the same draws.

| source | sigma (mV) | standard error | model against it |
|---|---|---|---|
| model | 4.14 | | |
| schematic, 40 samples | 4.42 | 11% | -6.3% |
| schematic, 200 samples | 4.78 | 5% | -13.3% |

The model lies within the 25% that the proof row allows against both. The test
`prediction_at_tt_against_recorded_monte_carlo` holds it to 25% of the recorded 4.42 mV. The
shortfall against 200 samples comes mostly from the latch nfet. With the planted referral of
section 4.2 in place of the model's, its term would be 1.8 mV instead of 0.7 mV, and the total
4.48 mV, 6% below the 200 samples.

### 4.4 Sized comparator

`cotilo size` sets the input finger to 4.89 um for a predicted sigma of 4.00 mV at tt. At
commit 68e98a3 on 2026-12-23 the schematic Monte Carlo (`signoff sim signoff/kd1s.toml offset
--schematic --samples 40`) gave 4.28 mV, 6.5 % above the prediction, and the extracted
comparator in `signoff run signoff/kd1s.toml` gave 5.09 mV, 21 % above it. The proof row
compares the prediction with the extracted Monte Carlo, so the latch nfet's missing share and
the extracted wiring together leave it 4 % inside its 25 %.

## 5. Results

The breakdown of the comparator with input fingers of 4.5 um (the first layout) at tt, 1.2 V,
27 C is listed below,
from the test run of section 4.2 (commit 68e98a3, gm/ID tables with VSB swept to 1.4 V). Each sigma at the gates is that of the pair, and each term at the input is
one sigma.

| pair | VT (mV) | current factor (mV) | pair at its gates (mV) | weight on di | at the input (mV) |
|---|---|---|---|---|---|
| input_p | 4.48 | 0.69 | 3.79 | | 3.79 |
| switch_p | 9.51 | 3.32 | 6.19 | 1 | 1.51 |
| latch_n | 5.04 | 0.30 | 4.73 | 0.603 | 0.70 |
| latch_p | 19.02 | | 19.02 | 0 | 0 |

The operating point behind it is a latch current of 115.5 uA, a switch VSG of 0.763 V, a
release voltage of 0.437 V, a tail node at 1.049 V and an input VSG of 0.449 V with gm/ID =
9.37/V, so A = 4.10 and the total is 4.14 mV.

The same run gives the corners of the specification below.

| corner | VDD (V) | T (C) | input VSG (V) | (gm/ID)in (1/V) | Vrel (V) | A | total (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | 0.449 | 9.37 | 0.437 | 4.10 | 4.14 |
| ss | 1.0 | -40 | 0.477 | 17.85 | 0.173 | 3.08 | 4.87 |
| ss | 1.0 | 125 | 0.352 | 9.71 | 0.434 | 4.22 | 4.21 |
| ff | 1.4 | -40 | 0.518 | 8.50 | 0.496 | 4.21 | 3.99 |

At ss, 1.0 V, -40 C the switches need 0.83 V of drive to carry the latch current, so di releases
at 0.17 V, and the latch terms rise to 2.4 mV (switch_p) and 1.0 mV (latch_n) at the input.

## 6. Interface

The module's public functions are listed below.

| function | returns |
|---|---|
| `read_matching(path)` | `Matching`, the constants of nfet and pfet, from a file of `name = value` lines such as build/matching.txt |
| `breakdown(&Comparator, &Matching, tables, &Condition)` | `Breakdown`, each pair's `Term`, the gain, the total and the operating point |
| `input_width(&Comparator, &Matching, tables, &Condition, target_mv, l_um, fingers)` | the input finger width (um) whose total sigma is the target |

`Condition` holds the corner, VDD and temperature, and `tables` is the folder of the gm/ID
tables. The temperature must be a tabled one and every length a tabled length. The inverse keeps
the other devices as given and searches finger widths from 1.68 um, the input minimum of the
design rules, to 100 um. A target already met at 1.68 um, or not met at 100 um, is an error that
names the sigma at that end, never a clamped width. At tt, 1.2 V, 27 C, halving the sigma of the
kd1s_k8 comparator to 2.07 mV needs fingers of 24.8 um, 5.5 times the area, because the latch
terms fall only as the gain rises.

A missing constants file is an error that names the file and `make matching`. A garbled or
missing value, A_VT not above zero, a negative A_beta and rho outside -1 to 1 are errors that
name the file and the value.
