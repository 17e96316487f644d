# Simulation and CI budget

## 1. Simulation rate

The simulation rate sets the length of every bench against the 60-minute CI on 2 cores. It was
measured on eight extracted comparators (kd1s_comp with its wiring capacitance, as signoff
extracts it) that share VINT and VCM and are clocked at 50 MHz by eight phases 2.5 ns apart, at
tt, 1.2 V, 27 C, with one ngspice thread and a 100 mV peak-to-peak 1 MHz sine on VINT. The deck
is benches/sim_rate.sp. The figures were made by `make rate RATE_STEP=S` at commit 8cb11bf on
2026-12-22, one after another on an 8-core machine, and are the user plus system time that
/usr/bin/time reports for 1 us of simulated time.

| time step S | core-seconds per simulated us | mean of D0 over the run |
|---|---|---|
| 20 ps | 175.8 | 0.626878 |
| 100 ps | 70.8 | 0.626878 |
| 500 ps | 52.0 | 0.626858 |

ngspice bounds its internal step by the step of the tran line, so the step sets the cost. The
mean of D0 differs by 2e-7 between 20 ps and 100 ps and by 2e-5 at 500 ps.

At 100 ps, the eight comparators alone cost 7.1 core-minutes for each 6 us of simulation, so the
planned fft bench (6 us at three corners) would spend 21 core-minutes on its comparators, more
than the 15 core-minutes the plan gives the whole fft line. The clocked benches of the modulator
must therefore use shorter records or a larger step, decided when the fft bench is built against
a 10 ps reference at one corner.

## 2. Bench budget

The table is the plan's budget, with each line that a built bench replaces. Figures are in
core-minutes on the extracted netlists.

| bench | runs in CI | simulated time per run | budget (core-minutes) |
|---|---|---|---|
| fft | 3 corners | 6 us | 15 (plan) |
| vco | 3 corners x 6 conditions, and 3 for proof | 1 us | 12 (plan) |
| phases | 3 | 1.5 us | 3 (plan) |
| supply | 1 | 3 us | 2 (plan) |
| drift | 3 | 2 us | 4 (plan) |
| amp | 3 | AC | 1 (plan) |
| ramp | 1 | 12 us | 8 (plan) |
| offset | 40 samples at tt | 0.16 us of one comparator (18 edges of 9 ns) | 3.5 (measured) |
| offset_mc | 3 x 40 samples in one ngspice each | 0.5 us | 3 (plan) |
| faults | 7 | rows above | 25 (plan); input_shrink measured at 6.4 |

The offset line was measured in the CI run at commit ada0428 (section 4): the spec check, whose only simulated
rows are offset and offset_window on the same 40 runs, took 106 s on 2 cores. The faults check
took 191 s on 2 cores, almost all of it the 40 samples of input_shrink on the patched copy.

## 3. Device tables

`make tables` runs the five corners of the gm/ID tables, two at a time on 2 cores, and then the
three resistor corners. In the CI run of section 4, `cotilo tables` reported 35.1 s of wall
time for the five corners, each corner taking 11.3 s to 12.7 s, after the body bias was swept
to 1.4 V for the V-to-I follower. The limit for the tables is 3 minutes on 2 cores. They take
about 200 MB in build/gmid.

A lookup in a table was compared with an ngspice operating point by `make bench`, which times
10^6 lookups in the nfet_01v8_lvt table at tt and then 5,000 operating points of the same
device in one ngspice run, with the model load removed by subtracting a run of one operating
point. The table below gives three runs at commit 547add2 on 2026-12-23, on one core of an
8-core machine (`taskset -c 2 make bench`).

| run | lookups per s | operating points per s | ratio |
|---|---|---|---|
| 1 | 4.71e6 | 4,718 | 997 |
| 2 | 4.66e6 | 5,356 | 869 |
| 3 | 4.83e6 | 4,388 | 1,100 |

A lookup is therefore about a thousand times faster than an operating point in a running
ngspice. A fresh ngspice run of one operating point took 3.2 s, nearly all of it the model
load.

## 4. CI time

`.ci/run` was run on a clean clone of commit ad955f3 on 2026-12-23 with an empty HOME, a PATH of
/usr/local/bin, /usr/bin and /bin only, and `taskset -c 0,1`:

    git clone . /tmp/ci && cd /tmp/ci
    env -i HOME=/tmp/ci_home PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk \
        RUSTUP_HOME=/root/.rustup taskset -c 0,1 bash .ci/run

It ended with SIGNOFF OPEN after 10 min 46 s of wall time (646 s). The five table corners took
11 s to 13 s each, two at a time. The loop model's work adds three parts: the decision-law tests, which run comp_law in
ngspice (48 s), the loop cross-check, which builds a patched copy of the crate for the sign
fault (39 s), and the loop model runs of `cotilo size` and `cotilo predict` (15 s and 11 s on 2 cores,
`taskset -c 0,1`, commit 5767fbc, each run alone). The offset suite, which reruns the matching deck, takes 61 s. The run at commit 786170d
took 8 min 10 s and the run at 1dd7782, before the sizing, 5 min 58 s.
