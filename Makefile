PYTHON ?= python3
KLAYOUT ?= klayout
SIZES ?= design/sizes.toml
BUILD ?= build

export PDK ?= ihp-sg13g2
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# the generators import the layout and samsize packages of this checkout
export KLAYOUT_PYTHONPATH := $(CURDIR)

LAYOUTS = bitcell bitcell_2x2 sense_amp

.PHONY: all netlists layouts test check demo model optimise guard-ring signoff lock clean

all: netlists layouts

netlists:
	$(PYTHON) -m samsize.cli render --sizes $(SIZES) --build $(BUILD)

layouts: $(LAYOUTS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py layout/common.py $(SIZES) FORCE
	@mkdir -p $(BUILD)/gds
	$(KLAYOUT) -zz -rd sizes=$(SIZES) -rd out=$@ -r $<

FORCE:

# python packages, installed once per build folder; editable, so that the installed package is this checkout
$(BUILD)/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e .
	@mkdir -p $(BUILD) && touch $@

test check: $(BUILD)/.installed
	$(PYTHON) -m pytest -q tests

# the main job on its embedded default: hand model, a short search at tt, butterfly, and the re-run last, so that
# its line of the rows met and missed ends the output
# nothing is installed here, because a copy installed into the first python3 on PATH would shadow an edited checkout
DEMO = $(BUILD)/demo
demo:
	@$(PYTHON) -c "import jinja2, numpy, scipy, matplotlib, optuna, klayout.db" 2>/dev/null || { \
		echo "make demo: $(PYTHON) lacks the project's Python packages;" \
			"install them as the README's Fresh machine section says" >&2; \
		exit 2; }
	$(PYTHON) -m samsize.cli model --sizes $(SIZES) --build $(BUILD)
	rm -rf $(DEMO)/optimise
	$(PYTHON) -m samsize.cli optimise --trials 2 --batch 2 --seed 1 --name demo --corners tt \
		--start $(BUILD)/model/start.toml --sizes $(SIZES) --studies $(DEMO)/optimise --runs $(DEMO)
	$(PYTHON) -m samsize.cli demo --sizes $(DEMO)/optimise/demo/best.toml --build $(DEMO)/netlists
	$(PYTHON) -m samsize.cli rerun $(DEMO)/optimise/demo/best.toml --name demo --corners tt \
		--optimiser $(DEMO)/optimise/demo/best.json --folder $(DEMO)/rerun --runs $(DEMO) || [ $$? -eq 1 ]

# the default search: TPE and the random sampler, each for the same trials and seed
OPTIMISE_TRIALS ?= 20
OPTIMISE_SEED ?= 20261225
optimise: $(BUILD)/.installed
	$(PYTHON) -m samsize.cli model --sizes $(SIZES) --build $(BUILD)
	$(PYTHON) -m samsize.cli optimise --trials $(OPTIMISE_TRIALS) --seed $(OPTIMISE_SEED) --name default --random \
		--start $(BUILD)/model/start.toml --sizes $(SIZES)

# the project's own rule: the input pair inside a closed substrate-tie ring
guard-ring: $(BUILD)/gds/sense_amp.gds
	$(PYTHON) -m layout.rules.guard_ring $(BUILD)/gds/sense_amp.gds

model: $(BUILD)/.installed
	$(PYTHON) -m samsize.cli model --sizes $(SIZES) --build $(BUILD)

signoff: all
	signoff run signoff/slice.toml

# refresh the locked specification from the shared folder
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
