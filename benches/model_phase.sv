// model_phase: the gain bench's record of the model, the channel's real-number model
// (model/plarvo_channel_model.sv) at a DC input, zero noise; Icarus, run by scripts/model.tcl.
//
// Plarvo architecture, "Benches and CPU" (gain) and design review R5: the model's own VCO phase over the
// counted window of the transistor run, NCOUNT clocks, ending at clock NEND after reset release (the
// phase output after that many rising edges). The model's parameters come from the gain bench's own block
// runs at this corner, given as macros: F0, KD1, KD2, KD3; VIN is the DC input (V, differential).
//
// Prints "phase_window = cycles", "clocks = NCOUNT" and "model_phase: end" as its last line.
`timescale 1ns / 1ps
module model_phase;
    localparam real FS     = 2.0e6;
    localparam int  NEND   = `NEND;
    localparam int  NCOUNT = `NCOUNT;

    logic clk = 1'b0;
    logic rst_n;
    real  vin = `VIN;
    logic y;
    real  phase;
    real  start;

    plarvo_channel_model #(.F0(`F0), .KD1(`KD1), .KD2(`KD2), .KD3(`KD3), .FS(FS), .SW(0.0), .KF(0.0))
        chan (.clk(clk), .rst_n(rst_n), .vin(vin), .y(y), .phase(phase));

    always #250 clk = ~clk;

    initial begin
        rst_n = 1'bx;
        #1 rst_n = 1'b0;                    // a falling edge: the asynchronous reset acts
        repeat (2) @(posedge clk);
        #100 rst_n = 1'b1;
        repeat (NEND - NCOUNT) @(posedge clk);
        #1 start = phase;
        repeat (NCOUNT) @(posedge clk);
        #1 $display("phase_window = %.15g", phase - start);
        $display("clocks = %0d", NCOUNT);
        $display("model_phase: end");
        $finish;
    end
endmodule
