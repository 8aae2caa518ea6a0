# drawn cells

KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
PDK_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: gds layout-png
gds: $(BUILD)/gds/chargepump.gds
layout-png: doc/chargepump_layout.png

$(BUILD)/gds/chargepump.gds: layout/chargepump.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_KLAYOUT) $(KLAYOUT_PYTHON) layout/chargepump.py $@

doc/chargepump_layout.png: $(BUILD)/gds/chargepump.gds layout/plot_layout.py
	KLAYOUT_PATH=$(PDK_KLAYOUT) $(KLAYOUT_PYTHON) layout/plot_layout.py $< $@ 900

# Magic's netlist with its parallel fingers merged, for every bench
.PHONY: extract layout-test
extract: $(BUILD)/extracted/chargepump_merged.spice

$(BUILD)/extracted/chargepump_merged.spice: $(BUILD)/gds/chargepump.gds ip/chargepump.spice layout/merge_fingers.py
	signoff extract -D merged= --out $(BUILD)/extract signoff/chargepump.toml chargepump
	python3 layout/merge_fingers.py $(BUILD)/extracted/chargepump.spice $@

test: layout-test
layout-test:
	python3 tests/layout/merge_fingers_test.py
	python3 tests/layout/netcap_test.py
