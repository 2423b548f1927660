# ----------------------------------------------------------------------------
# Makefile  PetiteSpurSynth builds, benches and sign-off
# ----------------------------------------------------------------------------
PYTHON    ?= python3
BUILD     := build
PYLIB     := $(BUILD)/python
CORNER    ?= tt
export PYTHONPATH := $(CURDIR)/$(PYLIB):$(CURDIR)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: setup test signoff lock cycles settle trim swap blocks convergence clean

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
lock cycles settle trim: setup
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# ---- behavioural loop, then one block at a time in transistors
swap: setup
	$(PYTHON) benches/swap.py --dir $(BUILD)/swap

# ---- each block's own bench at one corner
blocks: setup
	$(PYTHON) benches/blocks/run_all.py --corner $(CORNER) --dir $(BUILD)/blocks

# ---- solver convergence of the trim's zero and the static error, tt
convergence: setup
	$(PYTHON) benches/convergence.py --dir $(BUILD)/convergence

clean:
	rm -rf $(BUILD)
