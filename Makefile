# =============================================================================
# Makefile   GRIFO build, tests and sign-off
# =============================================================================

SHELL   := /bin/bash
CELLS   := refbuf pfd cp_fine cp_coarse lpf vco div23_tspc div23 bias outbuf
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
NETLIST := $(BUILD)/xschem
SIGNOFF := signoff/grifo.toml

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------

$(VENV)/ok: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/ok

# -----------------------------------------------------------------------------
# Netlists and logic
# -----------------------------------------------------------------------------

$(NETLIST)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl $(NETLIST) $*

netlist: $(addprefix $(NETLIST)/,$(addsuffix .spice,$(CELLS)))

# co-simulation image of the modulator for d_cosim in the loop decks
$(BUILD)/rtl/grifo_mash_cosim.vvp: rtl/grifo_mash_cosim.sv rtl/grifo_mash.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s grifo_mash_cosim -o $@ $^

rtl: $(BUILD)/rtl/grifo_mash_cosim.vvp

build: venv netlist rtl plant logic layout bringup

# -----------------------------------------------------------------------------
# Plant
# -----------------------------------------------------------------------------

PLANT := $(BUILD)/plant/libgrifo_plant.a

$(BUILD)/plant/plant.o: model/plant.c model/plant.h
	mkdir -p $(BUILD)/plant
	gcc -O2 -std=c99 -Wall -Werror -c $< -o $@

$(PLANT): $(BUILD)/plant/plant.o
	ar rcs $@ $^

plant: $(PLANT)

.PHONY: plant

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

