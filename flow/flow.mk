# flow.mk: the decoder through the stock OpenROAD flow, a fragment of the top Makefile.
# Run from the project's root:
#   make -f flow/flow.mk decoder_flow      clear DECODER_FLOW_WORK, run the flow (flow/config.mk,
#                                          flow/constraint.sdc) and print its figures: slack_ns,
#                                          violations and their parts, the lines' delay and edge
#                                          at slow, fast and typical (flow/decoder_flow.sh)
#   make -f flow/flow.mk decoder_flow_sim  the decoder's own bench (logic/decoder_tb.sv) on the
#                                          routed netlist that decoder_flow left, with the kit's
#                                          cell models (no delays); prints "failures = N" and
#                                          "unknown_outputs = N" (logic/decoder_sim.sh)
#   make -f flow/flow.mk line_cells        write the generated section of cells/decoder_lines.sp
#                                          (each line's output cell, the figures at the cells'
#                                          inputs, the logic's power) from the route that
#                                          decoder_flow left in DECODER_FLOW_WORK
#                                          (flow/line_cells.py --write); decoder_flow itself
#                                          fails while that section differs from its route
#   make -f flow/flow.mk decoder_flow_clean
# FLOW_HOME (the ORFS flow folder) comes from the environment.

FLOW_HOME            ?= /opt/orfs/flow
DECODER_FLOW_WORK    ?= build/flow
DECODER_FLOW_NETLIST  = $(DECODER_FLOW_WORK)/results/ihp-sg13g2/decoder/base/6_final.v
DECODER_FLOW_CELLS    = $(FLOW_HOME)/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v
DECODER_FLOW_SIM_VVP  = $(DECODER_FLOW_WORK)/decoder_flow_tb.vvp

# Standing alone this fragment's first target is the default; included after the including
# Makefile's first target, it leaves that target the default.
DECODER_FLOW_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: decoder_flow decoder_flow_sim decoder_flow_clean line_cells

decoder_flow:
	@sh flow/decoder_flow.sh $(DECODER_FLOW_WORK)

# Icarus ignores the cell models' specify paths (it says "sorry" for each, in the log).
decoder_flow_sim:
	@test -f $(DECODER_FLOW_NETLIST) || { echo "decoder_flow_sim: no routed netlist" \
	  "$(DECODER_FLOW_NETLIST); run decoder_flow first" >&2; exit 1; }
	@test -f $(DECODER_FLOW_CELLS) || { echo "decoder_flow_sim: no cell models" \
	  "$(DECODER_FLOW_CELLS)" >&2; exit 1; }
	@rm -f $(DECODER_FLOW_SIM_VVP)
	@iverilog -g2012 -s decoder_tb -o $(DECODER_FLOW_SIM_VVP).tmp logic/decoder_ref.sv \
	  logic/decoder_tb.sv $(DECODER_FLOW_NETLIST) $(DECODER_FLOW_CELLS) \
	  > $(DECODER_FLOW_WORK)/decoder_flow_tb.log 2>&1 \
	  || { grep -v 'sorry: ifnone' $(DECODER_FLOW_WORK)/decoder_flow_tb.log >&2; \
	       echo "decoder_flow_sim: the routed netlist does not compile" >&2; exit 1; }
	@mv $(DECODER_FLOW_SIM_VVP).tmp $(DECODER_FLOW_SIM_VVP)
	@sh logic/decoder_sim.sh $(DECODER_FLOW_SIM_VVP)

line_cells:
	@python3 flow/line_cells.py --run $(DECODER_FLOW_WORK) --write

decoder_flow_clean:
	rm -rf $(DECODER_FLOW_WORK)

ifneq ($(DECODER_FLOW_SAVED_GOAL),)
.DEFAULT_GOAL := $(DECODER_FLOW_SAVED_GOAL)
endif
