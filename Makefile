# zapduo: make            simulate the whole LNA at typical in both modes (gain, S11, NF, phase)
#         make test       the project's tests, then signoff run on each configuration in signoff/
#         make tables     regenerate the gm/ID tables (tables/gmid.py)
#         make blocks     run each block's own bench at typical (benches/blocks/)

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS  := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all typical test pytest signoff tables blocks venv clean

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

signoff: venv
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

clean:
	rm -rf build
