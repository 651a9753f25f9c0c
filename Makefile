# ditsize flow: spec -> gm/ID tables (ngspice) -> solve -> centre -> netlists ->
# unit transistors (Magic) -> tiled arrays (GDS, LEF) -> the top cell.
#   make             every view of the spec BLOCK (specs/BLOCK.toml; build/views/, build/gds/), tables included
#   make tables      the gm/ID and mismatch tables of every drawn unit: build/tables/*.csv (prints its wall time)
#   make test        the tool's tests and the worked example (`ditsize example`)
#   make signoff     signoff run signoff/BLOCK.toml
#   make characterise the Verilog-A model fitted to the extracted top cell: build/views/BLOCK/BLOCK.va
#   make model-check the model against the extracted netlist and the last sign-off run (after make signoff)
#   make views       copy build/views/BLOCK/ into the committed views/BLOCK/
#   make budget      the mismatch budget against a 300-sample Monte Carlo: docs/BLOCK-mismatch.md
#   make study       the TC study: docs/tc-study.md (not run by CI)
# Each stage reads only what the stage before it wrote, so it reruns alone.

PDK_ROOT ?= /opt/pdk
BLOCK    ?= iref100n
SPEC     ?= specs/$(BLOCK).toml
BIN      := target/release/ditsize
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES  := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
ARRAYS   := $(BLOCK)_pmir $(BLOCK)_start $(BLOCK)_ptat $(BLOCK)_sc

# A spec with a [delay] table is a delay stage (specs/delay_stage.toml): two
# top cells, the stage and its bias cell, each a column of arrays; the layout
# check holds the matched arrays, not the compact inverter and load (inv).
# Set here, ahead of the rules whose prerequisites name it.
DELAY_SPEC := $(shell grep -qs '^\[delay\]' $(SPEC) && echo yes)
ifeq ($(DELAY_SPEC),yes)
BIAS    := $(if $(filter %_stage,$(BLOCK)),$(BLOCK:_stage=_bias),$(BLOCK)_bias)
ARRAYS  := $(BLOCK)_sp $(BLOCK)_inv $(BLOCK)_sn $(BIAS)_p $(BIAS)_n
TOPS    := $(BLOCK) $(BIAS)
CHECKED := $(foreach c,$(BLOCK)_sp $(BLOCK)_sn $(BIAS)_p $(BIAS)_n,build/gds/$(c).gds)
endif
TOPS    ?= $(BLOCK)
CHECKED ?= $(ARRAYS:%=build/gds/%.gds) build/gds/$(BLOCK).gds
LAYOUT_STAGES := assemble

.PHONY: all bin solve netlist units tile assemble tables table-runs mismatch-runs check-layout predict budget study rc-check characterise model-check views signoff test clean
.DELETE_ON_ERROR:

all:
	@start=$$(date +%s); $(MAKE) --no-print-directory netlist $(LAYOUT_STAGES) && \
	echo "make: wall time $$(( $$(date +%s) - start )) s"

bin: $(BIN)
$(BIN): $(SOURCES)
	cargo build --release --locked
	@touch $@

