# drawn cells

KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
PDK_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: gds
gds: $(BUILD)/gds/chargepump.gds

$(BUILD)/gds/chargepump.gds: layout/chargepump.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_KLAYOUT) $(KLAYOUT_PYTHON) layout/chargepump.py $@
