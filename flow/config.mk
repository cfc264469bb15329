# The decimator (rtl/plarvo_sinc2.sv) through the kit's stock OpenROAD-flow-scripts on sky130hd (Plarvo
# architecture, "Model and logic"; design review, case S3). Run by scripts/dec_flow.tcl, the dec_flow
# bench, as `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>` in its work folder, with WORK_HOME
# there, NUM_CORES = 1 and the converter's measured y delays in PLARVO_Y_*_NS and PLARVO_*_SLEW_NS
# (read by the SDC). Sizes and margins here are the design's; the figures come from the script's STA.
PLARVO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PLARVO_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = plarvo_sinc2
export DESIGN_NICKNAME = plarvo_sinc2
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PLARVO_FLOW)/../rtl/plarvo_sinc2.sv
export SDC_FILE      = $(PLARVO_FLOW)/plarvo_sinc2.sdc
# The SDC under a name of our own: the flow unsets SDC_FILE before clock tree synthesis, and
# post_cts.tcl sources it again once the tree is built (signoff help closing).
export PLARVO_SDC    = $(SDC_FILE)

# Two corners, each repaired (the stock flow repairs one corner without them). Slow: ss, 100 C, 1.60 V,
# beyond the specification's slow end (ss, 1.62 V, 70 C). Fast: ff, -40 C, 1.95 V, the kit's fastest
# Liberty; the specification's fast end is 1.98 V at 0 C, which no Liberty of the kit holds (its colder
# corner stands for the 30 mV more supply; the SDC's 5 % derate covers both).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLARVO_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PLARVO_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 120 flip-flops and five 21-bit adders: a small core at 40 % utilisation.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55

# Hold repaired to 0.1 ns beyond zero, so that the routed wires' extra delay does not undo it.
export HOLD_SLACK_MARGIN = 0.1
# Timing repair after the tree in post_cts.tcl, with the SDC read again (ports against the built tree).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PLARVO_FLOW)/post_cts.tcl
