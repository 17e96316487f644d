# Bitstream analysis

## 1. Analysis

`cotilo post fft` judges what the modulator's ports did in a transient run. It takes the edges of
CKO and of the K decision outputs D[0] to D[K-1], captures one K-bit word a CKO period as the
block's output register does, and measures the in-band SNDR of the words, the coherence of the
clock with the test tone and the setup and hold of every D at its capture edge. The figures are
computed by `post::analyse`. The loop model calls `post::bitstream_sndr_db` and
`post::sum_sndr_db` directly on the bits that it already holds.

The edges come in an edge record (section 3). `cotilo post edges` writes one from the waveforms
that ngspice saves with `wrdata`, and `cotilo post fft --wrdata` converts and analyses in one
step.

## 2. Commands

The two commands are listed below. `--start` defaults to 0. The other header options are
required with `--wrdata` and refused with `--record`. The bounds of `--threshold` and `--start`
are given in section 3.1.

| command | does |
|---|---|
| `cotilo post fft --record FILE` | prints the figures of an edge record |
| `cotilo post fft --wrdata FILE --threshold V --fs HZ --osr N --tone-bin M --words N [--start S]` | converts the waveforms and prints their figures |
| `cotilo post edges --wrdata FILE --threshold V --fs HZ --osr N --tone-bin M --words N [--start S] --out FILE` | writes the edge record of the waveforms |

`cotilo post fft` prints one `name = value` line a figure, in the order of the table below, and
the lines can be read with `ngspice::figure`. When any step fails it prints no figure, names the
file and the fault on standard error and exits with status 1.

| name | unit | figure |
|---|---|---|
| sndr_db | dB | SNDR of the bitstream (section 5) |
| sum_sndr_db | dB | SNDR of the 9-level sum (section 5) |
| fs_measured_mhz | MHz | fs from the CKO rising edges of the frame |
| fs_coherence_ppm | ppm | fs measured / fs - 1, in ppm |
| setup_ns | ns | least setup of D before its capture edge |
| hold_ns | ns | least hold of D after a capture edge |
| late_decisions | | transitions at or after their own capture edge |
| words | | words framed |

## 3. Edge record

An edge record is a text file. Lines that begin with `#` are comments, and blank lines are
skipped. The header holds exactly one `key = value` line of each key below, in any order.

| key | type | meaning |
|---|---|---|
| paths | whole, even, from 2 to 16 | K, the number of D outputs |
| fs_hz | positive | fs of one path, from which the tone was set |
| osr | at least 1 | oversampling ratio |
| tone_bin | whole | M, with fin = M fs / words |
| words | at least 1 | N, the words to frame |
| start_s | finite, before the last edge | period 0 starts at the first CKO rising edge at or after this time |

The bound of 16 paths is that of the loop model and the modulator
(`sizing::r#loop::MAX_PATHS`).

A line `[edges]` follows the header, then one edge a line as `TIME SIGNAL LEVEL`: the time in
seconds, `cko` or `dI` with I below `paths`, and 0 or 1. Times never decrease. The first entry of
each signal is its level at the start, and every signal must have one. Every later entry of a
signal is a transition and must change its level. A signal that falls twice in a row, or rises
twice, is refused with the line of the second entry and that of the entry before it. The same
rule is applied by `Record::check` to records built in code, and neither the loop model nor
`Record::from_wrdata` writes a repeated level. `Record::to_text` writes times in the shortest
form that reads back to the same number, so a record survives a round trip exactly.

A record written by a command begins with a comment that gives the command. The header written
by `cotilo post edges` reads, for example:

    # Written by `cotilo post edges --wrdata run/kd1s.txt --threshold 0.6 --fs 50000000 --osr 64 --tone-bin 5 --words 512 --start 0 --out run/kd1s.edges`. Rerun it rather than edit.

### 3.1 Waveforms from ngspice

