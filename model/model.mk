# model and measurement build
MEASURE_SOURCES := $(filter-out model/measure/main.cpp,$(wildcard model/measure/*.cpp))
MEASURE_OBJECTS := $(patsubst %.cpp,$(BUILD)/obj/%.o,$(MEASURE_SOURCES))
MEASURE_TEST_SOURCES := $(wildcard tests/unit/*.cpp)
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
