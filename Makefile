PYTHON ?= python3
OUT ?= build
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))
export PDK_ROOT ?= /opt/pdk

.PHONY: setup views test signoff pictures clean

$(OUT)/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p $(OUT) && touch $@

setup: $(OUT)/.setup

views: $(OUT)/.setup
	$(PYTHON) -m botrell views --out $(OUT)

test: views
	$(PYTHON) -m pytest -q
	$(PYTHON) -m botrell.checks.tap $(OUT)/gds/brl_strap.gds brl_strap cells/brl_strap.spice

signoff: views
	signoff run signoff/botrell.toml

clean:
	rm -rf $(OUT)

pictures: views
	$(PYTHON) -m botrell.render $(OUT)/gds/brl_bitcell.gds brl_bitcell doc/bitcell.png --width 900
	$(PYTHON) -m botrell.render $(OUT)/gds/brl_strap.gds brl_strap doc/strap.png --width 300
