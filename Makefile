VENV = .venv
PYTHON ?= $(VENV)/bin/python
ICWEAR ?= $(PYTHON) -m icwear
# the invented profile with NBTI and PBTI, so that every edge of the aged corner ages; tests/cases/eol.toml is the
# NBTI-only case
PROFILE ?= tests/cases/eol_pbti.toml
BASE ?= typ_1p20V_25C
JOBS ?= $(shell nproc)
CHECKS = playback paths mapping disable

# cells and corners of the two builds; the CI sample's slow and fast pairs hold the smaller set, chosen by cost
REQUEST_CELLS = sg13g2_a221oi_1,sg13g2_mux4_1,sg13g2_xnor2_1,sg13g2_ebufn_2,sg13g2_buf_8,sg13g2_nor2b_1
RELEASE_CELLS = sg13g2_inv_1,$(REQUEST_CELLS)
CI_CELLS = sg13g2_inv_1,sg13g2_nor2b_1,sg13g2_buf_8,sg13g2_xnor2_1,sg13g2_a221oi_1,sg13g2_ebufn_2
CI_SMALL_CELLS = sg13g2_inv_1,sg13g2_nor2b_1,sg13g2_buf_8,sg13g2_xnor2_1
RELEASE_BASES = typ_1p20V_25C slow_1p08V_125C typ_1p50V_25C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C
CI_SMALL_BASES = slow_1p08V_125C fast_1p32V_m40C
CELLS ?= $(CI_CELLS)
OUT ?= build/eol
BASES ?= $(BASE)

# the release runs two corner pairs side by side (make -j2), each on half of the cores
RELEASE_OUT = build/release
RELEASE_JOBS ?= $(shell echo $$(( ($(JOBS) + 1) / 2 )))
RUN ?= make release-signoff of commit $(shell git rev-parse --short HEAD 2>/dev/null)

CORNERS = $(BASE) eol_$(BASE)
LIBRARIES = $(foreach corner,$(CORNERS),$(OUT)/liberty/$(corner).lib)
SOURCES = $(shell find icwear -name '*.py' -o -name '*.j2')

.PHONY: eol pair ci checks vth mc test venv release release-signoff clean FORCE

eol: pair

# one corner pair of one build: both merged libraries and the histograms of the fresh corner
pair: $(LIBRARIES) $(OUT)/report/$(BASE)/histograms.md

# python environment, made again when pyproject.toml changes
venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3.13 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e ".[test]"
	touch $@

# the checks keep going past a miss, so that every gate reports; each one's output is printed whole as it ends
ci:
	$(MAKE) pair BASE=typ_1p20V_25C CELLS=$(CI_CELLS)
	$(foreach base,$(CI_SMALL_BASES),$(MAKE) pair BASE=$(base) CELLS=$(CI_SMALL_CELLS) &&) true
	$(MAKE) --output-sync=target --keep-going checks BASES="typ_1p20V_25C $(CI_SMALL_BASES)"

# rewritten only when one of these settings changes, so that the stamp below follows them
INPUTS = $(CELLS) $(BASE) $(abspath $(PROFILE)) $(PDK_ROOT)
$(OUT)/.inputs_$(BASE): FORCE
	@mkdir -p $(OUT)
	@echo '$(INPUTS)' | cmp -s - $@ || echo '$(INPUTS)' > $@

$(OUT)/.aged_$(BASE): $(PROFILE) $(SOURCES) $(OUT)/.inputs_$(BASE) | $(VENV)/.installed
	$(ICWEAR) age --cells $(CELLS) --profile $(PROFILE) --corner $(BASE) --out $(OUT) --jobs $(JOBS)
	touch $@

# the manifest is written by icwear age, and a run of icwear age outside make also renews the merge;
# it is precious because make deletes a file that only a pattern rule names once the merge is done
.PRECIOUS: $(OUT)/liberty/%/manifest.txt
$(OUT)/liberty/%/manifest.txt: $(OUT)/.aged_$(BASE) ;

$(OUT)/liberty/%.lib: $(OUT)/.aged_$(BASE) $(OUT)/liberty/%/manifest.txt | $(VENV)/.installed
	$(ICWEAR) merge $@ --manifest $(OUT)/liberty/$*/manifest.txt

