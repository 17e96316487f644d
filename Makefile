# ==============================================================================
# Makefile  Cotilo flow for the KD1S modulator
# ==============================================================================

DESIGN  ?= designs/kd1s_k8.toml
COTILO  := target/release/cotilo
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS   := kd1s_comp

NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists layouts views test clean
.DELETE_ON_ERROR:

all: netlists layouts

# ------------------------------------------------------------------------------
# Tool
# ------------------------------------------------------------------------------

$(COTILO): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs) designs/kd1s_k8.toml
	cargo build --release --locked

# ------------------------------------------------------------------------------
# Netlists and sizes
# ------------------------------------------------------------------------------

netlists: $(NETLISTS) build/kd1s/sizes.tcl

$(NETLISTS) build/kd1s/sizes.tcl &: $(COTILO) $(DESIGN)
	$(COTILO) netlist --design $(DESIGN) --out build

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

views: netlists
	cp $(NETLISTS) cells/

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The list of open items is printed last, after the verdict, whatever the verdict.
test:
	cargo test --release --locked
	$(MAKE) all
	status=0; signoff run signoff/kd1s.toml || status=$$?; \
	echo; echo "==== signoff/pending ===="; cat signoff/pending; exit $$status

clean:
	rm -rf build
