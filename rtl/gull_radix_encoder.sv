`timescale 1ns / 1ps

module gull_radix_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sample,
    input  logic        first,
    input  logic        add,
    input  logic        dec,
    input  logic [23:0] weight,
    output logic [9:0]  code
);

    // Each decision is registered and added a cycle later, because dec arrives late in the cycle and must not
    // reach the adder's carry chain. The sum is therefore one decision short, and the code adds the last one.
    logic decision;
    logic signed [28:0] total, base, term, sum;
    assign base = first ? '0 : total;
    assign term = 29'($unsigned(weight));
    assign sum = decision ? base + term : base - term;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decision <= 1'b0;
            total    <= '0;
        end else begin
            if (sample)
                decision <= dec;
            if (add)
                total <= sum;
        end
    end

    // 512 times the signed sum of the code weights (q5.23) is the code less mid-scale
    logic signed [14:0] level;
    assign level = 15'(sum >>> 14) + 15'sd512;
    assign code = (level < 15'sd0) ? 10'd0 : (level > 15'sd1023) ? 10'd1023 : level[9:0];

endmodule
