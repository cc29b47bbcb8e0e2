# Hualock model build

ROOT := ..
BUILD := $(ROOT)/build/model
PARAMETERS := $(ROOT)/tests/cases/typical.params
NOISE := $(ROOT)/tests/cases/typical.noise

CXX := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Iinclude
VERILATOR := verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VERILATED := $(BUILD)/verilated
RTL := $(sort $(wildcard $(ROOT)/rtl/*.sv))

CORE := parameters blocks loop scenarios jitter
CORE_OBJECTS := $(CORE:%=$(BUILD)/obj/%.o)
RTL_OBJECT := $(BUILD)/obj/rtl_logic.o
LIBRARY := $(BUILD)/libhualock-model.a
VERILATED_LIBRARIES := $(VERILATED)/Vhualock_logic__ALL.a $(VERILATED)/libverilated.a
LIBS := -pthread

ANALOG_TESTS := test_parameters test_filter test_response test_measure test_pump test_loop test_jitter
RTL_TESTS := test_trim

.PHONY: all test analog-test rtl-test cli-test bench run-bench clean

all: $(BUILD)/hualock-model $(BUILD)/hualock-logic-bench

# Verilate the logic
$(VERILATED)/Vhualock_logic__ALL.a: $(RTL)
	@test -n "$(VERILATOR_ROOT)" || { echo "verilator not found"; exit 1; }
	@mkdir -p $(BUILD)
	@echo "verilating hualock_logic"
	@rm -rf $(VERILATED)
	@$(VERILATOR) --cc --build -j 2 --top-module hualock_logic -Mdir $(VERILATED) -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2" \
		$(RTL) > $(BUILD)/verilate.log 2>&1 || { tail -30 $(BUILD)/verilate.log; exit 1; }

$(VERILATED)/libverilated.a: $(VERILATED)/Vhualock_logic__ALL.a

# Compile the library
$(BUILD)/obj/%.o: src/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -MMD -MP -c -o $@ $<

$(RTL_OBJECT): src/rtl_logic.cpp $(VERILATED)/Vhualock_logic__ALL.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -MMD -MP -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd -c -o $@ $<

$(LIBRARY): $(CORE_OBJECTS) $(RTL_OBJECT)
	@rm -f $@
	ar rcs $@ $^

# Link the command line and the bench
$(BUILD)/hualock-model: $(BUILD)/obj/main.o $(LIBRARY) $(VERILATED_LIBRARIES)
	$(CXX) -o $@ $^ $(LIBS)

$(BUILD)/hualock-logic-bench: $(BUILD)/obj/logic_bench.o $(LIBRARY) $(VERILATED_LIBRARIES)
	$(CXX) -o $@ $^ $(LIBS)

$(BUILD)/obj/logic_bench.o: bench/logic_bench.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -MMD -MP -c -o $@ $<

# Tests
$(BUILD)/tests/%.o: tests/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -MMD -MP -c -o $@ $<

$(ANALOG_TESTS:%=$(BUILD)/tests/%): $(BUILD)/tests/%: $(BUILD)/tests/%.o $(CORE_OBJECTS)
	$(CXX) -o $@ $^ $(LIBS)

$(RTL_TESTS:%=$(BUILD)/tests/%): $(BUILD)/tests/%: $(BUILD)/tests/%.o $(LIBRARY) $(VERILATED_LIBRARIES)
	$(CXX) -o $@ $^ $(LIBS)

analog-test: $(ANALOG_TESTS:%=$(BUILD)/tests/%)
	@set -e; for name in $(ANALOG_TESTS); do echo "== $$name"; $(BUILD)/tests/$$name $(PARAMETERS); done

rtl-test: $(RTL_TESTS:%=$(BUILD)/tests/%)
	@set -e; for name in $(RTL_TESTS); do echo "== $$name"; $(BUILD)/tests/$$name $(PARAMETERS); done

cli-test: $(BUILD)/hualock-model
	@echo "== command line"
	@tests/command_line.sh $(BUILD)/hualock-model $(PARAMETERS) $(BUILD)/tests $(NOISE)

test: analog-test rtl-test cli-test

# Logic bench
bench: $(BUILD)/hualock-logic-bench

run-bench: $(BUILD)/hualock-logic-bench
	$(BUILD)/hualock-logic-bench --parameters $(PARAMETERS)

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/obj/*.d $(BUILD)/tests/*.d)
