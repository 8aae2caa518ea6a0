# loop bench build

DIVIDER_SO := $(BUILD)/behav/lifsynth_divider_cosim.so

.PHONY: behav behav-test loop

# Same vlnggen quirks as the modulator's library in rtl/rtl.mk: a hidden ".so" and
# an exit status of 0 on a failed build.
$(DIVIDER_SO): benches/behav/lifsynth_divider_cosim.sv $(MASH_RTL) $(BUILD)/cosim/ratio
	@mkdir -p $(@D)
	rm -rf $(@D)/.so $(@D)/_obj_dir $@
	cd $(@D) && $(NGSPICE) -- $(VLNGGEN) -GINT_RATIO=$(MASH_INT) -GFRAC=$(MASH_FRAC) \
	  --top-module lifsynth_divider_cosim \
	  $(CURDIR)/benches/behav/lifsynth_divider_cosim.sv $(CURDIR)/$(MASH_RTL) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $(@D)/.so || { cat $(@D)/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(@D)/.so $@

behav: $(DIVIDER_SO)
all: behav

# every div period lasts the p it shows, from a fixed 1842 MHz oscillator
behav-test: $(DIVIDER_SO)
	rm -f $(BUILD)/behav/divider_smoke.txt
	cd $(BUILD)/behav && $(NGSPICE) -b $(CURDIR)/benches/behav/divider_smoke.sp > divider_smoke.log 2>&1
	@test -f $(BUILD)/behav/divider_smoke.txt || { tail -20 $(BUILD)/behav/divider_smoke.log; exit 1; }
	awk -v period=5.428881650e-10 -f benches/behav/divider_check.awk $(BUILD)/behav/divider_smoke.txt \
	  | tee $(BUILD)/behav/divider_check.log
	@grep -qx '[0-9]* passed, 0 failed' $(BUILD)/behav/divider_check.log
test: behav-test

# the check of ngspice's logs that the bench scripts share
.PHONY: spice-failed-test
spice-failed-test:
	bash tests/benches/spice_failed_test.sh $(BUILD)/tests/spice_failed
test: spice-failed-test

# settling run and ten cycles at one corner, outside signoff
loop: all extract
	LIFSYNTH_WORK=$(CURDIR)/$(BUILD)/loop/$(CORNER) LIFSYNTH_CORNER=$(CORNER) bash benches/loop.sh
