// dec_bench: self-checking bench of the sinc2 decimator (rtl/plarvo_sinc2.sv) driven by the channel's
// real-number model (model/plarvo_channel_model.sv). Icarus: tclsh scripts/dec.tcl bench.
//
// Plarvo architecture, "Model and logic" and "Benches and CPU". The reference is the decimator's
// response written out, not its structure: the bench keeps the last 2001 bits of y in a shift register
// h (h[0] the bit taken at the last rising edge, h[i] the one taken i edges before) and, at each valid
// strobe, forms the triangular-weighted sum of 1999 of them, taps 1, 2, ..., 1000, ..., 2, 1, and
// compares the decimator's word with it exactly, all 21 bits (an unknown bit is a failure).
//
// Alignment, from the RTL's structure. At a rising edge k the decimator adds y into int1 (one register)
// and int1 into int2 (a second), so int2 before edge k holds y up to edge k - 2, the bit of edge k - 2
// with weight 1, that of k - 1 - m with weight m. When its phase counter stands at R - 1 at edge k, it
// takes int2 through the combs into dout (second difference at R-edge spacing: weight
// m - 2 (m - R)+ + (m - 2R)+, the triangle over m = 1 to 2R - 1) and sets valid. The bench reads dout
// and valid at edge k + 1, before its own shift, where the bit of edge k - 1 - m is h[m + 1]:
//   expected word = sum over i = 2 .. 2R of tri(i - 1) h[i],  tri(m) = min(m, 2R - m).
// h[0] and h[1] (edges k and k - 1) are not yet in the word.
//
// Strobes: valid is high at exactly the edges n = R + 1, 2R + 1, ... after reset release (n = 1 the
// first rising edge after release), one clock wide; any other edge with valid high, or a due edge with
// valid low, is a failure. The integrators take 0 for the first three edges after release (design
// review R11), so a word whose window reaches an edge before the fourth is skipped: the words at
// n = R + 1 and 2R + 1 (their oldest bits, edges n - 2R - 1, lie before n = 4); every later word is
// checked.
//
// Records, one after another from a single reset (a word that straddles two records is checked like
// any other):
//   dc      the model at seven DC inputs, densities from about 0.025 to 0.98
//   tone    a 50 Hz tone at 0.11 V peak, 10 cycles
//   fs      the model near full scale at +-0.124 V (densities about 0.998 and 0.010)
//   forced  y forced all ones (words of R^2 = 1,000,000, the largest), all zeros, alternating ones
//           and zeros, then ones and zeros again (steps between the ends of the range)
// Model parameters: typical, fixed: F0 500 kHz, k_d1 8 /V, small k_d2 and k_d3, white noise of 1e-13
// V^2/Hz and 1/f noise of 1e-11 V^2 (about 9 uVrms from 1 Hz to 250 Hz, near the low range's budget),
// SEED 11.
//
// Prints a line for each record (words checked, the ones density of its last word), "failures = N"
// (words that differ, plus strobe errors), "words_checked = M", "words_skipped = S", and "dec_bench:
// end" as the last line; no word checked is a $fatal.

