PYTHON ?= python3
OUT ?= build
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))
export PDK_ROOT ?= /opt/pdk

.PHONY: setup views test signoff clean

$(OUT)/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p $(OUT) && touch $@

setup: $(OUT)/.setup

views: $(OUT)/.setup
	$(PYTHON) -m botrell views --out $(OUT)

test: $(OUT)/.setup
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/botrell.toml

clean:
	rm -rf $(OUT)