# tables: ten ngspice runs (nfet, pfet x five corners), each holding every drawn
# unit and measured string of every spec (tables/units.sh reads the specs);
# they depend on that list, their deck script and the kit, never on the
# binary (design review R12). The extraction (`ditsize tables`) takes seconds.
SPECS       := $(wildcard specs/*.toml)
TABLE_UNITS := build/tables/units.txt
TABLE_RUNS  := $(foreach f,nfet pfet,$(foreach c,tt ss ff sf fs,build/tables/runs/$(f)_$(c)/.done))
TABLE_CSV   := build/tables/params.csv build/tables/gmid_nfet.csv build/tables/gmid_pfet.csv build/tables/mismatch.csv

$(TABLE_UNITS): $(SPECS) tables/units.sh
	tables/units.sh $@ $(SPECS)

build/tables/runs/%/.done: $(TABLE_UNITS) tables/deck.sh tables/run.sh tables/spiceinit
	tables/run.sh $* $(TABLE_UNITS)

table-runs: $(TABLE_RUNS)

# mismatch: two ngspice runs (nfet, pfet) at tt_mm, 27 C, 200 pairs of every
# drawn unit (tables/mismatch.sh); they depend on the unit list, their deck
# script and runner, the run settings and the kit's model files, not on the
# gm/ID tables: the extraction places the inversion levels (src/mismatch.rs).
KIT_LIB        := $(PDK_ROOT)/sky130A/libs.tech/combined
MISMATCH_KIT   := $(KIT_LIB)/sky130.lib.spice $(KIT_LIB)/continuous/models_fet.spice \
                  $(KIT_LIB)/continuous/models_global.spice $(KIT_LIB)/continuous/parameters_fet_tt.spice
MISMATCH_RUNS  := build/tables/mismatch/nfet/.done build/tables/mismatch/pfet/.done

build/tables/mismatch/%/.done: $(TABLE_UNITS) tables/mismatch.sh tables/mismatch_run.sh tables/spiceinit $(MISMATCH_KIT)
	tables/mismatch_run.sh $* $(TABLE_UNITS)

mismatch-runs: $(MISMATCH_RUNS)

$(TABLE_CSV) &: $(TABLE_RUNS) $(MISMATCH_RUNS) $(BIN)
	$(BIN) tables

tables:
	@start=$$(date +%s); $(MAKE) --no-print-directory $(TABLE_CSV) && \
	echo "make tables: wall time $$(( $$(date +%s) - start )) s"

# solve and centre: the solver's sizing from the tables, then one ngspice op
# (build/BLOCK/sizing.toml, which the netlister and the tiler read, and the
# sizing report build/views/BLOCK/BLOCK-sizing.md)
SOLVED := build/$(BLOCK)/solve.toml
SIZING := build/$(BLOCK)/sizing.toml
REPORT := build/views/$(BLOCK)/$(BLOCK)-sizing.md
solve: $(SIZING)
$(SOLVED): $(SPEC) $(TABLE_CSV) $(BIN)
	$(BIN) solve $(SPEC)
# a delay stage's load is re-fitted to its extracted wiring (flow/passes.sh)
PASSES := 6
ifeq ($(DELAY_SPEC),yes)
$(SIZING) $(REPORT) &: $(SOLVED) flow/passes.sh magic/units.tcl signoff/$(BLOCK).toml
	flow/passes.sh $(BLOCK) $(SPEC) $(PASSES)
else
$(SIZING) $(REPORT) &: $(SOLVED)
	$(BIN) centre $(SPEC)
endif

# netlist: the schematic/LVS netlist, the ngspice netlist, the unit list and
# the xschem symbol, whose pins are the LVS netlist's ports
NETLISTS := build/views/$(BLOCK)/$(BLOCK).spice build/$(BLOCK)/$(BLOCK).ngspice.spice build/$(BLOCK)/units.txt
SYMBOL   := $(if $(DELAY_SPEC),,build/views/$(BLOCK)/$(BLOCK).sym)
netlist: $(NETLISTS) $(SYMBOL)
$(NETLISTS) &: $(SPEC) $(SIZING) $(BIN)
	$(BIN) netlist $(SPEC) --sizing $(SIZING)
ifneq ($(DELAY_SPEC),yes)
$(SYMBOL): $(NETLISTS)
	$(BIN) symbol $(SPEC)
endif

# units: one GDS a unit transistor, drawn by the kit's device generator
UNITS := build/$(BLOCK)/units
units: $(UNITS)/.drawn
$(UNITS)/.drawn: build/$(BLOCK)/units.txt magic/units.tcl
	rm -rf $(UNITS)
	DITSIZE_BLOCK=$(BLOCK) $(MAGIC) magic/units.tcl </dev/null
	@touch $@

# tile: the arrays, GDS, LEF and placement grid
TILED := $(ARRAYS:%=build/gds/%.gds) $(ARRAYS:%=build/views/$(BLOCK)/%.lef) $(ARRAYS:%=build/views/$(BLOCK)/%.grid)
tile: $(TILED)
$(TILED) &: $(UNITS)/.drawn $(SPEC) $(SIZING) $(BIN)
	$(BIN) tile $(SPEC) --sizing $(SIZING)

# assemble: the top cell from the arrays' GDS and LEF
TOP := $(TOPS:%=build/gds/%.gds) $(TOPS:%=build/views/$(BLOCK)/%.lef)
assemble: $(TOP)
$(TOP) &: $(TILED) $(SPEC) $(BIN)
	$(BIN) assemble $(SPEC)

check-layout: $(TILED) $(TOP)
	$(BIN) check-layout $(CHECKED)

# the solver's model against an ngspice sweep of the netlist (own check)
predict: $(SIZING) $(TABLE_CSV) $(BIN)
	$(BIN) predict $(SPEC) --sizing $(SIZING)

# the mismatch budget (docs/BLOCK-mismatch.md): the mismatch tables, the
# model's sensitivities, held against signoff's 300-sample Monte Carlo on the
# schematic (fixed seed) and two ngspice ops with a 1 mV gate source; and the
# TC budget, held against a 60-sample Monte Carlo of the tc bench (seed 1)
# and two ngspice sweeps with a 1 mV gate source. signoff sim exits 1 when a
# sample misses the tc row; that is a result here, any other failure is not.
MC_LOG := build/$(BLOCK)/mc300.txt
JOBS ?= $(shell nproc)
$(MC_LOG): $(NETLISTS) signoff/$(BLOCK).toml
	signoff sim signoff/$(BLOCK).toml op --schematic --samples 300 --seed 1 --corner tt -j $(JOBS) --out build/$(BLOCK)/mc300 > $@.tmp
	mv $@.tmp $@
MC_TC := build/$(BLOCK)/mctc60
$(MC_TC)/.done: $(NETLISTS) signoff/$(BLOCK).toml benches/tc.sp
	rm -rf $(MC_TC)
	signoff sim signoff/$(BLOCK).toml tc --schematic --samples 60 --seed 1 --corner tt -j $(JOBS) --out $(MC_TC) > $(MC_TC).txt || \
	  grep -q '^row tc_samples, missed on the schematic' $(MC_TC).txt
	@touch $@
budget: $(SIZING) $(TABLE_CSV) $(MC_LOG) $(MC_TC)/.done $(BIN)
	$(BIN) budget $(SPEC) --sizing $(SIZING) --mc $(MC_LOG) --mc-tc $(MC_TC)
	cp build/$(BLOCK)/mismatch.md docs/$(BLOCK)-mismatch.md

# the TC study (docs/tc-study.md): the factors of Iref(T) at the sizing and the
# search over the spec's choices; minutes on two cores, so CI does not run it
STUDY_JOBS ?= 2
study: $(SIZING) $(TABLE_CSV) $(BIN)
	$(BIN) study $(SPEC) --sizing $(SIZING) --jobs $(STUDY_JOBS)
	cp build/$(BLOCK)/tc-study.md docs/tc-study.md

# the top cell's R/C extraction against its C extraction, one op at tt
# (own check): signoff's benches run on the C extraction, and this stands in
# for wire resistance (the tool row ditsize:rc:BLOCK in signoff/pending)
RC_DIR := build/$(BLOCK)/rc
rc-check: $(TOP) $(NETLISTS) $(BIN)
	mkdir -p $(RC_DIR)
	sed 's/^ports = "VDD VSS IOUT"$$/&\nparasitics = "rc"/' signoff/$(BLOCK).toml > $(RC_DIR)/$(BLOCK).toml
	grep -q '^parasitics = "rc"$$' $(RC_DIR)/$(BLOCK).toml
	signoff extract signoff/$(BLOCK).toml $(BLOCK) --out $(RC_DIR)/extract-c --to $(RC_DIR)/c
	cp $(RC_DIR)/c/$(BLOCK).spice $(RC_DIR)/$(BLOCK)_c.spice
	signoff extract $(RC_DIR)/$(BLOCK).toml $(BLOCK) --out $(RC_DIR)/extract-rc --to $(RC_DIR)/rc
	cp $(RC_DIR)/rc/$(BLOCK).spice $(RC_DIR)/$(BLOCK)_rc.spice
	$(BIN) rc-check $(SPEC) --rc $(RC_DIR)/$(BLOCK)_rc.spice --c $(RC_DIR)/$(BLOCK)_c.spice

# the Verilog-A model (build/views/BLOCK/BLOCK.va), fitted at tt to the top
# cell's C extraction by `signoff extract` (CHAR_NETLIST may name the
# schematic netlist while a block is not laid out); model-check compiles it
# and holds it against that netlist and against the last sign-off run's tt
# figures, so it runs after `make signoff`. `make views` copies the model
# without refitting it (a fault's build runs `make views`, and the extraction
# would hold its changed layout against the committed schematic): run
# `make characterise views`
CHAR_DIR     := build/$(BLOCK)/characterise
CHAR_NETLIST ?= $(CHAR_DIR)/$(BLOCK)_c.spice
MODEL        := build/views/$(BLOCK)/$(BLOCK).va
characterise: $(MODEL)
$(CHAR_DIR)/$(BLOCK)_c.spice: $(TOP) $(NETLISTS)
	mkdir -p $(CHAR_DIR)
	signoff extract signoff/$(BLOCK).toml $(BLOCK) --out $(CHAR_DIR)/extract --to $(CHAR_DIR)/extracted
	cp $(CHAR_DIR)/extracted/$(BLOCK).spice $@
$(MODEL): $(CHAR_NETLIST) $(BIN)
	$(BIN) characterise $(SPEC) --netlist $(CHAR_NETLIST)
model-check: $(MODEL)
	$(BIN) model-check $(SPEC) --netlist $(CHAR_NETLIST) --va $(MODEL) --values build/signoff/$(BLOCK)/spec/values.csv

views: netlist $(LAYOUT_STAGES) $(REPORT)
	mkdir -p views/$(BLOCK)
	cp build/views/$(BLOCK)/* views/$(BLOCK)/
	cp $(REPORT) docs/$(BLOCK)-sizing.md

signoff: netlist $(LAYOUT_STAGES) $(if $(DELAY_SPEC),,$(MODEL))
	signoff run signoff/$(BLOCK).toml

# the second spec's run through the flow (tests/flow.rs) prints its figures
test: $(BIN) $(TABLE_CSV)
	cargo test --release --locked -- --skip the_150na_spec
	cargo test --release --locked --test flow -- --show-output
	$(BIN) example

clean:
	rm -rf build

# DATASHEET
# docs/BLOCK-datasheet.md, its plots and the layout picture, from the last whole
# sign-off run (make signoff first); datasheet-check regenerates them into
# build/BLOCK/datasheet and fails where a committed figure differs beyond the
# page's printed precision, or the layout picture differs at all
PYTHON_EXE ?= python3
PAGE_DIR   := docs/$(BLOCK)-datasheet
PAGE_CHECK := build/$(BLOCK)/datasheet
LAYOUT_PX  := 400
.PHONY: datasheet datasheet-check psrr-noise crossings
ifeq ($(DELAY_SPEC),yes)
# the delay stage's page shows a picture of the stage and one of its bias
# cell, each drawn where its GDS exists; the page itself fails when the run
# judged a layout whose GDS or picture is missing
datasheet: $(BIN)
	mkdir -p $(PAGE_DIR)
	for c in $(TOPS); do [ ! -f build/gds/$$c.gds ] || \
	  $(PYTHON_EXE) klayout/layout_png.py build/gds/$$c.gds $$c $(PAGE_DIR)/$$c.png $(LAYOUT_PX) || exit 1; done
	$(BIN) datasheet $(SPEC)

datasheet-check: $(BIN)
	rm -rf $(PAGE_CHECK)
	mkdir -p $(PAGE_CHECK)/$(BLOCK)-datasheet
	$(BIN) datasheet $(SPEC) --check $(PAGE_CHECK)
	for c in $(TOPS); do [ ! -f build/gds/$$c.gds ] || { \
	  $(PYTHON_EXE) klayout/layout_png.py build/gds/$$c.gds $$c $(PAGE_CHECK)/$(BLOCK)-datasheet/$$c.png $(LAYOUT_PX) && \
	  cmp $(PAGE_DIR)/$$c.png $(PAGE_CHECK)/$(BLOCK)-datasheet/$$c.png; } || exit 1; done
else
datasheet: $(BIN)
	mkdir -p $(PAGE_DIR)
	$(PYTHON_EXE) klayout/layout_png.py build/gds/$(BLOCK).gds $(BLOCK) $(PAGE_DIR)/layout.png $(LAYOUT_PX)
	$(BIN) datasheet $(SPEC)

datasheet-check: $(BIN)
	rm -rf $(PAGE_CHECK)
	mkdir -p $(PAGE_CHECK)/$(BLOCK)-datasheet
	$(BIN) datasheet $(SPEC) --check $(PAGE_CHECK)
	$(PYTHON_EXE) klayout/layout_png.py build/gds/$(BLOCK).gds $(BLOCK) $(PAGE_CHECK)/$(BLOCK)-datasheet/layout.png $(LAYOUT_PX)
	cmp $(PAGE_DIR)/layout.png $(PAGE_CHECK)/$(BLOCK)-datasheet/layout.png
endif

# the hand estimates of PSRR and noise at 1 kHz (docs/BLOCK-psrr-noise.md) from
# an op dump of the schematic and the extracted wiring, held within 2x of the
# last sign-off run's psrr_1k and noise_1k at tt
psrr-noise:
	python3 docs/startup/hand_tau.py deck views/$(BLOCK)/$(BLOCK).spice | cmp -s - benches/opdump.sp || \
	  { echo "benches/opdump.sp is not the deck of views/$(BLOCK)/$(BLOCK).spice: python3 docs/startup/hand_tau.py deck views/$(BLOCK)/$(BLOCK).spice > benches/opdump.sp"; exit 1; }
	signoff sim signoff/$(BLOCK).toml opdump --schematic --corner tt --out build/$(BLOCK)/opdump > build/$(BLOCK)/opdump.txt
	python3 docs/psrr-noise/hand_psrr_noise.py build/$(BLOCK)/opdump/spec/opdump/tt/run.log \
	  build/signoff/$(BLOCK)/netlists/$(BLOCK).spice views/$(BLOCK)/$(BLOCK).spice build/signoff/$(BLOCK)/spec/values.csv \
	  > build/$(BLOCK)/psrr-noise.txt; status=$$?; cat build/$(BLOCK)/psrr-noise.txt; exit $$status

# the op and line benches on the extracted top cell at the crossings of
# process, temperature and supply (docs/BLOCK-crossings.csv); not run by CI
CROSSING_JOBS ?= 3
crossings:
	benches/crossings.sh $(BLOCK) $(CROSSING_JOBS)

# DELAY STAGE

# capacitance tables: ten ngspice runs (nfet, pfet x five corners), C_gg and
# the drain's capacitance of every drawn unit against bias at -40, 27 and 85 C
# (tables/cap.sh); `ditsize cap-tables` gathers them into build/tables/cap.csv
CAP_RUNS := $(foreach f,nfet pfet,$(foreach c,tt ss ff sf fs,build/tables/cap/$(f)_$(c)/.done))
CAP_CSV  := build/tables/cap.csv
build/tables/cap/%/.done: $(TABLE_UNITS) tables/cap.sh tables/cap_run.sh tables/spiceinit
	tables/cap_run.sh $* $(TABLE_UNITS)
cap-runs: $(CAP_RUNS)
$(CAP_CSV): $(CAP_RUNS) $(BIN)
	$(BIN) cap-tables
tables: $(CAP_CSV)
.PHONY: cap-runs
test: $(CAP_CSV)
ifeq ($(DELAY_SPEC),yes)
$(SOLVED): $(CAP_CSV)
endif

# the delay model against benches/delay.sp (own check), after make signoff:
# the model reads the wiring of the run's extracted stage and is held against
# the running line's delay of every run at every corner and temperature
SIGNOFF_RUN := build/signoff/$(BLOCK)
delay-predict: $(SIZING) $(TABLE_CSV) $(CAP_CSV) $(BIN)
	$(BIN) delay-predict $(SPEC) --sizing $(SIZING) --extracted $(SIGNOFF_RUN)/netlists/$(BLOCK).spice \
	  --runs $(SIGNOFF_RUN)/spec/delay
.PHONY: delay-predict

# RING
# five stages of BLOCK=delay_stage in a ring (benches/ring.sp), a sanity run
# outside CI: the ring's frequency against 1/(10 tpd) from the delay bench at
# 27 C, held at tt and printed at the other corners of RING_CORNERS
# (docs/delay_stage-ring.md). Both benches run on the extracted cells;
# RING_VIEW=--schematic runs them on the schematic. A row of the delay bench
# missed here is a result, any other failure is not.
RING_VIEW    ?=
RING_CORNERS ?= tt
RING_DIR     := build/$(BLOCK)/ring
ring: $(NETLISTS) $(TOP) signoff/$(BLOCK).toml benches/ring.sp benches/delay.sp $(BIN)
	rm -rf $(RING_DIR) && mkdir -p $(RING_DIR)
	signoff sim signoff/$(BLOCK).toml ring $(RING_VIEW) --corner $(RING_CORNERS) --at temp=27 -j $(JOBS) --out $(RING_DIR)/ring > $(RING_DIR)/ring.txt
	signoff sim signoff/$(BLOCK).toml delay $(RING_VIEW) --samples 0 --corner $(RING_CORNERS) --at temp=27 -j $(JOBS) --out $(RING_DIR)/delay > $(RING_DIR)/delay.txt || \
	  grep -q '^row [a-z_]*, missed' $(RING_DIR)/delay.txt
	$(BIN) ring-check --ring $(RING_DIR)/ring.txt --delay $(RING_DIR)/delay.txt
.PHONY: ring
