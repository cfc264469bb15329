// plarvo_sinc2: sinc2 decimator (two integrators, decimation by R = 1000, two combs) that turns the
// converter's 2 MS/s bitstream y into 2 kS/s words, in 21-bit wrap-around arithmetic.
//
// Plarvo architecture, "Model and logic"; the structure is Hogenauer's cascaded integrator-comb filter.
// The response is H(z) = ((1 - z^-R) / (1 - z^-1))^2, a triangle of 2R - 1 taps 1, 2, ..., R, ..., 2, 1:
// a word is the triangular-weighted sum of the last 1999 bits, R^2 = 1,000,000 at a density of one, which
// 20 bits hold; the integrators wrap around and the combs' differences are exact modulo 2^21.
// Every register is reset. The converter's kit flip-flops have no reset, so y is unknown for its first
// clocks; the integrators take 0 for the first three clocks after reset (design review R11), since one
// unknown bit would stay in a wrap-around integrator for good.
module plarvo_sinc2 #(
    parameter int R = 1000,   // decimation ratio: 2 MHz to 2 kS/s
    parameter int W = 21      // word width: R^2 = 1e6 < 2^20, one bit spare
) (
    input  logic         clk,     // 2 MHz; rising edge (y is launched on the falling edge)
    input  logic         rst_n,   // asynchronous reset, active low
    input  logic         y,       // the converter's bitstream
    output logic [W-1:0] dout,    // decimated word, valid when valid is 1
    output logic         valid    // one clock high for each word, at 2 kHz
);
    localparam int CW = $clog2(R);

    logic [1:0]    hold;          // clocks left in which the integrators take 0
    logic [CW-1:0] phase;         // position in the decimation period, 0 to R - 1
    logic [W-1:0]  int1, int2;    // integrators, wrap-around
    logic [W-1:0]  z1, z2;        // comb delays, at the output rate
    logic          x;             // the integrators' input
    logic [W-1:0]  d1, d2;        // comb differences, taken when a word is due

    assign x  = (hold == 2'd0) ? y : 1'b0;
    assign d1 = int2 - z1;
    assign d2 = d1 - z2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold  <= 2'd3;
            phase <= '0;
            int1  <= '0;
            int2  <= '0;
            z1    <= '0;
            z2    <= '0;
            dout  <= '0;
            valid <= 1'b0;
        end else begin
            if (hold != 2'd0) hold <= hold - 2'd1;
            int1 <= int1 + {{(W-1){1'b0}}, x};
            int2 <= int2 + int1;
            if (phase == CW'(R - 1)) begin
                phase <= '0;
                z1    <= int2;
                z2    <= d1;
                dout  <= d2;
                valid <= 1'b1;
            end else begin
                phase <= phase + 1'b1;
                valid <= 1'b0;
            end
        end
    end
endmodule
