# Block-run tables for the link model. Read from meas/build.mk, which holds the compile rules.
BLOCK_TABLE_TEST := build/test/test_block_table

PROGRAMS += $(BIN)/block_table
TESTS    += $(BLOCK_TABLE_TEST)

$(BIN)/block_table: $(OBJ)/meas/block_table_main.o $(OBJ)/meas/block_table.o $(MEAS_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BLOCK_TABLE_TEST): $(OBJ)/tests/meas/test_block_table.o $(OBJ)/tests/meas/check.o $(OBJ)/meas/block_table.o \
                     $(MEAS_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@
