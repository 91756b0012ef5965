`timescale 1ns / 1ps

// Each scenario asserts reset with the inputs in one of their 32 states (en, rate2x, cal_en, dec, ph) and a repeat
// count of 0 to 7, in the middle of the previous scenario's run, then releases it and runs through calibration,
// solve and conversions. Every output bit is checked during reset and at every falling edge after it.
module reset_tb;

    localparam int SCENARIOS = 32;
    localparam int RUN_CYCLES = 700;

    logic clk = 0, rst_n = 1, en = 0, rate2x = 0, cal_en = 0, dec = 0, ph = 0;
    logic [2:0] repeats = '0;
    logic pd, sel_ext, zero, force_en, force_val, mid, raw_valid, capture_valid, calibrating, ready;
    logic [12:0] raw;
    logic [19:0] capture;
    logic [1:0] capture_kind;
    logic [9:0] code;
    logic code_valid, solved;
    logic [23:0] recip_a, recip_b;

    gull_radix_logic dut (.*);

    always #35.714 clk = !clk;

    logic [104:0] outputs, unknown;
    assign outputs = {pd, sel_ext, zero, force_en, force_val, mid, raw, raw_valid, capture, capture_kind,
                      capture_valid, calibrating, ready, code, code_valid, solved, recip_a, recip_b};

    int events = 0, checks = 0, codes = 0, solves = 0;
    bit plant_on = 0, undefined_in_power_down = 0;
    logic [31:0] pattern = 32'h5a17c3e9;

    task automatic check_outputs();
        checks++;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                events++;
                unknown[index] = 1'b1;
            end
    endtask

    // the loop: phases turn over on each rising edge, decisions follow force and mid, else a fixed pattern
    always @(posedge clk) begin
        if (!plant_on) begin
        end else if (pd) begin
            ph  <= undefined_in_power_down ? 1'bx : 1'b0;
            dec <= undefined_in_power_down ? 1'bx : 1'b0;
        end else begin
            ph  <= (ph === 1'b1) ? 1'b0 : 1'b1;
            dec <= mid ? 1'b0 : force_en ? force_val : pattern[0];
            pattern <= {pattern[30:0], pattern[31] ^ pattern[21] ^ pattern[1] ^ pattern[0]};
        end
    end

    bit started = 0;
    always @(negedge clk) begin
        #5;
        if (started) check_outputs();
        if (code_valid === 1'b1) codes++;
        if (dut.calibration.done === 1'b1 && dut.state == dut.SOLVE) solves++;
    end

    initial begin
        unknown = '0;
        for (int scenario = 0; scenario < SCENARIOS; scenario++) begin
            // reset lands at an arbitrary point of the previous run, away from the clock edges
            #13.1;
            plant_on = 0;
            {en, rate2x, cal_en, dec, ph} = 5'(scenario);
            repeats = 3'(scenario);
            undefined_in_power_down = scenario[0];
            rst_n = 0;
            started = 1;
            #1 check_outputs();
            repeat (2) @(negedge clk);
            #3 check_outputs();

            // inputs undefined during reset must not reach the outputs either
            if (scenario % 4 == 3) begin
                dec = 1'bx;
                ph = 1'bx;
                @(negedge clk);
                #3 check_outputs();
                {dec, ph} = 2'(scenario);
            end

            rst_n = 1;
            plant_on = 1;
            repeat (3) @(negedge clk);
            #7 en = 1;
            repeat (RUN_CYCLES - 3 * scenario) @(negedge clk);
        end
        for (int index = 0; index < $bits(outputs); index++)
            if (unknown[index]) $display("output bit %0d (from the msb of the list) was unknown", $bits(outputs) - 1 - index);
        $display("reset_scenarios = %0d", SCENARIOS);
        $display("reset_checks = %0d", checks);
        $display("reset_codes = %0d", codes);
        $display("reset_solves = %0d", solves);
        $display("unknown_events = %0d", events);
        $display("unknown_outputs = %0d", $countones(unknown));
        if ($countones(unknown) != 0 && !$test$plusargs("count_only"))
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
