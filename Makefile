# ==============================================================================
# Makefile  Cotilo flow for the KD1S modulator
# ==============================================================================

# ------------------------------------------------------------------------------
# Toolchain and kit
# ------------------------------------------------------------------------------

# The defaults are those of .ci/run, so that a login with an empty environment builds as
# CI does. The environment or the command line overrides each of them.
RUSTUP_HOME ?= /root/.rustup
CARGO_HOME  ?= $(CURDIR)/build/cargo
CARGO_BIN   ?= /root/.cargo/bin
PDK_ROOT    ?= /opt/pdk
export RUSTUP_HOME CARGO_HOME PDK_ROOT

ifeq ($(shell command -v cargo),)
export PATH := $(CARGO_BIN):$(PATH)
endif

# Stop before the first recipe, with one line, when the toolchain or the kit is missing.
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(shell cargo --version 2>/dev/null),)
$(error cargo does not run, so set CARGO_BIN (now $(CARGO_BIN)) to the folder that holds cargo and RUSTUP_HOME (now $(RUSTUP_HOME)) to a rustup folder with a default toolchain)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/.),)
$(error PDK_ROOT (now $(PDK_ROOT)) holds no sky130A, so set it to the folder that holds sky130A)
endif
endif

DESIGN  ?= designs/kd1s_k8.toml
GRID    ?= designs/gmid_grid.toml
COTILO  := target/release/cotilo
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS   := kd1s_comp

CORNERS := tt ss ff sf fs
DEVICES := nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt
RESISTOR_CORNERS := low nom high

TABLES   := $(foreach corner,$(CORNERS),$(DEVICES:%=build/gmid/%-$(corner).tsv)) \
            $(RESISTOR_CORNERS:%=build/gmid/res_xhigh_po-%.tsv)
NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: all tables table-cases sizes predict loop-margin netlists layouts views rate probe bench loop-check loop-cases test clean \
        latch-floor comp-law law-runs FORCE
.DELETE_ON_ERROR:

all: tables sizes netlists layouts predict

# ------------------------------------------------------------------------------
# Tool
# ------------------------------------------------------------------------------

$(COTILO): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs) designs/kd1s_k8.toml designs/gmid_grid.toml
	cargo build --release --locked

# ------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------

tables: $(TABLES)

# Each table is written whole under its own name, so the tables of the corners that ended
# are kept when another corner fails; a failed corner's table stays older than the tool,
# and the next run redoes it.
.PRECIOUS: $(TABLES)

$(TABLES) &: $(COTILO) $(GRID)
	$(COTILO) tables --grid $(GRID) --out build

