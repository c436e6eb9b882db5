# ==============================================================================
# rtl.mk   control logic image, testbench and flow
# ==============================================================================

RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/meadow_ctrl.sv rtl/meadow_ctrl_cosim.sv

.PHONY: rtl logic-bench logic-flow

rtl: $(RTL_BUILD)/meadow_ctrl.vvp

# image loaded by ngspice's d_cosim through ivlng
$(RTL_BUILD)/meadow_ctrl.vvp: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s meadow_ctrl_cosim -o $@ $(RTL_SOURCES)

logic-bench:
	python3 -m meadow.logic_bench

logic-flow:
	python3 -m meadow.logic_flow
