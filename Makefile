CONFIG := signoff/cutwater_image.toml
BENCHES := function irr gain noise im3 wake powerdown idd stability startup \
    function_wide irr_wide gain_wide noise_wide im3_wide wake_wide idd_wide stability_wide mode_change
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
comma := ,

.PHONY: all section test unit layout model picture signoff clean crossings findings passives blockers fit montecarlo $(BENCHES)

all: section

# Whole section at tt, one bench after another, figures as printed
section: $(BENCHES)

$(BENCHES): layout
	@echo "== $@ (tt, extracted core, schematic biquad and bias)"
	@signoff sim $(CONFIG) $@ --corner tt --samples 0

test: unit layout model signoff

unit:
	tclsh tests/all.tcl

# signoff records no commit, so the commit taken before the runs is left in each run folder
# for make datasheet. A tree with uncommitted changes is marked -dirty there.
# The configurations run side by side, because the section's longest transients would otherwise
# leave most cores idle at the end of its run. Each run's output is printed once all have ended.
SIGNOFF_FLAGS ?=

signoff:
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@mkdir -p build
	@commit=$$(git describe --always --dirty --abbrev=7 2>/dev/null || true); \
	test -n "$$commit" || echo "signoff: no git commit found, so make datasheet will refuse these runs"; \
	pids=; for config in $(CONFIGS); do \
	    signoff run $$config $(SIGNOFF_FLAGS) > build/signoff_$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/signoff_$$name.log; \
	    folder=build/signoff/$$name; \
	    if [ -n "$$commit" ] && [ -d $$folder ]; then echo $$commit > $$folder/commit; fi; \
	done; exit $$status

# Drawn blocks, rebuilt from their scripts every time. Each script prints its count of
# single via cuts on signal nets, which must be zero.
define draw
	@rm -f build/$(2).gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$(1).tcl > build/$(1)_layout.log 2>&1 \
	    || { tail -20 build/$(1)_layout.log; exit 1; }
	@if grep -q "Error parsing" build/$(1)_layout.log; then grep -A3 "Error parsing" build/$(1)_layout.log; exit 1; fi
	@test -s build/$(2).gds || { echo "layout: build/$(2).gds was not written"; exit 1; }
	@grep "single via cuts" build/$(1)_layout.log || { echo "layout: no count of single via cuts in $(2)"; exit 1; }
	@grep -q "^$(2): 0 single via cuts" build/$(1)_layout.log || { echo "layout: signal vias of $(2) with a single cut"; exit 1; }
endef

layout:
	@mkdir -p build
	$(call draw,core,core)
	$(call draw,biquad,biquad_loop)
	$(call draw,bias,bias_core)

# Verilog-A model of the section, compiled for ngspice
model:
	@mkdir -p build
	openvaf model/cutwater_image.va -o build/cutwater_image.osdi

# Pictures of the drawn blocks for the documentation, not part of make test
picture: layout
	$(PYTHON_EXE) layout/picture.py build/core.gds doc/core_layout.png
	$(PYTHON_EXE) layout/picture.py build/biquad_loop.gds doc/biquad_layout.png
	$(PYTHON_EXE) layout/picture.py build/bias_core.gds doc/bias_layout.png

# CORNERS CLOSED
# Long runs outside CI. Each target reruns its simulations and rewrites its tables in
# doc/corners/. corners/crossings.toml adds the crossing corners and the review benches to
# the section's configuration and stays out of signoff/ so that CI never runs it.
JOBS := 4
CROSSING_CONFIG := corners/crossings.toml
CROSSINGS := ss_85c_1v62 ff_85c_1v62 ff_rc_high ss_rc_low ss_rc_low_1v98
SECTION_BENCHES := $(shell awk '/^\[/ {bench = ($$0 == "[[bench]]")} bench && /^name *=/ {gsub(/[" ]/, ""); sub(/^name=/, ""); print}' $(CONFIG))
PASSIVES := ff_rc_high ss_rc_low
# The drawn core's configuration with wire and via resistance, for the passives crossings only
PASSIVES_RC_CONFIG := corners/passives_rc.toml
NOISE_CORNERS := tt ss_cold ff_hot ff_rc_high
HEADROOM_CORNERS := tt ss_cold ff_hot ss_85c_1v62 ff_85c_1v62 ff_rc_high ss_rc_low ss_rc_low_1v98
BLOCKER_CORNERS := ss_cold ss_85c_1v62
BLOCKER_LEVELS := 25 50 100 150 200 300 400
MC_CONFIG ?= signoff/cutwater_image.toml
MC_CORNERS := tt ss_cold ff_hot
MC_SAMPLES := 200

