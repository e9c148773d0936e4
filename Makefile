# pemroflash
CONFIG := signoff/pemroflash.toml
SWEEPS := benches/sweeps.toml
PYTHON ?= python3
RUNS := build/signoff

CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_high_cold ff_low_hot tt_low_cold tt_high_hot ss_bcs_hot ff_wcs_hot
CROSSING_BENCHES := cmpdec trimrange bubble encdelay ramp16

.PHONY: all quick requirements tools help cosim netlists test sizing aperture clkgen switchres frontend-check \
	sine-corners sine-compare decision-curve power-blocks tracker \
	frontend-source slice-thresholds frontend-compare crossings sine layout model clean

# short typical conversion of the embedded sine (tt), codes against input and build/quick_tt.png
all: quick

quick: requirements tools netlists
	$(PYTHON) benches/quickstart.py

requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tools:
	@for tool in ngspice signoff iverilog; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool (install it and run make again)" >&2; exit 1; }; \
	done

help:
	@echo "make             short typical conversion of the sine with progress, build/quick_tt.png"
	@echo "make sine        the full 128-conversion sine at tt, as CI runs it"
	@echo "make -j2 sine-corners  the same sine at ss_hot and ss_cold (about an hour each)"
	@echo "make sine-compare  that sine against the model (after make model)"
	@echo "make test        tests of the measurement code, trim search and encoder logic"
	@echo "make netlists    type out the generated netlists and decks, and compile the tracker for d_cosim"
	@echo "make cosim       compile the slope tracker for ngspice's d_cosim (build/cosim)"
	@echo "make sizing      sweep the gm/ID and delay tables"
	@echo "make aperture    aperture delay at taps 1, 16 and 31, both slow corners"
	@echo "make clkgen      clock spines' sampling edge, skew and power, every corner"
	@echo "make power-blocks  power of the front end, encoder side and ladder at tt"
	@echo "make decision-curve  comparator decision time against overdrive, both slow corners"
	@echo "make switchres   sampling switch on-resistance over the input range"
	@echo "make -j4 frontend-check  front end with a shared VIN at every corner (about 80 min each)"
	@echo "make -j2 frontend-source  the same at tt with VIN through 50 and 200 ohm"
	@echo "make slice-thresholds frontend-compare  the front end against the slice benches"
	@echo "make layout      draw the comparator slices into build/layout and doc/layout_pf_cmp.png"
	@echo "make model       model bench and SNDR at ss_hot and ss_cold, then the model on the sine bench's record"
	@echo "make -k -j4 crossings  each block's shortest bench at the crossings of the ranges"
	@echo "make tracker     slope tracker's bench, reset test and OpenROAD flow (about 1 min)"

# the full sine, CI's function_typical bench
sine: requirements tools netlists
	signoff sim $(CONFIG) sine --corner tt --out build/sine_tt
	$(PYTHON) benches/plot_conversion.py build/sine_tt/spec/sine/tt/record.txt build/conversion_tt.png

# the same sine on transistors at both slow corners, outside CI (about an hour each)
SLOW_CORNERS := ss_hot ss_cold

sine-corners: $(SLOW_CORNERS:%=sine-corner-%)

sine-corner-%: requirements tools netlists
	signoff sim $(CONFIG) sine --corner $* --out build/sine_$*

# the transistor sine of make sine-corners against the model of make model, same record and corner
sine-compare: requirements
	status=0; \
	for corner in $(SLOW_CORNERS); do \
	    echo "$$corner"; \
	    $(PYTHON) -m model.compare build/model_$$corner/spec/model/$$corner/params.json \
	        build/sine_$$corner/spec/sine/$$corner/record.txt --vdd 1.08 || status=1; \
	done; \
	exit $$status

# the slope tracker for d_cosim, which decks load from build/cosim
COSIM := build/cosim/pf_tracker.vvp
TRACKER_RTL := rtl/pf_tracker.sv rtl/pf_tracker_cosim.sv

cosim: $(COSIM)

