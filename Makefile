# raisecapclock

CONFIG  := signoff/raisecapclock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV    := .venv
PYTHON  := $(VENV)/bin/python

.PHONY: all check osc loop table bringup cost blocks crossings plots model-params model-example plate-presets clean

# main job: oscillator and loop at tt, then the results table
all: osc loop table

# signoff sim exits non-zero while a row of the bench is not built (model_agreement), so the table step
# checks that every figure it shows was printed.
osc: $(VENV)/ok
	-signoff sim $(CONFIG) osc --corner tt

loop: $(VENV)/ok
	-signoff sim $(CONFIG) loop --corner tt

table: $(VENV)/ok
	$(PYTHON) bench/results.py

# tests, then the whole sign-off of each configuration
check: $(VENV)/ok
	$(PYTHON) -m pytest -q tests
	@echo "pending (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# behavioural stand-ins swapped for transistors one at a time
bringup: $(VENV)/ok
	$(PYTHON) bench/bringup.py

# cost per time point of the oscillator and dividers
cost: $(VENV)/ok
	$(PYTHON) bench/cost.py tt

# shortest deck of each block at the crossings of process, supply and temperature
CROSSING_DECKS := bias_start pfd_reset pfd_flags pump_dc filter_res dcctl_trip dcctl_slow vco_start vco_pd div_start outbuf_escape
CROSSINGS      := ss/high,1.71,-40 ff/low,1.71,125 ss/low,1.71,125 ff/high,1.89,-40

crossings:
	@mkdir -p build
	@for deck in $(CROSSING_DECKS); do for crossing in $(CROSSINGS); do \
	  set -- $$(echo $$crossing | tr , ' '); \
	  bench/run_block.sh bench/blocks/$$deck.sp $$1 --vdd $$2 --temp $$3 || echo "crossings: $$deck failed at $$crossing"; \
	done; done 2>&1 | tee build/crossings.log

# every block deck at tt
blocks:
	@for deck in bench/blocks/*.sp; do bench/run_block.sh $$deck tt || exit 1; done

plots: $(VENV)/ok
	$(PYTHON) bench/plots.py

# real-number model: parameter sets and the hand-driven lock example
MODEL_DIR ?= model
CORNER    ?= tt
HOLD_US   ?= 1000

model-params:
	python3 python/rcc/model_params.py $(MODEL_DIR)/params/blocks.json --out $(MODEL_DIR)/params

model-example:
	python3 $(MODEL_DIR)/run_example.py --model-dir $(MODEL_DIR) --corner $(CORNER) --hold-us $(HOLD_US)

# loop bench's plate levels at each corner, from runs that settle them from the operating point
PRESET_CORNERS := tt slow fast

plate-presets: $(VENV)/ok
	@for corner in $(PRESET_CORNERS); do \
	  $(PYTHON) bench/loop.py --corner $$corner --presets-only --no-presets --folder build/presets/$$corner \
	    > build/presets-$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) bench/plate_presets.py $(foreach corner,$(PRESET_CORNERS),build/presets/$(corner))

$(VENV)/ok: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