# Runs a command and keeps it beside its out folder, where the tables name it.
define run
	echo "$(2)" > $(1).command; echo "== $(2)"; $(2) > $(1).log 2>&1 || echo "   (exit $$?, see $(1).log)"
endef

# Writes a table only if its generator read every run; 3 means written with runs that failed.
define table
	status=0; tclsh scripts/corners.tcl $(2) > $(1).new || status=$$?; \
	if [ $$status -eq 0 -o $$status -eq 3 ]; then mv $(1).new $(1); echo "wrote $(1)"; else rm -f $(1).new; fi; \
	exit $$status
endef

crossings: layout model
	@rm -rf build/corners/crossings && mkdir -p build/corners/crossings doc/corners
	@$(foreach case,$(CROSSINGS),$(call run,build/corners/crossings/$(case),signoff sim $(CROSSING_CONFIG) $(SECTION_BENCHES) --corner $(case) --samples 0 -j $(JOBS) --out build/corners/crossings/$(case));)
	@$(call table,doc/corners/crossings.rst,crossings $(CROSSING_CONFIG) build/corners/crossings "function_tt" $(CROSSINGS))

# Rejection at the passives crossings, extracted with capacitance only as in CI and with rc
passives: layout
	@rm -rf build/corners/passives build/corners/passives_rc
	@mkdir -p build/corners/passives build/corners/passives_rc doc/corners
	@$(foreach corner,$(PASSIVES),$(call run,build/corners/passives/$(corner),signoff sim $(CROSSING_CONFIG) irr --corner $(corner) --samples 20 -j $(JOBS) --out build/corners/passives/$(corner));)
	@$(foreach corner,$(PASSIVES),$(call run,build/corners/passives_rc/$(corner),signoff sim $(PASSIVES_RC_CONFIG) irr --corner $(corner) --samples 20 -j $(JOBS) --out build/corners/passives_rc/$(corner));)
	@status=0; \
	($(call table,doc/corners/passives_irr.rst,samples passives build/corners/passives irr 20 "25 28" $(PASSIVES))) || status=1; \
	($(call table,doc/corners/passives_irr_rc.rst,samples passives build/corners/passives_rc irr 20 "25 28" $(PASSIVES))) || status=1; \
	exit $$status

# One out-of-channel tone of each sequence at fixed levels, with VDS - VDSAT of every biased
# device of the channel. Device names follow the schematic, so these runs take --schematic.
blockers: layout
	@rm -rf build/corners/blockers && mkdir -p build/corners/blockers doc/corners
	@$(call run,build/corners/blockers/narrow,signoff sim $(CROSSING_CONFIG) blocker --corner $(subst $() ,$(comma),$(BLOCKER_CORNERS)) --schematic --samples 0 --at level_mv=$(subst $() ,$(comma),$(BLOCKER_LEVELS)) --at sequence=-1$(comma)1 --at tone_mhz=10 -j $(JOBS) --out build/corners/blockers/narrow)
	@$(call run,build/corners/blockers/wide,signoff sim $(CROSSING_CONFIG) blocker_wide --corner $(subst $() ,$(comma),$(BLOCKER_CORNERS)) --schematic --samples 0 --at level_mv=$(subst $() ,$(comma),$(BLOCKER_LEVELS)) --at sequence=-1$(comma)1 --at tone_mhz=25$(comma)80 -j $(JOBS) --out build/corners/blockers/wide)
	@$(call table,doc/corners/blockers.rst,blockers build/corners/blockers $(BLOCKER_CORNERS))