# The small tables of the unit tests and the faulty files derived from them
table-cases: $(COTILO)
	$(COTILO) tables --grid tests/cases/gmid_grid_small.toml --corners tt --out build/cases
	cp build/cases/gmid/*-tt.tsv tests/cases/gmid_small/
	cd tests/cases && ./gmid_cases.sh

# ------------------------------------------------------------------------------
# Sizes and netlists
# ------------------------------------------------------------------------------

SIZING := build/kd1s/sizing.toml build/kd1s/sizes.tcl build/kd1s/sizing.md build/kd1s/decision_rows.toml

sizes: $(SIZING)

$(SIZING) &: $(COTILO) $(DESIGN) $(TABLES) designs/comp_law.tsv
	$(COTILO) size --design $(DESIGN) --tables build/gmid --out build

predict: build/kd1s/sizing.toml
	$(COTILO) predict --sizing build/kd1s/sizing.toml --tables build/gmid

# Margin tables of the loop study, about 20 minutes on eight cores. The file is written
# whole, and only when the study ends.
loop-margin: build/kd1s/sizing.toml designs/comp_law.tsv
	$(COTILO) loop-study --margin --sizing build/kd1s/sizing.toml --law designs/comp_law.tsv > build/loop_margin_tables.md
	mv build/loop_margin_tables.md doc/loop_margin_tables.md

netlists: $(NETLISTS)

$(NETLISTS) &: $(COTILO) build/kd1s/sizing.toml
	$(COTILO) netlist --sizing build/kd1s/sizing.toml --out build

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

layouts: $(LAYOUTS)

build/gds/%.gds: cells/%.tcl build/kd1s/sizes.tcl $(wildcard cells/kd1s_lib.tcl)
	mkdir -p build/gds
	$(MAGIC) $< < /dev/null
	test -s $@

# ------------------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------------------

views: netlists sizes
	cp $(NETLISTS) cells/
	cp build/kd1s/decision_rows.toml signoff/kd1s_decision.toml

# ------------------------------------------------------------------------------
# Simulation cost
# ------------------------------------------------------------------------------

RATE_STEP ?= 100p
MODELS    := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

# Decks run outside signoff get the kit's models of the target's SECTION.
build/runs/%.sp: benches/%.sp Makefile
	mkdir -p build/runs
	{ sed -n 1p $<; echo ".lib $(MODELS) $(SECTION)"; sed 1d $<; echo ".end"; } > $@

build/extracted/kd1s_comp.spice: build/gds/kd1s_comp.gds cells/kd1s_comp.spice
	signoff extract signoff/kd1s.toml kd1s_comp

rate: SECTION = tt
rate: build/runs/sim_rate.sp build/extracted/kd1s_comp.spice
	sed 's/@STEP@/$(RATE_STEP)/' build/runs/sim_rate.sp > build/runs/sim_rate_$(RATE_STEP).sp
	cd build/runs && /usr/bin/time -f "step $(RATE_STEP): %U s user, %S s system for 1 us" \
	  ngspice -b sim_rate_$(RATE_STEP).sp > sim_rate_$(RATE_STEP).out
	grep d0_mean build/runs/sim_rate_$(RATE_STEP).out

bench: tables
	cargo bench --locked --bench gmid_lookup

probe: SECTION = ss
probe: build/runs/lowv_probe.sp
	cd build/runs && ngspice -b lowv_probe.sp > lowv_probe.out
	grep id_ build/runs/lowv_probe.out

# ------------------------------------------------------------------------------
# Loop check
# ------------------------------------------------------------------------------

LOOP_DIR    ?= build/loop_check
LOOP_PHASES := 0 45 90 135 180 225 270 315
LOOP_OSR    := 64
LOOP_SET    := $(strip $(if $(WORDS),words=$(WORDS)) $(if $(BIN),bin=$(BIN)) $(if $(VDD),vdd=$(VDD)) \
                 $(if $(RIN),rin=$(RIN)) $(if $(RLEG),rleg=$(RLEG)) $(if $(CINT),cint=$(CINT)) \
                 $(if $(A0),a0=$(A0)) $(if $(FUN),fun=$(FUN)) $(if $(STEP),step=$(STEP)) \
                 $(if $(filter rz,$(TIMING)),rz=1) $(if $(DELAY),delay=$(DELAY)) $(if $(WIDTH),width=$(WIDTH)))

# With TIMING=rz the deck sets Rin to RLEG/WIDTH itself, so a RIN given as well would be
# dropped without notice. DELAY and WIDTH act only on the return-to-zero timing.
ifneq ($(filter-out held rz,$(TIMING)),)
$(error TIMING is held or rz, not $(TIMING))
endif
ifneq ($(filter rz,$(TIMING)),)
ifneq ($(RIN),)
$(error RIN is set from RLEG/WIDTH when TIMING=rz, so leave it out)
endif
else ifneq ($(DELAY)$(WIDTH),)
$(error DELAY and WIDTH need TIMING=rz)
endif
ifneq ($(filter-out tt ss ff,$(CORNER)),)
$(error CORNER is tt, ss or ff, not $(CORNER))
endif
ifneq ($(filter-out schematic extracted,$(COMP)),)
$(error COMP is schematic or extracted, not $(COMP))
endif
LOOP_COMP   := $(if $(filter extracted,$(COMP)),build/extracted/kd1s_comp.spice,cells/kd1s_comp.spice)
LOOP_RUNS   := $(LOOP_PHASES:%=$(LOOP_DIR)/phase%/results.txt)
LOOP_EDGES  := $(LOOP_PHASES:%=$(LOOP_DIR)/phase%/loop.edges)
LOOP_COMP_EDGES := $(if $(filter rz,$(TIMING)),$(LOOP_PHASES:%=$(LOOP_DIR)/phase%/comp.edges))

# The decks and results are named here so that make keeps them.
loop-check: build/runs/loop_check.sp $(LOOP_RUNS:results.txt=loop_check.sp) $(LOOP_RUNS) $(LOOP_EDGES) \
            $(LOOP_COMP_EDGES)

build/runs/loop_check.sp: SECTION = tt

# The overrides are kept in a sed script that is rewritten only when they change, so a
# run at other values redoes the decks and a repeated run does nothing.
# ngspice keeps every model of the kit when a deck holds .if, and the tt section then
# fails on parameters that it never defines. TIMING=rz therefore swaps the circuit in
# the text: the held comparators, Rin and legs are commented out and the lines marked
# *rz are taken in.
$(LOOP_DIR)/params.sed: FORCE
	mkdir -p $(@D)
	for pair in $(LOOP_SET); do \
	  printf 's/^\\.param +%s +=.*/.param %s = %s/\n' "$${pair%%=*}" "$${pair%%=*}" "$${pair#*=}"; \
	done > $@.new
	$(if $(filter rz,$(TIMING)),printf '%s\n' '/^(X[0-7]|RL[0-7]|RIN) /s/^/*held /' 's/^\*rz //' >> $@.new)
	$(if $(CORNER),printf '%s\n' 's/^(\.lib .*) tt$$/\1 $(CORNER)/' >> $@.new)
	$(if $(TEMP),printf '%s\n' 's/^\.temp .*/.temp $(TEMP)/' >> $@.new)
	printf '%s\n' '2a .include $(CURDIR)/$(LOOP_COMP)' >> $@.new
	if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

