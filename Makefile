SIGNOFF ?= signoff
CONFIG := signoff/readout.toml
VVP := build/rtl/readout_ctrl.vvp

.PHONY: all rtl lint unit layout test frame crossings flow sweep clean

all: frame

rtl: $(VVP)

$(VVP): rtl/readout_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

lint:
	verilator --lint-only -Wall rtl/readout_ctrl.sv

# whole channel at the typical corner, held outputs
frame: rtl layout
	$(SIGNOFF) sim $(CONFIG) frame --corner tt
	@grep -E '^(held|change)' build/signoff/readout.sim.frame/spec/frame/tt/post.log

# every analog bench at the crossings outside the locked corners, outside CI
crossings: rtl layout
	tclsh crossings/run.tcl

# sequencer through the stock OpenROAD flow into build/flow
flow:
	tclsh flow/run.tcl

# the fitted model's sweep over all 48 gain settings at every corner, one
# corner at a time because each run empties the bench's folder
SWEEP_CORNERS := tt ss_cold ss_hot ff_hot ff_hot_low

sweep: rtl layout
	@for corner in $(SWEEP_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0; \
		mkdir -p build/sweep/$$corner; \
		cp build/signoff/readout.sim.model/spec/model/$$corner/sweep.csv build/signoff/readout.sim.model/spec/model/$$corner/command.log build/sweep/$$corner/ || exit 1; \
	done
	tclsh model/sweep.tcl build/sweep doc/sweep.rst

# drawn leaves: magic draws each into build/layout, then its flat extraction less
# the MIM contact coupling that Magic counts twice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS := int_bank ctia_ota gain_net gain_ota drv_ota drv_net bias

layout: $(CELLS:%=build/layout/%.pex.spice)

.SECONDARY:

build/layout/%.mag: layout/%.tcl layout/draw.tcl layout/rows.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1
	@grep -q '^drc errors: 0$$' build/layout/$*.log || { grep -A20 '^drc errors' build/layout/$*.log; exit 1; }

build/layout/%_flat.spice: build/layout/%.mag layout/pex.tcl
	rm -f build/layout/$*_unit_*.spice
	cd build/layout && CELL=$* $(MAGIC) ../../layout/pex.tcl > $*_pex.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*_pex.log; exit 1; }

build/layout/%.pex.spice: build/layout/%_flat.spice layout/pex_netlist.tcl cells/%.spice
	tclsh layout/pex_netlist.tcl $< cells/$*.spice $* $@ $(sort $(wildcard build/layout/$*_unit_*.spice))

unit:
	tclsh tests/measure.test
	tclsh tests/posts.test
	tclsh tests/layout.test
	tclsh tests/flow.test
	tclsh tests/model.test
	tclsh tests/logic.test

CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

# every configuration at once, so that the fault runs of one, which keep few
# cores busy, overlap the benches of another; each report prints as its run
# ends. Plain shell jobs, because a parallel make hands its flags to the
# OpenROAD flow's own make
test: rtl lint unit layout
	@rm -f $(CONFIGS:%=build/signoff/%/report.json) $(CONFIGS:%=build/%.run.status)
	@for config in $(CONFIGS); do \
		( $(SIGNOFF) run signoff/$$config.toml > build/$$config.run.log 2>&1; echo $$? > build/$$config.run.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		echo "$(SIGNOFF) run signoff/$$config.toml"; \
		cat build/$$config.run.log; \
		test "$$(cat build/$$config.run.status 2>/dev/null)" = 0 || status=1; \
		test -s build/signoff/$$config/report.json || { echo "no report of signoff run signoff/$$config.toml" >&2; status=1; }; \
	done; exit $$status

clean:
	rm -rf build
