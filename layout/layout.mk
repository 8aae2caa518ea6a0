# drawn cells

KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
PDK_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: gds
gds: $(BUILD)/gds/chargepump.gds

$(BUILD)/gds/chargepump.gds: layout/chargepump.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_KLAYOUT) $(KLAYOUT_PYTHON) layout/chargepump.py $@

# Magic's netlist with its parallel fingers merged, for every bench
.PHONY: extract layout-test
extract: $(BUILD)/extracted/chargepump_merged.spice

$(BUILD)/extracted/chargepump_merged.spice: $(BUILD)/gds/chargepump.gds ip/chargepump.spice layout/merge_fingers.py
	signoff extract signoff/chargepump.toml chargepump
	python3 layout/merge_fingers.py $(BUILD)/extracted/chargepump.spice $@

layout-test:
	python3 tests/layout/merge_fingers_test.py
test: layout-test
