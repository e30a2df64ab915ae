# This fragment is read before the top Makefile names `all`, so keep that the default goal.
.DEFAULT_GOAL := all

MEAS_FLAGS   := -std=c++17 -I.
MEAS_LIBRARY := $(addprefix $(OBJ)/meas/,options.o bits.o pwl.o waveform.o lane.o tools.o)
MEAS_TESTS   := $(addprefix build/test/,test_meas_bits test_meas_waveform test_meas_lane)

PROGRAMS += $(BIN)/prbs_pwl $(BIN)/lane_measure
TESTS    += $(MEAS_TESTS)

$(OBJ)/meas/%.o: meas/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MEAS_FLAGS) -MMD -MP -c $< -o $@

$(OBJ)/tests/meas/%.o: tests/meas/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MEAS_FLAGS) -MMD -MP -c $< -o $@

$(BIN)/prbs_pwl $(BIN)/lane_measure: $(BIN)/%: $(OBJ)/meas/%.o $(MEAS_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(MEAS_TESTS): build/test/%: $(OBJ)/tests/meas/%.o $(OBJ)/tests/meas/check.o $(MEAS_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

-include $(wildcard $(OBJ)/meas/*.d $(OBJ)/tests/meas/*.d)

include meas/blocks.mk

# MARGIN BENCH
MARGIN_TEST := build/test/test_margin

PROGRAMS += $(BIN)/margin_measure
TESTS    += $(MARGIN_TEST)

$(BIN)/margin_measure: $(OBJ)/meas/margin_measure.o $(OBJ)/meas/margin.o $(MEAS_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(MARGIN_TEST): $(OBJ)/tests/meas/test_margin.o $(OBJ)/tests/meas/check.o $(OBJ)/meas/margin.o $(MEAS_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

# Margin-mode segment map of the logic for offset codes -4 to +4, printed by Icarus
.PHONY: margin_map
margin_map:
	@mkdir -p build/margin
	iverilog -g2012 -o build/margin/margin_map.vvp rtl/wphy_pkg.sv rtl/wphy_segments.sv benches/margin_map.sv
	vvp -n build/margin/margin_map.vvp
