`timescale 1ns / 1ps

// The kit's gate passes a rising clock edge, so it gates the inverted bit clock: gated rises at each falling edge of
// clk for which enable was high through the high phase before it. The enable is launched at a falling edge and has
// the whole cycle to settle, and gated stays low while clk is high.
module gull_radix_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

// The flow defines SG13G2_CLOCK_GATE. read_slang defines SYNTHESIS on its own, so the lint and synthesis check
// outside the flow, which have no kit cells, take the model below.
`ifdef SG13G2_CLOCK_GATE
    sg13g2_lgcp_1 gate_cell (.CLK(!clk), .GATE(enable), .GCLK(gated));
`else
    // Registers behind the gate then see their edge a few deltas after the falling edge of clk, still ahead of the
    // nonblocking updates of the registers on clk itself, so in simulation both read the same values.
    logic latched;
    always_latch
        if (clk)
            latched = enable;
    assign gated = !clk && latched;
`endif

endmodule