# fresh tables against the kit's of the same corner, with the side-state runs that show where the kit lies below
# a state
$(OUT)/report/$(BASE)/histograms.md: $(OUT)/liberty/$(BASE).lib | $(VENV)/.installed
	$(ICWEAR) histograms --library $< --corner $(BASE) --out $(OUT)/report/$(BASE) \
	  --states $(OUT)/report/states_$(BASE).json

# derate playback against direct aged runs, the timed chain against ngspice, the mapping of synth/ with its
# longest path against ngspice, and the disable arcs against a second simulation, at every base corner of BASES;
# each runs in its own process and run folder on the libraries already built, so make -j runs them side by side
CHECK_RUNS = $(foreach base,$(BASES),$(foreach check,$(CHECKS),$(check).$(base)))
.PHONY: $(CHECK_RUNS)
checks: $(CHECK_RUNS)
$(CHECK_RUNS): | $(VENV)/.installed
	$(PYTHON) -m icwear.$(basename $@) --out $(OUT) --corner $(patsubst .%,%,$(suffix $@))

# release: every cell of the request and sg13g2_inv_1 at every landed corner pair, one restartable target a pair
# on one point cache, then the gates on every pair
RELEASE_PAIRS = $(foreach base,$(RELEASE_BASES),release-pair.$(base))
.PHONY: $(RELEASE_PAIRS)
release: $(RELEASE_PAIRS)
	$(MAKE) --output-sync=target --keep-going checks OUT=$(RELEASE_OUT) BASES="$(RELEASE_BASES)"
	$(PYTHON) -m icwear.release digest --out $(RELEASE_OUT) $(RELEASE_BASES)

$(RELEASE_PAIRS): | $(VENV)/.installed
	$(MAKE) pair OUT=$(RELEASE_OUT) BASE=$(patsubst .%,%,$(suffix $@)) CELLS=$(RELEASE_CELLS) JOBS=$(RELEASE_JOBS)

# the release sign-off starts only on libraries that one set of inputs made, and its report names the rows that
# keep the release from being cut; given with release, it waits for it
release-signoff: | $(VENV)/.installed $(filter release,$(MAKECMDGOALS))
	$(PYTHON) -m icwear.release digest --out $(RELEASE_OUT) $(RELEASE_BASES)
	$(PYTHON) -m icwear.pending signoff/pending --variant release $(RELEASE_OUT)/missed/*.txt
	signoff run signoff/icwear.toml -D build=release --release > $(RELEASE_OUT)/signoff.txt 2>&1; \
	  status=$$?; cat $(RELEASE_OUT)/signoff.txt; \
	  $(PYTHON) -m icwear.release report --out $(RELEASE_OUT) --signoff $(RELEASE_OUT)/signoff.txt \
	    --report build/signoff/icwear-release/report.json --to reports/release.md --run "$(RUN)" \
	    $(RELEASE_BASES) && exit $$status

# threshold study, the sign-off benches vth and, with DEVICE=sg13_lv_nmos, vth_nmos; the hv devices take sizes
# from L = 450n, the kit's minimum for the hv NMOS, and a profile with hv laws (PROFILE=tests/cases/eol_hv.toml)
DEVICE ?= sg13_lv_pmos
LV_SIZES = 620n/180n,1240n/180n,2480n/180n,620n/360n,1240n/360n,2480n/360n
HV_SIZES = 600n/450n,1200n/450n,2400n/450n,600n/900n,1200n/900n,2400n/900n
VTH_SIZES = $(if $(filter sg13_hv_%,$(DEVICE)),$(HV_SIZES),$(LV_SIZES))
VTH_OUT ?= build/vth
vth: | $(VENV)/.installed
	$(ICWEAR) vth --device $(DEVICE) --sizes $(VTH_SIZES) --profile $(PROFILE) --out $(VTH_OUT)

# variability study, the sign-off benches mc and, with DEVICE=sg13_lv_nmos, mc_nmos; the hv devices as for vth
MC_OUT ?= build/mc
mc: | $(VENV)/.installed
	$(ICWEAR) mc --device $(DEVICE) --sizes $(VTH_SIZES) --profile $(PROFILE) --samples 100 --seed 7 --out $(MC_OUT)

test: | $(VENV)/.installed
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
