# long records through the column model, outside CI, included by the Makefile
# run from a built tree (make netlists layout); results and plots are committed in doc/

RECORDS := build/records
RECORDS_CORES ?= 3
RECORDS_CORNERS := tt,ss_cold,ff_hot,fs_cold,sf_cold
RECORDS_SUPPLIES := 0.7,0.75,0.8,0.85,0.9,0.95,1.0
RECORDS_MISMATCH_CORNERS := ss_cold,ff_hot
RECORDS_INPUTS := model/rocky_column.sv benches/timing.inc $(wildcard benches/records/*) \
    $(wildcard benches/model_access/*) $(wildcard benches/lib/*.spice) $(wildcard cells/*.spice) \
    $(patsubst cells/%.sch,build/spice/%.spice,$(wildcard cells/*.sch)) build/layout/column.gds \
    scripts/records_lib.tcl scripts/model_characterise.tcl scripts/model_lib.tcl \
    sweeps/records.toml signoff/rocky.toml signoff/rocky.limits.toml

# every run takes the same lock, so that make -j never runs more than RECORDS_CORES simulations
RECORDS_SIM = flock $(RECORDS)/sim.lock signoff sim -j $(RECORDS_CORES)

# A failed run is a result here: signoff sim exits 1, and the collection keeps the run in the
# tables as a failure and lists its reason in doc/records/NAME.failed.
RECORDS_KEEP = || echo "records: some runs failed, see the collected tables"

.PHONY: records records-tables

records: records-tables doc/plot_records_supply.png doc/plot_records_strobe.png

records-tables: doc/records/supply.dat doc/records/strobe.dat doc/records/spread.dat doc/records/yield.dat

# runs; values.csv is written last by signoff sim and marks a finished sweep
$(RECORDS)/model_supply/spec/values.csv: scripts/records_supply.tcl $(RECORDS_INPUTS)
	@mkdir -p $(RECORDS)
	$(RECORDS_SIM) sweeps/records.toml model_supply --corner $(RECORDS_CORNERS) --at vdd=$(RECORDS_SUPPLIES) \
	    --out $(RECORDS)/model_supply $(RECORDS_KEEP)

$(RECORDS)/model_strobe/spec/values.csv: scripts/records_strobe.tcl $(RECORDS_INPUTS)
	@mkdir -p $(RECORDS)
	$(RECORDS_SIM) sweeps/records.toml model_strobe --corner $(RECORDS_CORNERS) --at vdd=0.8 \
	    --out $(RECORDS)/model_strobe $(RECORDS_KEEP)

$(RECORDS)/cell_spread/spec/values.csv: $(RECORDS_INPUTS)
	@mkdir -p $(RECORDS)
	$(RECORDS_SIM) sweeps/records.toml cell_spread --corner $(RECORDS_MISMATCH_CORNERS) --at vdd=0.8 --samples 100 \
	    --out $(RECORDS)/cell_spread $(RECORDS_KEEP)

$(RECORDS)/model_yield/spec/values.csv: scripts/records_yield.tcl doc/records/spread.dat $(RECORDS_INPUTS)
	@mkdir -p $(RECORDS)
	$(RECORDS_SIM) sweeps/records.toml model_yield --corner $(RECORDS_MISMATCH_CORNERS) --at vdd=0.8 \
	    --out $(RECORDS)/model_yield $(RECORDS_KEEP)

# tables
doc/records/supply.dat: $(RECORDS)/model_supply/spec/values.csv scripts/records_collect.tcl
	tclsh scripts/records_collect.tcl supply $@ $(RECORDS)/model_supply > doc/records/supply.failed

doc/records/strobe.dat doc/records/strobe_limits.dat &: $(RECORDS)/model_strobe/spec/values.csv scripts/records_collect.tcl
	tclsh scripts/records_collect.tcl strobe doc/records/strobe.dat doc/records/strobe_limits.dat \
	    $(RECORDS)/model_strobe > doc/records/strobe.failed

doc/records/spread.dat doc/records/cell_spread.dat &: $(RECORDS)/cell_spread/spec/values.csv scripts/records_collect.tcl
	tclsh scripts/records_collect.tcl spread doc/records/spread.dat doc/records/cell_spread.dat \
	    $(RECORDS)/cell_spread > doc/records/spread.failed

doc/records/yield.dat: $(RECORDS)/model_yield/spec/values.csv scripts/records_collect.tcl
	tclsh scripts/records_collect.tcl yield $@ $(RECORDS)/model_yield > doc/records/yield.failed

# plots
doc/plot_records_supply.png: doc/records/supply.dat scripts/plot_records_supply.gp
	@command -v gnuplot > /dev/null || { echo "no gnuplot on PATH (Debian package gnuplot-nox)"; exit 1; }
	gnuplot -e "data='$<'; image='$@'" scripts/plot_records_supply.gp

doc/plot_records_strobe.png: doc/records/strobe.dat scripts/plot_records_strobe.gp
	@command -v gnuplot > /dev/null || { echo "no gnuplot on PATH (Debian package gnuplot-nox)"; exit 1; }
	gnuplot -e "data='$<'; image='$@'" scripts/plot_records_strobe.gp