LOGIC_RTL   := $(filter-out rtl/grifo_mash_cosim.sv,$(wildcard rtl/*.sv))
LOGIC_BENCH := tests/logic/grifo_bench.cpp
LOGIC_DIR   := $(BUILD)/logic

# Verilator builds inside $(LOGIC_DIR)/obj, so paths in its flags start there
$(LOGIC_DIR)/grifo_bench: $(LOGIC_RTL) $(LOGIC_BENCH) tests/common/ctrl_harness.h $(PLANT) model/plant.h
	mkdir -p $(LOGIC_DIR)
	verilator --cc --exe --build -j 2 --x-assign unique --x-initial unique --public-flat-rw \
	    --top-module grifo_ctrl -Mdir $(LOGIC_DIR)/obj -o ../grifo_bench \
	    -CFLAGS "-O2 -I../../../model -I../../../tests/common" -LDFLAGS "../../plant/libgrifo_plant.a -lm" \
	    $(LOGIC_RTL) $(LOGIC_BENCH)

$(LOGIC_DIR)/reset_tb.vvp: tests/logic/reset_tb.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -s reset_tb -o $@ $^

logic: $(LOGIC_DIR)/grifo_bench $(LOGIC_DIR)/reset_tb.vvp

.PHONY: logic

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# closed loop on transistors at the typical corner
loop: build
	signoff sim $(SIGNOFF) loop --corner tt

# every block behavioural, for debugging the loop only
behavioural: build
	$(PYTHON) model/run_corner.py behavioural

bench-%: build
	signoff sim $(SIGNOFF) $* --corner tt

# every block bench at the crossings of the ranges, outside CI
CROSSINGS        := ss_cold ff_hot_low ss_low_passives ff_high_passives
CROSSING_BENCHES := vco pfd cp pump coarse div refbuf bias outbuf

crossings: build
	mkdir -p $(BUILD)
	for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim crossings/grifo_crossings.toml $$bench --corner $$corner || true; \
	    done; \
	done 2>&1 | tee $(BUILD)/crossings.log

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := pfd cp_fine

# Magic runs in the output folder, where its generated cells stay in memory
$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && PDK_ROOT=$(PDK_ROOT) LAYOUT_GDS=$*.gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	test -s $@

# LVS reference: the schematic without its wire-load estimates, which the
# drawn wires replace
$(BUILD)/layout/%.spice: $(NETLIST)/%.spice
	mkdir -p $(BUILD)/layout
	sed '/^Cw[0-9]* /d' $< > $@

doc/%_layout.png: $(BUILD)/layout/%.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$< -rd png=$@

layout: $(foreach cell,$(DRAWN),$(BUILD)/layout/$(cell).gds $(BUILD)/layout/$(cell).spice)

.PHONY: layout

# -----------------------------------------------------------------------------
# Bring-up
# -----------------------------------------------------------------------------

BRINGUP_DIR   := $(BUILD)/sw
BRINGUP_LIB   := $(BRINGUP_DIR)/libgrifo_bringup.a
BRINGUP_BENCH := tests/sw/grifo_bringup_sim.cpp

# built with g++ as the SoC build does, and checked as C99 with gcc
$(BRINGUP_DIR)/grifo_bringup.o: sw/grifo_bringup.c sw/grifo.h
	mkdir -p $(BRINGUP_DIR)
	gcc -std=c99 -Wall -Wextra -Werror -fsyntax-only $<
	g++ -x c++ -O2 -Wall -Wextra -Werror -c $< -o $@

$(BRINGUP_LIB): $(BRINGUP_DIR)/grifo_bringup.o
	ar rcs $@ $^

# Verilator builds inside $(BRINGUP_DIR)/obj, so paths in its flags start there
$(BRINGUP_DIR)/grifo_bringup_sim: $(LOGIC_RTL) $(BRINGUP_BENCH) tests/common/ctrl_harness.h $(BRINGUP_LIB) $(PLANT) \
                                   model/plant.h sw/grifo.h
	verilator --cc --exe --build -j 2 --x-assign unique --x-initial unique \
	    --top-module grifo_ctrl -Mdir $(BRINGUP_DIR)/obj -o ../grifo_bringup_sim \
	    -CFLAGS "-O2 -I../../../model -I../../../sw -I../../../tests/common" \
	    -LDFLAGS "../libgrifo_bringup.a ../../plant/libgrifo_plant.a -lm" \
	    $(LOGIC_RTL) $(BRINGUP_BENCH)

bringup: $(BRINGUP_DIR)/grifo_bringup_sim

.PHONY: bringup

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

# grifo_ctrl through the stock OpenROAD flow, always from an empty build/flow
flow:
	tclsh flow/run_flow.tcl

.PHONY: flow

# -----------------------------------------------------------------------------
# Whole loop
# -----------------------------------------------------------------------------

# every block on transistors for 7 us at each corner, outside CI; the corners
# run side by side, each in its own folder, for about three hours each
WHOLE_CORNERS := tt ss ff
WHOLE         := $(BUILD)/whole

# WHOLE_STOP_NS=300 WHOLE_SEGMENT_NS=100 runs a short trial
loop-full: build
	mkdir -p $(WHOLE)
	status=0; pids=""; \
	for corner in $(WHOLE_CORNERS); do \
	    signoff sim whole/grifo_whole.toml whole --corner $$corner --out $(WHOLE)/$$corner \
	        $(if $(WHOLE_STOP_NS),-D stop_ns=$(WHOLE_STOP_NS)) \
	        $(if $(WHOLE_SEGMENT_NS),-D segment_ns=$(WHOLE_SEGMENT_NS)) > $(WHOLE)/$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(WHOLE_CORNERS); do tail -n 2 $(WHOLE)/$$corner.log; done; \
	exit $$status

# figures from each corner's record so far, of a run finished or not
loop-full-record: $(VENV)/ok
	status=0; \
	for corner in $(WHOLE_CORNERS); do \
	    $(PYTHON) model/whole_record.py $(WHOLE)/$$corner/spec/whole/$$corner || status=1; \
	done; \
	exit $$status

.PHONY: loop-full loop-full-record

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(SIGNOFF)

clean:
	rm -rf $(BUILD)/xschem $(BUILD)/rtl $(BUILD)/signoff $(BUILD)/runs

.PHONY: venv netlist rtl build layout loop behavioural crossings test signoff clean
