PYTHON ?= .venv/bin/python
ICWEAR ?= $(PYTHON) -m icwear
PROFILE ?= tests/cases/eol.toml
BASE ?= typ_1p20V_25C
CELLS ?= sg13g2_inv_1,sg13g2_nor2b_1
OUT ?= build/eol
JOBS ?= $(shell nproc --all)

CORNERS = $(BASE) eol_$(BASE)
LIBRARIES = $(foreach corner,$(CORNERS),$(OUT)/liberty/$(corner).lib)

.PHONY: eol ci test clean

eol: $(LIBRARIES)

ci: eol

$(OUT)/.aged: $(PROFILE)
	$(ICWEAR) age --cells $(CELLS) --profile $(PROFILE) --corner $(BASE) --out $(OUT) --jobs $(JOBS)
	touch $@

$(OUT)/liberty/%.lib: $(OUT)/.aged
	$(PYTHON) -m icwear.liberty.merge $@ $(sort $(wildcard $(OUT)/liberty/$*/*.lib))

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
