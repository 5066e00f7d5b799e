# BOGLE build

SHELL := /bin/bash
export OPENBLAS_NUM_THREADS := 1
CORNER ?= tt
XSCHEM_HOME := $(CURDIR)/build/xschem-home
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all setup build netlist logic test test-python test-rtl signoff loop loop-two-run loop-full model logic-bench wires2 wires-table plots clean

# Main job: the loop bench at tt (settling run, then ten cycles on transistors)
all: loop

setup:
	@bash tools/setup.sh

KIT_CELLS := BUFx2_ASAP7_75t_R INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R AND2x2_ASAP7_75t_R

build: netlist logic

netlist: $(NETLISTS) build/kit/.done

# Kit cells from the CDL view, with estimated wire loads
build/kit/.done: tools/kit_cells.py
	python3 tools/kit_cells.py build/kit $(KIT_CELLS)
	@touch $@

# Netlist one leaf; xschem needs a .xschem folder in HOME and an in-memory undo
build/netlist/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@echo "netlist $*"
	@HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	  -o $(@D) -N $(@F) -l $@.log $< > $@.out 2>&1 || { cat $@.out $@.log; exit 1; }
	@grep -q '^\.ends' $@ || { echo "netlist of $* is cut off"; exit 1; }
	@if grep -E '^(Error|Warning)' $@.log; then echo "netlist of $* has xschem errors"; rm -f $@; exit 1; fi

logic: build/logic/loop_logic.so

build/logic/loop_logic.so: $(wildcard rtl/*.sv) benches/loop/loop_logic.sv benches/loop/build_logic.sh
	@mkdir -p $(@D)
	bash benches/loop/build_logic.sh $(@D)

loop: setup netlist
	signoff sim signoff/bogle.toml loop --corner $(CORNER)

# Model bench at one corner, and the logic bench around the model
model: setup netlist
	signoff sim signoff/bogle.toml model --corner $(CORNER)

logic-bench: setup
	signoff sim signoff/bogle.toml logic

# Tests: Python measurements and logic beside the whole sign-off
# The sign-off is CPU-bound for about twenty minutes, so the tests run in its first minutes rather than
# before it; each target's output is printed whole when it ends.
test: setup build
	$(MAKE) --no-print-directory --output-sync=target -j3 test-python test-rtl signoff

test-python:
	python3 -m pytest -v tests

test-rtl:
	bash tests/rtl/run.sh

signoff: netlist
	signoff run signoff/bogle.toml

# Longer runs, recorded by hand
# Every row again with all wire loads doubled; the rows alone, since the faults are judged as drawn.
# Each sign-off run empties build/signoff/bogle, so the figures and the benches' logs are kept in
# build/wires2.
wires2: setup netlist
	signoff run signoff/bogle.toml -D wires=2 --only spec; status=$$?; \
	  mkdir -p build/wires2 && cp build/signoff/bogle/spec/values.csv build/signoff/bogle/spec/table.md build/wires2/ && \
	  rsync -a --include='*/' --include=command.log --exclude='*' build/signoff/bogle/spec/ build/wires2/spec/; \
	  exit $$status

# Datasheet table of both runs: NOMINAL and DOUBLED are the values.csv of a run as drawn and of make wires2,
# and the names say which runs they were
NOMINAL ?= build/signoff/bogle/spec/values.csv
DOUBLED ?= build/wires2/values.csv
NOMINAL_LOGS ?= $(dir $(NOMINAL))
DOUBLED_LOGS ?= build/wires2/spec
NOMINAL_RUN ?= the last sign-off run
DOUBLED_RUN ?= the last make wires2
wires-table: setup
	python3 tools/wires_table.py --nominal $(NOMINAL) --doubled $(DOUBLED) \
	  --nominal-logs $(NOMINAL_LOGS) --doubled-logs $(DOUBLED_LOGS) \
	  --nominal-run "$(NOMINAL_RUN)" --doubled-run "$(DOUBLED_RUN)" --datasheet doc/datasheet.md

# Plots from the last sign-off run's ring bench, settling run and noise bench at tt
RUN ?= build/signoff/bogle/spec
plots: setup
	python3 benches/ring/plot_tuning.py $(RUN)/ring/tt/ring_tuning.csv --out doc/plots/tuning_tt.png \
	  --title "Ring tuning at tt, sign-off run, schematic"
	python3 benches/loop/plot_lock.py $(RUN)/loop/tt/settle/loop.dat doc/plots/lock_tt.png \
	  --title "Settling run at tt, loop bench of the sign-off run"
	python3 benches/noise/plot_noise.py $(RUN)/noise/tt/noise_spectrum.csv --out doc/plots/noise_tt.png \
	  --title "Phase noise by source at tt, estimate from simulated device noise, noise bench of the sign-off run"

# The loop bench is the two-run form: settling run on a fitted ring and divider, then transistors
loop-two-run: loop

# Whole transistor loop from the same preset through the slow tail, recorded by hand, not in CI
loop-full: setup netlist
	BOGLE_LOOP=full signoff sim signoff/bogle.toml loop --corner $(CORNER)

clean:
	rm -rf build
