.. ==============================================================================
.. design_review.rst  Findings against the plan and their cover
.. ==============================================================================

======================================
KD1S design review: findings and cover
======================================

1. Findings
===========

The plan of the KD1S modulator was reviewed before any design work, and a second set of
cases was later found by reading the plan against the specification. A third set came from a
review of the revised plan, a fourth from a review of the plan's Row 1 revision, and further
cases were found while the blocks were built. Each
finding is listed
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
     - sizing::vco bounds the current above the knee, and vco_high is sized from the least
       current at Vctl = VDD over every corner, with the ceiling where it binds. For the
       chosen stage it does not bind at ss, 1.0 V, -40 C ("Sizing of the KD1S modulator",
       section 3).
     - sizing::vco takes the lesser of the linear current and the ceiling. The ceiling
       branch is checked against closed-form calculations on both sides of the knee
       (``tests/sizing_vco.rs``), and the stage current against ngspice operating points, two of them with the follower in
       triode, within 8 % (``tests/sizing_kit.rs``). The clock generator is not built yet.
       Row ``cotilo:cell:kd1s_vtoi``.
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
     - ``cotilo post fft`` fails a record whose fs is off by more than 1e-4 and passes one at
       0.99e-4 (``tests/post_fft.rs``), and its SNDR agrees with numpy within 0.01 dB. The loop
       model puts the spread of a 256-word record at 5.0 dB (one sigma over the tone's phase,
       "KD1S loop study", section 5.4), more than the review's figure. The fft bench is not
       built yet. Row ``cotilo:bench:fft``.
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
     - ``sizing::offset`` carries the input pair's VT and current-factor terms and the latch
       referred to the input ("Comparator offset model"); the latch nfet's share is 2.6 times
       low, a listed miss. The Monte Carlo bench is not built yet. Rows
       ``cotilo:bench:offset_mc`` and ``cotilo:build:mc400``.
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
   * - 14
     - The modulator has no clock output, so a user can neither tune VCTL to 50 MHz nor frame
       the eight decisions into words. The benches pass only because they probe CK0 to CK7.
     - high
     - The modulator gets a buffered clock output taken from one phase, with the capturing
       edge of each D[i] stated, and the fft bench tunes and captures through ports only.
     - ``cotilo post fft`` frames the words on the CKO edges of the rule and prints the
       least setup and hold margins and the count of late decisions from the same record,
       checked on hand-built records to 0.5 ps (``tests/post_fft.rs``). The clock output and
       the fft bench are not built yet; the rule stands in the reasons of rows
       ``cotilo:cell:kd1s`` and ``cotilo:bench:fft``.
   * - 15
     - With both inputs low, each NAND non-overlap stage gives both outputs low, and the
       crossover passes two equal levels, so all phases low is a stable state of the ring at
       any VCTL. Every clocked bench hides it with .ic.
     - high
     - A start-up circuit forces the two rails of the ring apart; a bench ramps VDD without
       .ic, and one starts with all phases low, at the range crossings.
     - Not built yet. The rule stands in the reasons of rows ``cotilo:cell:kd1s_clkgen`` and
       ``cotilo:bench:phases``.
   * - 16
     - The locked ss corner is at 125 C, so no converter row runs at ss, 1.0 V, -40 C, where
       the plan expects the slowest devices, and make crossings as planned runs only the vco
       and AC benches. By its parameters the kit's sf section holds a slower pfet than ss and
       its fs section a slower nfet ("gm/ID tables", section 1), so the slowest devices lie
       at those sections.
     - high
     - make crossings runs fft and phases on the extracted modulator at the range crossings,
       ss, 1.0 V, -40 C first, held to the locked limits, and must pass before release. The
       crossings configuration holds sf and fs at 1.0 V, -40 C beside it.
     - The comparator's decision time at ss, 1.0 V, -40 C is measured against the input
       difference ("kd1s_comp: clocked comparator", section 7), and the loop study runs the
       loop model at that corner ("KD1S loop study", section 3).
       The converter runs are not built yet; the rule stands in the reason of row
       ``cotilo:build:crossings``.
   * - 17
     - Comparators see only the sign of VINT - VCM, so scaling RC changes no decision and the
       report's SNR term in RC sizes nothing. Solved for 38.5 dB with 30 log10(8) at
       fs = 50 MHz it gives RC = 7.26 ns (finding W3), whose swing at -6 dBFS is about 1.3 VDD
       and clips; with OSR = 64 in that term it gives about 164 ns and a swing of about 56 mV
       at 1.0 V, inside the offset window.
     - high
     - RC is sized from the swing, and SNDR is predicted by a time-step model of the eight
       paths with held decisions, clipping and offsets. The report's equation is printed for
       comparison only.
     - ``cotilo size`` sets RC so that the loop model swings 0.6 of the amplifier's linear
       range at ss, 1.0 V, -40 C with the extracted comparator's decision times (4.97 ns), and
       prints the report's expression at that RC (41.8 dB) for comparison only ("KD1S loop
       study", section 4). The model's swing and SNDR agree with an ngspice run of eight
       schematic comparators (``tests/loop_cross_check.rs``, "KD1S loop study", section 6),
       and an RC off by 2 fails that check. The swing prediction against the fft bench is row
       ``kd1s:spec:proof_swing``.
   * - 18
     - Row 1 sits near the loop's median. A time-step model of the held loop gives a median of
       40.2 dB and a worst tone near 31 dB, one phase interval of comparator delay lowers the
       median to 35 dB, and a 256-word record scatters by about 3.7 dB over the tone's phase.
     - high
     - A loop study chooses RC, the comparator's decision time at each corner, the tone rule
       and the CI record length; the datasheet's Row 1 figure is a 2,048-word run; a miss
       after analysis and three recorded attempts stays listed with its best figure.
     - The loop study ("KD1S loop study", sections 3 to 5 and 8) chose the return-to-zero
       timing, RC, the tone rule (the largest odd prime bin at or below B/3) and a CI record
       of 256 words. No length up to 2,048 words reaches the aim of 35 dB plus 2.3 sigma. At
       256 words ``cotilo predict`` puts 30 % to 36 % of runs below 35 dB at each corner of
       the lock, a 68.7 % chance that a landing fails Row 1 at one corner, written in the
       reason of ``kd1s:spec:sndr``.
   * - 19
     - Eight extracted comparators cost 70.8 core-seconds per simulated microsecond at a
       100 ps step, so the planned fft runs break their line of the budget.
     - medium
     - ``.options klu``, a budget rebuilt around 24 settling and 256 recorded words a corner,
       and any step or option judged by bit-for-bit agreement with a 10 ps run.
     - The rate is measured ("Simulation and CI budget", section 1). The fft bench is not
       built yet. Row ``cotilo:bench:fft``.

