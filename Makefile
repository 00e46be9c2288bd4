SIGNOFF ?= signoff
CONFIG := signoff/readout.toml
VVP := build/rtl/readout_ctrl.vvp

.PHONY: all rtl lint unit test frame crossings clean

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

# every analog bench at the crossings outside the locked corners, outside CI
crossings: rtl
	tclsh crossings/run.tcl

unit:
	tclsh tests/measure.test
	tclsh tests/posts.test

test: rtl lint unit
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
