PYTHON ?= .venv/bin/python
ICWEAR ?= $(PYTHON) -m icwear
PROFILE ?= tests/cases/eol.toml
BASE ?= typ_1p20V_25C
CELLS ?= sg13g2_inv_1,sg13g2_nor2b_1
CI_CELLS = sg13g2_inv_1,sg13g2_nor2b_1,sg13g2_buf_8
OUT ?= build/eol
JOBS ?= $(shell nproc --all)

CORNERS = $(BASE) eol_$(BASE)
LIBRARIES = $(foreach corner,$(CORNERS),$(OUT)/liberty/$(corner).lib)
SOURCES = $(shell find icwear -name '*.py' -o -name '*.j2')

.PHONY: eol ci test clean FORCE

eol: $(LIBRARIES)

ci:
	$(MAKE) eol CELLS=$(CI_CELLS)

# rewritten only when the cell list or the corner changes, so that the stamp below follows them
$(OUT)/.cells: FORCE
	@mkdir -p $(OUT)
	@echo '$(CELLS) $(BASE)' | cmp -s - $@ || echo '$(CELLS) $(BASE)' > $@

$(OUT)/.aged: $(PROFILE) $(SOURCES) $(OUT)/.cells
	$(ICWEAR) age --cells $(CELLS) --profile $(PROFILE) --corner $(BASE) --out $(OUT) --jobs $(JOBS)
	touch $@

$(OUT)/liberty/%.lib: $(OUT)/.aged
	$(ICWEAR) merge $@ --manifest $(OUT)/liberty/$*/manifest.txt

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
