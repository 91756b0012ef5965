`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 1000.0 / 14.0;
    localparam real VCM = 0.6;
    localparam int CYCLE_LIMIT = 4000;

    logic clk = 0, rst_n = 1, en = 0, rate2x = 0, cal_en = 1, swallow = 0;
    logic [2:0] repeats = '0;
    logic dec, ph, model_clk;
    logic pd, sel_ext, zero, force_en, force_val, mid, raw_valid, capture_valid, calibrating, ready;
    logic [12:0] raw;
    logic [19:0] capture;
    logic [1:0] capture_kind;
    logic [9:0] code;
    logic code_valid, solved;
    logic [23:0] recip_a, recip_b;
    real level = 0.0, vin_p = VCM, vin_n = VCM, level_time = 0.0, en_time = 0.0, wake_time = 0.0;

    // a swallowed edge turns the loop's phases over one cycle late against the logic
    assign model_clk = clk && !swallow;

    gull_radix_analog loop (
        .clk(model_clk), .pd, .sel_ext, .zero, .force_en, .force_val, .mid, .vin_p, .vin_n, .dec, .ph
    );

    gull_radix_logic dut (.*);

    logic [104:0] outputs;
    assign outputs = {pd, sel_ext, zero, force_en, force_val, mid, raw, raw_valid, capture, capture_kind,
                      capture_valid, calibrating, ready, code, code_valid, solved, recip_a, recip_b};

    always #(PERIOD / 2) clk = !clk;

    int cycles = 0, captures = 0, target = 16, failures = 0;
    bit checking = 0, powered_down = 0, mid_before = 0, first_code = 1;

    task automatic fail(input string what);
        failures++;
        $display("fail %0.1f %s", $realtime, what);
    endtask

    task automatic set_level(input real volts);
        level = volts;
        vin_p = VCM + volts / 2;
        vin_n = VCM - volts / 2;
        level_time = $realtime;
    endtask

    // checks at every falling edge, once the logic's outputs have settled
    always @(negedge clk) begin
        cycles++;
        #5;
        if (checking) begin
            if ((^outputs) === 1'bx)
                fail($sformatf("an output is unknown: %b", outputs));
            if (code_valid !== raw_valid)
                fail("code_valid differs from raw_valid");

            // the strobe ending a phase 1 cycle decides stage A; stage B follows a mid-scale stage A
            if (mid && ph !== 1'b1)
                fail("mid-scale requested for a phase 2 strobe, so it lands in stage B");
            if (force_en && !mid_before && ph !== 1'b1)
                fail("a stage A capture forces a phase 2 strobe, so the forced decision lands in stage B");
            if (force_en && mid_before && ph !== 1'b0)
                fail("a stage B capture forces a phase 1 strobe, so the forced decision lands in stage A");
            mid_before = mid;

            if (powered_down && (code_valid || raw_valid || capture_valid || ready || solved || code != '0))
                fail("a code, valid, ready or solved is left over from before the power-down");
            if (code_valid && !ready)
                fail("code_valid before ready");
        end

        if (capture_valid) begin
            captures++;
            if (!capture_kind[1] && capture[0] !== capture_kind[0])
                fail($sformatf("capture of kind %0d does not hold its forced decision 0", capture_kind + 1));
            if (capture_kind[1] && capture[1] !== capture_kind[0])
                fail($sformatf("capture of kind %0d does not hold its forced decision 1", capture_kind + 1));
        end
        if (code_valid) begin
            $display("code %0.1f %0.6f %0d %0d", $realtime, level, code, $realtime - level_time > 15 * PERIOD);
            if (first_code) $display("first_code %0.1f", $realtime - en_time);
            first_code = 0;
        end
    end

    // the phase that cycle 0 would have if the sequencer launched a frame at the edge where it is asked to,
    // read before the edge updates the sequencer
    logic aligning = 0;
    always @(negedge clk) begin
        if (dut.state == dut.ALIGN && !aligning)
            $display("request %0d", ph ? 2 : 1);
        aligning = dut.state == dut.ALIGN;
    end

    always @(negedge pd) begin
        wake_time = $realtime;
        $display("wake %0.1f", $realtime);
    end

    always @(posedge solved)
        $display("solved %0.1f %0d %0d %0d", $realtime, recip_a, recip_b, $rtoi(($realtime - wake_time) / PERIOD + 0.5));

    always @(posedge ready) $display("ready %0.1f", $realtime);

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wait_ready();
        int start = cycles;
        while (ready !== 1'b1 && cycles - start < CYCLE_LIMIT) @(negedge clk);
        if (ready !== 1'b1) $fatal(1, "ready did not rise within %0d cycles", CYCLE_LIMIT);
    endtask

    task automatic wait_code();
        int start = cycles;
        @(negedge clk);
        while (code_valid !== 1'b1 && cycles - start < 100) @(negedge clk);
        if (code_valid !== 1'b1) $fatal(1, "no code within 100 cycles");
    endtask

    // en low for a few cycles at the current point, with the input moved so that a stale code shows; the logic
    // powers down at the third falling edge, after its synchroniser
    task automatic power_cycle(input real next_level);
        #7 en = 0;
        repeat (3) @(negedge clk);
        #1 powered_down = 1;
        set_level(next_level);
        wait_cycles(4);
        #1 powered_down = 0;
        #6 en = 1;
        en_time = $realtime;
    endtask

    // one swallowed edge of the loop's clock, between two falling edges
    task automatic slip();
        @(negedge clk);
        #1 swallow = 1;
        @(negedge clk);
        #1 swallow = 0;
    endtask

    real levels [$];

    task automatic read_levels(input string path);
        int file;
        real volts;
        string line;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            if ($sscanf(line, "%f", volts) != 1) $fatal(1, "%s: unreadable line %s", path, line);
            levels.push_back(volts);
        end
        $fclose(file);
    endtask

    initial begin
        string path, event_name;
        int count, wake_slip;

        if ($value$plusargs("repeats=%d", count)) repeats = 3'(count);
        target = (repeats == 3'd0 || repeats > 3'd4) ? 16 : 4 * repeats;
        if ($test$plusargs("no_calibration")) cal_en = 0;
        if ($value$plusargs("levels=%s", path)) read_levels(path);
        if (!$value$plusargs("event=%s", event_name)) event_name = "none";
        if (!$value$plusargs("wake_slip=%d", wake_slip)) wake_slip = 10;

        #20 rst_n = 0;
        #30 rst_n = 1;
        checking = 1;
        set_level(0.0);
        wait_cycles(2);
        #7 en = 1;
        en_time = $realtime;

        // icarus compares strings in if, not in case
        if (event_name == "slip_wake") begin
            // turns the capture request to phase 1
            @(negedge pd);
            wait_cycles(wake_slip);
            slip();
        end else if (event_name == "slip_solve") begin
            // turns the request for the first conversion to phase 2
            wait (captures == target);
            wait_cycles(30);
            slip();
        end else if (event_name == "powerdown_frame") begin
            wait_ready();
            set_level(0.3);
            wait_code();
            wait_code();
            wait_cycles(6);
            power_cycle(-0.2);
        end else if (event_name == "powerdown_solve") begin
            wait (captures == target);
            wait_cycles(40);
            if (solved) $fatal(1, "the solve ended before the power-down");
            power_cycle(-0.2);
        end else if (event_name != "none") begin
            $fatal(1, "unknown event %s", event_name);
        end

        wait_ready();
        wait_code();
        wait_code();
        foreach (levels[index]) begin
            set_level(levels[index]);
            repeat (3) wait_code();
        end
        wait_cycles(20);
        $display("end %0.1f %0d", $realtime, failures);
        $finish;
    end

endmodule
