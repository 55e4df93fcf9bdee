# layout/layout.mk: the drawn core att_array (the attenuator array).
#
#   make -f layout/layout.mk layout       draw, then signoff/att_array.toml: DRC, LVS, extraction,
#                                         its row on the extracted netlist and its planted fault
#   make -f layout/layout.mk layout-gds   draw only: build/layout/att_array.gds
#   make -f layout/layout.mk layout-extract  draw, extract as the sign-off tool does (signoff
#                                         extract), and merge each element's unit fingers
#                                         (layout/merge_fingers.py): the netlist that the models
#                                         configuration simulates
#   make -f layout/layout.mk layout-drc   the kit's KLayout DRC deck alone, one thread
#   make -f layout/layout.mk layout-png   doc/att_array_layout.png (commit it when the layout moves)
#
# The script reads every size from cells/att_array.sp when it runs.  The GDS stays in build/.

PDK_ROOT     ?= /opt/pdk
PYTHON_EXE   ?= python3
SIGNOFF      ?= signoff
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_DIR    = build/layout
KLAYOUT_RUN   = KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/att_array.py

.PHONY: layout layout-gds layout-extract layout-drc layout-png

layout: layout-gds
	$(SIGNOFF) run signoff/att_array.toml

layout-gds: $(LAYOUT_DIR)/att_array.gds

$(LAYOUT_DIR)/att_array.gds: layout/att_array.py cells/att_array.sp
	@mkdir -p $(LAYOUT_DIR)
	$(KLAYOUT_RUN) --cell cells/att_array.sp --gds $@

layout-extract: build/extracted/att_array_merged.spice

build/extracted/att_array_merged.spice: $(LAYOUT_DIR)/att_array.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/att_array.toml att_array
	python3 layout/merge_fingers.py build/extracted/att_array.spice $@

layout-drc: $(LAYOUT_DIR)/att_array.gds
	rm -rf $(LAYOUT_DIR)/drc
	$(PYTHON_EXE) $(KLAYOUT_PATH)/tech/drc/run_drc.py --path=$< --topcell=att_array \
	  --run_dir=$(LAYOUT_DIR)/drc --mp=1 --no_density > $(LAYOUT_DIR)/drc.log 2>&1; \
	  rc=$$?; tail -n 3 $(LAYOUT_DIR)/drc.log; \
	  [ $$rc -eq 0 ] && grep -q 'DRC Check Passed' $(LAYOUT_DIR)/drc.log \
	    || { echo "layout-drc: the kit's DRC did not pass (or did not run): $(LAYOUT_DIR)/drc.log" >&2; exit 1; }

layout-png: $(LAYOUT_DIR)/att_array.gds
	$(KLAYOUT_RUN) --cell cells/att_array.sp --gds $(LAYOUT_DIR)/att_array.gds \
	  --png doc/att_array_layout.png
