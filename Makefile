PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
MAMLOG ?= $(VENV)/bin/mamlog
DESIGN ?= designs/lmv.toml
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
# one thread a process: numpy's BLAS would otherwise take every core from the ngspice runs
export OMP_NUM_THREADS = 1
export OPENBLAS_NUM_THREADS = 1

# sizings at the edges of the floorplans, each signed off for drc and lvs by make edges
EDGES = least most long edge jog large small varied one hundred apart fixed nofixed

.PHONY: build setup views fits commutation size test edges lock clean

# the GP's sized instance over the fits and the frozen commutation factor, with its predictions and the
# optuna cross-check
size:
	$(MAMLOG) size --base designs/hand.toml --out $(DESIGN) --report build/size/predictions.md --cross-check 1000

# every netlist and layout of the design, into build/
build:
	$(MAMLOG) build $(DESIGN) --cells build/cells --gds build/gds

setup:
	test -x $(PYTHON) || $(PYTHON312) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'

# the committed schematics, rewritten after a change of the design
views:
	$(MAMLOG) netlist $(DESIGN) --cells cells

# device sweeps in ngspice and their monomial fits, into models/fits.toml and doc/fits.md
fits:
	$(MAMLOG) fit --sweeps build/fit --jobs $(JOBS)

# the commutation factor of the gain model, fitted over its reference instances into models/commutation.toml
commutation:
	$(MAMLOG) commutation --runs build/commutation --jobs $(JOBS)

# signoff run prints only the pending rows of its own items, so the whole list is printed last
test: build
	$(MAMLOG) check --gds build/gds --cells build/cells
	$(PYTHON) -m pytest -q -rxX
	signoff run signoff/lmv.toml
	$(MAKE) edges
	@echo "signoff/pending:"
	@cat signoff/pending

# each sizing is built into build/edges/NAME and signed off as lmv-NAME
edges: $(EDGES:%=edge-%)

edge-%:
	$(MAMLOG) build tests/cases/layout/$*.toml --cells build/edges/$*/cells --gds build/edges/$*/gds
	$(MAMLOG) check --gds build/edges/$*/gds --cells build/edges/$*/cells
	signoff run signoff/lmv.toml --only drc,lvs -D sizing=-$* -D layouts=build/edges/$*/gds -D schematics=build/edges/$*/cells

# copies the specification's lock into signoff/; CI never calls it
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
