# Builds every table, netlist and GDS from source into build/, then signs off.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CARGO ?= cargo
JOBS ?= $(shell nproc)
BORLET := target/release/borlet
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs)

.PHONY: all tables sizing netlists cells gds test unit signoff clean
.DELETE_ON_ERROR:

all: netlists gds
all: mismatch

$(BORLET): $(SOURCES)
	$(CARGO) build --release --locked

# TABLES
tables: build/tables/.done
build/tables/.done: char/gmid.spice char/sweep.sh char/table.awk char/ngspice_run.sh
	char/sweep.sh build/tables $(JOBS)
	touch $@

.PHONY: mismatch
mismatch: build/mismatch/.done
build/mismatch/.done: char/mismatch.spice char/mismatch_deck.awk char/mismatch.sh char/mismatch.awk char/ngspice_run.sh
	char/mismatch.sh build/mismatch $(JOBS)
	touch $@

# SIZING
sizing: build/sizing.toml
build/sizing.toml: $(BORLET) build/tables/.done build/mismatch/.done design/frontend.toml signoff/frontend.limits.toml signoff/frontend.toml
	$(BORLET) size --design design/frontend.toml --tables build/tables --out $@

# NETLISTS
netlists: build/netlist/switches.spice build/netlist/ota.spice build/netlist/comparator.spice build/bench/bias.spice
build/netlist/switches.spice build/netlist/ota.spice build/netlist/comparator.spice &: $(BORLET) build/sizing.toml
	$(BORLET) netlist --sizing build/sizing.toml --out build/netlist
build/bench/bias.spice: $(BORLET) build/sizing.toml
	$(BORLET) bias --sizing build/sizing.toml --out $@

# UNIT CELLS
cells: build/cells/.done
build/cells/params.tcl: $(BORLET) build/sizing.toml
	$(BORLET) cells --sizing build/sizing.toml --out $@
build/cells/.done: build/cells/params.tcl $(wildcard layout/cells/*.tcl) layout/cells/draw.sh
	layout/cells/draw.sh build/cells build/cells/params.tcl
	touch $@

# LAYOUT
gds: build/gds/switches.gds
build/gds/switches.gds: $(BORLET) build/sizing.toml build/cells/.done
	$(BORLET) tile --sizing build/sizing.toml --cells build/cells --out build/gds

# TESTS AND SIGN-OFF
test: unit signoff

unit: all
	$(CARGO) fmt --check
	$(CARGO) clippy --release --locked --all-targets -- -D warnings
	$(CARGO) test --release --locked

signoff: all
	signoff run signoff/frontend.toml

clean:
	rm -rf build
