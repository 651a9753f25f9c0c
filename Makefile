# ditsize flow: spec -> netlists -> unit transistors (Magic) -> tiled arrays (GDS, LEF).
#   make             every view of every spec in specs/ (build/views/, build/gds/)
#   make test        the tool's tests
#   make signoff     signoff run signoff/BLOCK.toml
#   make views       copy build/views/BLOCK/ into the committed views/BLOCK/
# Each stage reads only what the stage before it wrote, so it reruns alone.

PDK_ROOT ?= /opt/pdk
BLOCK    ?= iref100n
SPEC     ?= specs/$(BLOCK).toml
BIN      := target/release/ditsize
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES  := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
ARRAYS   := $(BLOCK)_pmir $(BLOCK)_ptat $(BLOCK)_sc

.PHONY: all bin netlist units tile check-layout views signoff test clean
.DELETE_ON_ERROR:

all: netlist tile

bin: $(BIN)
$(BIN): $(SOURCES)
	cargo build --release --locked
	@touch $@

# netlist: the schematic/LVS netlist, the ngspice netlist and the unit list
NETLISTS := build/views/$(BLOCK)/$(BLOCK).spice build/$(BLOCK)/$(BLOCK).ngspice.spice build/$(BLOCK)/units.txt
netlist: $(NETLISTS)
$(NETLISTS) &: $(SPEC) $(BIN)
	$(BIN) netlist $(SPEC)

# units: one GDS a unit transistor, drawn by the kit's device generator
units: build/units/.drawn
build/units/.drawn: build/$(BLOCK)/units.txt magic/units.tcl
	rm -rf build/units
	DITSIZE_BLOCK=$(BLOCK) $(MAGIC) magic/units.tcl </dev/null
	@touch $@

# tile: the arrays, GDS and LEF
TILED := $(ARRAYS:%=build/gds/%.gds) $(ARRAYS:%=build/views/$(BLOCK)/%.lef)
tile: $(TILED)
$(TILED) &: build/units/.drawn $(SPEC) $(BIN)
	$(BIN) tile $(SPEC)

check-layout: $(TILED)
	$(BIN) check-layout $(ARRAYS:%=build/gds/%.gds)

views: netlist tile
	mkdir -p views/$(BLOCK)
	cp build/views/$(BLOCK)/* views/$(BLOCK)/

signoff: netlist tile
	signoff run signoff/$(BLOCK).toml

test:
	cargo test --release --locked

clean:
	rm -rf build
