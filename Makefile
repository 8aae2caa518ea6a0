# lifsynth build and checks
BUILD ?= build
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
CORNER ?= tt

.PHONY: all test signoff clean
all:

include rtl/rtl.mk
include model/model.mk
include benches/benches.mk
include benches/crossings.mk
include layout/layout.mk

all: cosim measure
test: all cosim-test

signoff: all extract
	signoff run signoff/chargepump.toml
	signoff run signoff/lifsynth.toml

# whole transistor loop from the settling run's start, outside CI; it takes the
# oscillator fit that make loop leaves at the same corner
LOOP_FIT ?= $(BUILD)/loop/$(CORNER)/fit.txt
.PHONY: loop-transistor
loop-transistor: all extract
	LIFSYNTH_CORNER=$(CORNER) bash benches/loop_transistor.sh $(LOOP_FIT) $(BUILD)/loop-transistor/$(CORNER)

clean:
	rm -rf $(BUILD)
