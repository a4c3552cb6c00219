SIGNOFF ?= signoff
CONFIG := signoff/abbdsm.toml
PYTHON ?= python3
VIN ?= 0.9
CORNER ?= tt
JOBS ?= 4
export PDK_ROOT ?= /opt/pdk
export PYTHONDONTWRITEBYTECODE := 1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tools test unit signoff pending mod bench layout crossings clean
.PHONY: dec-sim dec-flow power-ramp mismatch

all: test

tools:
	@scripts/tools.sh

# the whole check: unit tests of the measurement code, the layouts, then signoff on every
# configuration, then the open items; the pending list is printed whatever the verdict. The
# configurations run one after another, so that each ngspice run has a core to itself and stays
# well inside the time-out that signoff gives a run (30 minutes for a modulator run of about 10)
test: tools unit layout
	@status=0; for config in $(CONFIGS); do \
	log=build/$$(basename $$config .toml).signoff.log; \
	{ $(SIGNOFF) run $$config 2>&1; echo "signoff exit status $$?"; } | tee $$log; \
	grep -q "^signoff exit status 0$$" $$log || status=1; \
	if grep -q "SIGNOFF FAIL" $$log; then status=1; fi; \
	done; \
	echo "== signoff/pending: open items"; cat signoff/pending; exit $$status

unit: tools schematic
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: tools
	$(SIGNOFF) run $(CONFIG)

# the op-amp first, since both integrators place it
layout:
	$(MAGIC) layout/ota.tcl
	$(MAGIC) layout/integ1.tcl
	$(MAGIC) layout/integ2.tcl

# the top-level schematic netlisted in batch with the kit's settings, for the unit test that
# compares it with the hand-written top
.PHONY: schematic
schematic: tools
	@mkdir -p build/xschem
	@rm -f build/xschem/abbdsm.spice
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
		-q -x -n -s -o build/xschem --tcl 'set top_is_subckt 1' xschem/abbdsm.sch
	@test -s build/xschem/abbdsm.spice

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

# the modulator on transistors for one dc input: make mod VIN=1.15
mod: tools
	$(SIGNOFF) sim $(CONFIG) mod --corner $(CORNER) --at v_in=$(VIN)

# one bench at one corner: make bench BENCH=int1_loop CORNER=ss_cold
bench: tools
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the shortest bench of each block, the comparator and phase generator benches and the modulator
# at 0.45 and 1.35 V, at the five crossings; outside ci, every figure printed and kept in
# build/crossings.log
crossings: tools layout
	@mkdir -p build
	@status=0; $(SIGNOFF) sim crossings/abbdsm_crossings.toml int1_loop int2_loop int1_settle sw_ron \
		ota1_drive ota1_noise en_off_on cmp_decide phases_timing mod -j $(JOBS) > build/crossings.log 2>&1 || status=$$?; \
	cat build/crossings.log; exit $$status

# records outside ci: the modulator started by vdda ramping with en high, and the modulator
# under mismatch at tt, 10 fixed-seed samples at 0.65 and 1.15 V; every figure is kept in build/
RECORDS := records/abbdsm_records.toml
power-ramp: tools layout
	@mkdir -p build
	@status=0; $(SIGNOFF) sim $(RECORDS) power_ramp --corner $(CORNER) > build/power_ramp.log 2>&1 || status=$$?; \
	cat build/power_ramp.log; exit $$status

mismatch: tools layout
	@mkdir -p build
	@status=0; $(SIGNOFF) sim $(RECORDS) mod --corner tt --samples 10 -j $(JOBS) > build/mismatch.log 2>&1 || status=$$?; \
	cat build/mismatch.log; exit $$status

# the decimator's self-checking bench in icarus, and its stock ORFS flow to a routed, timed layout
dec-sim: tools
	$(SIGNOFF) sim $(CONFIG) dec_sim

dec-flow: tools
	$(SIGNOFF) sim $(CONFIG) dec_flow

clean:
	rm -rf build

# matplotlib for the datasheet's plots, in a venv of the build
PLOT_PYTHON := build/venv/bin/python
$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib

# dc transfer and inl of the model and the decimator from 0.4 to 1.4 V, with the model's
# parameters from its bench at tt; outside ci, the result is kept in the datasheet
.PHONY: dc-transfer
dc-transfer: tools $(PLOT_PYTHON)
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(PLOT_PYTHON) scripts/dc_transfer.py --params build/signoff/abbdsm.sim.model/spec/model/tt/model_seed1.params \
		--points 101 --plot doc/dc_transfer.png

.PHONY: model
# the model bench at one corner: make model CORNER=ss_hot
model: tools
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)
