CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD    := build

MEAS_SRC := $(wildcard meas/*.cpp)
TEST_SRC := $(wildcard tests/unit/*.cpp)
MEAS_OBJ := $(MEAS_SRC:%.cpp=$(BUILD)/obj/%.o)
TEST_OBJ := $(TEST_SRC:%.cpp=$(BUILD)/obj/%.o)

CONFIGS  := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all measure unit check signoff lock clean

all: measure

measure: $(BUILD)/bin/measure

$(BUILD)/bin/measure: $(MEAS_OBJ) $(BUILD)/obj/tools/measure_main.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/bin/unit_tests: $(MEAS_OBJ) $(TEST_OBJ)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/obj/%.o: %.cpp $(wildcard meas/*.hpp tests/unit/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

unit: $(BUILD)/bin/unit_tests
	$(BUILD)/bin/unit_tests

# sign-off of every configuration, whole
signoff: measure
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: unit signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf $(BUILD)
