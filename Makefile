# pemroflash
CONFIG := signoff/pemroflash.toml
SWEEPS := benches/sweeps.toml
PYTHON ?= python3
RUNS := build/signoff

.PHONY: all netlists test sizing aperture clkgen switchres frontend-check frontend-source slice-thresholds frontend-compare tt clean

# typical conversion on the embedded default stimulus (sine at tt)
all: netlists
	signoff sim $(CONFIG) sine --corner tt
	$(PYTHON) benches/plot_conversion.py $(RUNS)/pemroflash.sim.sine/spec/sine/tt/record.txt \
	    build/conversion_tt.png

netlists:
	$(PYTHON) netlist/gen_encoder.py
	$(PYTHON) netlist/gen_levels.py
	$(PYTHON) benches/gen_converter_benches.py

test:
	$(PYTHON) -m pytest -q tests

sizing:
	$(PYTHON) sizing/sweep.py

# comparator aperture delay at taps 1, 16 and 31, both slow corners
aperture:
	for corner in ss_hot ss_cold; do \
	    signoff sim $(SWEEPS) aperture --corner $$corner --out build/aperture_$$corner || exit 1; \
	done

# clock spines: sampling edge against the feet, skew and power, at every corner
clkgen:
	for corner in tt ss_hot ss_cold ff_hot; do \
	    signoff sim $(SWEEPS) clkgen --corner $$corner --out build/clkgen_$$corner || exit 1; \
	done

# on-resistance of the slice's input switch over the input range, every corner
switchres:
	for corner in ss_cold tt ss_hot ff_hot; do \
	    signoff sim $(SWEEPS) switchres --corner $$corner --out build/switchres_$$corner || exit 1; \
	done

clean:
	rm -rf build

# front end with a shared VIN, thresholds against the slice benches
# About 80 minutes a corner on one core; make -j4 runs the corners side by side.
CORNERS := tt ss_hot ss_cold ff_hot
SOURCES := 50 200

frontend-check: $(CORNERS:%=frontend-check-%)

frontend-check-%: netlists
	signoff sim $(SWEEPS) frontend_check --corner $* --out build/frontend_check_$*

# the same at tt with VIN through 50 and 200 ohm; the 100 ohm run is frontend-check-tt
frontend-source: $(SOURCES:%=frontend-source-%)

frontend-source-%: netlists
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

frontend-compare:
	status=0; \
	for corner in $(CORNERS); do \
	    $(PYTHON) measure/frontend.py agreement $(call FRONT_LOG,$$corner) \
	        build/slice_thresholds_$$corner/spec/trim/$$corner/command.log \
	        > build/frontend_agreement_$$corner.txt || status=1; \
	done; \
	$(PYTHON) measure/frontend.py source $(call FRONT_LOG,tt) $(foreach ohms,$(SOURCES),$(call SOURCE_LOG,$(ohms))) \
	    > build/frontend_source.txt || status=1; \
	exit $$status
