SIGNOFF ?= signoff
CONFIG := signoff/readout.toml
VVP := build/rtl/readout_ctrl.vvp

.PHONY: all rtl lint unit layout test frame clean

all: frame

rtl: $(VVP)

$(VVP): rtl/readout_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

lint:
	verilator --lint-only -Wall rtl/readout_ctrl.sv

# whole channel at the typical corner, held outputs
frame: rtl
	$(SIGNOFF) sim $(CONFIG) frame --corner tt
	@grep -E '^(held|change)' build/signoff/readout.sim.frame/spec/frame/tt/post.log

# drawn core: magic draws into build/layout, then the flat extraction less the
# MIM contact coupling that Magic counts twice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/int_bank.pex.spice

build/layout/int_bank.mag: layout/int_bank.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/int_bank.tcl > int_bank.log 2>&1
	@grep -q '^drc errors: 0$$' build/layout/int_bank.log || { grep -A20 '^drc errors' build/layout/int_bank.log; exit 1; }

build/layout/int_bank.pex.spice: build/layout/int_bank.mag layout/pex.tcl layout/pex_netlist.tcl cells/int_bank.spice
	cd build/layout && $(MAGIC) ../../layout/pex.tcl > pex.log 2>&1
	tclsh layout/pex_netlist.tcl build/layout/int_bank_flat.spice build/layout/mim_unit.spice cells/int_bank.spice int_bank $@

unit:
	tclsh tests/measure.test
	tclsh tests/posts.test
	tclsh tests/layout.test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: rtl lint unit layout
	@status=0; for config in $(CONFIGS); do \
		echo "$(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
