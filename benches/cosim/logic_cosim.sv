`timescale 1ns / 1ps

// d_cosim maps the first spice node of a vector to its most significant bit
module logic_cosim (
    input  logic [9:0]  in,
    output logic [5:0]  out
);

    logic clk, rst_n, en, rate2x, cal_en, dec, ph;
    logic [2:0] repeats;
    assign {clk, rst_n, en, rate2x, cal_en, repeats, dec, ph} = in;

    logic pd, sel_ext, zero, force_en, force_val, mid;
    logic [12:0] raw;
    logic [19:0] capture;
    logic [1:0] capture_kind;
    logic raw_valid, capture_valid, calibrating, ready;
    logic [9:0] code;
    logic code_valid, solved;
    logic [23:0] recip_a, recip_b;

    gull_radix_logic logic_core (.*);

    assign out = {pd, sel_ext, zero, force_en, force_val, mid};

    // decisions as the dac used them, d0 first, for the bench's decoder
    integer log_file;
    initial log_file = $fopen("logic.log", "w");

    always @(negedge clk) begin
        #1;
        if (raw_valid)
            $fdisplay(log_file, "raw %0.3f %s", $realtime, bits(raw, 13));
        if (capture_valid)
            $fdisplay(log_file, "capture %0.3f %0d %s", $realtime, capture_kind + 1, bits(capture, 20));
        $fflush(log_file);
    end

    always @(negedge pd) $fdisplay(log_file, "wake %0.3f", $realtime);
    // the input is also selected through the wake-up wait, which starts no frame
    realtime selected;
    always @(posedge sel_ext) begin
        selected = $realtime;
        #1;
        if (calibrating || ready)
            $fdisplay(log_file, "select %0.3f", selected);
    end
    always @(posedge ready) $fdisplay(log_file, "ready %0.3f", $realtime);

    function automatic string bits(input logic [19:0] value, input int count);
        string text = "";
        for (int index = 0; index < count; index++)
            text = {text, value[index] ? "1" : "0"};
        return text;
    endfunction

endmodule
