PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
MAMLOG ?= $(VENV)/bin/mamlog
DESIGN ?= designs/lmv.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: build setup views test lock clean

# every netlist and layout of the design, into build/
build:
	$(MAMLOG) build $(DESIGN) --cells build/cells --gds build/gds

setup:
	test -x $(PYTHON) || $(PYTHON312) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'

# the committed schematics, rewritten after a change of the design
views:
	$(MAMLOG) netlist $(DESIGN) --cells cells

test: build
	$(PYTHON) -m pytest -q -rxX
	signoff run signoff/lmv.toml

# copies the specification's lock into signoff/; CI never calls it
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
