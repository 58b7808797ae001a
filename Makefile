XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bitcell9t precharge write_driver write_assist read_buffer latch wl_driver wwl_driver
NETLISTS := $(LEAVES:%=build/spice/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists sim test unit signoff crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the result is checked
build/spice/%.spice: cells/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

sim: netlists layout
	signoff sim signoff/rocky.toml column_rw --corner tt

unit: netlists
	tclsh tests/run.tcl
	tclsh tests/model/run_tb.tcl build/model

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff
	@echo "open rows in signoff/pending:"
	@cat signoff/pending

# outside CI: the whole column and the hold SNM at the crossings of the specification's ranges
CROSSINGS := ss_hot ff_cold fs_hot sf_hot
CROSSING_SUPPLIES := 0.6,0.7,0.8,0.9,1.0
comma := ,

# column_rw runs each row at its own supply, because a sweep with --at vdd would judge every row at every
# supply (the 0.8 V access limit at 0.6 V), so the crossing's supplies are checked in values.csv afterwards
# at a 70 C crossing, --at temp=70 merges the rows fixed at 70 C with the others, which would otherwise run twice
crossings: netlists layout
	@failed=""; for corner in $(CROSSINGS); do \
	    temp=$$(awk -v corner=$$corner '$$1 == "name" {name = $$3} $$1 == "temp" && name == "\"" corner "\"" {print $$3}' sweeps/crossings.toml); \
	    if [ -z "$$temp" ]; then failed="$$failed $$corner(no temperature)"; continue; fi; \
	    merge=""; if [ "$$temp" = 70 ]; then merge="--at temp=70"; fi; \
	    signoff sim sweeps/crossings.toml column_rw --corner $$corner $$merge --out build/crossings/column_rw_$$corner || failed="$$failed column_rw/$$corner"; \
	    for supply in $(subst $(comma), ,$(CROSSING_SUPPLIES)); do \
	        grep -qE "^[^,]*,$$corner( temp=$$temp(\.0)?)? vdd=$$supply," build/crossings/column_rw_$$corner/spec/values.csv 2>/dev/null || failed="$$failed column_rw/$$corner/$${supply}V"; \
	    done; \
	    signoff sim sweeps/crossings.toml snm_hold --corner $$corner --samples 0 --at vdd=$(CROSSING_SUPPLIES) --out build/crossings/snm_hold_$$corner || failed="$$failed snm_hold/$$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings with a failed run:$$failed"; exit 1; fi

clean:
	rm -rf build

# drawn blocks, written by Magic into build/layout
# Magic exits 0 even when a script stops on an error, so the result is checked
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := bitcell9t tile8 periphery column

.PHONY: layout
layout: $(DRAWN:%=build/layout/%.gds)

signoff: layout

build/layout/%.gds: layout/%.tcl layout/rules.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@grep 'drc errors' build/layout/$*.log
	@test -f $@ || { echo "no $@, see build/layout/$*.log"; exit 1; }

build/layout/tile8.gds: build/layout/bitcell9t.gds
build/layout/column.gds: build/layout/tile8.gds build/layout/periphery.gds

# pictures of the drawn blocks for the documents, committed with this rule as their source
PICTURES := doc/layout_bitcell9t.png doc/layout_tile8.png doc/layout_periphery.png doc/layout_column.png
.PHONY: pictures
pictures: $(PICTURES)

doc/layout_bitcell9t.png: build/layout/bitcell9t.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@ -rd width=760 -rd height=420

doc/layout_tile8.png: build/layout/tile8.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@ -rd width=240 -rd height=1000

doc/layout_periphery.png: build/layout/periphery.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@ -rd width=240 -rd height=1340

doc/layout_column.png: build/layout/column.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@ -rd width=80 -rd height=2400

# datasheet runs and plots, and the records through the model, outside CI
include datasheet.mk
include records.mk
