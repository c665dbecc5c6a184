# ---------------------------------------------------------------------------
# rtl.mk  decoder build and logic bench targets
# ---------------------------------------------------------------------------

IVERILOG       ?= iverilog
VVP            ?= vvp
IVERILOG_FLAGS ?= -g2012 -Wall
RTL_BUILD      ?= build/rtl
RTL_SOURCES    := rtl/decoder.sv
RTL_BENCH      := tb/decoder_tb.sv

.PHONY: rtl rtl-test

# d_cosim loads the co-simulation top, decoder_cosim
rtl: $(RTL_BUILD)/decoder.vvp

$(RTL_BUILD)/decoder.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s decoder_cosim -o $@ $(RTL_SOURCES)

$(RTL_BUILD)/decoder_tb.vvp: $(RTL_SOURCES) $(RTL_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s decoder_tb -o $@ $(RTL_SOURCES) $(RTL_BENCH)

rtl-test: $(RTL_BUILD)/decoder_tb.vvp
	@$(VVP) -n $<
