# model.test -- known answers for the channel's real-number model (model/plarvo_channel_model.sv),
# simulated in Icarus through scripts/dec.tcl (iverilog -g2012, vvp).
#
# At a DC input v with no noise the VCO runs at f = F0 (1 + k_d1 v + k_d2 v^2 + k_d3 v^3), the sampled
# phase q = floor(2 phase) mod 2 changes once for each half cycle, and y = q xor q_prev is one at each
# change (Plarvo architecture, "Model and logic"): over N clocks the ones number floor(2 P_end) -
# floor(2 P_start), within one count of 2 f N / f_s. The records below are counted over 20000 clocks
# after the converter's latency. k_d2 and k_d3 are large here so that each term moves the count by far
# more than one. Missing iverilog or vvp is an error, so the tests fail rather than skip.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::scripts dec.tcl]

set model [file join $dec::root model plarvo_channel_model.sv]
set fs 2.0e6
set nclk 20000

# The fixture: the model at one DC input, no noise; counts the ones of y (and any unknown y) at the
# rising edges 11 to 10 + N after reset release.
set fixture [support::text model_density.sv {
`timescale 1ns / 1ps
module model_density;
    localparam int SKIP = 10;
    localparam int N    = `NCLK;
    logic clk = 1'b0;
    logic rst_n;
    real  vin = `VIN;
    logic y;
    real  phase;
    plarvo_channel_model #(.F0(`F0), .KD1(`KD1), .KD2(`KD2), .KD3(`KD3), .FS(2.0e6),
                           .SW(0.0), .KF(0.0), .SEED(5))
        m (.clk(clk), .rst_n(rst_n), .vin(vin), .y(y), .phase(phase));
    always #250 clk = ~clk;
    int n = 0, ones = 0, unknown = 0;
    always @(posedge clk) if (rst_n) begin
        n = n + 1;
        if (n > SKIP && n <= SKIP + N) begin
            if (y === 1'b1) ones = ones + 1;
            else if (y !== 1'b0) unknown = unknown + 1;
        end
    end
    initial begin
        #1 rst_n = 1'b0;
        #1130 rst_n = 1'b1;
        wait (n == SKIP + N + 1);
        $display("ones = %0d", ones);
        $display("unknown = %0d", unknown);
        $display("model_density: end");
        $finish;
    end
endmodule
}]

# Ones counted in the model's record at input v; runs are kept, so each input simulates once.
proc ones {f0 kd1 kd2 kd3 v} {
    global fixture model nclk
    set key [list $f0 $kd1 $kd2 $kd3 $v]
    if {![info exists ::runs($key)]} {
        set out [dec::sim model_density [support::tmpfile sim] [list $fixture $model] \
                [list NCLK=$nclk VIN=$v F0=$f0 KD1=$kd1 KD2=$kd2 KD3=$kd3]]
        if {![regexp -line {^ones = (\d+)$} $out -> n] || ![regexp -line {^unknown = 0$} $out]} {
            error "model_density printed no count, or unknown y: $out"
        }
        set ::runs($key) $n
    }
    return $::runs($key)
}

# The expectation: 2 f N / f_s.
proc expected {f0 kd1 kd2 kd3 v} {
    global fs nclk
    set f [expr {$f0 * (1.0 + $kd1 * $v + $kd2 * $v * $v + $kd3 * $v * $v * $v)}]
    expr {2.0 * $f * $nclk / $fs}
}

proc within_one {count exp} {
    expr {abs($count - $exp) <= 1.0}
}

# --- the density at DC ----------------------------------------------------------------------------

test density-1.1 {zero input: density one half, 10000 ones in 20000 clocks} {
    set n [ones 500e3 8.0 20.0 -300.0 0.0]
    list [within_one $n [expected 500e3 8.0 20.0 -300.0 0.0]] [expected 500e3 8.0 20.0 -300.0 0.0]
} {1 10000.0}
test density-1.2 {+50 mV: f = 706.25 kHz, 14125 ones within one} {
    set n [ones 500e3 8.0 20.0 -300.0 0.05]
    list [within_one $n [expected 500e3 8.0 20.0 -300.0 0.05]] \
         [format %.2f [expected 500e3 8.0 20.0 -300.0 0.05]]
} {1 14125.00}
test density-1.3 {-80 mV: f = 320.8 kHz, 6416 ones within one} {
    set n [ones 500e3 8.0 20.0 -300.0 -0.08]
    list [within_one $n [expected 500e3 8.0 20.0 -300.0 -0.08]] \
         [format %.2f [expected 500e3 8.0 20.0 -300.0 -0.08]]
} {1 6416.00}
test density-1.4 {another f0 and a linear curve: 400 kHz at zero input, 8000 ones} {
    set n [ones 400e3 8.0 0.0 0.0 0.0]
    within_one $n [expected 400e3 8.0 0.0 0.0 0.0]
} 1

# --- wrong expectations are told apart --------------------------------------------------------------

test wrong-1.1 {a density of f / f_s (a factor of 2 off) is told apart} {
    set n [ones 500e3 8.0 20.0 -300.0 0.05]
    within_one $n [expr {[expected 500e3 8.0 20.0 -300.0 0.05] / 2.0}]
} 0
test wrong-1.2 {the curve without its k_d2 term is told apart} {
    set n [ones 500e3 8.0 20.0 -300.0 -0.08]
    within_one $n [expected 500e3 8.0 0.0 -300.0 -0.08]
} 0
test wrong-1.3 {the curve without its k_d3 term is told apart} {
    set n [ones 500e3 8.0 20.0 -300.0 0.05]
    within_one $n [expected 500e3 8.0 20.0 0.0 0.05]
} 0
test wrong-1.4 {the check's own band: one count off passes, two fail} {
    list [within_one 101 100.0] [within_one 99 100.0] [within_one 102 100.0] [within_one 97.9 100.0]
} {1 1 0 0}

# --- the runner -----------------------------------------------------------------------------------

test runner-1.1 {missing iverilog is an error, not a skip} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file dirname [support::tmpfile empty]]
} -body {
    dec::sim model_density [support::tmpfile sim] [list $fixture $model] \
        [list NCLK=10 VIN=0.0 F0=500e3 KD1=8.0 KD2=0.0 KD3=0.0]
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -result {iverilog not found on PATH}

support::cleanup
cleanupTests
