# ----------------------------------------------------------------------------
# Makefile  PetiteSpurSynth builds, benches and sign-off
# ----------------------------------------------------------------------------
PYTHON    ?= python3
BUILD     := build
PYLIB     := $(BUILD)/python
CORNER    ?= tt
export PYTHONPATH := $(CURDIR)/$(PYLIB):$(CURDIR)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: setup test signoff lock cycles settle swap blocks clean

# ---- set-up
setup: $(PYLIB)/.done
$(PYLIB)/.done:
	$(PYTHON) tools/setup.py $(PYLIB)
	touch $@

# ---- tests of the project's own code
test: setup
	$(PYTHON) -m pytest -q tests

# ---- sign-off, the main job
signoff: setup
	signoff run signoff/pll.toml -j 8

# ---- single benches while designing
lock cycles settle: setup
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# ---- loaded oscillator at one corner, the kit's svaricap over temperature, tuning plot
.PHONY: osc svaricap osc-curves tuning-plot
osc: setup
	signoff sim signoff/pll.toml osc --corner $(CORNER)

svaricap: setup
	$(PYTHON) benches/blocks/svaricap.py --dir $(BUILD)/svaricap

osc-curves: setup
	for corner in tt slow fast; do \
	    $(PYTHON) benches/osc.py --corner $$corner --dir $(BUILD)/osc/$$corner || exit 1; \
	    cp $(BUILD)/osc/$$corner/tuning.csv doc/plots/tuning_$$corner.csv; done

tuning-plot: setup
	$(PYTHON) doc/plots/tuning_curves.py tt=doc/plots/tuning_tt.csv \
	    slow=doc/plots/tuning_slow.csv fast=doc/plots/tuning_fast.csv \
	    --out doc/plots/tuning_curves.png

# ---- behavioural loop, then one block at a time in transistors
swap: setup
	$(PYTHON) benches/swap.py --dir $(BUILD)/swap

# ---- each block's own bench at one corner
blocks: setup
	$(PYTHON) benches/blocks/run_all.py --corner $(CORNER) --dir $(BUILD)/blocks

clean:
	rm -rf $(BUILD)