.. list-table:: Review of the revised plan
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 20
     - A start-up circuit that acts on any equal state of a stage acts in every non-overlap
       gap, twice a period, and pushes the wrong rail at one of the two transitions.
     - medium
     - A time-gated starter acts only when a stage's rails stay equal far longer than the
       longest gap; the phases bench counts its firings, which must be zero in normal running.
     - Not built yet. Rows ``cotilo:cell:kd1s_clkgen`` and ``cotilo:bench:phases``.
   * - 21
     - A 1 us capture run leaves about 40 decisions after search and settling, too few to
       show a late decision, and a 4 us ramp holds two counts where a dead zone needs five.
     - medium
     - Capture margins come from the fft run's settled record and are bounded from the
       comparator bench; the ramp runs six counts after settling.
     - ``cotilo post fft`` takes the margins and the late decisions from the record it
       analyses, and the comparator bench comp_law gives td at 1 mV and 300 mV at each
       condition. The fft and ramp benches are not built yet. Rows ``cotilo:bench:fft`` and
       ``cotilo:bench:ramp``.
   * - 22
     - At Vctl = 0.3 V the V-to-I stage is below threshold, so the ring may run near 0.1 MHz
       at ss, -40 C and an edge count in a short window finds no edge.
     - high
     - f_low is printed as the bound proven by an edge count in a fixed window; proof_vco
       runs over the points whose predicted current is at least a quarter of the 50 MHz
       current.
     - Not built yet. Rows ``cotilo:bench:vco`` and ``kd1s:spec:proof_vco``.
   * - 23
     - The held loop needs about 0.75 ns from clock to decision at ss, 1.0 V, -40 C, and a
       minimum latch alone needs 2.1 ns there.
     - high
     - The loop study starts with a feasibility check at that corner; where the held loop
       misses, the loop timing changes (return-to-zero feedback from a later phase edge).
     - The feasibility check ("KD1S loop study", section 3) found the held loop below 35 dB
       in the median at that corner even with the latch floor's decision times, and first
       chose return to zero for one interval from the edge three intervals after sampling.
       The margin study (section 8) moved it to the edge two intervals after sampling, where
       7 % of the extracted comparator's decisions miss their edge at that corner. Eight schematic comparators in that timing in ngspice at tt agree
       with the model within 1.1 dB and 0.4 % of swing (``tests/loop_cross_check.rs``). The
       return-to-zero driver is built in the slice issue. Row ``kd1s:spec:sndr``.
   * - 24
     - The budget's lines add up to about 60 wall minutes on 2 cores before the build.
     - high
     - The budget is kept in wall minutes with the build counted, same_phase_sndr runs on an
       own SNDR row at tt only, and the CI record length is set by the loop study.
     - Each issue measures its CI run ("Simulation and CI budget", section 4). The loop study
       set the CI record at 256 words (5.6 us a corner) and wrote down its false-fail rate
       ("KD1S loop study", section 4). Rows ``kd1s:faults:same_phase_sndr`` and
       ``cotilo:bench:fft``.

