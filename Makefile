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

.PHONY: all deps spec tables tables-build netlist layout check-layout noise-static update-views test signoff mc crossings clean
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

# NOISE STATIC CHECKS
# The noise bench's sources against .noise, on the schematic at tt.
noise-static: build/netlist/double_tail.spice build/spec/double_tail.json
	tclsh bin/hacora static double_tail build/noise_static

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

# CROSSINGS
# The operating range's crossings, run outside CI. signoff runs on every core it may use, so on a
# shared machine run this under taskset. Every signoff sim empties its own run folder, so each
# run's figures are copied to build/crossings before the next. A sim exits 1 when a row misses,
# which the report lists, and the report fails on any point without its figures.
CROSS := build/crossings
CROSS_SCALES := 0.81 1.19
CROSS_DECISION := signoff sim signoff/double_tail.toml decision --corner tt,ss,ff,sf,fs --at temp=-40,125 --at vdd=1.14,1.26 --at vicm=0.5,0.7,0.9 --samples 0
CROSS_WIRING := decision --corner tt,ss --at vicm=0.5,0.7,0.9 --samples 0
CROSS_OFFSET := signoff sim signoff/double_tail.toml offset --corner ss,sf,fs --at temp=125 --at vdd=1.14 --at vicm=0.5,0.7,0.9 --samples 0
CROSS_NOISE := signoff sim signoff/double_tail.toml noise --corner tt,ff --at temp=125
CROSS_RUN = bash scripts/timed.sh "$(1)" $(1) > $(CROSS)/$(2).log 2>&1; \
	[ $$? -le $(3) ] || { tail -n 5 $(CROSS)/$(2).log; exit 1; }; \
	tail -n 1 $(CROSS)/$(2).log | sed 's/^/run /' >> $(CROSS)/runs.txt
crossings: layout spec
	rm -rf $(CROSS)
	@mkdir -p $(CROSS)
	{ echo "commit $$(git rev-parse --short HEAD)"; echo "changed $$(git status --porcelain | wc -l)"; } > $(CROSS)/runs.txt
	$(call CROSS_RUN,$(CROSS_DECISION),decision,1)
	cp build/signoff/double_tail.sim.decision/spec/values.csv $(CROSS)/decision.csv
	$(call CROSS_RUN,signoff extract signoff/double_tail.toml,extract,0)
	for scale in $(CROSS_SCALES); do \
		python3 scripts/crossings.py scale $$scale build/extracted/double_tail.spice $(CROSS)/double_tail_$$scale.spice && \
		python3 scripts/crossings.py config signoff/double_tail.toml $(CROSS)/double_tail_$$scale.spice $(CROSS)/wiring_$$scale.toml || exit 1; \
		$(call CROSS_RUN,signoff sim $(CROSS)/wiring_$$scale.toml $(CROSS_WIRING),wiring_$$scale,1); \
		python3 scripts/crossings.py deck build/signoff/wiring_$$scale.sim.decision/spec/decision $(CROSS)/double_tail_$$scale.spice \
			build/extracted/double_tail.spice $$scale $(CROSS)/wiring_$${scale}_deck.csv && \
		cp build/signoff/wiring_$$scale.sim.decision/spec/values.csv $(CROSS)/wiring_$$scale.csv || exit 1; \
	done
	$(call CROSS_RUN,$(CROSS_OFFSET),offset,1)
	cp -r build/signoff/double_tail.sim.offset/spec/offset $(CROSS)/offset
	$(call CROSS_RUN,$(CROSS_NOISE),noise,1)
	cp build/signoff/double_tail.sim.noise/spec/values.csv $(CROSS)/noise.csv
	for run in build/signoff/double_tail.sim.noise/spec/noise/*/; do \
		mkdir -p $(CROSS)/noise/$$(basename $$run) && cp $$run/command.log $(CROSS)/noise/$$(basename $$run)/ || exit 1; \
	done
	python3 scripts/crossings.py report --crossings $(CROSS) --spec build/spec/double_tail.json --out doc/crossings.md

clean:
	rm -rf build
