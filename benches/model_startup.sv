// model_startup: the decimated words to discard after en, on the channel's real-number model
// (model/plarvo_channel_model.sv) with the sinc2 decimator (rtl/plarvo_sinc2.sv); Icarus, run by
// scripts/char.tcl startup (range characterization, outside CI).
//
// Before en the channel is held: the ring stands still, so the converter's samples do not change and y
// is 0. en rises between two clock edges; r counts the rising edges from en's first (r = 1). At en the
// input steps to VIN and the model's reset is released, so its phase starts there. For the bits taken
// at edges 1 to NSU after en, y is forced to ones: they stand for the channel's start-up (at most 32 us,
// 64 clocks, the startup row) and the converter's latency (3 clocks); a settling VCO gives some density
// between 0 and 1, and ones is the furthest from the settled density at VIN. From edge NSU + 1 on, y is
// the model's. The decimator either runs from a reset EN edges before en (RSTEN = 0), or is reset with
// en (RSTEN = 1: released where en rises, so its first three bits are held at 0).
//
// Macros: F0, KD1, KD2, KD3 (the model's tuning curve; no noise), VIN (V), EN, RSTEN, NSU, NWORDS.
// Prints "word J edge R = VALUE" for each of the first NWORDS words read after en (J from 1; R the edge
// where the bench reads it, counted from en) and "model_startup: end" as its last line.
`timescale 1ns / 1ps
module model_startup;
    localparam real FS     = 2.0e6;
    localparam int  EN     = `EN;
    localparam int  RSTEN  = `RSTEN;
    localparam int  NSU    = `NSU;
    localparam int  NWORDS = `NWORDS;

    logic        clk = 1'b0;
    logic        rst_dec, rst_chan;
    real         vin = 0.0;
    logic        y_model, y;
    real         phase;
    logic [20:0] dout;
    logic        valid;

    plarvo_channel_model #(.F0(`F0), .KD1(`KD1), .KD2(`KD2), .KD3(`KD3), .FS(FS), .SW(0.0), .KF(0.0))
        chan (.clk(clk), .rst_n(rst_chan), .vin(vin), .y(y_model), .phase(phase));
    plarvo_sinc2 dec (.clk(clk), .rst_n(rst_dec), .y(y), .dout(dout), .valid(valid));

    always #250 clk = ~clk;                 // 2 MHz

    // y's source, changed on the falling edge (where the converter launches y): 0 held, 1 forced ones
    // (start-up), 2 the model
    int   src = 0;
    bit   on = 1'b0;                        // en has risen
    int   r = 0;                            // rising edges since en
    assign y = (src == 0) ? 1'b0 : (src == 1) ? 1'b1 : y_model;

    always @(negedge clk) if (on) src <= (r + 1 <= NSU) ? 1 : 2;

    int words = 0;
    always @(posedge clk) if (on) begin
        r = r + 1;
        if (valid) begin
            if ($isunknown(dout)) $fatal(1, "model_startup: unknown word after en");
            words = words + 1;
            $display("word %0d edge %0d = %0d", words, r, dout);
            if (words == NWORDS) begin
                $display("model_startup: end");
                $finish;
            end
        end
    end

    initial begin
        rst_dec = 1'bx;
        rst_chan = 1'bx;
        #1 rst_dec = 1'b0;                  // falling edges: the asynchronous resets act
        rst_chan = 1'b0;
        repeat (2) @(posedge clk);
        if (RSTEN == 0) begin
            #100 rst_dec = 1'b1;
            repeat (EN) @(posedge clk);
        end
        // en, between two edges
        #100 vin = `VIN;
        rst_chan = 1'b1;
        if (RSTEN != 0) rst_dec = 1'b1;
        on = 1'b1;
        src = (NSU >= 1) ? 1 : 2;           // the bit of edge 1
    end
endmodule
