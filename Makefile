CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD    := build

MEAS_SRC := $(wildcard meas/*.cpp)
TEST_SRC := $(wildcard tests/unit/*.cpp)
MEAS_OBJ := $(MEAS_SRC:%.cpp=$(BUILD)/obj/%.o)
TEST_OBJ := $(TEST_SRC:%.cpp=$(BUILD)/obj/%.o)

CONFIGS  := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all measure unit check signoff lock lock-full plots clean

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

# main job: the loop at N = 32 at the typical corner
lock: measure
	signoff sim signoff/grainlock.toml lock --corner tt

# the 2.5 us run on transistors alone, one corner (CORNER=tt, slow or fast); outside CI
CORNER ?= tt
lock-full: measure
	signoff sim signoff/grainlock.toml lock_full --corner $(CORNER) --out build/signoff/lock_full_$(CORNER)

plots:
	tools/plots.sh

check: unit signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf $(BUILD)
