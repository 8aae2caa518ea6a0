# lifsynth build and checks
BUILD ?= build
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
CORNER ?= tt

.PHONY: all test loop loop-behavioural signoff clean
all:

include rtl/rtl.mk
include model/model.mk

all: cosim measure
test: all cosim-test

# closed loop on transistors at one corner, outside signoff
loop: all
	LIFSYNTH_WORK=$(CURDIR)/$(BUILD)/loop/$(CORNER) LIFSYNTH_CORNER=$(CORNER) bash benches/loop.sh

# the same start with the bring-up models of every block but the divider
loop-behavioural: all
	LIFSYNTH_WORK=$(CURDIR)/$(BUILD)/loop/behavioural \
	LIFSYNTH_BEHAV="bias pfd chargepump loopfilter vco lobuf coil" bash benches/loop.sh

signoff: all
	signoff run signoff/lifsynth.toml

clean:
	rm -rf $(BUILD)
