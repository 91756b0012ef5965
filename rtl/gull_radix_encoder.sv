`timescale 1ns / 1ps

module gull_radix_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sample,
    input  logic        first,
    input  logic        add,
    input  logic        dec,
    input  logic [23:0] weight,
    input  logic [27:0] weight_sum,
    input  logic        weights_valid,
    output logic [9:0]  code
);

    // Each decision is registered and added a cycle later, because dec arrives late in the cycle and must not
    // reach the adder's carry chain. The sum is therefore one decision short, and the code adds the last one.
    logic decision;

    // A frame whose weights were all in the table at its start begins at minus their sum and adds twice the weight of
    // every high decision, which gives the same signed sum modulo 2^29 as adding or subtracting every weight, and the
    // sum holds still through the low decisions. The frame that forms the weights adds or subtracts each one.
    logic one_sided, halves;
    assign halves = first ? weights_valid : one_sided;

    logic signed [28:0] total, base, term, sum;
    assign base = first ? (weights_valid ? -29'(weight_sum) : '0) : total;
    assign term = halves ? (decision ? 29'({weight, 1'b0}) : '0)
                         : (decision ? 29'($unsigned(weight)) : -29'($unsigned(weight)));
    assign sum = base + term;

    logic sample_clock, add_clock;
    gull_radix_clock_gate sample_gate (.clk, .enable(sample), .gated(sample_clock));
    gull_radix_clock_gate add_gate (.clk, .enable(add && (first || decision || !halves)), .gated(add_clock));

    always_ff @(posedge sample_clock or negedge rst_n) begin
        if (!rst_n)
            decision <= 1'b0;
        else
            decision <= dec;
    end

    always_ff @(posedge add_clock or negedge rst_n) begin
        if (!rst_n) begin
            total     <= '0;
            one_sided <= 1'b0;
        end else begin
            total     <= sum;
            one_sided <= halves;
        end
    end

    // 512 times the signed sum of the code weights (q5.23) is the code less mid-scale. The code is read only in cycle
    // 0, so the clamp sees the sum only while no decision is sampled.
    logic signed [14:0] level;
    assign level = (sample ? 15'sd0 : 15'(sum >>> 14)) + 15'sd512;
    assign code = (level < 15'sd0) ? 10'd0 : (level > 15'sd1023) ? 10'd1023 : level[9:0];

endmodule