findings: passives blockers
	@rm -rf build/corners/noise build/corners/noise_split build/corners/noise_wide build/corners/headroom
	@mkdir -p build/corners/headroom doc/corners
	@$(call run,build/corners/noise,signoff sim $(CROSSING_CONFIG) noise_shares --corner $(subst $() ,$(comma),$(NOISE_CORNERS)) --samples 0 -j $(JOBS) --out build/corners/noise)
	@$(call run,build/corners/noise_split,signoff sim $(CROSSING_CONFIG) noise_shares --corner $(subst $() ,$(comma),$(NOISE_CORNERS)) --schematic --samples 0 -j $(JOBS) --out build/corners/noise_split)
	@$(call run,build/corners/noise_wide,signoff sim $(CROSSING_CONFIG) noise_shares_wide --corner $(subst $() ,$(comma),$(NOISE_CORNERS)) --samples 0 -j $(JOBS) --out build/corners/noise_wide)
	@$(call run,build/corners/headroom/margins,signoff sim $(CROSSING_CONFIG) headroom --corner $(subst $() ,$(comma),$(HEADROOM_CORNERS)) --schematic --samples 0 -j $(JOBS) --out build/corners/headroom/margins)
	@$(call run,build/corners/headroom/rows,signoff sim $(CROSSING_CONFIG) gain im3 --corner $(subst $() ,$(comma),$(HEADROOM_CORNERS)) --samples 0 -j $(JOBS) --out build/corners/headroom/rows)
	@status=0; \
	($(call table,doc/corners/noise_shares.rst,noise noise_shares build/corners/noise $(NOISE_CORNERS))) || status=1; \
	($(call table,doc/corners/noise_shares_split.rst,noise noise_shares build/corners/noise_split $(NOISE_CORNERS))) || status=1; \
	($(call table,doc/corners/noise_shares_wide.rst,noise noise_shares_wide build/corners/noise_wide $(NOISE_CORNERS))) || status=1; \
	($(call table,doc/corners/headroom.rst,headroom build/corners/headroom $(HEADROOM_CORNERS))) || status=1; \
	exit $$status

# The table names the commit taken before the run, marked -dirty for uncommitted changes.
fit: layout model
	@rm -rf build/corners/model && mkdir -p build/corners/model doc/model
	@git describe --always --dirty --abbrev=7 > build/corners/model/fit.commit 2>/dev/null || true
	@$(call run,build/corners/model/fit,signoff sim $(CONFIG) model --corner $(subst $() ,$(comma),$(MC_CORNERS)) --samples 0 -j $(JOBS) --out build/corners/model/fit)
	@$(call table,doc/model/fit.rst,model build/corners/model/fit $(MC_CORNERS))

montecarlo: layout
	@rm -rf build/corners/montecarlo build/corners/montecarlo_wide && mkdir -p build/corners/montecarlo build/corners/montecarlo_wide doc/corners
	@$(foreach corner,$(MC_CORNERS),$(call run,build/corners/montecarlo/$(corner),signoff sim $(MC_CONFIG) irr --corner $(corner) --samples $(MC_SAMPLES) -j $(JOBS) --out build/corners/montecarlo/$(corner));)
	@$(foreach corner,$(MC_CORNERS),$(call run,build/corners/montecarlo_wide/$(corner),signoff sim $(MC_CONFIG) irr_wide --corner $(corner) --samples $(MC_SAMPLES) -j $(JOBS) --out build/corners/montecarlo_wide/$(corner));)
	@status=0; \
	($(call table,doc/corners/montecarlo.rst,samples montecarlo build/corners/montecarlo irr $(MC_SAMPLES) "25 28" $(MC_CORNERS))) || status=1; \
	($(call table,doc/corners/montecarlo_wide.rst,samples montecarlo build/corners/montecarlo_wide irr_wide $(MC_SAMPLES) "25 28" $(MC_CORNERS))) || status=1; \
	exit $$status

clean:
	rm -rf build

