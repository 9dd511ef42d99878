VENV = .venv
PYTHON ?= $(VENV)/bin/python
ICWEAR ?= $(PYTHON) -m icwear
PROFILE ?= tests/cases/eol.toml
BASE ?= typ_1p20V_25C
CI_CELLS = sg13g2_inv_1,sg13g2_nor2b_1,sg13g2_buf_8,sg13g2_xnor2_1,sg13g2_a221oi_1,sg13g2_ebufn_2
CELLS ?= $(CI_CELLS)
OUT ?= build/eol
JOBS ?= $(shell nproc)
CHECKS = playback paths mapping disable

CORNERS = $(BASE) eol_$(BASE)
LIBRARIES = $(foreach corner,$(CORNERS),$(OUT)/liberty/$(corner).lib)
SOURCES = $(shell find icwear -name '*.py' -o -name '*.j2')

.PHONY: eol ci checks $(CHECKS) vth mc test venv clean FORCE

eol: $(LIBRARIES) $(OUT)/report/histograms.md

# python environment, made again when pyproject.toml changes
venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3.13 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e ".[test]"
	touch $@

# the checks keep going past a miss, so that every gate reports; each one's output is printed whole as it ends
ci:
	$(MAKE) eol CELLS=$(CI_CELLS)
	$(MAKE) --output-sync=target --keep-going checks CELLS=$(CI_CELLS)

# rewritten only when one of these settings changes, so that the stamp below follows them
INPUTS = $(CELLS) $(BASE) $(abspath $(PROFILE)) $(PDK_ROOT)
$(OUT)/.inputs: FORCE
	@mkdir -p $(OUT)
	@echo '$(INPUTS)' | cmp -s - $@ || echo '$(INPUTS)' > $@

$(OUT)/.aged: $(PROFILE) $(SOURCES) $(OUT)/.inputs | $(VENV)/.installed
	$(ICWEAR) age --cells $(CELLS) --profile $(PROFILE) --corner $(BASE) --out $(OUT) --jobs $(JOBS)
	touch $@

# the manifest is written by icwear age, and a run of icwear age outside make also renews the merge;
# it is precious because make deletes a file that only a pattern rule names once the merge is done
.PRECIOUS: $(OUT)/liberty/%/manifest.txt
$(OUT)/liberty/%/manifest.txt: $(OUT)/.aged ;

$(OUT)/liberty/%.lib: $(OUT)/.aged $(OUT)/liberty/%/manifest.txt | $(VENV)/.installed
	$(ICWEAR) merge $@ --manifest $(OUT)/liberty/$*/manifest.txt

# fresh tables against the kit's, with the side-state runs that show where the kit lies below a state
$(OUT)/report/histograms.md: $(OUT)/liberty/$(BASE).lib | $(VENV)/.installed
	$(ICWEAR) histograms --library $< --corner $(BASE) --out $(OUT)/report --states $(OUT)/report/states_$(BASE).json

# derate playback against direct aged runs, the timed chain against ngspice, the mapping of synth/ with its
# longest path against ngspice, and the disable arcs against a second simulation; each runs in its own process
# and run folder, so make -j runs them side by side
checks: $(CHECKS)
$(CHECKS): $(LIBRARIES) | $(VENV)/.installed
	$(PYTHON) -m icwear.$@ --out $(OUT) --corner $(BASE)

# threshold study, the sign-off bench vth
VTH_SIZES = 620n/180n,1240n/180n,2480n/180n,620n/360n,1240n/360n,2480n/360n
VTH_OUT ?= build/vth
vth: | $(VENV)/.installed
	$(ICWEAR) vth --device sg13_lv_pmos --sizes $(VTH_SIZES) --profile $(PROFILE) --out $(VTH_OUT)

# variability study, the sign-off bench mc
MC_OUT ?= build/mc
mc: | $(VENV)/.installed
	$(ICWEAR) mc --device sg13_lv_pmos --sizes $(VTH_SIZES) --profile $(PROFILE) --samples 100 --seed 7 --out $(MC_OUT)

test: | $(VENV)/.installed
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