`Record::from_wrdata` reads a file that ngspice wrote with `set wr_singlescale` and
`set wr_vecnames`. Its first line names the columns (`time`, and `v(cko)` and `v(d0)` to
`v(dK-1)`, or the bare names), in any order. Other columns are read as numbers and otherwise
ignored. K is the number of d columns, which must run from d0 without a gap. A signal is high
above the threshold. Its level at the first row is its first entry, and each change of level
between two rows is an edge at the time where the straight line between the rows meets the
threshold. That time is kept within the two rows, because rounding could otherwise place a
crossing that ends exactly on a row after the next crossing, which starts from it.

The threshold must lie strictly between the least and greatest value of v(cko), so that the
clock crosses it. The d columns are not held to this rule. A D can keep its level through a
short run without any fault, and a threshold inside the clock's swing already lies inside the
rails that the D outputs share. start_s must come before the last time of the waveforms and
before their last crossing, because no CKO edge can follow it otherwise. On the command line
these faults name `--threshold` and `--start`.

## 4. Framing

r_0 is the first CKO rising edge at or after start_s, and r_n starts period n. Word n holds the
decisions of period n. D[0] to D[K/2-1] are captured at r_n+1 and D[K/2] to D[K-1] at the CKO
falling edge that follows r_n+1. A sample is the level held strictly before its capture edge, so
a D that moves exactly on the edge is captured at its old level. N words therefore need the
rising edges r_0 to r_N and the falling edge after r_N.

fs is measured over the frame as N / (r_N - r_0). The tone is taken as coherent while
|fs measured / fs - 1| is at most 1e-4 (`post::FS_TOLERANCE`). Beyond it the run fails, because
the tone would leak out of bin M.

## 5. SNDR

The bitstream is the K bits of every word in phase order, D[0] first, as +1 for a one and -1 for
a zero. It is K N samples long at K fs, and the tone lies at bin M. B ends at bin
floor(K N / (2 OSR)), which is N/16 for K = 8 and OSR = 64. The DFT has no window, and

    SNDR = 10 log10( P(M) / sum of P(k) for k = 1 to floor(K N / (2 OSR)), k != M )

where P(k) is the power of bin k. DC is left out. Only the in-band bins are computed, one by one,
so N need not be a power of two.

The 9-level sum s_n is the number of ones in word n, N samples at fs. Its SNDR is taken over the
same bins 1 to floor(K N / (2 OSR)) with the tone at bin M. These bins must lie at or below the
sum's Nyquist bin N/2, so K must not exceed OSR. A sum of K bits has one zero at each multiple
of fs, which is too few for first-order shaped noise, so the noise folded from near those
multiples lowers its SNDR. The first-order record of section 8 loses 12 dB in the sum.

## 6. Capture margins

T is 1/fs measured. A transition of D[i] at time t belongs to period m, the last period whose
nominal sampling instant r_m + i T / K is at or before t. Transitions before the instant of
period 0 are not counted. The figures are taken over the transitions of periods 0 to N-1, and of
period N for the hold only.

| figure | of a transition at t in period m |
|---|---|
| setup | capture edge of period m - t, when t is before that edge |
| late decision | counted when t is at or after the capture edge of period m, and kept out of setup |
| hold | t - capture edge of period m-1, for m from 1 to N |

setup_ns and hold_ns are the least over all paths and periods. The hold is measured from the
capture edge of the period before the transition's own, because the level captured there is
the one that the transition ends. When a D stays unchanged for several periods this is less than
the time since the capture edge of the period in which it last moved.

## 7. Failures

Every fault below stops the command with the file named, and with the line where there is one.