$(COSIM): $(TRACKER_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s pf_tracker_cosim -o $@ $(TRACKER_RTL)

netlists: requirements cosim
	$(PYTHON) netlist/gen_encoder.py
	$(PYTHON) netlist/gen_levels.py
	$(PYTHON) benches/gen_converter_benches.py

test: requirements
	$(PYTHON) -m pytest -q tests

sizing: requirements
	$(PYTHON) sizing/sweep.py

# comparator aperture delay at taps 1, 16 and 31, both slow corners
aperture: layout
	for corner in ss_hot ss_cold; do \
	    signoff sim $(SWEEPS) aperture --corner $$corner --out build/aperture_$$corner || exit 1; \
	done

# model bench at both slow corners; each run folder keeps its params.json, on which the model
# then converts the transistor sine bench's 128-point record
# signoff sim exits non-zero when the sndr row is missed, so the other corner and the record
# still run and the status is returned at the end.
MODEL_CORNERS := ss_hot ss_cold

model: tools layout
	status=0; \
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out build/model_$$corner || status=1; \
	    $(PYTHON) -m model.converter build/model_$$corner/spec/model/$$corner/params.json || status=1; \
	done; \
	exit $$status

# clock spines: sampling edge against the feet, skew and power, at every corner
clkgen:
	for corner in tt ss_hot ss_cold ff_hot; do \
	    signoff sim $(SWEEPS) clkgen --corner $$corner --out build/clkgen_$$corner || exit 1; \
	done

# decision time against overdrive at both slow corners, for the datasheet
OVERDRIVES := 3m,4.5m,6.25m,9m,12.5m,25m,50m

# signoff sim exits non-zero where the small overdrives miss the decision row, which is expected
# here; the plot fails instead on any run that gave no decision time.
decision-curve: requirements tools
	for corner in ss_hot ss_cold; do \
	    signoff sim $(CONFIG) cmpdec --corner $$corner --at overdrive=$(OVERDRIVES) --out build/decision_$$corner || :; \
	done
	$(PYTHON) benches/plot_datasheet.py decision doc/datasheet_decision.png \
	    --hot build/decision_ss_hot/spec/cmpdec/ss_hot_* --cold build/decision_ss_cold/spec/cmpdec/ss_cold_*

# power of the front end, the encoder side and the ladder at tt, for the datasheet
power-blocks: requirements tools netlists
	signoff sim $(CONFIG) power_blocks --corner tt --out build/power_blocks
	$(PYTHON) benches/plot_datasheet.py power build/power_blocks/spec/power_blocks/tt/run.log \
	    doc/datasheet_power.png

# on-resistance of the slice's input switch over the input range, every corner
switchres: layout
	for corner in ss_cold tt ss_hot ff_hot; do \
	    signoff sim $(SWEEPS) switchres --corner $$corner --out build/switchres_$$corner || exit 1; \
	done

clean:
	rm -rf build

# slope tracker: RTL bench against the model, Icarus reset test, flow with routed timing
tracker:
	signoff sim $(CONFIG) tracker --out build/tracker
	signoff sim $(CONFIG) tracker_reset --out build/tracker_reset
	signoff sim $(CONFIG) tracker_flow --out build/tracker_flow

# drawn comparator slices, one for each ballast group, and a picture of the last
layout: requirements
	for tap in 1 7 17 25; do $(PYTHON) layout/pf_cmp.py $$tap --out build/layout || exit 1; done
	$(PYTHON) layout/plot.py build/layout/pf_cmp_t25.gds doc/layout_pf_cmp.png

# front end with a shared VIN, thresholds against the slice benches
# About 80 minutes a corner on one core; make -j4 runs the corners side by side.
CORNERS := tt ss_hot ss_cold ff_hot
SOURCES := 50 200

frontend-check: $(CORNERS:%=frontend-check-%)

frontend-check-%: netlists layout
	signoff sim $(SWEEPS) frontend_check --corner $* --out build/frontend_check_$*

# the same at tt with VIN through 50 and 200 ohm; the 100 ohm run is frontend-check-tt
frontend-source: $(SOURCES:%=frontend-source-%)

frontend-source-%: netlists layout
	signoff sim $(SWEEPS) frontend_check --corner tt --at rsource=$* --out build/frontend_source_$*

# untrimmed thresholds of the slice benches (trim bench, nominal devices, code 1000)
slice-thresholds:
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) trim --corner $$corner --samples 0 --out build/slice_thresholds_$$corner || exit 1; \
	done

# frontend-check against slice-thresholds at every corner, and frontend-source against one another
# signoff names a run's folder after its corner and its --at values (tt_rsource_50.0)
FRONT_LOG = build/frontend_check_$(1)/spec/frontend_check/$(1)/run.log
SOURCE_LOG = build/frontend_source_$(1)/spec/frontend_check/tt_rsource_*/run.log

frontend-compare: requirements
	status=0; \
	for corner in $(CORNERS); do \
	    $(PYTHON) measure/frontend.py agreement $(call FRONT_LOG,$$corner) \
	        build/slice_thresholds_$$corner/spec/trim/$$corner/command.log \
	        > build/frontend_agreement_$$corner.txt || status=1; \
	done; \
	$(PYTHON) measure/frontend.py source $(call FRONT_LOG,tt) $(foreach ohms,$(SOURCES),$(call SOURCE_LOG,$(ohms))) \
	    > build/frontend_source.txt || status=1; \
	exit $$status

# crossings of the ranges, one run folder each; build/crossings/values.csv gathers the figures
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),\
	build/crossings/$(bench)_$(corner)/done))

crossings: $(CROSSING_RUNS)
	cat $(foreach run,$(CROSSING_RUNS),$(dir $(run))spec/values.csv) > build/crossings/values.csv
	cat build/crossings/values.csv

build/crossings/%/done: | netlists layout
	mkdir -p build/crossings
	signoff sim $(CROSSINGS) $(firstword $(subst _, ,$*)) --corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) \
	    --out $(dir $@) > build/crossings/$*.log 2>&1 || { cat build/crossings/$*.log; exit 1; }
	cat build/crossings/$*.log
	touch $@
