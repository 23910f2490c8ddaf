PYTHON ?= python3
OUT ?= build
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))
export PDK_ROOT ?= /opt/pdk
RUN ?= cell bench of signoff run signoff/botrell.toml, $(shell git rev-parse --short HEAD 2>/dev/null)

.PHONY: setup views test signoff pictures clean

$(OUT)/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p $(OUT) && touch $@

setup: $(OUT)/.setup

ARRAYS ?= 8 16

views: $(OUT)/.setup
	$(PYTHON) -m botrell views --out $(OUT)
	for size in $(ARRAYS); do $(PYTHON) -m botrell compile --rows $$size --cols $$size --out $(OUT) || exit 1; done

test: views
	$(PYTHON) -m pytest -q
	$(PYTHON) -m botrell.checks.tap $(OUT)/gds/brl_strap.gds brl_strap cells/brl_strap.spice

signoff: views
	signoff run signoff/botrell.toml

clean:
	rm -rf $(OUT)

$(OUT)/.plot: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[plot]'
	mkdir -p $(OUT) && touch $@

# the cell plots read the cell bench's runs of the last make signoff
pictures: views $(OUT)/.plot
	$(PYTHON) -m botrell.render $(OUT)/gds/brl_bitcell.gds brl_bitcell doc/bitcell.png --width 300
	$(PYTHON) -m botrell.render $(OUT)/gds/brl_strap.gds brl_strap doc/strap.png --width 350
	$(PYTHON) -m botrell.render $(OUT)/gds/brl_dummy.gds brl_dummy doc/dummy.png --width 300
	$(PYTHON) -m botrell.render $(OUT)/gds/brl_array8.gds brl_array8 doc/array8.png --width 500 --no-text
	$(PYTHON) -m botrell.characterize.plots $(OUT)/signoff/botrell/spec/cell --out doc --label "$(RUN)"
