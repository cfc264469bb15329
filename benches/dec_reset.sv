// dec_reset: reset test of the sinc2 decimator (rtl/plarvo_sinc2.sv) in Icarus, with y unknown during
// and just after reset. Icarus: tclsh scripts/dec.tcl reset.
//
// Design review R11; Plarvo architecture, "Model and logic". The converter's kit flip-flops (sampler,
// retiming, previous-sample, and the output register on the falling edge) have no reset, so y is
// unknown until the clock has filled them: the first known y is launched at the third falling edge
// after the clock starts and taken at the fourth rising edge. The bench takes the worst case, the clock
// starting at reset release: y is 1'bx while rst_n is low and at the first three rising edges after
// release, and the model's y from the fourth on. The clock runs throughout.
//
// Run: reset asserted 1 ns after power-up (every register of the decimator starts unknown in Icarus) and
// held for four clocks, release between edges, six decimation periods at a DC input with noise; reset
// asserted again mid-run (between edges, in the middle of a decimation period) for three clocks, with y
// unknown again, and released at the same point of the clock cycle as the first time; six more periods.
//
// unknown_outputs: every output bit (dout's 21 and valid) that is x or z at a rising clock edge after
// reset release, counted over all edges. The reset itself (reset_failures): dout and valid are 0 just
// after reset is asserted (asynchronously, between edges) and at every edge during reset; valid is high
// at exactly the edges R + 1, 2R + 1, ... after each release; the words after the second release equal
// those after the first (the model is reset to the same seed, so y is the same record: a register that
// reset leaves alone shows as a difference). reset_failures above 0 is a $fatal after the figures are
// printed, so the run fails. Last line "dec_reset: end".

`timescale 1ns / 1ps

module dec_reset;
    localparam int  R       = 1000;
    localparam int  W       = 21;
    localparam real TCLK    = 500.0;         // ns, 2 MHz
    localparam int  UNKNOWN = 3;             // rising edges after release at which y is unknown
    localparam int  WORDS   = 6;             // decimation periods after each release

    logic         clk = 1'b0;
    logic         rst_n;                     // unknown at power-up, asserted at 1 ns
    real          vin = 0.03;
    logic         y_model, y;
    real          phase;
    logic [W-1:0] dout;
    logic         valid;
    logic         y_unknown = 1'b1;

    plarvo_channel_model #(
        .F0(500.0e3), .KD1(8.0), .KD2(0.5), .KD3(-2.0), .FS(2.0e6),
        .SW(1.0e-13), .KF(1.0e-11), .SEED(23)
    ) model (.clk(clk), .rst_n(rst_n), .vin(vin), .y(y_model), .phase(phase));

    assign y = y_unknown ? 1'bx : y_model;

    plarvo_sinc2 #(.R(R), .W(W)) dut (.clk(clk), .rst_n(rst_n), .y(y), .dout(dout), .valid(valid));

    always #(TCLK / 2.0) clk = ~clk;

    int since = 0;                           // rising edges since the last release, 0 in reset

    // y: unknown from reset assertion until the falling edge after the UNKNOWN-th rising edge
    always @(negedge rst_n) y_unknown = 1'b1;
    always @(negedge clk) if (rst_n && since >= UNKNOWN) y_unknown = 1'b0;

    int unknown_outputs = 0, reset_failures = 0, edges = 0;
    int segment = 0;                         // 1 after the first release, 2 after the second
    logic [W-1:0] words [2][WORDS];
    int nwords [2] = '{0, 0};

    task automatic fail(input string what);
        reset_failures = reset_failures + 1;
        if (reset_failures <= 10) $display("dec_reset: %s", what);
    endtask

    always @(posedge clk) begin
        if (!rst_n) begin
            if (dout !== '0 || valid !== 1'b0)
                fail($sformatf("in reset at %0t: dout %h, valid %b", $realtime, dout, valid));
        end else begin
            logic due;
            since = since + 1;
            edges = edges + 1;
            for (int i = 0; i < W; i++) if (dout[i] !== 1'b0 && dout[i] !== 1'b1) unknown_outputs++;
            if (valid !== 1'b0 && valid !== 1'b1) unknown_outputs++;
            due = (since > 1) && ((since - 1) % R == 0);
            if (valid !== due)
                fail($sformatf("edge %0d after release %0d: valid %b, expected %b",
                               since, segment, valid, due));
            if (due && nwords[segment - 1] < WORDS) begin
                words[segment - 1][nwords[segment - 1]] = dout;
                nwords[segment - 1]++;
            end
        end
    end

    initial begin
        #(1.0) rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #(130.0) rst_n = 1'b1;
        segment = 1;
        repeat (WORDS * R + 400) @(posedge clk);
        // reset again mid-run, between edges
        #(170.0) rst_n = 1'b0;
        since = 0;
        #(1.0);
        if (dout !== '0 || valid !== 1'b0)
            fail($sformatf("just after reset assertion: dout %h, valid %b", dout, valid));
        repeat (3) @(posedge clk);
        #(130.0) rst_n = 1'b1;
        segment = 2;
        repeat (WORDS * R + 2) @(posedge clk);
        for (int s = 0; s < 2; s++)
            if (nwords[s] != WORDS) fail($sformatf("%0d words after release %0d, expected %0d",
                                                   nwords[s], s + 1, WORDS));
        for (int k = 0; k < WORDS; k++) begin
            $display("dec_reset: word %0d after each release: %0d, %0d", k + 1, words[0][k], words[1][k]);
            if (words[1][k] !== words[0][k])
                fail($sformatf("word %0d after the second release differs from the first's", k + 1));
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_failures = %0d", reset_failures);
        $display("edges_checked = %0d", edges);
        if (reset_failures > 0) $fatal(1, "dec_reset: %0d reset checks failed", reset_failures);
        $display("dec_reset: end");
        $finish;
    end
endmodule
