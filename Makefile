PDK_ROOT ?= /opt/pdk
export PDK_ROOT

KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_RTL := rtl/ctrl_phase.sv

.PHONY: all logic clean
.DELETE_ON_ERROR:

all: logic

# phase logic as kit cells
logic: build/logic/ctrl_phase.spice

build/logic/ctrl_phase.json: $(LOGIC_RTL) flow/spice_netlist.tcl
	@mkdir -p $(@D)
	@test -f $(KIT_SPICE) || { echo "make logic: $(KIT_SPICE) is missing, so PDK_ROOT is wrong" >&2; exit 1; }
	@TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c flow/spice_netlist.tcl || \
		{ echo "make logic: Yosys failed, see build/logic/yosys.log" >&2; exit 1; }

build/logic/ctrl_phase.spice: build/logic/ctrl_phase.json flow/spice_netlist.py
	python3 flow/spice_netlist.py $< $(KIT_SPICE) $@ --source $(LOGIC_RTL)

clean:
	rm -rf build
