# Bazvi
CONFIG := signoff/bazvi.toml
OUT := build/signoff/work
PYTHON := python3

.PHONY: all demo test signoff blocks netlists

all: test

# Trim a typical part and print its transfer and tracking error
demo:
	signoff sim $(CONFIG) fullscale zeroscale transfer --corner tt --samples 0 --out $(OUT)

# Install the Python packages the tests import
build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# Run the project's own tests
test: build/requirements.stamp
	$(PYTHON) -m pytest -q tests

# Sign off the whole configuration
signoff:
	signoff run $(CONFIG) -j $$(nproc)

# Run every block bench at the typical corner
blocks:
	for bench in blk_mirror blk_amp blk_amp_loop blk_bias blk_bias_startup blk_dac blk_gain blk_gain_noise; do \
		signoff sim $(CONFIG) $$bench --corner tt --out $(OUT)/$$bench || exit 1; \
	done

# Write the generated netlists
netlists:
	$(PYTHON) scripts/gen_mirror.py ip/bazvi_mirror.sp
	$(PYTHON) scripts/gen_gain.py ip/bazvi_gain.sp
