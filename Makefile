export RUSTUP_HOME ?= /root/.rustup
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CARGO ?= cargo
KLAYOUT ?= klayout
MANVEL := target/release/manvel
DESIGN := designs/vga.toml

.PHONY: all tool cells netlist layout signoff test check pending extremes extremes-records op predict trust size size-check size-fixtures bench-predict study-coupling study-tap-spacing study-nmos-spacing clean

all: signoff

tool:
	$(CARGO) build --release --locked

# DEVICE CELLS
cells: build/cells/.stamp

build/cells/.stamp: pcells/devices.py $(DESIGN)
	RECORD=$(DESIGN) OUT=build/cells $(KLAYOUT) -zz -r pcells/devices.py
	touch $@

# VIEWS
netlist: tool
	$(MANVEL) netlist --design $(DESIGN) --out build/spice

layout: tool cells
	$(MANVEL) layout --design $(DESIGN) --cells build/cells --out build/gds

# SIGN-OFF
signoff: netlist layout
	signoff run signoff/vga.toml

test: tool cells extremes-records
	$(CARGO) test --release --locked
	python3 benches/test_spectrum.py

check: test trust size-check signoff extremes pending

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# EXTREMES OF THE SEARCH SPACE
# The smallest and the largest record of the space, drawn and judged by signoff's drc and lvs alone, each in a
# folder of its own. The sample that the drawing test draws gets its device cells here too.
EXTREMES := build/extremes

extremes-records: tool
	$(MANVEL) extremes --design $(HAND) --space $(SPACE) --out $(EXTREMES)
	RECORD="$$(echo $(EXTREMES)/sample/*.toml) tests/cases/record_chosen_point.toml" OUT=$(EXTREMES)/sample/cells $(KLAYOUT) -zz -r pcells/devices.py > $(EXTREMES)/sample/cells.txt

extremes: extremes-records
	for extreme in smallest largest; do \
		rm -rf $(EXTREMES)/$$extreme; \
		RECORD=$(EXTREMES)/$$extreme.toml OUT=$(EXTREMES)/$$extreme/cells $(KLAYOUT) -zz -r pcells/devices.py > /dev/null || exit 1; \
		$(MANVEL) netlist --design $(EXTREMES)/$$extreme.toml --out $(EXTREMES)/$$extreme/spice || exit 1; \
		$(MANVEL) layout --design $(EXTREMES)/$$extreme.toml --cells $(EXTREMES)/$$extreme/cells --out $(EXTREMES)/$$extreme/gds || exit 1; \
		signoff run signoff/vga_extremes.toml -D extreme=$$extreme --only drc,lvs -j 2 || exit 1; \
	done

# MODEL
op: tool
	$(MANVEL) op --design $(DESIGN)

predict: op
	$(MANVEL) predict --design $(DESIGN)

# The model against the two-tone transient at every code, on the schematic at typical. It fails when fewer
# than five codes lie within both bands.
TRUST_JOBS ?= 3

trust: tool
	$(MANVEL) trust --design $(DESIGN) --corner typical --out build/trust --jobs $(TRUST_JOBS)

# SIZING
# The op table is swept once for the Nx of the search space and reused. make size starts from the record
# written by hand, runs the search with its schematic runs, and writes designs/vga.toml and doc/sizing.md.
# It is run by hand.
HAND := designs/vga_hand.toml
SPACE := designs/vga_search.toml
SIZE_JOBS ?= 6
SIZE_ROUNDS ?= 3
SIZE_CONFIRM ?= 3

build/op/table.toml: $(SPACE) crates/manvel/src/model/table.rs | tool
	$(MANVEL) op --table --space $(SPACE) --out build/op

size: tool build/op/table.toml
	$(MANVEL) op --design $(HAND) --out build/op/hand
	$(MANVEL) size --design $(HAND) --space $(SPACE) --op build/op/hand --table build/op/table.toml --rounds $(SIZE_ROUNDS) \
		--confirm $(SIZE_CONFIRM) --jobs $(SIZE_JOBS) --out build/size --write $(DESIGN) --report doc/sizing.md

# CI runs the search on the model alone, one round and no schematic run, on the test specification and
# space, with the op files and table captured for them in tests/fixtures/size, and writes the model's choice
# into build/size-check. make size-fixtures writes those again from the copy of the hand-written record beside
# them.
SIZE_CASES := tests/fixtures/size

size-check: tool
	$(MANVEL) size --design $(SIZE_CASES)/vga.toml --limits tests/cases/size_limits.toml --space tests/cases/size_space.toml \
		--op $(SIZE_CASES) --confirm 0 --jobs 2 --out build/size-check --write build/size-check/vga.toml \
		--report build/size-check/report.md

size-fixtures: tool
	$(MANVEL) op --table --space tests/cases/size_space.toml --out $(SIZE_CASES)
	$(MANVEL) op --design $(SIZE_CASES)/vga.toml --out $(SIZE_CASES)
	rm -rf $(SIZE_CASES)/run

# The prediction of six codes against one two-tone transient, run by hand. The prediction is the mean of
# PREDICT_REPEATS runs of manvel predict on one op file. The transient is the twotone bench on the
# schematic at typical on one core, over its count of runs, with signoff's start and the FFT in it.
PREDICT_BENCH := build/bench-predict
PREDICT_REPEATS ?= 20

