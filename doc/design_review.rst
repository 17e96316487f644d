.. ==============================================================================
.. design_review.rst  Findings against the plan and their cover
.. ==============================================================================

======================================
KD1S design review: findings and cover
======================================

1. Findings
===========

The plan of the KD1S modulator was reviewed before any design work, and a second set of
cases was later found by reading the plan against the specification. Each finding is listed
below with its failing case, its severity, the fix taken (or the reason for none) and the test
or run that covers it. A finding whose part is not built yet names the issue area that will
cover it, and its part stands on the pending list (signoff/pending) with the case in the row's
reason.

.. list-table:: First review of the plan
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - At Vctl = VDD the V-to-I follower leaves saturation, so (Vctl - VTH)/R over-predicts
       the current by about 77 % at tt 1.2 V and 110 % at ss 1.0 V.
     - high
     - sizing::vco bounds the current above the knee and sizes vco_high from that ceiling at
       ss, 1.0 V, -40 C.
     - Not built yet (sizing equations, clock generator). Rows ``cotilo:build:sizing`` and
       ``cotilo:cell:kd1s_vtoi``.
   * - 2
     - f(0.3 V) does not follow VDD below the knee, so ff at 1.0 V and 125 C runs about 1.4
       times faster than ff at 1.4 V.
     - high
     - Row vco_low runs at -40, 27 and 125 C and at 1.0 and 1.4 V at every corner.
     - Not built yet (clock generator, vco bench). Row ``cotilo:bench:vco``.
   * - 3
     - A failed Vctl search goes unnoticed and a measurement with no edge voids the run.
     - high
     - Search bracketed by [0.3 V, VDD], both ends first; fs_err_pct rows; only inner search
       measurements in may_fail.
     - Not built yet (clocked benches). Rows ``cotilo:bench:fft``, phases and supply.
   * - 4
     - Under the same-phase tiler fault LVS cannot map names, so the phases bench finds no CK
       node and the run is voided.
     - high
     - The tiler labels VINT, SUM and CK0 to CK7 in the top cell; a missing edge counts as
       Tclk/8.
     - Not built yet (tiler). Row ``cotilo:build:tiler``.
   * - 5
     - The plan's own fault patches replaced the specification's.
     - high
     - The seven faults of the specification are entered as written, each with its part.
     - input_shrink is planted with the comparator and caught by offset_window (-153.9 mV on
       the extracted comparator). The other six are listed in signoff/kd1s.toml without a
       patch, so each fails as not built and stands on the list.
   * - 6
     - One input device at W/4 moves the offset mean by about 50 mV while sigma grows only
       1.58 times, and a finger under 1.68 um shrinks below the model's 0.42 um.
     - high
     - Row offset_window (abs(mean) + 3 sigma within 30 mV). Input fingers at least 1.68 um
       wide (4.5 um in kd1s_k8).
     - Row offset_window runs on the extracted comparator with 40 samples. The netlister
       refuses a 1.67 um input finger (tests/netlist.rs).
   * - 7
     - The plan allowed 100 CI minutes and 100 samples at three corners, against 120
       core-minutes on 2 cores.
     - high
     - CI within 60 minutes on 2 cores; 40 samples in CI and 400 in make mc; a core-minute
       table per bench, replaced by measured figures.
     - "Simulation and CI budget", sections 1 and 3, hold the measured comparator simulation
       rate and the CI time on two cores. make mc is not built yet (row ``cotilo:build:mc400``).
   * - 8
     - The ramp at 512 samples per LSB step over 16 steps needs about 20 us of simulation.
     - high
     - Short form in CI, full ramp in make characterise.
     - Not built yet. Row ``cotilo:bench:ramp``.
   * - 9
     - A 256-word FFT has about 1.5 dB of spread, and an fs error of 1e-3 leaks the tone.
     - high
     - Sizing aims at 38.5 dB; the post step fails a record whose fs is off by more than 1e-4.
     - Not built yet. Rows ``cotilo:bench:fft`` and ``cotilo:build:bitstream_check``.
   * - 10
     - A view written in place makes [[rebuilt]] compare a file with itself.
     - medium
     - Built views go to build/, committed views to cells/ and lef/, and make views copies
       them.
     - signoff/kd1s.toml compares cells/kd1s_comp.spice with build/cells/kd1s_comp.spice in
       every CI run.
   * - 11
     - A K = 4 compile judged against the K = 8 table fails SNDR.
     - medium
     - Separate configurations with their own locked limits.
     - Not built yet. Rows ``kd1s_k4:*``, ``kd1s_k16:*``, ``kd1s_o2:*`` and ``kd1s_tg:*``.
   * - 12
     - Sigma from 40 samples has 11 % standard error, so a correct prediction can fail the
       25 % proof bar by chance.
     - medium
     - The prediction carries every term; make mc at 400 samples decides.
     - Not built yet. Rows ``cotilo:bench:offset_mc`` and ``cotilo:build:mc400``.
   * - 13
     - The report's V-to-I leaves no tuning window at 1.0 V.
     - high
     - Native follower with its drain at VDD, R into an NMOS diode.
     - Not built yet. Row ``cotilo:cell:kd1s_vtoi``.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The modulator has no clock output, so a user can neither tune VCTL to 50 MHz nor frame
       the eight decisions into words. The benches pass only because they probe CK0 to CK7.
     - high
     - The modulator gets a buffered clock output taken from one phase, with the capturing
       edge of each D[i] stated, and the fft bench tunes and captures through ports only.
     - Not built yet. The rule stands in the reasons of rows ``cotilo:cell:kd1s`` and
       ``cotilo:bench:fft``.
   * - R2
     - With both inputs low, each NAND non-overlap stage gives both outputs low, and the
       crossover passes two equal levels, so all phases low is a stable state of the ring at
       any VCTL. Every clocked bench hides it with .ic.
     - high
     - A start-up circuit forces the two rails of the ring apart; a bench ramps VDD without
       .ic, and one starts with all phases low, at the range crossings.
     - Not built yet. The rule stands in the reasons of rows ``cotilo:cell:kd1s_clkgen`` and
       ``cotilo:bench:phases``.
   * - R3
     - The locked ss corner is at 125 C, so no converter row runs at ss, 1.0 V, -40 C, where
       the plan expects the slowest devices, and make crossings as planned runs only the vco
       and AC benches.
     - high
     - make crossings runs fft and phases on the extracted modulator at the range crossings,
       ss, 1.0 V, -40 C first, held to the locked limits, and must pass before release.
     - The comparator's decision time at ss, 1.0 V, -40 C is measured ("kd1s_comp: clocked
       comparator", section 6).
       The converter runs are not built yet; the rule stands in the reason of row
       ``cotilo:build:crossings``.
   * - R4
     - Comparators see only the sign of VINT - VCM, so scaling RC changes no decision and the
       report's SNR term in RC sizes nothing. Solved for 38.5 dB at -6 dBFS with 30 log10(8)
       it gives RC = 3.6 ns, whose swing clips; with OSR = 64 in that term it gives 82 ns and
       a swing of about 60 mV at 1.0 V, inside the offset window.
     - high
     - RC is sized from the swing, and SNDR is predicted by a time-step model of the eight
       paths with held decisions, clipping and offsets. The report's equation is printed for
       comparison only.
     - Not built yet. The rule stands in the reason of row ``cotilo:build:sizing``.
