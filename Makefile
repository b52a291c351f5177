PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := double_tail

HACORA := cells/units.tcl hacora/pkgIndex.tcl hacora/design.tcl hacora/netlist.tcl hacora/spec.tcl hacora/tables.tcl bin/hacora benches/spiceinit
JOBS := $(shell nproc)
LEAVES := $(wildcard cells/*.mag)
DEPS := build/deps.stamp

.PHONY: all deps spec tables tables-build netlist layout check-layout update-views test signoff mc clean
.DELETE_ON_ERROR:

all: tables layout

# SET-UP
deps: $(DEPS)
$(DEPS): scripts/deps.sh
	bash scripts/deps.sh
	@mkdir -p $(@D) && touch $@

# SPECIFICATION
spec: $(CELLS:%=build/spec/%.json)
build/spec/%.json: signoff/%.limits.toml | $(DEPS)
	@mkdir -p $(@D)
	python3 -c 'import json, sys, tomllib; json.dump(tomllib.load(open(sys.argv[1], "rb")), open(sys.argv[2], "w"), indent=1)' $< $@

# TABLES
# One ngspice run per corner and one per mismatch geometry, run in parallel.
TABLE_CORNERS := tt ss ff sf fs
MISMATCH_TABLES = $(shell tclsh bin/hacora tables mismatch-names)
tables: | $(DEPS)
	@bash scripts/timed.sh "make tables" $(MAKE) --no-print-directory -j$(JOBS) tables-build

tables-build: build/tables/plots.stamp
build/tables/sweep_%.stamp: $(HACORA) | $(DEPS)
	@mkdir -p $(@D)
	tclsh bin/hacora tables sweep $* $(@D)
	@touch $@
build/tables/mismatch_%.csv: $(HACORA) | $(DEPS)
	@mkdir -p $(@D)
	tclsh bin/hacora tables mismatch mismatch_$* $(@D)
build/tables/plots.stamp: $(TABLE_CORNERS:%=build/tables/sweep_%.stamp) $(MISMATCH_TABLES:%=build/tables/%.csv) scripts/tables.gp
	tclsh bin/hacora tables plots $(@D)
	@touch $@

# NETLIST
netlist: $(CELLS:%=build/netlist/%.spice)
build/netlist/%.spice: designs/%.tcl $(HACORA) | $(DEPS)
	tclsh bin/hacora netlist $* $@

# LAYOUT
layout: netlist $(CELLS:%=build/layout/%.mag) $(CELLS:%=build/layout/%.wiring)
build/layout/%.wiring: designs/%.tcl $(LEAVES) $(HACORA) hacora/plan.tcl hacora/wiring.tcl | $(DEPS)
	tclsh bin/hacora plan $* $@
build/layout/%.mag build/gds/%.gds build/lef/%.lef: designs/%.tcl $(LEAVES) $(HACORA) hacora/plan.tcl hacora/layout.tcl bin/layout.tcl | $(DEPS)
	@mkdir -p build/layout
	HACORA_CELL=$* $(MAGIC) bin/layout.tcl > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@grep '^layout:' build/layout/$*.log

# LAYOUT CHECK
# The substrate ring, the input rows of the design and their end dummies, read from the GDS.
check-layout: build/gds/double_tail.gds
	$(PYTHON_EXE) scripts/check_layout.py gds build/gds/double_tail.gds --cell double_tail --design designs/double_tail.tcl

# VIEWS
update-views: layout
	@mkdir -p netlist lef
	for cell in $(CELLS); do cp build/netlist/$$cell.spice netlist/; cp build/lef/$$cell.lef lef/; done

# TESTS AND SIGN-OFF
test: layout spec tables
	bash tests/run.sh $(CELLS)

signoff: layout
	for cell in $(CELLS); do signoff run signoff/$$cell.toml || exit 1; done

# MONTE CARLO
# signoff runs one sample on every core it may use, so on a shared machine run this under taskset.
# It exits 1 when the offset row misses its limit, so its status is left to the reader, which
# fails on any sample without its figures.
MC_SAMPLES := 500
MC_COMMAND := signoff sim signoff/double_tail.toml offset --samples $(MC_SAMPLES)
MC_RUNS := build/signoff/double_tail.sim.offset
mc: layout
	rm -rf $(MC_RUNS) build/mc
	@mkdir -p build/mc
	-bash scripts/timed.sh "$(MC_COMMAND)" $(MC_COMMAND) > build/mc/double_tail_sim.log 2>&1
	@tail -n 4 build/mc/double_tail_sim.log
	python3 scripts/mc_report.py --runs $(MC_RUNS)/spec/offset --samples $(MC_SAMPLES) --corner tt \
		--command "$(MC_COMMAND)" --out build/mc/double_tail
	gnuplot -e "data='build/mc/double_tail_vos.dat'; image='build/mc/double_tail_vos.png'; \
		heading='double_tail vos_mv, $(MC_SAMPLES) mismatch samples at tt'" scripts/mc_histogram.gp

clean:
	rm -rf build
