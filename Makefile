CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD    := build

MEAS_SRC := $(wildcard meas/*.cpp)
TEST_SRC := $(wildcard tests/unit/*.cpp)
MEAS_OBJ := $(MEAS_SRC:%.cpp=$(BUILD)/obj/%.o)
TEST_OBJ := $(TEST_SRC:%.cpp=$(BUILD)/obj/%.o)

# loop model: the parts without the logic are unit-tested beside the measurements
MODEL_CORE := model/curve.cpp model/params.cpp model/filter.cpp model/loop.cpp model/linear.cpp model/step.cpp \
              model/band_room.cpp model/margins.cpp
MODEL_CORE_OBJ := $(MODEL_CORE:%.cpp=$(BUILD)/obj/%.o)
MODEL_LOGIC := model/logic_core.cpp model/closed_loop.cpp model/sweep.cpp
MODEL_LOGIC_OBJ := $(MODEL_LOGIC:%.cpp=$(BUILD)/obj/%.o)
VERILATED := $(BUILD)/verilated
VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)
VERILATED_LIBS := $(VERILATED)/libVgrainlock_logic.a $(VERILATED)/libverilated.a
RTL_SRC  := $(sort $(wildcard rtl/*.sv))

CONFIGS  := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# the drawn blocks, one script each; GDS stays in build/
LAYOUT_CELLS := cp_bias cp_core cp_opamp
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)
PYTHON_EXE ?= python3

# one target a bench, each at one corner: make pump CORNER=slow, SAMPLES=5 for mismatch
BENCHES  := pfd preset vco v2i_noise divider fb_edge pump pump_charge pump_rails pump_loop monitor
CORNER   ?= tt
SAMPLES  ?= 0

.PHONY: all help layout measure model unit check signoff lock lock-full model-bench logic-bench plots clean $(BENCHES)

all: measure model logic

help:
	@echo "make layout        the drawn pump blocks, GDS in build/gds"
	@echo "make measure       build the measurement tools"
	@echo "make model         the loop model around the Verilated logic, and the logic's testbench"
	@echo "make logic         the logic's Icarus reset test and its testbench around the model"
	@echo "make rtl-lint      Verilator lint and a Yosys read of the logic"
	@echo "make unit          unit tests of the measurement code and the model"
	@echo "make check         unit tests, signoff run on every configuration, then the open items"
	@echo "make lock          the loop at N = 32 in the two-run form at CORNER (default tt)"
	@echo "make model-bench   the loop model over every band and N at CORNER"
	@echo "make logic-bench   the logic's reset test and its testbench around the model"
	@echo "make lock-full     the 2.5 us loop on transistors alone at CORNER, about two CPU hours"
	@echo "make BENCH         one bench at CORNER with SAMPLES mismatch samples; BENCH is one of"
	@echo "                   $(BENCHES)"
	@echo "make plots         the plots in doc/plots from the last full signoff run"
	@echo "make clean         remove build/"

measure: $(BUILD)/bin/measure

layout: $(LAYOUT_GDS)

# The kit's PCell library writes preprocessed modules under fixed names in the temporary folder
# and deletes them, so two scripts at once collide; each gets a folder of its own.
$(BUILD)/gds/%.gds: layout/%.py
	@mkdir -p $(dir $@) $(BUILD)/tmp/$*
	TMPDIR=$(abspath $(BUILD)/tmp/$*) $(PYTHON_EXE) $< $@

$(BUILD)/bin/measure: $(MEAS_OBJ) $(BUILD)/obj/tools/measure_main.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/bin/unit_tests: $(MEAS_OBJ) $(MODEL_CORE_OBJ) $(TEST_OBJ)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/obj/%.o: %.cpp $(wildcard meas/*.hpp model/*.hpp tests/unit/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

# the logic as C++, one thread, no tracing
$(VERILATED)/libVgrainlock_logic.a: $(RTL_SRC)
	@mkdir -p $(VERILATED)
	verilator --cc --build -j 1 -Mdir $(VERILATED) --top-module grainlock_logic $(RTL_SRC)

# made by the same run
$(VERILATED)/libverilated.a: $(VERILATED)/libVgrainlock_logic.a ;

$(MODEL_LOGIC_OBJ) $(BUILD)/obj/model/main.o $(BUILD)/obj/model/logic_bench.o: $(VERILATED)/libVgrainlock_logic.a
$(MODEL_LOGIC_OBJ) $(BUILD)/obj/model/main.o $(BUILD)/obj/model/logic_bench.o: CXXFLAGS += -I$(VERILATED) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd

model: $(BUILD)/bin/loop_model $(BUILD)/bin/logic_bench

$(BUILD)/bin/logic_bench: $(BUILD)/obj/model/logic_bench.o $(MODEL_LOGIC_OBJ) $(MODEL_CORE_OBJ) $(BUILD)/obj/meas/wave.o $(VERILATED_LIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(BUILD)/bin/loop_model: $(BUILD)/obj/model/main.o $(MODEL_LOGIC_OBJ) $(MODEL_CORE_OBJ) $(BUILD)/obj/meas/wave.o $(VERILATED_LIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

unit: $(BUILD)/bin/unit_tests
	$(BUILD)/bin/unit_tests
	python3 tests/tools/bench_cpu_test.py

# sign-off of every configuration, whole
# Both configurations run side by side. The loop's takes about three quarters of the CPU minutes
# (README, CI time), so it gets three job slots in four cores. The pump's gets a slot for every
# core at PUMP_NICE: it runs on the quarter left and on whatever the loop leaves idle, and never
# slows the lock bench, which holds the longest chain (its settling run). Each configuration's
# minutes from the start are printed.
JOBS ?= $(shell nproc)
LOOP_JOBS ?= $(shell echo $$(( ($(JOBS) * 3 + 3) / 4 )))
PUMP_NICE ?= 10

signoff: measure model logic layout
	@test "$(sort $(SIGNOFF_CONFIGS))" = "signoff/charge_pump.toml signoff/grainlock.toml" || \
	  { echo "signoff: expected the configurations charge_pump and grainlock, found $(SIGNOFF_CONFIGS)"; exit 1; }
	@start=$$(date +%s); \
	  minutes() { awk -v s="$$start" -v e="$$(date +%s)" 'BEGIN { printf "%.1f", (e - s) / 60 }'; }; \
	  ( nice -n $(PUMP_NICE) signoff run signoff/charge_pump.toml -j $(JOBS); status=$$?; \
	    echo "signoff/charge_pump.toml ended $$(minutes) minutes in, exit $$status"; exit $$status ) \
	    > $(BUILD)/signoff_charge_pump.log 2>&1 & pump=$$!; \
	  echo "== signoff run signoff/grainlock.toml"; \
	  signoff run signoff/grainlock.toml -j $(LOOP_JOBS); loop=$$?; \
	  echo "signoff/grainlock.toml ended $$(minutes) minutes in, exit $$loop"; \
	  wait $$pump; pump_status=$$?; \
	  echo "== signoff run signoff/charge_pump.toml"; cat $(BUILD)/signoff_charge_pump.log; \
	  test $$loop -eq 0 && test $$pump_status -eq 0

$(BENCHES): measure layout
	signoff sim signoff/grainlock.toml $@ --corner $(CORNER) --samples $(SAMPLES) -j 1

# main job: the loop at N = 32, two-run form
lock: measure model layout
	signoff sim signoff/grainlock.toml lock --corner $(CORNER)

# the loop model over every band and N at CORNER, from block runs at that corner
model-bench: measure model layout
	signoff sim signoff/grainlock.toml model --corner $(CORNER)

# the logic's reset test and its testbench around the model
logic-bench: logic
	signoff sim signoff/grainlock.toml logic

# the 2.5 us run on transistors alone; outside CI
lock-full: measure layout
	signoff sim signoff/grainlock.toml lock_full --corner $(CORNER) --out build/signoff/lock_full_$(CORNER)

plots:
	tools/plots.sh

check: unit rtl-lint logic signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf $(BUILD)

# LOGIC
# rtl-lint: Verilator lint with every warning fatal, then a Yosys read and generic synthesis
# that must show no latch. reset-test: the Icarus reset test, which fails on any unknown
# output bit.
RTL_BUILD := $(BUILD)/rtl
RTL_TOP   := grainlock_logic

.PHONY: rtl-lint reset-test logic

# what the logic bench runs
logic: $(RTL_BUILD)/reset_test.vvp $(BUILD)/bin/logic_bench

rtl-lint:
	@mkdir -p $(RTL_BUILD)
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SRC)
	yosys -q -l $(RTL_BUILD)/yosys.log -p "read_slang $(RTL_SRC) --top $(RTL_TOP); \
	  synth -top $(RTL_TOP); check -assert; select -assert-none t:\$$_DLATCH*; stat"
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/yosys.log | tail -n 1

# The RTL has no delays and no timescale of its own; only the testbench sets one.
$(RTL_BUILD)/reset_test.vvp: tests/rtl/reset_test.sv $(RTL_SRC)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s reset_test -o $@ $^

reset-test: $(RTL_BUILD)/reset_test.vvp
	@vvp -n $< > $(RTL_BUILD)/reset_test.log; status=$$?; cat $(RTL_BUILD)/reset_test.log; exit $$status
	@grep -qx 'reset_unknowns = 0' $(RTL_BUILD)/reset_test.log || \
	  { echo "reset-test: unknown output bits, or no result line"; exit 1; }