# DATASHEET
# Results tables of doc/datasheet.rst and README.md from the run folders of one make signoff,
# and the datasheet's plots. The plots run their benches again and are not part of CI.
RUN_FOLDER ?= build/signoff/cutwater_image
CORE_RUN_FOLDER ?= build/signoff/core
BIQUAD_RUN_FOLDER ?= build/signoff/biquad
BIAS_RUN_FOLDER ?= build/signoff/bias
PLOT_CONFIG := scripts/plots/plots.toml
PLOT_CORNERS := tt ss_cold ff_hot
SWEEPS := doc/sweeps/mixer_gain.csv doc/sweeps/mixer_phase.csv doc/sweeps/im3_model.csv doc/sweeps/im3_section.csv

.PHONY: datasheet plots plot_curves plot_sweeps plot_tool

datasheet:
	tclsh scripts/datasheet.tcl -section $(CONFIG) $(RUN_FOLDER) -core signoff/core.toml $(CORE_RUN_FOLDER) \
	    -biquad signoff/biquad.toml $(BIQUAD_RUN_FOLDER) -bias signoff/bias.toml $(BIAS_RUN_FOLDER) \
	    -rst doc/datasheet.rst -markdown README.md

plot_tool:
	@command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }

# Runs one bench of a configuration at the plot corners into build/plots/BENCH.
define plot_run
	echo "== $(2) ($(subst $() ,$(comma),$(PLOT_CORNERS)))"; \
	signoff sim $(1) $(2) --corner $(subst $() ,$(comma),$(PLOT_CORNERS)) --samples 0 -j 2 --out build/plots/$(2) \
	    > build/plots/$(2).log 2>&1 || { tail -20 build/plots/$(2).log; exit 1; }
endef

plots: plot_curves plot_sweeps

plot_curves: plot_tool layout
	@rm -rf $(addprefix build/plots/,irr irr.log gain_sweep gain_sweep.log wake wake.log irr_wide irr_wide.log gain_wide gain_wide.log) && mkdir -p build/plots doc/plots
	@$(call plot_run,$(CONFIG),irr)
	@$(call plot_run,$(PLOT_CONFIG),gain_sweep)
	@$(call plot_run,$(CONFIG),wake)
	@$(call plot_run,$(CONFIG),irr_wide)
	@$(call plot_run,$(CONFIG),gain_wide)
	tclsh scripts/plots/prepare.tcl irr build/plots/irr build/plots/irr.txt $(PLOT_CORNERS)
	tclsh scripts/plots/prepare.tcl gain build/plots/gain_sweep gain_sweep gain_sweep.dat build/plots/gain.txt $(PLOT_CORNERS)
	tclsh scripts/plots/prepare.tcl wake build/plots/wake build/plots/wake.txt tt
	tclsh scripts/plots/prepare.tcl irr_wide build/plots/irr_wide build/plots/irr_wide.txt $(PLOT_CORNERS)
	tclsh scripts/plots/prepare.tcl gain build/plots/gain_wide gain_wide gain.dat build/plots/gain_wide.txt $(PLOT_CORNERS)
	gnuplot -e "data='build/plots/irr.txt'; corners='$(PLOT_CORNERS)'; output='doc/plots/irr_vs_frequency.png'" scripts/plots/irr_vs_frequency.gp
	gnuplot -e "data='build/plots/gain.txt'; corners='$(PLOT_CORNERS)'; output='doc/plots/gain_vs_frequency.png'" scripts/plots/gain_vs_frequency.gp
	gnuplot -e "data='build/plots/irr_wide.txt'; corners='$(PLOT_CORNERS)'; band_start=40; band_stop=60; output='doc/plots/irr_wide_vs_frequency.png'" scripts/plots/irr_vs_frequency.gp
	gnuplot -e "data='build/plots/gain_wide.txt'; corners='$(PLOT_CORNERS)'; output='doc/plots/gain_wide_vs_frequency.png'" scripts/plots/gain_wide_vs_frequency.gp
	gnuplot -e "data='build/plots/wake.txt'; output='doc/plots/wake.png'" scripts/plots/wake.gp

