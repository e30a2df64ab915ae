# Fragments are read before the top Makefile names `all`, so keep that the default goal.
.DEFAULT_GOAL := all

FLOW_WORK   := build/flow
FLOW_GDS    := $(FLOW_WORK)/results/sky130hd/wphy_byte/base/6_final.gds
FLOW_PLOT   := doc/plots/flow_layout.png
FLOW_TESTS  := build/test/test_flow_report
FLOW_PYTHON := $(or $(PYTHON_EXE),python3)

TESTS += $(FLOW_TESTS)

# The flow takes many CPU minutes, so it runs from its bench or by name, never from `all`.
.PHONY: flow flow-plot
flow:
	bash flow/run.sh $(FLOW_WORK)

# The committed picture is redrawn by hand after a run of the flow.
flow-plot:
	$(FLOW_PYTHON) flow/render.py $(FLOW_GDS) $(FLOW_PLOT)

$(FLOW_TESTS): tests/flow/test_report.py flow/report.py
	@mkdir -p $(@D)
	printf '#!/bin/sh\nexec python3 "%s"\n' "$(CURDIR)/tests/flow/test_report.py" > $@
	chmod +x $@
