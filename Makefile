# pemroflash
CONFIG := signoff/pemroflash.toml
SWEEPS := benches/sweeps.toml
PYTHON ?= python3
RUNS := build/signoff

.PHONY: all netlists test sizing aperture clkgen frontend-check layout tt clean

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