$(LOOP_DIR)/phase%/loop_check.sp: build/runs/loop_check.sp $(LOOP_DIR)/params.sed $(LOOP_COMP)
	mkdir -p $(@D)
	sed -E -f $(LOOP_DIR)/params.sed \
	  -e 's/^\.param +phase_deg +=.*/.param phase_deg = $*/' $< > $@

# ngspice can end without an error code, so the run counts only when every figure is printed.
$(LOOP_DIR)/phase%/results.txt: $(LOOP_DIR)/phase%/loop_check.sp
	cd $(@D) && /usr/bin/time -o time.txt -f "wall_s = %e\nuser_s = %U\nsystem_s = %S" \
	  ngspice -b loop_check.sp > ngspice.log 2>&1
	grep -E '^[a-z_]+ = ' $(@D)/ngspice.log > $@
	for key in start_s vint_max_v vint_min_v swing_mv words tone_bin fs_hz threshold_v; do \
	  grep -q "^$$key = [-0-9]" $@ || { echo "$@: no $$key"; exit 1; }; \
	done

# The threshold, rate, bin and length are read back from the run, so they are set
# only in the deck. start_s is the first recorded CKO edge itself, and the crossing
# found in loop.txt can fall a few attoseconds before the six digits that ngspice
# prints, which loses the first word. The frame is therefore opened a quarter period
# earlier, and period 0 still starts at that edge.
LOOP_FRAME = value() { sed -n "s/^$$1 = //p" $(@D)/results.txt; }; \
  start=$$(awk -v start=$$(value start_s) -v fs=$$(value fs_hz) 'BEGIN { printf "%.9e", start - 0.25/fs }'); \
  frame="--threshold $$(value threshold_v) --fs $$(value fs_hz) --osr $(LOOP_OSR)"; \
  frame="$$frame --tone-bin $$(value tone_bin) --words $$(value words) --start $$start"

$(LOOP_DIR)/phase%/loop.edges: $(LOOP_DIR)/phase%/results.txt $(COTILO)
	$(LOOP_FRAME); \
	$(COTILO) post edges --wrdata $(@D)/loop.txt $$frame --out $@

# The comparator outputs C[i] of a return-to-zero run, in the frame of loop.edges. The
# converter reads only the columns cko and d0 to d7, so c0 to c7 are renamed on the way
# in, and the d signals of comp.edges are the comparators, not the latches. The pipe
# would hide a missing comp.txt, so that is tested first.
$(LOOP_DIR)/phase%/comp.edges: $(LOOP_DIR)/phase%/results.txt $(COTILO)
	test -s $(@D)/comp.txt || { echo "$(@D): no comp.txt from the return-to-zero run"; exit 1; }
	$(LOOP_FRAME); \
	sed '1s/v(c\([0-9]*\))/v(d\1)/g' $(@D)/comp.txt | \
	  $(COTILO) post edges --wrdata /dev/stdin $$frame --out $@

# The records and results of a loop check are copied to tests/cases, where the loop
# model's cross-check reads them; CASE names the set.
CASE ?= loop_check_tt

# A return-to-zero run must have its comp.edges as well.
loop-cases: loop-check
	set -e; for phase in $(LOOP_PHASES); do \
	  cp $(LOOP_DIR)/phase$$phase/loop.edges tests/cases/$(CASE)_phase$$phase.edges; \
	  { echo "# Results of benches/loop_check.sp at phase_deg = $$phase, copied by \`make loop-cases\`"; \
	    echo "# with the deck's .param lines. Rerun it rather than edit."; \
	    cat $(LOOP_DIR)/phase$$phase/results.txt; \
	    grep -E '^\.param +(cint|a0|fun) ' $(LOOP_DIR)/phase$$phase/loop_check.sp; \
	  } > tests/cases/$(CASE)_phase$$phase.txt; \
	  if grep -q '^rz = 1$$' $(LOOP_DIR)/phase$$phase/results.txt; then \
	    cp $(LOOP_DIR)/phase$$phase/comp.edges tests/cases/$(CASE)_phase$$phase.comp.edges; \
	  fi; \
	done

FORCE:

# ------------------------------------------------------------------------------
# Decision-time law
# ------------------------------------------------------------------------------

