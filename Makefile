# ----------------------------------------------------------------------------
# Makefile  PetiteSpurSynth builds, benches and sign-off
# ----------------------------------------------------------------------------
PYTHON    ?= python3
BUILD     := build
PYLIB     := $(BUILD)/python
CORNER    ?= tt
JOBS      ?= 8
export PYTHONPATH := $(CURDIR)/$(PYLIB):$(CURDIR)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: setup test signoff lock cycles settle swap blocks logic tuning-cases pump zero-skew model model-sweep noise-plot step leak offset crossings trim convergence bias clean

# ---- set-up
setup: $(PYLIB)/.done
$(PYLIB)/.done: tools/setup.py
	$(PYTHON) tools/setup.py $(PYLIB)
	touch $@

# ---- tests of the project's own code
test: setup
	$(PYTHON) -m pytest -q tests

# ---- sign-off, the main job
signoff: setup
	signoff run signoff/pll.toml -j 8

# ---- single benches while designing
lock cycles settle pump model step trim bias: setup
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# ---- logic bench, pll_ctrl in Icarus around the loop model
logic: setup
	$(PYTHON) benches/logic.py --dir $(BUILD)/logic

# ---- tuning curves of the logic bench, one tuning.py run a corner
tuning-cases: setup
	$(PYTHON) tools/tuning_cases.py --dir $(BUILD)/tuning

# ---- pump charge at zero skew over the control window, one corner
zero-skew: setup
	$(PYTHON) benches/zero_skew.py --corner $(CORNER) --dir $(BUILD)/zero_skew

# ---- loop model at every oscillator point of every corner, recorded
model-sweep: setup
	$(PYTHON) benches/model_sweep.py --dir $(BUILD)/model-sweep

# ---- phase noise by source from a model run at tt
noise-plot: setup
	$(PYTHON) benches/model_bench.py --corner tt --dir $(BUILD)/model/tt
	$(PYTHON) tools/plots.py --run $(BUILD)/model/tt --out doc/plots/phase_noise.png

# ---- PFD reset pulse, arbiter offset and REFOK with FB leading at one corner
.PHONY: pfd sarb lockwin
pfd sarb lockwin: setup
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# ---- loaded oscillator at one corner, the kit's svaricap over temperature, tuning plot
.PHONY: osc svaricap osc-curves tuning-plot
osc: setup
	signoff sim signoff/pll.toml osc --corner $(CORNER)

svaricap: setup
	$(PYTHON) benches/blocks/svaricap.py --dir $(BUILD)/svaricap

osc-curves: setup
	for corner in tt slow fast; do \
	    $(PYTHON) benches/osc.py --sweep --corner $$corner --dir $(BUILD)/osc/$$corner || exit 1; \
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

# ---- leakage and in-loop offset at every corner
leak offset: setup
	signoff sim signoff/pll.toml $@ --corner tt,slow,fast -j 1

# ---- block benches at the corner crossings, once before the corners close
crossings: setup
	$(PYTHON) benches/crossings.py --dir $(BUILD)/crossings --output doc/crossings.rst \
	    --jobs $(JOBS)

# ---- solver convergence of the trim's zero and the static error, tt
convergence: setup
	$(PYTHON) benches/convergence.py --dir $(BUILD)/convergence

clean:
	rm -rf $(BUILD)