| fault | message contains |
|---|---|
| file missing or unreadable | `cannot read` |
| empty file | `the file is empty` |
| line neither `key = value` nor `[edges]` | ``expected `key = value` or [edges]`` |
| unknown, missing or repeated key | `unknown key`, `missing key`, `repeats that of line` |
| value of the wrong type or out of range | `must be a whole number`, `must be a finite number`, `must be even and from 2 to 16` |
| no `[edges]` line, or no edge under it | `no [edges] section`, `[edges] holds no edge` |
| edge line without three fields | ``expected `TIME SIGNAL LEVEL` `` |
| unknown signal, or a path at or past K | `unknown signal`, `is past the last path` |
| level other than 0 or 1 | `is neither 0 nor 1` |
| time that decreases | `goes backwards` |
| entry that repeats the level of the signal | `rises while high since line`, `falls while low since line` |
| signal without an entry (four are named, then a count) | `no edge of` |
| start_s at or after the last edge | `is at or after the last edge` |
| wrdata without its names line, a time column, cko or a d column | `set wr_vecnames`, `no time column`, `no cko column`, `no d1 column` |
| wrdata row that is short or not numeric, or no rows | `fields where the names line has`, `not a finite number`, `no rows` |
| threshold at or outside the least or greatest v(cko) | `never crosses` |
| start at or after the last time or the last crossing of the waveforms | `is at or after the last time of the waveforms`, `is at or after the last crossing` |
| too few CKO edges for N words | `short record` |
| fs beyond 100 ppm | `fs is not coherent` |
| tone bin 0 or past the end of B | `lies outside B` |
| B past the sum's Nyquist bin | `past its Nyquist bin` |
| no power at the tone bin, or none beside it in B | `no power at the tone bin`, `no power in B besides the tone` |
| D never moves, every decision late, or no transition after a capture edge | `no margin figure` |

An infinite SNDR is refused, not printed. An ideal first-order loop with the tone at bin 32 of
512 words repeats every 16 words, and its sum then has no power in B but the tone.

## 8. Verification

tests/post_fft.rs holds the tests. The record tests/cases/post_hand.edges (K = 4, two words) is
framed by hand in the test's comment, to the picosecond, and a copy with the margins moved
checks that the least setup and hold are found whichever path and period hold them.
A square wave of 512 bits at bin 8 has only its third harmonic in B, so its SNDR is
20 log10(3 - 4 sin^2(pi/512)) = 9.5420 dB on the bitstream and 9.5145 dB on the sum, and the
test requires both to 1e-9 dB. Each limit is tested on both sides: tone bins 0, 32 and 33 with
B ending at 32, fs off by 0.99e-4 and 1.01e-4 of either sign, and a record complete and one edge
short. The bounds of the record are tested in the same way: paths = 16 and 18, start_s at the
last edge and just before it, thresholds at the least and greatest v(cko) and 1 mV inside them,
and `--start` at the last crossing of tests/cases/post_wrdata_k2.txt and 0.1 ns before it. Every
committed record in tests/cases but post_empty.edges and the post_fault_* cases parses under
these rules, and so do the records that `cotilo loop` writes under seven settings of timing,
decision time and late reading.

tests/post_numpy.py frames a record independently and computes both SNDRs with numpy.fft. The
test `numpy_agrees` runs it on every tests/cases/post_numpy_*.edges and loop_*.edges, frames the
same record with `post::frame` and requires both SNDRs to agree within 0.01 dB. A missing
python3 or numpy fails the test. tests/cases/post_numpy_first_order.edges is an ideal
first-order loop with K = 8 paths around one integrator and no delay, at -6 dBFS on bin 5 of 512
words, with decision delays of 300 ps + 10 ps per path. It is written by
`COTILO_WRITE_CASES=1 cargo test --test post_fft write_cases`, and the same test fails when the
committed file differs from its generator. The figures below were printed by
`cargo test --release --locked --test post_fft numpy_agrees -- --nocapture` at commit 3f144bc
on 2026-12-23, with numpy 2.4.6.

| record | figure | cotilo | numpy |
|---|---|---|---|
| post_numpy_first_order.edges | sndr_db | 45.181746 dB | 45.181746 dB |
| post_numpy_first_order.edges | sum_sndr_db | 33.094204 dB | 33.094204 dB |

At the same commit, `cotilo post fft --record tests/cases/post_numpy_first_order.edges` printed
setup_ns = 12.1300 (d7, 1.5 T - 7 T/8 - 370 ps), hold_ns = 0.3000 (d0, its 300 ps delay) and no
late decision.
