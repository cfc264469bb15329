// model_tone: the model bench's record, the channel's real-number model (model/plarvo_channel_model.sv)
// with the sinc2 decimator (rtl/plarvo_sinc2.sv) on a tone; Icarus, run by scripts/model.tcl.
//
// Plarvo architecture, "Model and logic": a tone of amplitude AMP (V peak, differential) at FTONE Hz
// on the model's input, the input held over each clock period (the model samples it at the rising
// edge); SKIP + NOUT decimated words written to the file OUT (a macro), one decimal word a line and
// nothing else (scripts/sndr.tcl reads them). The model's parameters come from the block runs at this
// corner, given as macros by the model bench: F0, KD1, KD2, KD3 (the nine-point fit of the range), SW
// and KF (the noise estimate's density), SEED.
//
// Prints "words = N" and "model_tone: end" as its last line.
`timescale 1ns / 1ps
module model_tone;
    localparam real    FS    = 2.0e6;      // clock, Hz
    localparam real    PI    = 3.14159265358979323846;
    localparam real    F0    = `F0;
    localparam real    KD1   = `KD1;
    localparam real    KD2   = `KD2;
    localparam real    KD3   = `KD3;
    localparam real    SW    = `SW;
    localparam real    KF    = `KF;
    localparam longint SEED  = `SEED;
    localparam real    AMP   = `AMP;
    localparam real    FTONE = `FTONE;
    localparam int     SKIP  = `SKIP;      // words of the decimator's start-up, not measured
    localparam int     NOUT  = `NOUT;      // words measured

    logic        clk = 1'b0;
    logic        rst_n;
    real         vin = 0.0;
    logic        y;
    real         phase;
    logic [20:0] dout;
    logic        valid;

    plarvo_channel_model #(.F0(F0), .KD1(KD1), .KD2(KD2), .KD3(KD3), .FS(FS), .SW(SW), .KF(KF),
                           .SEED(SEED)) chan (.clk(clk), .rst_n(rst_n), .vin(vin), .y(y), .phase(phase));
    plarvo_sinc2 dec (.clk(clk), .rst_n(rst_n), .y(y), .dout(dout), .valid(valid));

    always #250 clk = ~clk;                 // 2 MHz

    // the tone, from the clock count since reset release: the input the model takes at each rising edge
    longint n = 0;
    always @(negedge clk) if (rst_n) begin
        n = n + 1;
        vin = AMP * $sin(2.0 * PI * FTONE * n / FS);
    end

    int fh;
    int words = 0;
    initial begin
        fh = $fopen(`OUT, "w");
        if (fh == 0) $fatal(1, "model_tone: cannot write %s", `OUT);
        rst_n = 1'bx;
        #1 rst_n = 1'b0;                    // a falling edge: the asynchronous reset acts
        repeat (2) @(posedge clk);
        #100 rst_n = 1'b1;
    end

    always @(posedge clk) if (valid) begin
        if ($isunknown(dout)) $fatal(1, "model_tone: unknown word %0d", words);
        $fdisplay(fh, "%0d", dout);
        words = words + 1;
        if (words == SKIP + NOUT) begin
            $fclose(fh);
            $display("words = %0d", words);
            $display("model_tone: end");
            $finish;
        end
    end
endmodule
