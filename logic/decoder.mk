# decoder.mk: the decoder's logic builds and bench, a fragment of the top Makefile.
# Run from the project's root:
#   make -f logic/decoder.mk              build both compiled images below
#   make -f logic/decoder.mk decoder_sim  run the self-checking bench; prints
#                                         "failures = N" and "unknown_outputs = N"
# Images (Icarus Verilog, iverilog -g2012):
#   build/logic/decoder.vvp     top decoder_cosim, loaded by d_cosim in
#                               cells/decoder_cosim.sp as $ROOT/build/logic/decoder.vvp
#   build/logic/decoder_cosim.inc  written with it; cells/decoder_cosim.sp includes
#                               it, so that ngspice stops when the design is not built
#   build/logic/decoder_tb.vvp  top decoder_tb, the bench against the reference model
# DECODER_RTL and DECODER_BUILD may be overridden (another copy of the RTL, another
# build folder).

DECODER_BUILD ?= build/logic
DECODER_RTL   ?= rtl/decoder.sv
IVERILOG      ?= iverilog
DECODER_IVFLAGS = -g2012 -Wall

DECODER_COSIM_VVP = $(DECODER_BUILD)/decoder.vvp
DECODER_COSIM_INC = $(DECODER_BUILD)/decoder_cosim.inc
DECODER_TB_VVP    = $(DECODER_BUILD)/decoder_tb.vvp

# Standing alone (make -f logic/decoder.mk) this fragment's first target is the
# default; included after the including Makefile's first target, it leaves that
# target the default.
DECODER_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: decoder decoder_sim decoder_clean

decoder: $(DECODER_COSIM_VVP) $(DECODER_COSIM_INC) $(DECODER_TB_VVP)

# Compiled to a temporary name first, so that a failed compile leaves no image.
$(DECODER_COSIM_VVP): rtl/decoder_cosim.sv $(DECODER_RTL)
	@mkdir -p $(@D)
	@$(IVERILOG) $(DECODER_IVFLAGS) -s decoder_cosim -o $@.tmp $^
	@mv $@.tmp $@

$(DECODER_COSIM_INC): $(DECODER_COSIM_VVP)
	@echo '* $< is built; cells/decoder_cosim.sp includes this file' > $@

$(DECODER_TB_VVP): logic/decoder_ref.sv logic/decoder_tb.sv $(DECODER_RTL)
	@mkdir -p $(@D)
	@$(IVERILOG) $(DECODER_IVFLAGS) -s decoder_tb -o $@.tmp $^
	@mv $@.tmp $@

decoder_sim: $(DECODER_TB_VVP)
	@sh logic/decoder_sim.sh $(DECODER_TB_VVP)

decoder_clean:
	rm -f $(DECODER_COSIM_VVP) $(DECODER_COSIM_INC) $(DECODER_TB_VVP) \
	      $(DECODER_BUILD)/decoder_sim.log

ifneq ($(DECODER_SAVED_GOAL),)
.DEFAULT_GOAL := $(DECODER_SAVED_GOAL)
endif
