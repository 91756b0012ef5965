`timescale 1ns / 1ps

module gull_radix_encoder (
    input  logic [12:0]       decisions,
    input  logic [12:0][23:0] weights,
    output logic [9:0]        code
);

    // signed sum of the code weights, q5.23
    logic signed [28:0] total;
    always_comb begin
        total = '0;
        for (int n = 0; n < 13; n++)
            total = decisions[n] ? total + 29'($unsigned(weights[n])) : total - 29'($unsigned(weights[n]));
    end

    // 512 times the sum is the code less mid-scale
    logic signed [14:0] level;
    assign level = 15'(total >>> 14) + 15'sd512;
    assign code = (level < 15'sd0) ? 10'd0 : (level > 15'sd1023) ? 10'd1023 : level[9:0];

endmodule