bench-predict: tool
	rm -rf $(PREDICT_BENCH)
	mkdir -p $(PREDICT_BENCH)
	$(MANVEL) op --design $(DESIGN) --corner typical --out $(PREDICT_BENCH)/op
	$(MANVEL) netlist --design $(DESIGN) --out $(PREDICT_BENCH)/spice
	start=$$(date +%s%N); \
	for repeat in $$(seq $(PREDICT_REPEATS)); do \
		$(MANVEL) predict --design $(DESIGN) --op $(PREDICT_BENCH)/op/typical.toml > $(PREDICT_BENCH)/predict.txt || exit 1; \
	done; \
	predict_ns=$$(( ($$(date +%s%N) - start) / $(PREDICT_REPEATS) )); \
	start=$$(date +%s%N); \
	signoff sim tests/cases/vga_bench.toml twotone --schematic --corner typical --samples 0 -j 1 \
		-D folder=$(CURDIR)/$(PREDICT_BENCH)/spice -D manvel=$(CURDIR)/$(MANVEL) \
		--out $(PREDICT_BENCH)/sim > $(PREDICT_BENCH)/sim.txt 2>&1; \
	test $$? -le 1 || { cat $(PREDICT_BENCH)/sim.txt; exit 1; }; \
	transient_ns=$$(( $$(date +%s%N) - start )); \
	grep -q '^twotone typical: iip3_dbm=' $(PREDICT_BENCH)/sim.txt || { cat $(PREDICT_BENCH)/sim.txt; exit 1; }; \
	runs=$$(( $$(wc -l < $(PREDICT_BENCH)/sim/spec/twotone/typical/runs.txt) - 1 )); \
	awk -v predict=$$predict_ns -v transient=$$transient_ns -v runs=$$runs 'BEGIN { \
		printf "prediction of six codes: %.1f ms\n", predict / 1e6; \
		printf "one two-tone transient: %.2f s (%d runs in %.1f s)\n", transient / runs / 1e9, runs, transient / 1e9; \
		printf "ratio: %.0f\n", transient / runs / predict }'

# STUDIES
# Case 1 of the second review, run by hand: the start-up VCE against the input coupling capacitor.
study-coupling: netlist
	rm -rf build/study/coupling
	mkdir -p build/study/coupling
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/vga/startup_coupling.sp build/spice/vga_core.spice build/study/coupling/
	cd build/study/coupling && ngspice -b startup_coupling.sp | grep -E '^(input coupling|vce1_v|vce3_v|inp_at_top_v)'

# The clearance of the ptap1 to npn13G2 and rppd, run by hand. Each test cell takes one run of the kit's
# DRC, one at a time, about 25 s each. A cell whose log has no final count prints "no result" and fails
# the target.
TAP_STUDY := build/study/tap_spacing
TAP_DRC := $(KLAYOUT_PATH)/tech/drc/run_drc.py

study-tap-spacing:
	test -n "$(PYTHON_EXE)"
	rm -rf $(TAP_STUDY)
	mkdir -p $(TAP_STUDY)
	OUT=$(TAP_STUDY) $(KLAYOUT) -zz -r pcells/tap_spacing.py
	status=0; \
	for gds in $(TAP_STUDY)/*.gds; do \
		name=$$(basename $$gds .gds); \
		$(PYTHON_EXE) $(TAP_DRC) --path=$$gds --run_dir=$(TAP_STUDY)/$$name --no_density --mp=1 --density_thr=2 \
			> $(TAP_STUDY)/$$name.log 2>&1; \
		if ! grep -q 'Number of DRC errors for maximum rule set' $(TAP_STUDY)/$$name.log; then \
			echo "$$name: no result"; status=1; continue; \
		fi; \
		rules=$$(grep -o 'Rule [^ ]*: [1-9][0-9]* error' $(TAP_STUDY)/$$name.log | sort -u | sed 's/^Rule //; s/: / x/; s/ error//' | tr '\n' ' '); \
		echo "$$name: $${rules:-clean}"; \
	done; \
	exit $$status

# The clearance of the nmos to nmos, npn13G2, rppd and ptap1, run by hand. Each test cell takes one run of the
# kit's DRC, about 25 s, and STUDY_JOBS of them run at a time. The summary prints the rules of the runner's
# "Violated rules are" line, which covers the main and the maximal rule sets, and a cell whose log has no final
# count prints "no result" and fails the target.
NMOS_STUDY := build/study/nmos_spacing
STUDY_JOBS ?= 3

study-nmos-spacing:
	test -n "$(PYTHON_EXE)"
	rm -rf $(NMOS_STUDY)
	mkdir -p $(NMOS_STUDY)
	OUT=$(NMOS_STUDY) $(KLAYOUT) -zz -r pcells/nmos_spacing.py
	ls $(NMOS_STUDY)/*.gds | xargs -P $(STUDY_JOBS) -I {} sh -c \
		'name=$$(basename {} .gds); $(PYTHON_EXE) $(TAP_DRC) --path={} --run_dir=$(NMOS_STUDY)/$$name --no_density --mp=1 --density_thr=2 > $(NMOS_STUDY)/$$name.log 2>&1; true'
	status=0; \
	for gds in $(NMOS_STUDY)/*.gds; do \
		name=$$(basename $$gds .gds); \
		if ! grep -q 'Number of DRC errors for maximum rule set' $(NMOS_STUDY)/$$name.log; then \
			echo "$$name: no result"; status=1; continue; \
		fi; \
		rules=$$(grep -o "Violated rules are : {.*}" $(NMOS_STUDY)/$$name.log | tr -d "{},'" | cut -d: -f2 | tr ' ' '\n' | sort | tr '\n' ' '); \
		echo "$$name:$${rules:- clean}"; \
	done; \
	exit $$status

clean:
	rm -rf build
