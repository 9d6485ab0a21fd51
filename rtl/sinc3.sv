// sinc3: the decimator that follows the modulator, a cascade of three integrators at the input
// rate and three combs at the output rate, decimating by R = 256 (Hogenauer's structure).
//
//   dout = sum over k = 0..765 of h[k] x[n-k],  h the coefficients of ((1 - z^-256)/(1 - z^-1))^3
//
// x is the modulator's bit as +1 (bs = 1) or -1 (bs = 0). The coefficients sum to 256^3 = 2^24, so
// dout is +/-2^24 at +/-1 full scale. Every register is 26 bits, two's complement: the integrators
// wrap, and the combs take back the exact word, since any output fits in 26 bits signed
// (|dout| <= 2^24 < 2^25) and the wrap is modulo 2^26 throughout (Hogenauer's register growth,
// 2 input bits + 3 log2(256) = 26). No bitstream, all ones and all zeros included, overflows.
//
// Timing: bs is sampled at clk's rising edge. The integrators are registered in cascade, so the
// third integrator lags the input by two clocks; the combs run in one clock, on the edge after
// the phase counter reads 255. The word taken at that edge, n, holds x up to the sample of edge
// n - 3: dout = sum h[k] x[n - 3 - k]. dvalid rises at the edge that loads the word into dout and
// stays high for one clock.
//
// Reset: rst_n low clears every register at once (asynchronous assertion); its release passes
// two flip-flops, so the logic leaves reset at a clk edge whatever the timing of rst_n.
module sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    output logic [25:0] dout,   // signed inside; declared without 'signed' for OpenSTA's reader
    output logic        dvalid
);
    localparam int W = 26;                      // 2 + 3 * 8 bits: every sum exact modulo 2^26

    // Reset synchroniser: asserts at once, releases on the second clk edge after rst_n rises.
    logic [1:0] rst_q;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_q <= 2'b00;
        else        rst_q <= {rst_q[0], 1'b1};
    wire rst_sync_n = rst_q[1];

    // The input as a signed word: +1 for bs = 1, -1 for bs = 0.
    wire signed [W-1:0] x = bs ? W'(signed'(2'sb01)) : W'(signed'(2'sb11));

    // Integrators at the input rate.
    logic signed [W-1:0] i1, i2, i3;
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            i1 <= '0; i2 <= '0; i3 <= '0;
        end else begin
            i1 <= i1 + x;
            i2 <= i2 + i1;
            i3 <= i3 + i2;
        end

    // Phase counter: a word every 256th clock.
    logic [7:0] phase;
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) phase <= '0;
        else             phase <= phase + 8'd1;
    wire take = (phase == 8'd255);

    // Combs at the output rate, differential delay 1: each holds its input of the last word.
    logic signed [W-1:0] d1, d2, d3;
    wire  signed [W-1:0] c1 = i3 - d1;
    wire  signed [W-1:0] c2 = c1 - d2;
    wire  signed [W-1:0] c3 = c2 - d3;
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            d1 <= '0; d2 <= '0; d3 <= '0;
            dout <= '0; dvalid <= 1'b0;
        end else begin
            dvalid <= take;
            if (take) begin
                d1 <= i3; d2 <= c1; d3 <= c2;
                dout <= c3;
            end
        end
endmodule
