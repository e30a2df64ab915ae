RTL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_SOURCES := rtl/wphy_pkg.sv $(filter-out rtl/wphy_pkg.sv,$(sort $(wildcard rtl/*.sv)))
RTL_OUT     := build/rtl
RTL_CELLS_MAX := 15000

.PHONY: rtl
all: rtl
rtl: $(RTL_OUT)/wphy_byte.v $(RTL_OUT)/lint.ok

$(RTL_OUT)/lint.ok: $(RTL_SOURCES)
	@mkdir -p $(@D)
	@command -v verilator > /dev/null || { echo "rtl: verilator is not on PATH" >&2; exit 1; }
	verilator --lint-only -Wall --top-module wphy_byte $(RTL_SOURCES) > $(RTL_OUT)/lint.log 2>&1 || \
	  { cat $(RTL_OUT)/lint.log >&2; exit 1; }
	touch $@

# SYNTHESIS TO SKY130HD
# read_slang turns an incomplete always_comb into a combinational loop rather than a latch, so the
# netlist must pass `check -assert` as well as show no latch cell. abc hangs where TMPDIR is long.
RTL_YOSYS := read_slang $(RTL_SOURCES) --top wphy_byte; \
  synth -flatten -top wphy_byte; \
  tee -q -o $(RTL_OUT)/latches.txt select -count t:$$_DLATCH* t:$$_SR_* t:$$*dlatch* t:$$*sr; \
  check -assert; \
  dfflibmap -liberty $(RTL_LIBERTY); \
  abc -liberty $(RTL_LIBERTY) -dont_use *lpflow*; \
  opt_clean; \
  tee -q -o $(RTL_OUT)/cells.txt select -count t:sky130_fd_sc_hd__*; \
  tee -q -o $(RTL_OUT)/flops.txt select -count t:sky130_fd_sc_hd__df* t:sky130_fd_sc_hd__edf* t:sky130_fd_sc_hd__sdf*; \
  stat -liberty $(RTL_LIBERTY); \
  write_verilog -noattr $(RTL_OUT)/wphy_byte.v.part

# A count that Yosys did not write fails, and so does a byte above RTL_CELLS_MAX cells.
$(RTL_OUT)/wphy_byte.v: $(RTL_SOURCES) rtl/build.mk
	@mkdir -p $(@D)
	@command -v yosys > /dev/null || { echo "rtl: yosys is not on PATH" >&2; exit 1; }
	@test -f "$(RTL_LIBERTY)" || { echo "rtl: Liberty file '$(RTL_LIBERTY)' is missing" >&2; exit 1; }
	rm -f $@ $@.part $(RTL_OUT)/yosys.log $(RTL_OUT)/latches.txt $(RTL_OUT)/cells.txt $(RTL_OUT)/flops.txt
	TMPDIR=/tmp yosys -q -l $(RTL_OUT)/yosys.log -p '$(RTL_YOSYS)' > /dev/null || \
	  { echo "rtl: yosys failed, see $(RTL_OUT)/yosys.log" >&2; exit 1; }
	@count() { sed -n 's/^\([0-9][0-9]*\) objects\.$$/\1/p' $(RTL_OUT)/$$1.txt 2> /dev/null; }; \
	  latches=$$(count latches); cells=$$(count cells); flops=$$(count flops); \
	  area=$$(sed -n "s/.*Chip area for module '\\\\wphy_byte': //p" $(RTL_OUT)/yosys.log); \
	  [ -n "$$latches" ] && [ -n "$$cells" ] && [ -n "$$flops" ] || { echo "rtl: no cell counts in $(RTL_OUT)" >&2; exit 1; }; \
	  [ -n "$$area" ] || { echo "rtl: no cell statistics in $(RTL_OUT)/yosys.log" >&2; exit 1; }; \
	  [ "$$latches" -eq 0 ] || { echo "rtl: $$latches latch cells inferred, see $(RTL_OUT)/yosys.log" >&2; exit 1; }; \
	  ! grep -q 'Latch inferred' $(RTL_OUT)/yosys.log || { echo "rtl: latch inferred, see $(RTL_OUT)/yosys.log" >&2; exit 1; }; \
	  echo "rtl: wphy_byte synthesised, $$cells cells, $$flops flops, $$area um2, $$latches latches"; \
	  [ "$$cells" -le $(RTL_CELLS_MAX) ] || { echo "rtl: $$cells cells, above the $(RTL_CELLS_MAX) allowed" >&2; exit 1; }
	mv $@.part $@
