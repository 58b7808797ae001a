# datasheet runs, tables and plots, included by the Makefile

DATASHEET := build/datasheet
DATASHEET_CORES ?= 3
WAVEFORM_CORNERS := ss_cold fs_cold
SUPPLY_CORNERS := tt ss_cold ff_hot
LEAKAGE_CORNERS := tt ff_hot
LEAKAGE_TEMPS := 0,27,50,70
MODEL_CORNERS := tt ss_cold ff_hot fs_cold sf_cold

WAVEFORM_RUNS := $(WAVEFORM_CORNERS:%=$(DATASHEET)/read_waveform_%)
SUPPLY_RUNS := $(SUPPLY_CORNERS:%=$(DATASHEET)/column_rw_%)
LEAKAGE_RUNS := $(LEAKAGE_CORNERS:%=$(DATASHEET)/standby_split_%)
MODEL_RUNS := $(MODEL_CORNERS:%=$(DATASHEET)/model_access_%)
DATASHEET_INPUTS := benches/timing.inc $(wildcard benches/lib/*.spice) $(wildcard cells/*.spice) \
    $(patsubst cells/%.sch,build/spice/%.spice,$(wildcard cells/*.sch)) build/layout/column.gds \
    signoff/rocky.toml signoff/rocky.limits.toml

# every run takes the same lock, so that make -j never runs more than DATASHEET_CORES simulations
DATASHEET_SIM = flock $(DATASHEET)/sim.lock signoff sim -j $(DATASHEET_CORES)

.PHONY: datasheet-runs datasheet-data plots

datasheet-runs: $(WAVEFORM_RUNS:%=%/spec/values.csv) $(SUPPLY_RUNS:%=%/spec/values.csv) $(LEAKAGE_RUNS:%=%/spec/values.csv) \
    $(MODEL_RUNS:%=%/spec/values.csv)

# signoff sim rewrites values.csv on every run, so a failed run must not leave one behind
$(DATASHEET)/read_waveform_%/spec/values.csv: benches/read_waveform.sp sweeps/datasheet.toml $(DATASHEET_INPUTS)
	@mkdir -p $(DATASHEET)
	$(DATASHEET_SIM) sweeps/datasheet.toml read_waveform --corner $* --out $(DATASHEET)/read_waveform_$* || { rm -f $@; exit 1; }

$(DATASHEET)/column_rw_%/spec/values.csv: benches/column_rw.sp $(DATASHEET_INPUTS)
	@mkdir -p $(DATASHEET)
	$(DATASHEET_SIM) signoff/rocky.toml column_rw --corner $* --out $(DATASHEET)/column_rw_$* || { rm -f $@; exit 1; }

$(DATASHEET)/standby_split_%/spec/values.csv: benches/standby_split.sp sweeps/datasheet.toml $(DATASHEET_INPUTS)
	@mkdir -p $(DATASHEET)
	$(DATASHEET_SIM) sweeps/datasheet.toml standby_split --corner $* --at temp=$(LEAKAGE_TEMPS) --out $(DATASHEET)/standby_split_$* || { rm -f $@; exit 1; }

$(DATASHEET)/model_access_%/spec/values.csv: benches/model_access/*.sp benches/model_access/replay.sv model/rocky_column.sv \
    scripts/model_access.tcl scripts/model_characterise.tcl scripts/model_replay.tcl scripts/model_lib.tcl $(DATASHEET_INPUTS)
	@mkdir -p $(DATASHEET)
	$(DATASHEET_SIM) signoff/rocky.toml model_access --corner $* --out $(DATASHEET)/model_access_$* || { rm -f $@; exit 1; }

# tables for gnuplot; a run that read a wrong bit stays in them as a failed point without figures
datasheet-data: $(DATASHEET)/read_waveform.dat $(DATASHEET)/supply.dat $(DATASHEET)/leakage.dat $(DATASHEET)/model.dat

$(DATASHEET)/read_waveform.dat $(DATASHEET)/read_waveform_figures.dat &: scripts/collect_figures.tcl $(WAVEFORM_RUNS:%=%/spec/values.csv)
	tclsh scripts/collect_figures.tcl waveforms $(DATASHEET)/read_waveform.dat $(DATASHEET)/read_waveform_figures.dat $(WAVEFORM_RUNS)

$(DATASHEET)/supply.dat: scripts/collect_figures.tcl $(SUPPLY_RUNS:%=%/spec/values.csv)
	tclsh scripts/collect_figures.tcl supply $@ $(SUPPLY_RUNS)

$(DATASHEET)/leakage.dat: scripts/collect_figures.tcl $(LEAKAGE_RUNS:%=%/spec/values.csv)
	tclsh scripts/collect_figures.tcl leakage $@ $(LEAKAGE_RUNS)

$(DATASHEET)/model.dat: scripts/collect_figures.tcl $(MODEL_RUNS:%=%/spec/values.csv)
	tclsh scripts/collect_figures.tcl model $@ $(MODEL_RUNS)

# plots for the datasheet, committed with these rules as their source
plots: doc/plot_read_waveforms.png doc/plot_supply.png doc/plot_leakage.png doc/plot_corners.png

DATASHEET_GNUPLOT = command -v gnuplot > /dev/null || { echo "no gnuplot on PATH (Debian package gnuplot-nox)"; exit 1; }; \
    gnuplot -e "data='$<'; image='$@'"

doc/plot_read_waveforms.png: $(DATASHEET)/read_waveform.dat scripts/plot_waveforms.gp
	$(DATASHEET_GNUPLOT) scripts/plot_waveforms.gp

doc/plot_supply.png: $(DATASHEET)/supply.dat scripts/plot_supply.gp
	$(DATASHEET_GNUPLOT) scripts/plot_supply.gp

doc/plot_leakage.png: $(DATASHEET)/leakage.dat scripts/plot_leakage.gp
	$(DATASHEET_GNUPLOT) scripts/plot_leakage.gp

doc/plot_corners.png: $(DATASHEET)/model.dat scripts/plot_corners.gp
	$(DATASHEET_GNUPLOT) scripts/plot_corners.gp
