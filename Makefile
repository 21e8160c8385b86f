export RUSTUP_HOME ?= /root/.rustup
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CARGO ?= cargo
KLAYOUT ?= klayout
MANVEL := target/release/manvel
DESIGN := designs/vga.toml

.PHONY: all tool cells netlist layout signoff test check pending study-coupling clean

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

test: tool cells
	$(CARGO) test --release --locked
	python3 benches/test_spectrum.py

check: test signoff pending

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# STUDIES
# Case 1 of the second review, run by hand: the start-up VCE against the input coupling capacitor.
study-coupling: netlist
	rm -rf build/study/coupling
	mkdir -p build/study/coupling
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/vga/startup_coupling.sp build/spice/vga_core.spice build/study/coupling/
	cd build/study/coupling && ngspice -b startup_coupling.sp | grep -E '^(input coupling|vce1_v|vce3_v|inp_at_top_v)'

clean:
	rm -rf build
