// plarvo_channel_model: real-number model of the Plarvo channel, input to bitstream, one step a clock.
//
// Plarvo architecture, "Model and logic". At each rising clock edge:
//   v     = vin + n                                     input with the channel's input-referred noise
//   f     = f0 (1 + k_d1 v + k_d2 v^2 + k_d3 v^3)       the VCO's tuning curve (the nine-point fit)
//   phase = phase + f / f_s                             VCO phase in cycles, held input over the period
//   q     = floor(2 phase) mod 2                        the ring phase that the sampler takes
//   y     = q xor q_prev                                one for each half cycle between two samples
// with the converter's registers as the kit cells stand (Plarvo architecture, "Frequency plan"): the
// sampler and the retiming flip-flop give q[n] one clock late, the previous-sample flip-flop q[n-1], and
// y is q[n] xor q[n-1] launched on the falling edge. The ones density is 2 f / f_s.
//
// The noise n is seeded Gaussian noise shaped to the corner's .noise, referred to the input, as a one-
// sided density
//   S(f) = s_w + k_f / f      (V^2/Hz; s_w holds the ring-jitter term, which is white at the input)
// drawn at f_n = f_s / 16 and held for 16 clocks: a held sample keeps its density within 0.001 dB up to
// 250 Hz, and what lies far above the band leaves the decimator's output (drawn every clock, the model
// took 110 us a clock in Icarus against 13 us held, with the decimator and a tone bench). The white
// part is one Gaussian sample of variance s_w f_n / 2. The 1/f part is the sum of first-order low-pass
// sections with corners f_k two to a decade from 0.1 Hz to 31.6 kHz, each driven by its own Gaussian
// samples: a section of low-frequency density A_k = c k_f / f_k with c = 2 ln(r) / pi (r the ratio
// between corners) makes the sum k_f / f between the end corners: 0 to -0.15 dB from 1 Hz to 250 Hz, to
// -0.5 dB at 10 kHz (summed at 400 frequencies). The Gaussian samples come from a xorshift64* generator
// and the Box-Muller transform, so a seed gives the same record on every simulator. Every register, the
// noise sections and the generator are reset.
module plarvo_channel_model #(
    parameter real    F0   = 500.0e3,  // VCO frequency at zero input, Hz
    parameter real    KD1  = 8.0,      // k_d1, 1/V
    parameter real    KD2  = 0.0,      // k_d2, 1/V^2
    parameter real    KD3  = 0.0,      // k_d3, 1/V^3
    parameter real    FS   = 2.0e6,    // clock frequency, Hz
    parameter real    SW   = 0.0,      // white noise density at the input, one-sided, V^2/Hz
    parameter real    KF   = 0.0,      // flicker noise coefficient, S(f) = KF / f, V^2
    parameter longint SEED = 1         // the noise generator's seed, not zero
) (
    input  logic clk,
    input  logic rst_n,     // asynchronous reset, active low
    input  real  vin,       // differential input, V
    output logic y,         // bitstream, launched on the falling clock edge
    output real  phase      // VCO phase in cycles since reset, for the gain bench
);
    localparam real PI   = 3.14159265358979323846;
    localparam int  HOLD = 16;                       // clocks a noise sample is held
    localparam int  NSEC = 12;                       // 1/f sections: 0.1 Hz to 31.6 kHz, two a decade
    localparam real FLO  = 0.1;                      // lowest corner, Hz
    localparam real RSEC = 3.16227766016837933;      // ratio between corners, sqrt(10)
    localparam real CSEC = 2.0 * 1.15129254649702284 / PI;  // c = 2 ln(r) / pi

    real    a   [NSEC];     // section k: pole exp(-2 pi f_k / f_s)
    real    b   [NSEC];     // section k: gain on its unit Gaussian sample
    real    s   [NSEC];     // section k: state
    real    sigma_w;        // white part: standard deviation of one sample
    real    fn;             // noise sample rate, f_s / HOLD
    real    n;              // the noise held, V
    int     tick;           // clocks since the last noise sample
    longint unsigned rng;   // xorshift64* state
    real    spare;          // Box-Muller gives two samples a draw
    logic   have_spare;
    logic   s0, s1, s2;     // sampler, retiming and previous-sample flip-flops

    initial begin
        real fk;
        fn = FS / HOLD;
        fk = FLO;
        for (int k = 0; k < NSEC; k++) begin
            a[k] = $exp(-2.0 * PI * fk / fn);
            // density at low frequency 2 b^2 / (f_n (1 - a)^2) = c k_f / f_k
            b[k] = (1.0 - a[k]) * $sqrt(CSEC * KF / fk * fn / 2.0);
            fk = fk * RSEC;
        end
        sigma_w = $sqrt(SW * fn / 2.0);
    end

    // xorshift64* (Marsaglia; Vigna's output multiplier): a uniform number in (0, 1)
    function automatic real uniform();
        longint unsigned r;
        rng = rng ^ (rng >> 12);
        rng = rng ^ (rng << 25);
        rng = rng ^ (rng >> 27);
        r = rng * 64'd2685821657736338717;
        return (real'(r >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // a unit Gaussian sample (Box-Muller)
    function automatic real gauss();
        real u1, u2, rad;
        if (have_spare) begin
            have_spare = 1'b0;
            return spare;
        end
        u1 = uniform();
        u2 = uniform();
        rad = $sqrt(-2.0 * $ln(u1));
        spare = rad * $sin(2.0 * PI * u2);
        have_spare = 1'b1;
        return rad * $cos(2.0 * PI * u2);
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rng        = SEED;
            have_spare = 1'b0;
            spare      = 0.0;
            for (int k = 0; k < NSEC; k++) s[k] = 0.0;
            n          = 0.0;
            tick       = 0;
            phase      = 0.0;
            s0 <= 1'b0;
            s1 <= 1'b0;
            s2 <= 1'b0;
        end else begin
            real v, f;
            if (tick == 0) begin
                n = sigma_w * gauss();
                for (int k = 0; k < NSEC; k++) begin
                    s[k] = a[k] * s[k] + b[k] * gauss();
                    n = n + s[k];
                end
            end
            tick = (tick == HOLD - 1) ? 0 : tick + 1;
            v = vin + n;
            f = F0 * (1.0 + KD1 * v + KD2 * v * v + KD3 * v * v * v);
            phase = phase + f / FS;
            s0 <= logic'(longint'($floor(2.0 * phase)) & 1);
            s1 <= s0;
            s2 <= s1;
        end
    end

    // output register on the falling edge, as the converter's
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) y <= 1'b0;
        else        y <= s1 ^ s2;
    end
endmodule