# The sweeps are written by make sweeps. Without them this stops rather than draw empty axes.
plot_sweeps: plot_tool
	@for file in $(SWEEPS); do \
	    test -f $$file || { echo "plots: $$file is missing, so the sweep plots are not drawn (make sweeps writes it)"; exit 1; }; \
	done
	@mkdir -p build/plots doc/plots
	tclsh scripts/plots/prepare.tcl mixer gain doc/sweeps/mixer_gain.csv build/plots/mixer_gain.txt
	tclsh scripts/plots/prepare.tcl mixer phase doc/sweeps/mixer_phase.csv build/plots/mixer_phase.txt
	gnuplot -e "gain_data='build/plots/mixer_gain.txt'; phase_data='build/plots/mixer_phase.txt'; output='doc/plots/irr_vs_mixer_error.png'" scripts/plots/irr_vs_mixer_error.gp
	tclsh scripts/plots/prepare.tcl mixer im3 doc/sweeps/im3_model.csv build/plots/im3_model.txt
	tclsh scripts/plots/prepare.tcl mixer points doc/sweeps/im3_section.csv build/plots/im3_section.txt
	gnuplot -e "model_data='build/plots/im3_model.txt'; section_data='build/plots/im3_section.txt'; output='doc/plots/im3_vs_level.png'" scripts/plots/im3_vs_level.gp

# SWEEPS
# Records too long for CI, from the Verilog-A model fitted at each corner and a few runs of the
# transistors at tt. sweeps/sweeps.toml adds the sweep bench to the section's configuration and
# stays out of signoff/ so that CI never runs it. Each run leaves its command, date, log and
# exit status in build/sweeps/. The first run that exits non-zero stops the target, and the tables
# in doc/sweeps.rst and doc/sweeps/ are rewritten only after every run has exited cleanly.
SWEEP_ROOT := build/sweeps
SWEEP_CONFIG := sweeps/sweeps.toml
SWEEP_CORNERS := tt ss_cold ff_hot

define sweep_run
	echo "$(2)" > $(SWEEP_ROOT)/$(1).command; date > $(SWEEP_ROOT)/$(1).date; echo "== $(2)"; \
	status=0; $(2) > $(SWEEP_ROOT)/$(1).log 2>&1 || status=$$?; echo $$status > $(SWEEP_ROOT)/$(1).status; \
	if [ $$status -ne 0 ]; then echo "   exit $$status, see $(SWEEP_ROOT)/$(1).log"; exit 1; fi
endef

.PHONY: sweeps
sweeps: layout model
	@rm -rf $(SWEEP_ROOT) && mkdir -p $(SWEEP_ROOT) doc/sweeps
	@$(call sweep_run,fit,signoff sim $(CONFIG) model --corner $(subst $() ,$(comma),$(SWEEP_CORNERS)) --samples 0 -j 2 --out $(SWEEP_ROOT)/fit)
	@$(foreach corner,$(SWEEP_CORNERS),$(call sweep_run,mixer_$(corner),tclsh scripts/sweeps.tcl mixer $(SWEEP_ROOT)/fit/spec/model/$(corner) $(SWEEP_ROOT)/mixer/$(corner));)
	@$(foreach corner,$(SWEEP_CORNERS),$(call sweep_run,im3_model_$(corner),tclsh scripts/sweeps.tcl im3 $(SWEEP_ROOT)/fit/spec/model/$(corner) $(SWEEP_ROOT)/im3_model/$(corner));)
	@$(call sweep_run,transistors_gain,signoff sim $(SWEEP_CONFIG) sweep_mixer --corner tt --samples 0 --at gain_error_db=-1.0$(comma)0.0$(comma)1.0 -j 2 --out $(SWEEP_ROOT)/transistors/gain)
	@$(call sweep_run,transistors_phase,signoff sim $(SWEEP_CONFIG) sweep_mixer --corner tt --samples 0 --at phase_error_deg=-5.0$(comma)5.0 -j 2 --out $(SWEEP_ROOT)/transistors/phase)
	@$(call sweep_run,im3,signoff sim $(CONFIG) im3 --corner $(subst $() ,$(comma),$(SWEEP_CORNERS)) --samples 0 -j 2 --out $(SWEEP_ROOT)/im3)
	tclsh scripts/sweeps.tcl tables $(SWEEP_ROOT) doc/sweeps.rst doc/sweeps
