# Fragments are read before the top Makefile names `all`, so keep that the default goal.
.DEFAULT_GOAL := all

CHANNEL_FLAGS    := -std=c++17 -Ichannel -I/usr/include/eigen3
CHANNEL_NETLISTS := $(addprefix build/channel/,long4.sp short4.sp long9.sp)
CHANNEL_TESTS    := $(addprefix build/test/,test_channel_line test_channel_spectrum)

PROGRAMS += $(BIN)/gen_channel $(BIN)/chan_meas
TESTS    += $(CHANNEL_TESTS)

all: $(CHANNEL_NETLISTS)

$(OBJ)/channel/%.o: channel/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(CHANNEL_FLAGS) -MMD -MP -c $< -o $@

$(OBJ)/tests/channel/%.o: tests/channel/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(CHANNEL_FLAGS) -MMD -MP -c $< -o $@

$(BIN)/gen_channel: $(OBJ)/channel/gen_channel.o $(OBJ)/channel/line.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/chan_meas: $(OBJ)/channel/chan_meas.o $(OBJ)/channel/spectrum.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

build/test/test_channel_line: $(OBJ)/tests/channel/test_channel_line.o $(OBJ)/channel/line.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

build/test/test_channel_spectrum: $(OBJ)/tests/channel/test_channel_spectrum.o $(OBJ)/channel/spectrum.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

build/channel/%.sp: $(BIN)/gen_channel
	@mkdir -p $(@D)
	$(BIN)/gen_channel $* $@

-include $(wildcard $(OBJ)/channel/*.d $(OBJ)/tests/channel/*.d)