.. list-table:: Review of the Row 1 revision
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 25
     - The budget mixed two rates: the fft line at 120 core-seconds per simulated
       microsecond, phases, supply, ramp and the same-phase fault run at the older rate.
     - high
     - Every whole-block line at one rate, the build and the longest run counted, remedies in a
       fixed order, the measured rate deciding.
     - The loop check deck with eight extracted comparators in the chosen timing is measured at
       tt and at ss, 1.0 V, -40 C, and the budget is recomputed at that rate ("Simulation and
       CI budget", section 5). The whole block is not tiled yet, so its own rate is not
       measured. Rows ``cotilo:cell:kd1s`` and ``cotilo:bench:fft``.
   * - 26
     - A 256-word pass proves little: a sound design fails one of three corners often, and a
       design with a 33 dB median passes a corner about a third of the time.
     - high
     - The CI record stays 256 words; ``cotilo predict`` prints each corner's share below
       35 dB and the chance that a landing fails Row 1; the long form runs in the crossings
       configuration.
     - ``cotilo predict`` prints 30.5 %, 35.9 % and 29.7 % at tt, ss and ff and a chance of
       68.7 % (``tests/report.rs`` checks the product against a hand calculation). The
       chance stands in the reason of ``kd1s:spec:sndr``. Row ``kd1s_crossings:*`` stays
       listed.
   * - 27
     - Return to zero turns a phase spacing error into a feedback error that is not
       noise-shaped: at Row 3's limit the per-path charges err by +8 % and -2.7 %.
     - high
     - Per-path interval widths in the loop model; an own row on the pulse-forming edges in the
       phases bench at the spacing that costs at most 1 dB.
     - The model moves every edge with the widths (``tests/sizing_loop.rs`` checks the widths
       against the hand figures and that a spacing error changes the bits). With offsets the
       median at 1,024 words falls by 0.4 dB at 100 ps, 1.0 dB at 150 ps and 1.9 dB at
       200 ps ("KD1S loop study", section 8.4), so ``cotilo size`` sets the tolerance at
       150 ps. The phases bench is not built yet. Row ``cotilo:bench:phases``.
   * - 28
     - The case for a delay of two intervals rested on the model alone, whose late decision
       was never compared with a circuit at that delay.
     - high
     - The loop check deck runs rz:2:1 with extracted comparators at ss, 1.0 V, -40 C before
       the timing is chosen, and the model reads a late decision as the comparator as drawn
       presents it.
     - Eight extracted comparators in ngspice gave 6.72 % of decisions after their retiming
       edge against the model's 7.16 %, and a mean SNDR of 40.45 dB against the model's
       36.84 dB ("KD1S loop study", section 9). The mean misses the 2 dB bar, with the model
       the more pessimistic, and the swing by 18.8 %. Schematic comparators gave 0.02 %
       against 0.03 % late and 43.55 dB against 40.96 dB. Both case sets stand as the listed
       misses ``loop_rz2_ss_m40_extracted`` and ``loop_rz2_ss_m40_schematic``
       (``tests/loop_cross_check.rs``); a model that samples VINT 1 ns to 2 ns after the clock
       edge closes the swing gap. The late reading is a setting of the design (``held`` for
       the set-reset latch as drawn).
   * - 29
     - The corner that decides the timing, ss at 1.0 V and -40 C, never runs in CI, so a
       comparator slower there passes CI.
     - medium
     - A decision-time row of the comparator bench at ss, 1.0 V, -40 C in CI; the study's
       share judged at every condition of the law.
     - ``cotilo size`` writes the decision-time target at every condition of the law,
       ss, 1.0 V, -40 C included ("Sizing of the KD1S modulator", section 5), and writes
       them as own rows on the comp_law bench (signoff/kd1s_decision.toml, committed by
       ``make views`` and held equal to the built file by a rebuilt check). ``signoff run``
       judges the extracted comparator against them at tt, ss, ff and at ss, 1.0 V, -40 C.
       ``tests/sizing_margin.rs`` checks the rows against the targets.

.. list-table:: Found while building
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - W1
     - The models' ``cgg`` operating-point output holds only the intrinsic gate charge. At
       tt, 27 C it was 19 % below the gate capacitance that a 1 MHz small-signal gate current
       gives for nfet_01v8_lvt (W/L = 2/0.5, VGS = 0.55 V) and 43 % below for nfet_03v3_nvt
       (W/L = 5/0.5, VGS = 0.05 V, VSB = 0.5 V), in the Cgg comparison of
       ``cargo test --release --test gmid_tables`` on tables of commit 547add2 (2026-12-23). A
       gate load sized from it would be too small.
     - medium
     - The gm/ID tables add the overlap outputs ``cgso``, ``cgdo`` and ``cgbo`` to ``cgg``.
     - The table cross-check compares Cgg with the small-signal gate current of a direct
       ngspice run for each device at tt and at one other corner and temperature ("gm/ID
       tables", section 5). The largest Cgg error is 1.77 %, for pfet_01v8_lvt at L = 0.35 um
       and VSG = 0.95 V (tt, 27 C); it is 0.58 % or less at every other case.
   * - W2
     - The kit's res_xhigh_po shows no temperature coefficient in ngspice. Its body is a
       resistor whose value is an expression of the voltage across it, and the ``tc1`` and
       ``tc2`` of its model card (about -2.5e-3 per kelvin) do not act on it. The resistance
       tables of ``cotilo tables`` give the same resistance per length at -40, 27 and 125 C
       (``make tables`` at commit 68e98a3, 2026-12-23), where the model card would give about +16 % at
       -40 C and -22 % at 125 C.
     - medium
     - Sign-off simulates the model as it stands, so the sizing uses the measured tables. The
       window of the V-to-I stage over the resistor corners (4.2 against the design's 4) is
       the only margin against a resistor that does move with temperature on silicon, which
       would narrow the window by about 1.5 times. Not fixed in the kit's model.
     - ``tests/sizing_kit.rs`` compares the resistance table with an ngspice operating point
       at the high corner and -40 C within 0.5 %.
   * - W3
     - The plan solves the report's first-order expression for 38.5 dB at fs = 50 MHz and
       K = 8 to RC = 3.6 ns and derives a swing of about 1.4 VDD from it. The expression
       gives 7.26 ns; 3.6 ns is its value at 100 MHz.
     - low
     - None needed in the design, because RC is sized from the swing. The figure is corrected
       in finding 17 and in "SNR study of the report's expressions", section 2.
     - ``tests/sizing_snr.rs`` checks the inverse against the hand calculation.
   * - W4
     - With the native follower at L = 0.5 um, the V-to-I window between the least current at
       Vctl = VDD and the greatest at 0.3 V, over the process, supply, temperature and
       resistor corners, is at most 2.83 (resistor of 1 um, the shortest tried), because the
       short native's threshold lies near -0.34 V at ff and 125 C (-0.02 V at L = 0.9 um).
       The plan's window of about five came from a probe at 10 uA. Run:
       ``cotilo size --design tests/cases/design_native_l05.toml`` (2026-12-23).
     - high
     - The follower is drawn at L = 0.9 um, and ``cotilo size`` takes the longest resistor
       whose window over 90 conditions reaches the design's (4.0). It chose 5 um (about
       16 kOhm), window 4.2.
     - ``tests/sizing_kit.rs`` requires that sizing refuses the short follower and that the
       built-in design reaches its window, and compares the stage current with ngspice.
   * - W5
     - The gm/ID tables hold the model's own ``gm`` and ``gds``, taken behind the source and
       drain resistances that the kit's subcircuit adds outside the model (nrs = nrd =
       0.14/w squares, 117 Ohm each for pfet_01v8_lvt at W = 2 um). For pfet_01v8_lvt at
       L = 0.35 um, tt, 27 C and 54 uA the table's gm lies 2.73 % above the central
       difference at the terminals (``cargo test --release --locked --test gmid_tables`` at
       commit 56c1c6a, 2026-12-23), and probes at grid nodes put it 1.0 % to 5.0 % above
       from 10 uA to 190 uA. gm/gds moves by 0.12 % or less.
     - low
     - None yet. The sizing credits a device in strong inversion with a few per cent more gm
       than its terminals give. The offset model reads gm/ID of the comparator's devices for
       the current-factor term and the latch referral, which move by the same share. The
       amplifier of the integrator issue will be sized from gm and must take the terminal
       figure or hold a margin of 5 % on it.
     - The cross-check case ``gmid_pfet_01v8_lvt_tt_27_l035_strong`` is a listed miss
       (``tests/misses.txt``) and fails CI once it passes, so that the list stays true.
   * - W6
     - The loop model with the design's amplifier (DC gain 100, 500 MHz) puts 40.3 % of runs
       at 256 words below 35 dB at ss, 1.0 V, -40 C in the chosen timing, against 7.8 % with an
       ideal amplifier and 10 % at a gain of 100,000 (``make loop-margin`` at commit 91d91b0,
       2026-12-23). The plan expected the share to fall under 10 % with the delay of two
       intervals; the review's model had no amplifier.
     - high
     - None yet. The amplifier's DC gain is the largest lever on Row 1's false-fail chance at
       the CI record, so the integrator issue sizes the amplifier against the share, not
       against the median alone.
     - "KD1S loop study", section 8.5. Row ``cotilo:cell:kd1s_amp`` names the figures.
   * - W7
     - The plan judges a time step by bit-for-bit agreement with a 10 ps run. At ss, 1.0 V,
       -40 C with the extracted comparator in the chosen timing no step from 20 ps to 200 ps
       keeps the bits of the 10 ps run, while 5 ps, 100 ps and 200 ps agree with each other: a
       decision that resolves within tens of picoseconds of its retiming edge is set by the
       integration error ("Simulation and CI budget", section 5.1, runs of commit c93b162).
     - medium
     - None yet. The step is judged at tt, where 200 ps keeps every bit, and the rule cannot
       be applied at that condition.
     - "Simulation and CI budget", section 5.1 (``benches/loop_bits.py --reference``).
   * - W8
     - The comparator redrawn for speed decides faster at every condition, but trades offset
       for it. With its first input width of 7.2 um the extracted offset sigma at tt rose from
       5.09 mV to 8.30 mV over 40 samples, against 5.21 mV for its schematic (``signoff sim
       signoff/kd1s.toml offset --samples 40``, 2026-12-23). The shorter latch nfet
       (L = 0.7 um) and the fewer switches release the latch earlier, so the latch's mismatch
       weighs more at the input, and the extracted wiring on di and on/op adds about a quarter.
       With the latch nfet at L = 1.0 um the extracted sigma read 6.86 mV and the decision time
       at ss, 1.0 V, -40 C rose by 0.6 ns to 0.8 ns.
     - medium
     - The input pair was widened to 11.93 um by ``cotilo size`` with the offset model of the
       same issue, which brought the extracted sigma to 6.72 mV (window 21.2 mV). ``cotilo
       predict`` puts the chance that a landing fails Row 1 at 73.5 %, against 68.7 % for the
       earlier cell, over 128 runs a corner (a standard error of about 4 points on each share);
       the decision time no longer costs share, and the offsets now set it.
     - The offset rows in ``signoff run`` (40 samples) and the 200-sample draw of "kd1s_comp:
       clocked comparator", section 5.
   * - W9
     - The NAND set-reset latch sits directly on the latch outputs, so their load depends a
       little on the held decision. A throwaway probe deck (not committed), bisecting the
       offset after a +20 mV and after a -20 mV decision with typical models and no
       mismatch, read +0.45 mV and -0.48 mV on the schematic at tt, 1.2 V, 27 C with input
       fingers of 7.2 um, a hysteresis of 0.93 mV. The earlier cell, with inverters between the latch and a NOR
       set-reset latch, read no hysteresis within the deck's 0.6 uV step.
     - low
     - None. The hysteresis is a seventh of the offset sigma and far below the swing of VINT,
       and the inverters cost about one gate delay at ss, 1.0 V, -40 C.
     - Not covered by a test; the figure stands in "kd1s_comp: clocked comparator",
       section 5.1.
   * - W10
     - proof_offset misses on the redrawn comparator by 31.7 %, 34.4 % and 31.2 % at tt, ss and
       ff. The 60 draws of the offset_mc bench read 14 % above the sigma that the planted
       referrals and the kit's own mismatch sigma give (5.95 mV at tt against 6.81 mV), and
       the three corners share the draws, so they read high together. The nfet A_VT of
       designs/matching_tt_mm.txt (7.12 mV um from 200 pairs) lies 7.7 % below the kit's
       coefficient and accounts for part of the latch nfet's shortfall ("Comparator offset
       model", section 10).
     - medium
     - None yet. Neither the sample count of the bench nor the matching constants were
       changed, because either would move a figure towards its limit without a change of the
       design; taking the kit's coefficient would also change the sized input width.
     - Row ``kd1s:spec:proof_offset`` on the list, with the figures and the two attempts.
   * - W11
     - Row 4 missed at ff, 1.0 V, 125 C: 13.99 mV over 40 samples.
     - high
     - Five switch fingers, two latch nfet fingers, input sized at its worst point.
     - Own row ``offset_fast_hot_low`` in CI.
