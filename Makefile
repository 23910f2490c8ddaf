PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
OUT ?= build
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))
export PDK_ROOT ?= /opt/pdk
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1
RUN ?= cell bench of signoff run signoff/botrell.toml, $(shell git rev-parse --short HEAD 2>/dev/null)
COLUMN_RUN ?= column bench at tt of signoff run signoff/botrell.toml, $(shell git rev-parse --short HEAD 2>/dev/null)
PATTERN_RUN ?= pattern bench at tt of signoff run signoff/botrell.toml, $(shell git rev-parse --short HEAD 2>/dev/null)

.PHONY: setup views test signoff check-datasheets check-pattern check-tvgen pictures clean

# bash for the time keyword: each timed step prints its wall and processor time (doc/ci.rst)
SHELL := /bin/bash
timed = TIMEFORMAT="time: $(1): %R s wall, %U s user, %S s system"; time

# pip asks rustc for its version, and the machine's rustup would then write its settings under HOME
PIP_RUN := RUSTUP_HOME=$(CURDIR)/$(VENV)/rustup

# third-party packages only: botrell runs from src/ of the tree that make starts in
$(VENV)/.ready: pyproject.toml
	$(PIP_RUN) $(PYTHON) -m venv $(VENV)
	$(PY) -m botrell.requirements pyproject.toml test > $(VENV)/requirements.txt
	$(PIP_RUN) $(PY) -m pip install --quiet -r $(VENV)/requirements.txt
	touch $@

setup: $(VENV)/.ready

ARRAYS ?= 8 16

views: $(VENV)/.ready
	$(PY) -m botrell views --out $(OUT)
	for size in $(ARRAYS); do $(PY) -m botrell compile --rows $$size --cols $$size --out $(OUT) || exit 1; done

test: views
	$(call timed,unit tests) $(PY) -m pytest -q
	$(call timed,tap check) $(PY) -m botrell.checks.tap $(OUT)/gds/brl_strap.gds brl_strap cells/brl_strap.spice
	$(call timed,guard ring brl_tvgen) $(PY) -m botrell.checks.guard_ring $(OUT)/gds/brl_tvgen.gds brl_tvgen
	for size in $(ARRAYS); do $(call timed,guard ring brl_array$$size) $(PY) -m botrell.checks.guard_ring $(OUT)/gds/brl_array$$size.gds brl_array$$size || exit 1; done
	for size in $(ARRAYS); do $(call timed,kit lvs brl_array$$size) $(PY) -m botrell.checks.kit_lvs $(OUT)/gds/brl_array$$size.gds $(OUT)/spice/brl_array$$size.spice --out $(OUT)/kit_lvs || exit 1; done

signoff: views
	signoff run signoff/botrell.toml
	$(MAKE) check-datasheets check-pattern check-tvgen

# after a sign-off run: the datasheets' tables against its figures and the compiled arrays
check-datasheets: $(VENV)/.ready
	$(PY) -m botrell.checks.datasheet --run build/signoff/botrell --views $(OUT)

# after a sign-off run: one read and the bitline step of the pattern bench against the column bench, every corner
check-pattern: $(VENV)/.ready
	$(PY) -m botrell.checks.pattern_column --run build/signoff/botrell

# after a sign-off run: one code of each mode of the generator's block bench against the hand calculation
check-tvgen: $(VENV)/.ready
	$(PY) -m botrell.checks.tvgen_hand --run build/signoff/botrell

clean:
	rm -rf $(OUT)

$(VENV)/.plot: $(VENV)/.ready
	$(PY) -m botrell.requirements pyproject.toml plot | $(PIP_RUN) $(PY) -m pip install --quiet -r /dev/stdin
	touch $@

# the cell plots and the waveforms come from the bench runs of the last make signoff
pictures: views $(VENV)/.plot
	$(PY) -m botrell.render $(OUT)/gds/brl_bitcell.gds brl_bitcell doc/bitcell.png --width 300
	$(PY) -m botrell.render $(OUT)/gds/brl_strap.gds brl_strap doc/strap.png --width 350
	$(PY) -m botrell.render $(OUT)/gds/brl_dummy.gds brl_dummy doc/dummy.png --width 300
	$(PY) -m botrell.render $(OUT)/gds/brl_vtswitch.gds brl_vtswitch doc/vtswitch.png --width 220
	$(PY) -m botrell.render $(OUT)/gds/brl_precharge.gds brl_precharge doc/precharge.png --width 300
	$(PY) -m botrell.render $(OUT)/gds/brl_equaliser.gds brl_equaliser doc/equaliser.png --width 260
	$(PY) -m botrell.render $(OUT)/gds/brl_tvgen.gds brl_tvgen doc/tvgen.png --width 500 --no-text
	$(PY) -m botrell.render $(OUT)/gds/brl_array8.gds brl_array8 doc/array8.png --width 500 --no-text
	$(PY) -m botrell.characterize.plots $(OUT)/signoff/botrell/spec/cell --out doc --label "$(RUN)"
	$(PY) -m botrell.characterize.waves $(OUT)/signoff/botrell/spec/column/tt doc/column_read.png --label "$(COLUMN_RUN)"
	$(PY) -m botrell.characterize.waves $(OUT)/signoff/botrell/spec/pattern/tt doc/pattern_waves.png --bench pattern --label "$(PATTERN_RUN)"
