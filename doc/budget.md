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
a 10 ps reference at one corner. Section 5 gives the rate of the loop check deck and the plan at
that rate.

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

It ended with SIGNOFF OPEN after 10 min 46 s of wall time (646 s). The same run at commit
1c2dab0, with the redrawn comparator, the offset_mc bench (60 samples at each of tt, ss and ff in
one ngspice each) and the sixteen decision-time rows on comp_law, took 1,009 s and ended with
SIGNOFF OPEN; its spec check took 477 s and the faults 163 s. The same run at commit
376e5e4 took 729 s and ended with SIGNOFF OPEN; it added the margin searches of `cotilo size`
and the cross-checks at ss, 1.0 V, -40 C. The five table corners took
11 s to 13 s each, two at a time. The loop model's work adds three parts: the decision-law tests, which run comp_law in
ngspice (48 s), the loop cross-check, which builds a patched copy of the crate for the sign
fault (39 s), and the loop model runs of `cotilo size` and `cotilo predict` (15 s and 11 s on 2 cores,
`taskset -c 0,1`, commit 5767fbc, each run alone). The offset suite, which reruns the matching deck, takes 61 s. The run at commit 786170d
took 8 min 10 s and the run at 1dd7782, before the sizing, 5 min 58 s.

## 5. Loop check rate

### 5.1 Measurement

The loop check bench (doc/loop_check.md) was timed with eight extracted kd1s_comp comparators
in the return-to-zero timing at a delay of two intervals and a width of one (rz:2:1), with
`.options klu` and the loop that `cotilo size` gives for that timing (Rleg = Rin = 9.6 kOhm,
Cint = 2.973 pF, a0 = 100, fun = 500 MHz). Each run records 64 words at bin 1 after 24 settling
words and one more period, which is 1.781 us of simulated time, with one ngspice thread on a core
of its own. A step counts when every bit of the 64 words of its loop.edges equals the bit of the
10 ps run at the same condition. The rate is the user plus system time of time.txt over the
simulated time.

The runs were made at commit c93b162 on 2026-12-23, the tt runs on core 2 and the ss runs on
core 3 of an 8-core machine, one step after another. Each run was made as

    taskset -c 2 make LOOP_DIR=build/loop_rate2/tt_10p COMP=extracted TIMING=rz DELAY=2 \
      RLEG=9.6k CINT=2.973p A0=100 FUN=500meg WORDS=64 BIN=1 CORNER=tt TEMP=27 VDD=1.2 STEP=10p \
      build/loop_rate2/tt_10p/phase0/loop.edges
    python3 benches/loop_bits.py --reference build/loop_rate2/tt_10p/phase0 build/loop_rate2/tt_*/phase0

with `-o` for build/extracted/kd1s_comp.spice, target/release/cotilo and build/runs/loop_check.sp,
so that make did not rebuild the flow around them. ss runs set CORNER=ss TEMP=-40 VDD=1.0.

The CPU time of a run depends on the other work of the machine. The set was therefore made
twice. The first set ran from 12:23 to 12:53 while other jobs held the load average near 14 on
8 cores. The second ran from 13:17 to 13:46 with a load of 2 to 8, between two runs of the held
short run of doc/loop_check.md, section 5.1, which took 74.7 s to 79.9 s of CPU time (52.8 s of
wall time when it was first measured). Both sets wrote the same edge records at every step. The
table gives the figures of both sets.

| condition | step | CPU, second set (s) | core-s per us, second set | core-s per us, first set | bits equal to the 10 ps run |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 10 ps | 717.1 | 402.6 | 412.2 | reference |
| | 50 ps | 220.4 | 123.8 | 140.3 | 512 of 512 |
| | 100 ps | 224.8 | 126.2 | 131.3 | 512 of 512 |
| | 200 ps | 219.4 | 123.2 | 138.8 | 512 of 512 |
| ss, 1.0 V, -40 C | 10 ps | 713.5 | 400.6 | 432.7 | reference |
| | 50 ps | 212.8 | 119.5 | 116.7 | 429 of 512, from word 44 |
| | 100 ps | 167.5 | 94.0 | 93.1 | 431 of 512, from word 44 |
| | 200 ps | 146.1 | 82.0 | 93.0 | 431 of 512, from word 44 |

