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

.PHONY: layout-test
test: layout-test
layout-test:
	python3 layout/netcap_test.py
