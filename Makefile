XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bitcell9t precharge write_driver read_buffer latch wl_driver
NETLISTS := $(LEAVES:%=build/spice/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists sim test unit signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the result is checked
build/spice/%.spice: cells/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

sim: netlists
	signoff sim signoff/rocky.toml column_rw --corner tt

unit: netlists
	tclsh tests/run.tcl

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff
	@echo "open rows in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
