# ---------------------------------------------------------------
# rtl.mk  build and test rules of the logic
# ---------------------------------------------------------------
# Included by the top Makefile; paths are from the project root.

IVERILOG      ?= iverilog
VVP           ?= vvp
YOSYS         ?= yosys
VERILATOR     ?= verilator
NGSPICE       ?= ngspice
RTL_BUILD     ?= build/rtl
IVERILOG_FLAGS = -g2012 -Wall

TRACK_SOURCES = rtl/track.sv

.PHONY: track-test track-lint track-cosim track-cosim-run

# self-checking bench; a bench that stops before its summary also fails
$(RTL_BUILD)/track_tb.vvp: rtl/track_tb.sv $(TRACK_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -o $@ rtl/track_tb.sv $(TRACK_SOURCES)

track-test: $(RTL_BUILD)/track_tb.vvp
	@$(VVP) -n $< > $(RTL_BUILD)/track_tb.log; status=$$?; \
	cat $(RTL_BUILD)/track_tb.log; \
	test $$status -eq 0 && grep -q '^failures = 0$$' $(RTL_BUILD)/track_tb.log

# synthesisable, no latch; read_slang writes a constant async reset as $aldff until opt
track-lint:
	$(VERILATOR) --lint-only -Wall $(TRACK_SOURCES)
	$(YOSYS) -q -p "read_slang $(TRACK_SOURCES); hierarchy -check -top track; proc; opt; \
	    check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$aldff t:\$$dffsr t:\$$sr"

# the image that ngspice's d_cosim loads (simulation="ivlng")
$(RTL_BUILD)/track_cosim.vvp: rtl/track_cosim.sv $(TRACK_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -o $@ rtl/track_cosim.sv $(TRACK_SOURCES)

track-cosim: $(RTL_BUILD)/track_cosim.vvp

# the deck runs in a folder that holds the image
track-cosim-run: $(RTL_BUILD)/track_cosim.vvp benches/track_cosim.sp
	@mkdir -p build/track
	cp $(RTL_BUILD)/track_cosim.vvp benches/track_cosim.sp build/track/
	cd build/track && $(NGSPICE) -b track_cosim.sp > track_cosim.log 2>&1; status=$$?; \
	grep -E '^vtune_' track_cosim.log; test $$status -eq 0
