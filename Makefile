SHELL := /bin/bash

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_RTL := rtl/ctrl_phase.sv

# klayout.db comes with the machine's $(PYTHON_EXE); .ci/run installs it elsewhere
PYTHON_EXE ?= python3

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# command benches that run Icarus, OpenROAD or only read a netlist, and no ngspice, so tools/run_times.py
# times their wall alone
UNSIMULATED := logic flow coupling
# signoff starts its runs in the order of its rows, as many at once as -j, and the power deck, the longest
# single run, comes after 16 others. Twice the cores lets it start at once; the simulations themselves still
# run at most one a core, since every ngspice waits for one of the benches' slots (benches/measure/ngspice.py).
JOBS ?= $(shell nproc)
SIGNOFF_JOBS ?= $(shell echo $$(( 2 * $(JOBS) )))

.PHONY: all logic layout plot test demo crossings flow sweep clean
.DELETE_ON_ERROR:

all: logic layout

# phase logic as kit cells, and its event form for the closed-loop benches
logic: build/logic/ctrl_phase.spice build/logic/ctrl_phase_events.spice

build/logic/ctrl_phase.json: $(LOGIC_RTL) flow/spice_netlist.tcl
	@mkdir -p $(@D)
	@test -f $(KIT_SPICE) || { echo "make logic: $(KIT_SPICE) is missing, so PDK_ROOT is wrong" >&2; exit 1; }
	@TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c flow/spice_netlist.tcl || \
		{ echo "make logic: Yosys failed, see build/logic/yosys.log" >&2; exit 1; }

build/logic/ctrl_phase.spice: build/logic/ctrl_phase.json flow/spice_netlist.py
	python3 flow/spice_netlist.py $< $(KIT_SPICE) $@ --source $(LOGIC_RTL)

build/logic/ctrl_phase_events.spice: build/logic/ctrl_phase.json flow/spice_netlist.py
	python3 flow/spice_netlist.py $< $(KIT_SPICE) $@ --source $(LOGIC_RTL) --events

# drawn core, and the picture of it in doc/
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py --out $@

plot: build/layout/core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< doc/layout.png

# whole circuit converting 20 nA at typical, on transistors
demo: logic layout
	signoff sim signoff/culmen_count.toml convert --corner tt --out build/demo

# unit tests, then every signoff configuration; open items are listed in signoff/pending
# tools/timed/ngspice records the CPU of every simulation in its run folder, and the shell's own account of
# its children gives the CPU of each whole signoff run.
test: logic layout
	python3 -m pytest -q tests
	@status=0; \
	seconds() { awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($$i, part, /[ms]/); total += part[1] * 60 + part[2] } printf "%.1f", total }' $$1; }; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		start=$$(date +%s); times > build/times-before.txt; \
		PATH="$(CURDIR)/tools/timed:$$PATH" signoff run $$config -j $(SIGNOFF_JOBS) 2>&1 | tee build/signoff-$$name.log || true; \
		wall=$$(( $$(date +%s) - start )); times > build/times-after.txt; \
		cpu=$$(awk -v after=$$(seconds build/times-after.txt) -v before=$$(seconds build/times-before.txt) 'BEGIN { print after - before }'); \
		echo; python3 tools/run_times.py build/signoff/$$name --wall $$wall --cpu $$cpu --unsimulated $(UNSIMULATED) || status=1; \
		case "$$(tail -n 1 build/signoff-$$name.log)" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "make test: signoff run $$config did not end in PASS or OPEN" >&2; status=1 ;; \
		esac; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending || status=1; \
	exit $$status

# shortest bench of each block at the crossings, outside CI; at most CROSSING_JOBS runs at once
CROSSING_JOBS ?= 4

crossings: logic layout
	python3 tools/crossings.py --jobs $(CROSSING_JOBS)

# OpenROAD flow of the control logic, by hand (in CI the flow bench runs the same script)
flow:
	flow/run.sh build/flow

# the real-number model over the whole range at each corner, outside CI, recorded in doc/model-sweep.csv with
# failures marked
SWEEP_CORNERS := tt ss_cold ff_hot

sweep: logic layout
	@commit=$$(git rev-parse --short HEAD); \
	for corner in $(SWEEP_CORNERS); do \
		signoff sim signoff/culmen_count.toml sweep --corner $$corner --out build/sweep/$$corner || exit 1; \
	done; \
	python3 tools/sweep_record.py build/sweep doc/model-sweep.csv --commit $$commit

clean:
	rm -rf build
