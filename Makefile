export PDK_ROOT ?= /opt/pdk

# set the kit here instead of taking it from the environment, where PDK
# often names another project's kit; make PDK=NAME still overrides it
export PDK := ihp-sg13g2

VENV := build/venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

.PHONY: all cells test check-structure clean

all: cells
	signoff run signoff/pixel.toml

cells: $(STAMP)
	$(PY) -m proxel.build

test: $(STAMP)
	$(PY) -m pytest -q tests

check-structure: $(STAMP)
	$(PY) -m proxel.build pixel_shell
	$(PY) -m proxel.checks.structure build/gds/pixel_shell.gds

$(STAMP): pyproject.toml
	rm -rf $(VENV)
	python3.11 -m venv $(VENV)
	$(PY) -m pip install -e .
	touch $@

clean:
	rm -rf build
