# slicer_pair layout (Magic, the kit's device generators):
#   make           build/layout/slicer_pair.gds from slicer_pair.tcl (build/ is never committed)
#   make png       doc/layout_slicer_pair.png, rendered from that GDS by render_png.py (KLayout)
ROOT    := $(abspath ..)
OUT     := $(ROOT)/build/layout
GDS     := $(OUT)/slicer_pair.gds
PNG     := $(ROOT)/doc/layout_slicer_pair.png
PYTHON_EXE ?= python3
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all png clean
all: $(GDS)

$(GDS): slicer_pair.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set (the kit's root, with sky130A)"; exit 1; }
	@test -f $(MAGICRC) || { echo "no Magic start-up file $(MAGICRC)"; exit 1; }
	@mkdir -p $(OUT)
	@rm -f $@
	@cd $(OUT) && SLICER_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/slicer_pair.tcl < /dev/null > slicer_pair.log 2>&1; \
	  test -s $@ || { cat slicer_pair.log; echo "magic wrote no $@ (log: $(OUT)/slicer_pair.log)"; exit 1; }
	@echo "$@ written"

png: $(GDS) render_png.py
	$(PYTHON_EXE) render_png.py $(GDS) $(PNG)

clean:
	rm -rf $(OUT)
