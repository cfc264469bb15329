# plarvo_sinc2.sdc -- the decimator's constraints (Plarvo architecture, "Model and logic"; design review,
# case S3). Read by the flow (SDC_FILE, and again after the clock tree by post_cts.tcl) and by
# scripts/dec_flow.tcl's timing of the routed block, one corner a session.
#
# The converter's figures come from the environment: scripts/dec_flow.tcl measures them each run on
# transistors (benches/dec_flow_y.sp; slow = ss, 1.62 V, the larger of 0 C and 70 C; fast = ff, 1.98 V,
# the smaller), in ns:
#   PLARVO_Y_MAX_NS, PLARVO_Y_MIN_NS        y's delay from clk's falling 50 % crossing to its own
#   PLARVO_Y_SLEW_MAX_NS, _MIN_NS           y's 20 to 80 % transition
#   PLARVO_CLK_SLEW_MAX_NS, _MIN_NS         clk's 20 to 80 % transition behind the benches' kit clkbuf_1
# A missing one stops the flow: no default stands in for a measurement.
foreach name {PLARVO_Y_MAX_NS PLARVO_Y_MIN_NS PLARVO_Y_SLEW_MAX_NS PLARVO_Y_SLEW_MIN_NS
              PLARVO_CLK_SLEW_MAX_NS PLARVO_CLK_SLEW_MIN_NS} {
    if {![info exists ::env($name)] || ![string is double -strict $::env($name)]} {
        error "plarvo_sinc2.sdc: $name is not set to a number (scripts/dec_flow.tcl sets it)"
    }
}

current_design plarvo_sinc2

# clk: 2 MHz, from the user's chip (Plarvo specification). The converter's registers and this block
# share the clock net: the port is the converter's clock node, where the y delays were measured.
set period 500.0
create_clock -name clk -period $period [get_ports clk]
set_input_transition -max $::env(PLARVO_CLK_SLEW_MAX_NS) [get_ports clk]
set_input_transition -min $::env(PLARVO_CLK_SLEW_MIN_NS) [get_ports clk]
# Jitter of the user's clock and skew between its net and this port, assumed 0.1 ns at most.
set_clock_uncertainty 0.1 [get_clocks clk]
# After clock tree synthesis (post_cts.tcl, and the final timing) the clock is the built tree's.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# 5 % on-chip variation, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# y: the converter's output register is clocked through a kit clkinv_1, so y is launched on clk's
# falling edge; its delays are the converter's measured ones, its slew too (no drive cell: the measured
# delay already holds the register's drive of this load).
set_input_delay -clock clk -clock_fall -max $::env(PLARVO_Y_MAX_NS) [get_ports y]
set_input_delay -clock clk -clock_fall -min $::env(PLARVO_Y_MIN_NS) [get_ports y]
set_input_transition -max $::env(PLARVO_Y_SLEW_MAX_NS) [get_ports y]
set_input_transition -min $::env(PLARVO_Y_SLEW_MIN_NS) [get_ports y]

# rst_n: the user's asynchronous reset, active low. Assumed released by the user's logic on clk's rising
# edge from a kit flip-flop (a reset synchroniser): its release may come as early as the edge itself
# (-min 0) and as late as a fifth of the period (-max), and the decimator's recovery and removal are
# timed against both.
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [get_ports rst_n]
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# dout, valid: assumed taken by the user's logic on clk's rising edge, by kit flip-flops near the
# block: at most a fifth of the period for its wiring, logic and setup (-max), and a hold of up to
# 0.5 ns after the edge at this port, its register's hold time and clock skew together (-min -0.5).
# Load: a kit flip-flop's D pin (1.6 fF) and some 25 um of wiring, 7 fF in all.
set outputs [get_ports {dout[*] valid}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min -0.5 $outputs
set_load 0.007 $outputs
