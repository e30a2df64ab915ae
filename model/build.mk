# Fragments are read before the top Makefile names `all`, so keep that the default goal.
.DEFAULT_GOAL := all

MODEL_FLAGS   := -std=c++17 -I.
MODEL_LIBRARY := $(addprefix $(OBJ)/model/,tables.o blocks.o driver.o superposition.o tails.o zq.o duty.o byte_link.o \
                   estimate.o stateye.o wave.o) $(OBJ)/meas/bits.o $(OBJ)/meas/options.o
MODEL_TESTS   := $(addprefix build/test/,test_model_tables test_model_link test_model_tails test_model_estimate \
                   test_model_duty test_model_stateye)

# VERILATED LOGIC
# Verilator's own headers and the generated ones are system includes, so -Wshadow and friends stay on for ours.
VERILATED_DIR := build/verilator
VERILATED     := $(VERILATED_DIR)/libVwphy_byte.a $(VERILATED_DIR)/libverilated.a
VERILATOR_TOP  = $(shell verilator --getenv VERILATOR_ROOT)
MODEL_RTL     := rtl/wphy_pkg.sv $(filter-out rtl/wphy_pkg.sv,$(sort $(wildcard rtl/*.sv)))
HARNESS_FLAGS  = -isystem $(VERILATED_DIR) -isystem $(VERILATOR_TOP)/include -isystem $(VERILATOR_TOP)/include/vltstd

TESTS += $(MODEL_TESTS)

.PHONY: model
model: $(BIN)/wphy_model
all: model

$(VERILATED_DIR)/.built: $(MODEL_RTL)
	@mkdir -p $(VERILATED_DIR)
	verilator --cc --build -j 4 -Wno-fatal -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" -Mdir $(VERILATED_DIR) \
	  --top-module wphy_byte $(MODEL_RTL)
	touch $@

$(VERILATED): $(VERILATED_DIR)/.built

$(OBJ)/model/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -MMD -MP -c $< -o $@

$(OBJ)/model/harness.o: $(VERILATED_DIR)/.built
$(OBJ)/model/harness.o: model/harness.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) $(HARNESS_FLAGS) -MMD -MP -c $< -o $@

$(OBJ)/tests/model/%.o: tests/model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -MMD -MP -c $< -o $@

$(BIN)/wphy_model: $(OBJ)/model/main.o $(OBJ)/model/harness.o $(MODEL_LIBRARY) $(VERILATED)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

$(MODEL_TESTS): build/test/%: $(OBJ)/tests/model/%.o $(OBJ)/tests/meas/check.o $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

-include $(wildcard $(OBJ)/model/*.d $(OBJ)/tests/model/*.d)

# LOGIC BENCH
# Training cases of wphy_byte on the synthetic tables of tests/cases/logic, with the reference of its choices.
LOGIC_BENCH_TESTS := build/test/test_logic_reference

TESTS += $(LOGIC_BENCH_TESTS)
all: $(BIN)/logic_bench

$(BIN)/logic_bench: $(OBJ)/model/logic_bench.o $(OBJ)/model/logic_reference.o $(OBJ)/model/harness.o \
                    $(MODEL_LIBRARY) $(VERILATED)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

$(LOGIC_BENCH_TESTS): build/test/%: $(OBJ)/tests/model/%.o $(OBJ)/tests/meas/check.o $(OBJ)/model/logic_reference.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

# TESTS AROUND THE VERILATED LOGIC
HARNESS_TESTS := build/test/test_model_segments

TESTS += $(HARNESS_TESTS)

$(HARNESS_TESTS): build/test/%: $(OBJ)/tests/model/%.o $(OBJ)/tests/meas/check.o $(OBJ)/model/harness.o \
                  $(MODEL_LIBRARY) $(VERILATED)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@