`timescale 1ns / 1ps

module dec_bench;
    localparam int  R    = 1000;
    localparam int  W    = 21;
    localparam int  NH   = 2 * R + 1;        // h[0] .. h[2R]
    localparam real TCLK = 500.0;            // ns, 2 MHz
    localparam real PI   = 3.14159265358979323846;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    real          vin = 0.0;
    logic         y_model, y;
    real          phase;
    logic [W-1:0] dout;
    logic         valid;

    // y's source: 0 the model, 1 all ones, 2 all zeros, 3 alternating; changed on the falling edge,
    // where the converter launches y
    int   mode = 0;
    logic alt = 1'b0;
    logic forced;
    bit   tone_on = 1'b0;
    localparam real TONE_F = 50.0;           // Hz
    localparam real TONE_A = 0.11;           // V peak

    plarvo_channel_model #(
        .F0(500.0e3), .KD1(8.0), .KD2(0.5), .KD3(-2.0), .FS(2.0e6),
        .SW(1.0e-13), .KF(1.0e-11), .SEED(11)
    ) model (.clk(clk), .rst_n(rst_n), .vin(vin), .y(y_model), .phase(phase));

    assign y = (mode == 0) ? y_model : forced;

    plarvo_sinc2 #(.R(R), .W(W)) dut (.clk(clk), .rst_n(rst_n), .y(y), .dout(dout), .valid(valid));

    always #(TCLK / 2.0) clk = ~clk;

    always @(negedge clk) begin
        alt <= ~alt;
        case (mode)
            1: forced <= 1'b1;
            2: forced <= 1'b0;
            3: forced <= alt;
            default: forced <= 1'b0;
        endcase
        if (tone_on) vin = TONE_A * $sin(2.0 * PI * TONE_F * $realtime * 1.0e-9);
    end

    // the reference and the checks
    logic [NH-1:0] h = '0;
    int  n = 0;                              // rising edges since reset release
    int  failures = 0, checked = 0, skipped = 0, strobes = 0;
    int  rec_words = 0;                      // words checked in the current record
    int  rec_last = 0;                       // its last expected word

    function automatic int tri_weight(int m);
        return (m <= R) ? m : 2 * R - m;
    endfunction

    always @(posedge clk) begin
        if (rst_n) begin
            logic due;
            n = n + 1;
            due = (n > 1) && ((n - 1) % R == 0);
            if (valid !== due) begin
                failures = failures + 1;
                if (failures <= 10)
                    $display("dec_bench: edge %0d after release: valid %b, expected %b", n, valid, due);
            end
            if (due) begin
                strobes = strobes + 1;
                if (n - 2 * R - 1 < 4) begin
                    skipped = skipped + 1;
                end else begin
                    int ref_sum;
                    ref_sum = 0;
                    for (int i = 2; i <= 2 * R; i++) if (h[i]) ref_sum = ref_sum + tri_weight(i - 1);
                    checked = checked + 1;
                    rec_words = rec_words + 1;
                    rec_last = ref_sum;
                    if (dout !== W'(ref_sum)) begin
                        failures = failures + 1;
                        if (failures <= 10)
                            $display("dec_bench: word %0d (edge %0d): dout %0d, expected %0d",
                                     strobes, n, dout, ref_sum);
                    end
                end
            end
            h = {h[NH-2:0], y};
        end
    end

    // one record: its y source and input, then `words` decimation periods
    task automatic record(input string name, input int m, input real v, input bit tone, input int words);
        @(negedge clk);
        mode = m;
        tone_on = tone;
        if (!tone) vin = v;
        rec_words = 0;
        repeat (words * R) @(posedge clk);
        if (rec_words > 0)
            $display("dec_bench: record %-6s %8.4f V: %0d words, density of the last %.4f",
                     name, v, rec_words, rec_last / (real'(R) * real'(R)));
        else
            $display("dec_bench: record %-6s %8.4f V: no word checked", name, v);
    endtask

    initial begin
        // reset for four clocks, released between edges
        repeat (4) @(posedge clk);
        #(130.0) rst_n = 1'b1;
        record("dc", 0, -0.120, 0, 30);
        record("dc", 0, -0.080, 0, 30);
        record("dc", 0, -0.030, 0, 30);
        record("dc", 0,  0.000, 0, 30);
        record("dc", 0,  0.020, 0, 30);
        record("dc", 0,  0.070, 0, 30);
        record("dc", 0,  0.120, 0, 30);
        record("tone", 0, TONE_A, 1, 400);
        record("fs", 0,  0.124, 0, 30);
        record("fs", 0, -0.124, 0, 30);
        record("ones", 1, 0.0, 0, 30);
        record("zeros", 2, 0.0, 0, 30);
        record("alt", 3, 0.0, 0, 20);
        record("ones", 1, 0.0, 0, 10);
        record("zeros", 2, 0.0, 0, 10);
        repeat (2) @(posedge clk);
        $display("failures = %0d", failures);
        $display("words_checked = %0d", checked);
        $display("words_skipped = %0d", skipped);
        if (checked == 0) $fatal(1, "dec_bench: no word was checked");
        $display("dec_bench: end");
        $finish;
    end
endmodule
