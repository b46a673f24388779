# ----------------------------------------------------------------------------
# rtl.mk    build and check the test-mode controller
# ----------------------------------------------------------------------------

RTL_SOURCES := rtl/tf_ctrl.sv
RTL_VVP     := build/rtl/tf_ctrl.vvp

.PHONY: rtl logic

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s tf_ctrl -o $@ $(RTL_SOURCES)

logic:
	bash rtl/tb/run_logic.sh
