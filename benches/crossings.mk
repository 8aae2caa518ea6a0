# block benches at the crossings of the corners, outside CI (about an hour on two cores)
.PHONY: crossings
crossings: measure extract
	LIFSYNTH_WORK=$(CURDIR)/$(BUILD)/crossings bash benches/crossings.sh
