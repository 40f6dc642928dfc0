# ==============================================================================
# rules.mk   Logic build, Verilator bench and Icarus reset test
# ==============================================================================

LOGIC_RTL   := rtl/addleak_sampler.sv rtl/addleak_decimator.sv rtl/addleak_digital.sv \
               rtl/addleak_logic.sv
LOGIC_SO    := build/logic/addleak_logic.so
LOGIC_TB    := build/logic/bench/addleak_logic_tb
BENCH_CPP   := tests/logic/addleak_logic_tb.cpp tests/logic/addleak_closed_loop_tb.cpp
BENCH_H     := tests/logic/addleak_bench.h
CLOSED_SV   := model/addleak_analog_model.sv tests/logic/addleak_closed_loop.sv
CLOSED_VLT  := tests/logic/addleak_closed_loop.vlt
CLOSED_LIB  := build/logic/closed/Vaddleak_closed_loop__ALL.a
RESET_VVP   := build/logic/reset_test.vvp
VERILATOR   ?= verilator
IVERILOG    ?= iverilog
VVP         ?= vvp

.PHONY: logic-bench reset-test

# ------------------------------------------------------------------------------
# d_cosim library
# ------------------------------------------------------------------------------
# vlnggen names its library after the first .v source and writes ".so" when
# every source is .sv, so the result is renamed here. It also refuses to run
# beside a stale inputs.h, which is why its folder is emptied first.
logic-build: $(LOGIC_SO)

$(LOGIC_SO): $(LOGIC_RTL)
	@rm -rf build/logic/vlnggen
	@mkdir -p build/logic/vlnggen
	@cd build/logic/vlnggen && ngspice vlnggen -- -Wall --top-module addleak_logic \
	  $(abspath $(LOGIC_RTL)) >vlnggen.log 2>&1 || true
	@test -f build/logic/vlnggen/.so || \
	  { tail -n 30 build/logic/vlnggen/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	@mv build/logic/vlnggen/.so $@
	@echo "built $@"

# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------
# The analog model and the logic form a second Verilated model, linked into
# the testbench as a library. The model counts $realtime in ns, so the files
# without a timescale get the model's own.
$(CLOSED_LIB): $(LOGIC_RTL) $(CLOSED_SV) $(CLOSED_VLT)
	@rm -rf build/logic/closed
	@mkdir -p build/logic/closed
	@{ $(VERILATOR) --cc -Wall --timescale 1ns/1ps --top-module addleak_closed_loop \
	    --Mdir build/logic/closed $(CLOSED_VLT) $(LOGIC_RTL) $(CLOSED_SV) && \
	  $(MAKE) -C build/logic/closed -j 2 -f Vaddleak_closed_loop.mk; } \
	  >build/logic/closed.log 2>&1 || \
	  { tail -n 30 build/logic/closed.log; echo "Verilator build of the closed loop failed"; exit 1; }

# ------------------------------------------------------------------------------
# Verilator testbench
# ------------------------------------------------------------------------------
$(LOGIC_TB): $(LOGIC_RTL) $(BENCH_CPP) $(BENCH_H) $(CLOSED_LIB)
	@rm -rf build/logic/bench
	@mkdir -p build/logic/bench
	@$(VERILATOR) --cc --exe --build -j 2 -Wall --top-module addleak_logic \
	  --Mdir build/logic/bench -o addleak_logic_tb \
	  -CFLAGS -I$(abspath build/logic/closed) \
	  $(LOGIC_RTL) $(abspath $(BENCH_CPP)) $(abspath $(CLOSED_LIB)) \
	  >build/logic/bench.log 2>&1 || \
	  { tail -n 30 build/logic/bench.log; echo "Verilator build failed"; exit 1; }

logic-bench: $(LOGIC_TB)
	@$(LOGIC_TB)

# ------------------------------------------------------------------------------
# Icarus reset test
# ------------------------------------------------------------------------------
$(RESET_VVP): $(LOGIC_RTL) tests/logic/reset_test.sv
	@mkdir -p build/logic
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -s reset_test -o $@ $(LOGIC_RTL) tests/logic/reset_test.sv \
	  >build/logic/reset_test.log 2>&1 || \
	  { cat build/logic/reset_test.log; echo "Icarus build failed"; exit 1; }

reset-test: $(RESET_VVP)
	@$(VVP) -n $(RESET_VVP)