# comp_law on the extracted and the schematic comparator at the three corners and at ss,
# 1.0 V, -40 C (ss_m40), and the latch floor at ss_m40 and tt. Each run keeps its log as
# build/law/CONDITION-NETLIST.log for `cotilo law`, and its wall time beside it.
LAW_CONDITIONS := tt ss ff ss_m40
LAW_LOGS := $(foreach netlist,extracted schematic,$(LAW_CONDITIONS:%=build/law/%-$(netlist).log)) \
            build/law/ss_m40-latch_floor.log build/law/tt-latch_floor.log
LAW_TIME  = /usr/bin/time -o $(CURDIR)/$(@:.log=.time) -f "%e s wall"
LAW_SIM   = signoff sim signoff/kd1s.toml comp_law -j 1 --corner $(firstword $(subst _, ,$*)) \
            $(if $(findstring _m40,$*),--at vdd=1.0 --at temp=-40)
LAW_RUN   = $(if $(findstring _m40,$*),$(firstword $(subst _, ,$*))_temp_-40.0_vdd_1.0,$*)
# The decision-time rows judge every run, and signoff sim exits 1 when one is missed. The
# law is still wanted then, so a run that reports missed rows and no error is kept, and
# `cotilo law` fails on a log that lacks a figure.
LAW_MISSED = grep -q ', missed: ' $(1) && ! grep -q -i -e error -e fail $(1)

# Every signoff sim gets its own folder, because a run empties its folder first.
build/law/%-extracted.log: benches/comp_law.sp signoff/kd1s.toml $(LAYOUTS) cells/kd1s_comp.spice
	mkdir -p build/law
	$(LAW_TIME) $(LAW_SIM) --out build/law/$*-extracted > build/law/$*-extracted.sim || $(call LAW_MISSED,build/law/$*-extracted.sim)
	cp build/law/$*-extracted/spec/comp_law/$(LAW_RUN)/run.log $@

build/law/%-schematic.log: benches/comp_law.sp signoff/kd1s.toml cells/kd1s_comp.spice
	mkdir -p build/law
	$(LAW_TIME) $(LAW_SIM) --schematic --out build/law/$*-schematic > build/law/$*-schematic.sim || $(call LAW_MISSED,build/law/$*-schematic.sim)
	cp build/law/$*-schematic/spec/comp_law/$(LAW_RUN)/run.log $@

build/runs/latch_floor_ss_m40.sp: SECTION = ss
build/runs/latch_floor_ss_m40.sp: CONDITION = .temp -40\n.param vdd=1.0
build/runs/latch_floor_tt.sp:     SECTION = tt
build/runs/latch_floor_tt.sp:     CONDITION = .temp 27\n.param vdd=1.2

build/runs/latch_floor_%.sp: benches/latch_floor.sp Makefile
	mkdir -p build/runs
	{ sed -n 1p $<; echo ".lib $(MODELS) $(SECTION)"; printf '$(CONDITION)\n'; sed 1d $<; echo ".end"; } > $@

.PRECIOUS: build/runs/latch_floor_%.sp

build/law/%-latch_floor.log: build/runs/latch_floor_%.sp
	mkdir -p build/law
	cd build/runs && $(LAW_TIME) ngspice -b latch_floor_$*.sp > latch_floor_$*.out
	cp build/runs/latch_floor_$*.out $@

latch-floor: build/law/ss_m40-latch_floor.log build/law/tt-latch_floor.log
	grep -H td_ $^

law-runs: $(LAW_LOGS)

# Two runs at a time, each one ngspice of one thread. The layouts are made first and the
# runs take them as they are, so the second make never starts the flow twice.
comp-law: $(COTILO) $(LAYOUTS)
	$(MAKE) -j 2 $(LAYOUTS:%=-o %) law-runs
	$(COTILO) law --runs build/law --out designs/comp_law.tsv

# ------------------------------------------------------------------------------
# Matching constants
# ------------------------------------------------------------------------------

# One ngspice run of about a minute and 1 GB, so it is not part of `make`. The
# constants go to build/matching.txt and to designs/matching_tt_mm.txt, the
# committed copy that `cotilo size` and the tests read.
.PHONY: matching

matching: SECTION = tt_mm
matching: build/runs/matching.sp
	cd build/runs && ngspice -b matching.sp > matching.out
	{ echo "# Matching constants written by \`make matching\` from benches/matching.sp at tt_mm;"; \
	  echo "# rerun it rather than edit."; \
	  grep -E '^[a-z0-9_]+ = ' build/runs/matching.out; } > build/matching.txt
	cp build/matching.txt designs/matching_tt_mm.txt
	cat build/matching.txt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The tables come first, because the Rust tests read them. The list of open items is
# printed last, after the verdict, whatever the verdict.
test:
	$(MAKE) tables
	cargo test --release --locked
	$(MAKE) all
	status=0; signoff run signoff/kd1s.toml || status=$$?; \
	echo; echo "==== signoff/pending ===="; cat signoff/pending; exit $$status

clean:
	rm -rf build
