# pemroflash
CONFIG := signoff/pemroflash.toml
SWEEPS := benches/sweeps.toml
PYTHON ?= python3
RUNS := build/signoff

CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_high_cold ff_low_hot tt_low_cold tt_high_hot ss_bcs_hot ff_wcs_hot
CROSSING_BENCHES := cmpdec trimrange bubble encdelay ramp16

.PHONY: all quick requirements tools help netlists test sizing aperture clkgen frontend-check \
	crossings sine layout clean

# short typical conversion of the embedded sine (tt), codes against input and build/quick_tt.png
all: quick

quick: requirements tools netlists
	$(PYTHON) benches/quickstart.py

requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tools:
	@for tool in ngspice signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool (install it and run make again)" >&2; exit 1; }; \
	done

help:
	@echo "make             short typical conversion of the sine with progress, build/quick_tt.png"
	@echo "make sine        the full 128-conversion sine at tt, as CI runs it"
	@echo "make test        tests of the measurement code, trim search and encoder logic"
	@echo "make netlists    type out the generated netlists and decks"
	@echo "make sizing      sweep the gm/ID and delay tables"
	@echo "make aperture    aperture delay at taps 1, 16 and 31, both slow corners"
	@echo "make clkgen      clock spines' sampling edge, skew and power, every corner"
	@echo "make frontend-check  front end with a shared VIN against the slice benches"
	@echo "make layout      draw the comparator slices into build/layout and doc/layout_pf_cmp.png"
	@echo "make -k -j4 crossings  each block's shortest bench at the crossings of the ranges"

# the full sine, CI's function_typical bench
sine: tools netlists
	signoff sim $(CONFIG) sine --corner tt --out build/sine_tt
	$(PYTHON) benches/plot_conversion.py build/sine_tt/spec/sine/tt/record.txt build/conversion_tt.png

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
	signoff sim $(SWEEPS) aperture --corner ss_hot
	signoff sim $(SWEEPS) aperture --corner ss_cold

# clock spines: sampling edge against the feet, skew and power, at every corner
clkgen:
	for corner in tt ss_hot ss_cold ff_hot; do \
	    signoff sim $(SWEEPS) clkgen --corner $$corner --out build/clkgen_$$corner || exit 1; \
	done

clean:
	rm -rf build

# drawn comparator slices, one for each ballast group, and a picture of the last
layout:
	for tap in 1 7 17 25; do $(PYTHON) layout/pf_cmp.py $$tap --out build/layout || exit 1; done
	$(PYTHON) layout/plot.py build/layout/pf_cmp_t25.gds doc/layout_pf_cmp.png

# front end with a shared VIN, thresholds against the slice benches
frontend-check: netlists
	signoff sim $(SWEEPS) frontend_check --corner tt

# crossings of the ranges, one run folder each; build/crossings/values.csv gathers the figures
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),\
	build/crossings/$(bench)_$(corner)/done))

crossings: $(CROSSING_RUNS)
	cat $(foreach run,$(CROSSING_RUNS),$(dir $(run))spec/values.csv) > build/crossings/values.csv
	cat build/crossings/values.csv

build/crossings/%/done: | netlists
	mkdir -p build/crossings
	signoff sim $(CROSSINGS) $(firstword $(subst _, ,$*)) --corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) \
	    --out $(dir $@) > build/crossings/$*.log 2>&1 || { cat build/crossings/$*.log; exit 1; }
	cat build/crossings/$*.log
	touch $@
