# zapduo: make            simulate the whole LNA at typical in both modes (gain, S11, NF, phase)
#         make test       the project's tests, then signoff run on each configuration in signoff/
#         make tables     regenerate the gm/ID tables (tables/gmid.py)
#         make blocks     run each block's own bench at typical (benches/blocks/)
#         make layout     draw the input pair's layout (layout/lna_pair.py -> build/gds/lna_pair.gds)
#         make crossings  outside CI: the shortest benches at the crossings (crossings/crossings.toml),
#                         ring and tran at the worst, and the table doc/crossings.md

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS  := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all typical test pytest signoff tables blocks crossings venv layout clean

all: typical

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.done

# The main job: the benches that hold the SE and DIFF gain, S11, NF and phase, at tt.
typical: venv
	@for b in ac_se ac_diff noise_se balance; do \
	  signoff sim signoff/zapduo.toml $$b --corner tt || exit 1; \
	done

pytest: venv
	$(PY) -m pytest -q tests

# The drawn blocks' GDS (signoff builds nothing; build/ is never committed).
layout: venv
	$(PY) layout/lna_pair.py build/gds/lna_pair.gds

signoff: venv layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: pytest signoff

tables: venv
	$(PY) tables/gmid.py

blocks:
	@for b in $(BLOCKS); do \
	  mkdir -p build/blocks/$$b && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/$$b/ && \
	  (cd build/blocks/$$b && ngspice -b ../../../benches/blocks/$$b.sp > $$b.log 2>&1) || { echo "$$b failed: build/blocks/$$b/$$b.log"; exit 1; }; \
	  echo "== $$b"; grep -E '^[A-Za-z_0-9]+ = ' build/blocks/$$b/$$b.log; \
	done

# Two runs at a time, one core each (crossings/run.sh); crossings/table.py lists the runs, picks
# the crossings with the least margin on NF and on Sdd11 for ring and tran, and writes the table
# (it exits non-zero, after writing it, if any run or figure failed).
crossings: venv layout
	@rm -rf build/crossings
	@$(PY) crossings/table.py runs | xargs -P 2 -L 1 crossings/run.sh
	@$(PY) crossings/table.py worst | xargs -P 2 -L 1 crossings/run.sh
	$(PY) crossings/table.py write

clean:
	rm -rf build