At tt the largest step that keeps the bits is 200 ps, at 123.2 core-s per us (138.8 in the
first set). Above 50 ps the step no longer lowers the cost at tt, because ngspice's own step
control holds the step below the maximum for most of the run.

At ss, 1.0 V and -40 C no step above 10 ps keeps the bits, so the largest step is 10 ps, at
400.6 core-s per us (432.7 in the first set). The first bit that differs is D[4] of word 44. Its
comparator output crossed VDD/2 4.995 ns after its phase edge in the 10 ps run and 5.030 ns to
5.043 ns after it at 50, 100 and 200 ps, on either side of the latch edge at 5 ns. Runs at
5 ps and 20 ps were added at this condition in the first set. The 5 ps run (1,688 s of CPU time)
put that crossing at 5.036 ns, and its bits equal those of the 100 ps and 200 ps runs in all 64
words, while the 20 ps run (497 s) departs from it at word 57 and the 50 ps run at word 55. About
6 % of the decisions at this condition come after their latch edge (doc/loop_check.md, section
6.4), and a decision that resolves within tens of picoseconds of the edge is set by the
integration error of the run. The bits of a single 10 ps run are therefore no reference at this
condition, and the plan's rule of bit-for-bit agreement with a 10 ps run can be applied at tt
but not at ss, 1.0 V, -40 C.

### 5.2 Budget at the measured rate

The table below is the plan of "Cotilo architecture", section 3, with each whole-block line at
the measured rate of section 5.1. The faults line of the plan holds 16 core-minutes of
whole-block runs at 120 core-s per us (same_phase_sndr, an fft run of 6.5 us at tt, and
same_phase_spacing, a phases run of 1.5 us at tt), which are scaled, and 20 core-minutes of
other runs, which are kept. The lines on kd1s_clkgen, the single comparator and the build are
kept as planned.

The eight comparators with a behavioural integrator and ideal latches are not the whole block.
The tiled block adds the amplifier, the clock generator, the feedback drivers and the
resistors, so the whole-block rate is still an estimate until the tiled block is measured. The
measured rate of the loop check deck is likely to be below it.

| line | whole-block time (us) | plan at 120 core-s per us | tt at 200 ps, 123.2 core-s per us | ss 1.0 V -40 C at 10 ps, 400.6 core-s per us |
|---|---|---|---|---|
| build | | 25 | 25 | 25 |
| fft | 3 x 6.5 | 39 | 40.0 | 130.2 |
| phases | 3 x 1.5 | 9 | 9.2 | 30.0 |
| supply | 2 | 4 | 4.1 | 13.4 |
| ramp | 9 | 18 | 18.5 | 60.1 |
| vco | | 9 | 9 | 9 |
| drift, startup | | 4 | 4 | 4 |
| amp, comparator decision time | | 2 | 2 | 2 |
| offset, offset_mc | | 6.5 | 6.5 | 6.5 |
| faults | 8 | 36 | 36.4 | 73.4 |
| sum (core-minutes) | | 152.5 | 154.8 | 353.6 |
| wall on 2 cores, sum / 2 (minutes) | | 76.2 | 77.4 | 176.8 |
| longest run, one fft corner (minutes) | | 13.0 | 13.3 | 43.4 |
| wall with the tail (minutes) | | 89.2 | 90.7 | 220.2 |

At the tt rate the plan needs about 155 core-minutes, 77 wall minutes on 2 cores before the tail
of the longest run and 91 with it, so it does not fit the 60 minutes. A rate taken with the 10 ps
step at ss, 1.0 V, -40 C, where no larger step keeps the bits of a 10 ps run, would need
about 354 core-minutes and 220 wall minutes. Neither figure takes a remedy of the plan.
