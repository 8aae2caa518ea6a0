# model and measurement build
MEASURE_SOURCES := $(filter-out model/measure/main.cpp,$(wildcard model/measure/*.cpp))
MEASURE_OBJECTS := $(patsubst %.cpp,$(BUILD)/obj/%.o,$(MEASURE_SOURCES))
MEASURE_TEST_SOURCES := $(filter-out tests/unit/model_%,$(wildcard tests/unit/*.cpp))
MEASURE_TEST_OBJECTS := $(patsubst %.cpp,$(BUILD)/obj/%.o,$(MEASURE_TEST_SOURCES))

.PHONY: measure measure-test
all: measure
test: measure-test

measure: $(BUILD)/bin/lifsynth_measure

measure-test: $(BUILD)/bin/lifsynth_measure_test
	$(BUILD)/bin/lifsynth_measure_test

$(BUILD)/bin/lifsynth_measure: $(BUILD)/obj/model/measure/main.o $(MEASURE_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/bin/lifsynth_measure_test: $(MEASURE_TEST_OBJECTS) $(MEASURE_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/obj/model/measure/%.o: model/measure/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -MMD -MP -c -o $@ $<

$(BUILD)/obj/tests/unit/%.o: tests/unit/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/measure -MMD -MP -c -o $@ $<

-include $(MEASURE_OBJECTS:.o=.d) $(MEASURE_TEST_OBJECTS:.o=.d) $(BUILD)/obj/model/measure/main.d

# loop model around the Verilated control logic
# --public-flat-rw lets the model read the ratio loaded in the divider domain,
# which the twin run with the exact ratio follows.
MODEL_VERILATED := $(BUILD)/model/verilated
MODEL_VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_INCLUDES := -Imodel/loop -Imodel/measure -isystem $(MODEL_VERILATED) \
  -isystem $(MODEL_VERILATOR_ROOT)/include -isystem $(MODEL_VERILATOR_ROOT)/include/vltstd
MODEL_LIBRARIES := $(MODEL_VERILATED)/libVlifsynth_ctrl.a $(MODEL_VERILATED)/libverilated.a -lpthread
MODEL_SOURCES := $(filter-out model/loop/main.cpp,$(wildcard model/loop/*.cpp))
MODEL_OBJECTS := $(patsubst %.cpp,$(BUILD)/obj/%.o,$(MODEL_SOURCES))
MODEL_TEST_SOURCES := $(wildcard tests/unit/model_*.cpp)
MODEL_TEST_OBJECTS := $(patsubst %.cpp,$(BUILD)/obj/%.o,$(MODEL_TEST_SOURCES)) $(BUILD)/obj/tests/unit/main.o

.PHONY: model model-test
all: model
test: model-test

model: $(BUILD)/bin/lifsynth_model

model-test: $(BUILD)/bin/lifsynth_model_test
	$(BUILD)/bin/lifsynth_model_test

$(MODEL_VERILATED)/stamp: $(CTRL_RTL) rtl/lifsynth_ctrl.f
	rm -rf $(MODEL_VERILATED)
	@mkdir -p $(MODEL_VERILATED)
	$(VERILATOR) --cc -f rtl/lifsynth_ctrl.f --top-module lifsynth_ctrl --Mdir $(MODEL_VERILATED) \
	  --public-flat-rw -O3 > $(MODEL_VERILATED)/verilator.log 2>&1 || { cat $(MODEL_VERILATED)/verilator.log; exit 1; }
	$(MAKE) -s -C $(MODEL_VERILATED) -f Vlifsynth_ctrl.mk CXX=$(CXX) OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 \
	  libVlifsynth_ctrl.a libverilated.a > $(MODEL_VERILATED)/build.log 2>&1 || { tail -30 $(MODEL_VERILATED)/build.log; exit 1; }
	touch $@

$(BUILD)/bin/lifsynth_model: $(BUILD)/obj/model/loop/main.o $(MODEL_OBJECTS) $(MEASURE_OBJECTS) $(MODEL_VERILATED)/stamp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(filter %.o,$^) $(MODEL_LIBRARIES)

$(BUILD)/bin/lifsynth_model_test: $(MODEL_TEST_OBJECTS) $(MODEL_OBJECTS) $(MEASURE_OBJECTS) $(MODEL_VERILATED)/stamp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(filter %.o,$^) $(MODEL_LIBRARIES)

# The Verilated headers come in through -isystem, so -MMD leaves them out of the
# dependency files, and every object is rebuilt after the logic is Verilated again.
$(BUILD)/obj/model/loop/%.o: model/loop/%.cpp $(MODEL_VERILATED)/stamp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -MMD -MP -c -o $@ $<

$(BUILD)/obj/tests/unit/model_%.o: tests/unit/model_%.cpp $(MODEL_VERILATED)/stamp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -Itests/unit -MMD -MP -c -o $@ $<

-include $(MODEL_OBJECTS:.o=.d) $(MODEL_TEST_OBJECTS:.o=.d) $(BUILD)/obj/model/loop/main.d
