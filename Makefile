# zapduo: make runs the typical benches; README lists the targets

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS  := bias_tb core_tb follower_tb
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all typical test pytest signoff tables blocks crossings venv layout clean chars sweeps twotone compare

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
	$(PY) layout/lna_cascode.py build/gds/lna_cascode.gds
	$(PY) layout/lna_load.py build/gds/lna_load.gds
	$(PY) layout/lna_follower.py build/gds/lna_follower.gds
	$(PY) layout/lna_bias.py build/gds/lna_bias.gds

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

# The model bench at every locked corner, two at a time, one core each; its characterisations
# (build/model/CORNER/spec/model/CORNER/char.json) feed the records below.
CORNERS := $(shell $(PYTHON) -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("signoff/zapduo.limits.toml", "rb"))["corner"]))')
MODEL_RUNS := build/model

chars: venv layout
	@mkdir -p $(MODEL_RUNS)
	@echo $(CORNERS) | tr ' ' '\n' | xargs -P 2 -I{} sh -c \
	  'rm -rf $(MODEL_RUNS)/{} && ZAPDUO_TWO_TONE=1 signoff sim signoff/zapduo.toml model --corner {} -j 1 --out $(MODEL_RUNS)/{} > $(MODEL_RUNS)/{}.log 2>&1 \
	   && grep -E "gain_err_db|model_gain_db|tran_gain_db" $(MODEL_RUNS)/{}.log | sed "s/^/{}: /" \
	   || { echo "model bench failed at {}: $(MODEL_RUNS)/{}.log"; exit 1; }'

sweeps: chars
	$(PY) model/records.py sweeps $(MODEL_RUNS)

# The transistors' iip3 bench at tt, at its own -25 dBm a tone and at -35 dBm (vtone 11.26 mV),
# one run each, side by side.
twotone: chars
	@rm -rf $(MODEL_RUNS)/iip3_tt $(MODEL_RUNS)/iip3_tt_35
	@printf '%s\n' "iip3_tt" "iip3_tt_35 --at vtone=11.26m" | xargs -P 2 -L 1 sh -c \
	  'signoff sim signoff/zapduo.toml iip3 --corner tt -j 1 --out $(MODEL_RUNS)/$$0 "$$@" > $(MODEL_RUNS)/$$0.log 2>&1 \
	   || { echo "iip3 bench failed: $(MODEL_RUNS)/$$0.log"; exit 1; }'
	$(PY) model/records.py twotone $(MODEL_RUNS)

compare: chars
	$(PY) model/records.py compare $(MODEL_RUNS)

# settle bench at the five corners, three at a time, then doc/settle.md and doc/img/settle.png
SETTLE_RUNS := build/settle
.PHONY: settle
settle: venv layout cosim
	@mkdir -p $(SETTLE_RUNS)
	@echo $(CORNERS) | tr ' ' '\n' | xargs -P 3 -I{} sh -c \
	  'rm -rf $(SETTLE_RUNS)/{} && signoff sim signoff/zapduo.toml settle --corner {} -j 1 --out $(SETTLE_RUNS)/{} > $(SETTLE_RUNS)/{}.log 2>&1 \
	   || echo "settle bench failed at {}: $(SETTLE_RUNS)/{}.log"'
	$(PY) doc/settle.py $(SETTLE_RUNS)

# iip3 in low gain (and in high gain, the iip3 row's run, for comparison) and the four compression
# staircases at tt, three at a time, one core each, then doc/linearity.md (doc/linearity.py, which
# exits non-zero, after writing it, if any run or figure failed)
LINEARITY_RUNS := build/linearity
.PHONY: linearity
linearity: venv layout
	@rm -rf $(LINEARITY_RUNS) && mkdir -p $(LINEARITY_RUNS)
	@$(PY) doc/linearity.py runs | xargs -P 3 -L 1 sh -c \
	  'n=$$0 b=$$1; shift; s=$$(date +%s); \
	   signoff sim signoff/zapduo.toml $$b --corner tt -j 1 --out $(LINEARITY_RUNS)/$$n "$$@" > $(LINEARITY_RUNS)/$$n.log 2>&1; \
	   rc=$$?; echo "$$rc $$s $$(date +%s)" > $(LINEARITY_RUNS)/$$n.rc; \
	   [ $$rc -eq 0 ] || echo "$$b failed for $$n: $(LINEARITY_RUNS)/$$n.log"'
	$(PY) doc/linearity.py write $(LINEARITY_RUNS)

# The datasheet from a signoff run (DATASHEET_RUN, default build/signoff/zapduo; the lna_pair run
# beside it) and, where they exist, the model's characterisations (build/model, make chars) and
# records: the curves (doc/plots.py), the model against the transistors (doc/plot_model.py), the
# serial port's timing diagram from Icarus (doc/timing.py), then the generated blocks of
# doc/datasheet.md and the Touchstone files in build/datasheet/ (doc/datasheet.py).
DATASHEET_RUN ?= build/signoff/zapduo
.PHONY: datasheet

datasheet: venv
	$(PY) doc/plots.py $(DATASHEET_RUN)
	$(PY) doc/plot_model.py $(DATASHEET_RUN) $(or $(MODEL_RUNS),build/model)
	$(PY) doc/timing.py
	$(PY) doc/datasheet.py $(DATASHEET_RUN) $(or $(MODEL_RUNS),build/model)

# control logic: benches, flow, d_cosim build
.PHONY: logic flow cosim
logic:
	@mkdir -p build/logic
	@rtl/run_bench.sh all > build/logic/bench.log || { cat build/logic/bench.log; exit 1; }
	@cat build/logic/bench.log
	@! grep -Eq '^(failures|unknown_outputs) = [1-9]' build/logic/bench.log

flow:
	flow/run.sh

COSIM_VVP := build/cosim/zapduo_ctrl_cosim.vvp
cosim: $(COSIM_VVP)
$(COSIM_VVP): rtl/zapduo_ctrl.sv rtl/tb/zapduo_ctrl_cosim.sv
	@command -v iverilog >/dev/null || { echo "missing tool: iverilog"; exit 1; }
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^
signoff: cosim
crossings: cosim

clean:
	rm -rf build
