# Fragments are read before the top Makefile names `all`, so keep that the default goal.
.DEFAULT_GOAL := all

LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
LAYOUT_GDS    := build/layout/cursor_path.gds
LAYOUT_PLOT   := doc/plots/cursor_path_layout.png

.PHONY: layout layout-plot
all: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/cursor_path.py
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) layout/cursor_path.py $@

# The committed picture is redrawn by hand after a change to the layout.
layout-plot: $(LAYOUT_GDS)
	$(LAYOUT_PYTHON) layout/render.py $(LAYOUT_GDS) $(LAYOUT_PLOT)
