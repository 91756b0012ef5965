`timescale 1ns / 1ps

// The plant stands for the loop: ph toggles on each rising edge, and the comparator latches force and mid at the
// strobe that ends each cycle, else decides from a fixed pseudo-random pattern.
module sequencer_tb;

    logic clk = 0, rst_n = 0, en = 0, rate2x = 0, cal_en = 1, dec = 0, ph = 0;
    logic [2:0] repeats = 3'd2;
    logic pd, sel_ext, zero, force_en, force_val, mid, raw_valid, capture_valid, calibrating, ready;
    logic [12:0] raw;
    logic [19:0] capture;
    logic [1:0] capture_kind;
    logic [9:0] code;
    logic code_valid, solved;
    logic [23:0] recip_a, recip_b;

    gull_radix_logic dut (.*);

    always #35.714 clk = !clk;

    int cycle_count = 0, failures = 0, captures_seen = 0, frames_seen = 0;
    int frame_cycle = -1, release_cycle = -1, first_capture_cycle = -1;
    logic [31:0] pattern = 32'h1d872b41;
    logic [19:0] history;
    logic sampled_ext = 0, sampled_zero;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at cycle %0d: %s", cycle_count, what);
    endtask

    always @(posedge clk) begin
        cycle_count++;
        // the top plates open just after this edge, so the selection must still hold
        if (frame_cycle == 0 && (sel_ext !== 1'b1 || zero !== sampled_zero))
            fail("the input selection changed before the end of cycle 0");
        // cycle that ends now: its strobe decides
        if (pd) begin
            ph <= 1'b0;
            dec <= 1'b0;
        end else begin
            if (mid) dec <= 1'b0;
            else if (force_en) dec <= force_val;
            else dec <= pattern[0];
            pattern <= {pattern[30:0], pattern[31] ^ pattern[21] ^ pattern[1] ^ pattern[0]};
            if (frame_cycle >= 0 && frame_cycle < 20)
                history[frame_cycle] <= mid ? 1'b0 : force_en ? force_val : pattern[0];
            ph <= !ph;
        end
        if (!pd && release_cycle < 0) release_cycle = cycle_count;

        // the cycle that starts now samples the input when sel_ext is high
        sampled_zero = zero;
        // the input is also selected through the wake-up wait, before calibrating or ready rises
        if (sel_ext && !sampled_ext && (calibrating || ready)) begin
            if (ph !== 1'b0) fail("a frame starts on a phase 2 cycle");
            frame_cycle = 0;
            if (first_capture_cycle < 0) first_capture_cycle = cycle_count;
        end else if (frame_cycle >= 0) begin
            frame_cycle++;
        end
        sampled_ext = sel_ext;
    end

    always @(negedge clk) begin
        #2;
        if (capture_valid) begin
            captures_seen++;
            if (capture !== history) fail($sformatf("capture %b, comparator gave %b", capture, history));
            if (capture_kind[1] == 0 && capture[0] !== capture_kind[0]) fail("stage A was not forced");
            if (capture_kind[1] == 1 && capture[1] !== capture_kind[0]) fail("stage B was not forced");
            if (capture_kind[1] == 1 && capture[0] !== 1'b0) fail("stage A was not at mid-scale");
        end
        if (code_valid !== raw_valid) fail("code_valid and raw_valid differ");
        if (ready && !solved) fail("ready without a solve");
        if (raw_valid) begin
            frames_seen++;
            if (raw !== history[12:0]) fail($sformatf("frame %b, comparator gave %b", raw, history[12:0]));
        end
    end

    initial begin
        #100 rst_n = 1;

        // en passes two registers, so pd follows it at the third falling edge
        #200 en = 1;
        repeat (2) @(negedge clk);
        #1 if (!pd) fail("power-down was released before en passed the synchroniser");
        @(negedge clk);
        #1 if (pd) fail("power-down was not released at the third falling edge after en");

        wait (ready);
        if (captures_seen != 8) fail($sformatf("%0d captures reported before ready, expected 8", captures_seen));
        if (first_capture_cycle - release_cycle < 28) fail("calibration started before the 2 us wake-up");
        $display("calibration done after %0d cycles from release", cycle_count - release_cycle);
        repeat (60) @(posedge clk);
        if (captures_seen != 8) fail($sformatf("%0d captures reported, expected 8", captures_seen));
        if (frames_seen < 3) fail("conversions were not reported");
        en = 0;
        repeat (2) @(negedge clk);
        #1 if (pd) fail("power-down before en passed the synchroniser");
        @(negedge clk);
        #1 if (!pd) fail("power-down did not follow en at the third falling edge");
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sequencer test failed");
        $finish;
    end

endmodule
