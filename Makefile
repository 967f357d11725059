# Bazvi
CONFIG := signoff/bazvi.toml
OUT := build/signoff/work
PYTHON := python3

.PHONY: all demo test signoff blocks netlists

all: test

# Trim a typical part and print its transfer and tracking error
demo: layout
	@$(PYTHON) -c 'import tomllib; cells = tomllib.load(open("$(CONFIG)", "rb")).get("cell", []); \
	print("demo: simulating", ", ".join(c["name"] for c in cells if c.get("layout")) or "no block", \
	"from their extracted layouts and the other blocks from their schematics, at tt"); \
	print("demo: tracking_25k and thd_25k are stretch rows, printed and gating nothing")'
	signoff sim $(CONFIG) fullscale zeroscale transfer --corner tt --samples 0 --out $(OUT)/demo

# Install the Python packages the tests import
build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# Run the project's own tests
test: build/requirements.stamp
	$(PYTHON) -m pytest -q tests

# Sign off the whole configuration
signoff: layout
	signoff run $(CONFIG) -j $$(nproc)

# Run every block bench at the typical corner
# Use the schematics, since the mirror headroom bench probes devices by name.
blocks:
	for bench in blk_mirror_margin blk_amp blk_amp_loop blk_amp_headroom blk_amp_pd blk_bias blk_bias_startup blk_bias_pd blk_dac blk_gain blk_gain_noise blk_mux; do \
		signoff sim $(CONFIG) $$bench --corner tt --schematic --out $(OUT)/blocks/$$bench || exit 1; \
	done

# Write the generated netlists
netlists:
	$(PYTHON) scripts/gen_mirror.py ip/bazvi_mirror.sp
	$(PYTHON) scripts/gen_gain.py ip/bazvi_gain.sp
	$(PYTHON) scripts/gen_dac.py ip/bazvi_dac.sp

# Draw the drawn blocks with the first of $PYTHON_EXE and python3 that has KLayout's module
LAYOUT_PYTHON := $(firstword $(foreach python,$(PYTHON_EXE) python3,$(shell $(python) -c 'import klayout.db' 2>/dev/null && echo $(python))))
.PHONY: layout layout-mirror layout-gain layout-dac layout-png
layout: layout-mirror layout-gain layout-dac

# Draw one block into build/layout/
layout-mirror layout-gain layout-dac: layout-%:
	@test -n "$(LAYOUT_PYTHON)" || { echo "no Python with the klayout module: set PYTHON_EXE"; exit 1; }
	$(LAYOUT_PYTHON) layout/bazvi_$*.py build/layout/bazvi_$*.gds

# Print each block's drawn box or estimated area
.PHONY: area
area: layout
	$(LAYOUT_PYTHON) scripts/area.py

# Picture each drawn block for the documents
layout-png: layout
	for block in mirror gain dac; do \
		klayout -zz -r scripts/render_layout.py -rd gds=build/layout/bazvi_$$block.gds -rd png=doc/$${block}_layout.png || exit 1; \
	done

.PHONY: crossings mismatch solver-check yield plots results

# Run the block benches at the crossings and the over-range bench at ss_cold and ff_rhigh; record them in doc/crossings.rst
crossings: layout
	$(PYTHON) scripts/crossings.py

# Run the mismatch rows over 50 samples at ss_cold and ff_hot and record them in doc/mismatch.rst
mismatch: layout
	$(PYTHON) scripts/mismatch.py

# Check the trim solver against the transistors at tt, ss_cold and ff_hot and record it in doc/solver.rst
solver-check: layout
	$(PYTHON) scripts/solver_check.py

# Draw 1000 mismatch parts at tt, ss_cold and ff_hot, trim each through the model, and record the yield in doc/yield.rst
yield: layout
	$(PYTHON) scripts/yield.py

# Plot the datasheet figures from the whole sign-off run; name that run in RUN
plots: build/requirements.stamp
	@test -n "$(RUN)" || { echo 'name the run the plots come from: make plots RUN="signoff run $(CONFIG) at COMMIT"'; exit 1; }
	$(PYTHON) scripts/plots.py build/signoff/bazvi --run "$(RUN)"

# Write the results tables of README.md and doc/datasheet.rst from the same run's reports
results:
	@test -n "$(RUN)" || { echo 'name the run the tables come from: make results RUN="signoff run $(CONFIG) at COMMIT"'; exit 1; }
	$(PYTHON) scripts/results.py --run "$(RUN)"
