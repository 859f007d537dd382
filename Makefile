PYTHON ?= python3
KLAYOUT ?= klayout
SIZES ?= design/sizes.toml
BUILD ?= build

export PDK ?= ihp-sg13g2
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

LAYOUTS = bitcell bitcell_2x2 sense_amp

.PHONY: all netlists layouts test check demo model guard-ring signoff lock clean

all: netlists layouts

netlists:
	$(PYTHON) -m samsize.cli render --sizes $(SIZES) --build $(BUILD)

layouts: $(LAYOUTS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py layout/common.py $(SIZES) FORCE
	@mkdir -p $(BUILD)/gds
	$(KLAYOUT) -zz -rd sizes=$(SIZES) -rd out=$@ -r $<

FORCE:

# python packages, installed once per build folder
$(BUILD)/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet .
	@mkdir -p $(BUILD) && touch $@

test check: $(BUILD)/.installed
	$(PYTHON) -m pytest -q tests

demo: $(BUILD)/.installed
	$(PYTHON) -m samsize.cli demo --sizes $(SIZES) --build $(BUILD)

# the project's own rule: the input pair inside a closed substrate-tie ring
guard-ring: $(BUILD)/gds/sense_amp.gds
	$(PYTHON) layout/rules/guard_ring.py $(BUILD)/gds/sense_amp.gds

model: $(BUILD)/.installed
	$(PYTHON) -m samsize.cli model --sizes $(SIZES) --build $(BUILD)

signoff: all
	signoff run signoff/slice.toml

# refresh the locked specification from the shared folder
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
