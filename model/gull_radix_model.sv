`timescale 1ns / 1ps

module gull_radix_model;

    localparam int FRAME_CYCLES = 14;
    localparam int CALIBRATION_LIMIT = 2000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic rate2x = 1'b0;
    logic cal_en = 1'b1;
    logic [2:0] repeats = 3'd4;
    logic dec, ph;
    logic pd, sel_ext, zero, force_en, force_val, mid;
    logic [12:0] raw;
    logic raw_valid;
    logic [19:0] capture;
    logic [1:0] capture_kind;
    logic capture_valid, calibrating, ready;
    logic [9:0] code;
    logic code_valid, solved;
    logic [23:0] recip_a, recip_b;
    real vin_p = 0.6, vin_n = 0.6;

    gull_radix_analog analog (
        .clk, .pd, .sel_ext, .zero, .force_en, .force_val, .mid, .vin_p, .vin_n, .dec, .ph
    );

    gull_radix_logic logic_core (.*);

    real clock_mhz = 14.0;
    real half_period;
    string stimulus = "dc";
    real amplitude_v = 0.0, from_v = 0.0, to_v = 0.0;
    int sine_cycles = 0;
    real levels[$];
    int samples = 0, calibrations = 1, repeat_count = 4;
    int out_file;
    bit log_raw;
    bit recording = 1'b0;
    real record_start = 0.0;
    int recorded = 0;
    longint unsigned cycle_count = 0;

    always @(posedge clk) cycle_count <= cycle_count + 1;

    // input at the next rising edge, where stage a samples it
    function automatic real input_at(input real time_ns);
        real frame_ns, elapsed;
        int index;
        frame_ns = FRAME_CYCLES * 2.0 * half_period;
        elapsed = time_ns - record_start;
        if (stimulus == "sine")
            return amplitude_v * $sin(6.283185307179586 * sine_cycles * time_ns / (samples * frame_ns));
        if (stimulus == "ramp")
            return (!recording || elapsed < 0.0) ? from_v : from_v + (to_v - from_v) * elapsed / (samples * frame_ns);
        if (!recording || elapsed < 0.0)
            return levels[0];
        index = $rtoi(elapsed / frame_ns);
        return levels[index < levels.size() ? index : levels.size() - 1];
    endfunction

    always @(negedge clk) begin
        real volts;
        volts = input_at($realtime + half_period);
        vin_p = 0.6 + volts / 2.0;
        vin_n = 0.6 - volts / 2.0;
    end

    always @(negedge clk) begin
        #1;
        // a code that arrives in the first half frame of the record was sampled before it
        if (recording && code_valid && recorded < samples && $realtime > record_start + FRAME_CYCLES * half_period) begin
            $fdisplay(out_file, "code %0d", code);
            recorded++;
        end
        if (log_raw && raw_valid)
            $fdisplay(out_file, "raw %b", raw);
        if (log_raw && capture_valid)
            $fdisplay(out_file, "capture %0d %b", capture_kind + 1, capture);
    end

    task automatic read_levels(input string file_name);
        int file;
        string line;
        real value;
        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", file_name);
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%g", value) == 1)
                levels.push_back(value);
            else if (line.len() > 1)
                $fatal(1, "%s: not a level: %s", file_name, line);
        end
        $fclose(file);
        if (levels.size() == 0)
            $fatal(1, "%s holds no level", file_name);
    endtask

    task automatic wait_cycles(input longint unsigned count);
        longint unsigned target;
        target = cycle_count + count;
        while (cycle_count < target)
            @(posedge clk);
    endtask

    initial begin
        string out_name, dc_name;
        longint unsigned release_cycle;

        void'($value$plusargs("clock_mhz=%g", clock_mhz));
        // whole picoseconds, as the simulator delays, so that a sine of sine_cycles is coherent with the frames
        half_period = $rtoi(500000.0 / clock_mhz + 0.5) / 1000.0;
        rate2x = clock_mhz > 20.0;
        if ($value$plusargs("repeats=%d", repeat_count))
            repeats = 3'(repeat_count);
        void'($value$plusargs("calibrations=%d", calibrations));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("stimulus=%s", stimulus));
        void'($value$plusargs("sine_cycles=%d", sine_cycles));
        void'($value$plusargs("amplitude_v=%g", amplitude_v));
        void'($value$plusargs("from_v=%g", from_v));
        void'($value$plusargs("to_v=%g", to_v));
        log_raw = $test$plusargs("log_raw");
        if (stimulus == "dc") begin
            if (!$value$plusargs("dc_file=%s", dc_name))
                levels.push_back(0.0);
            else
                read_levels(dc_name);
        end else if (stimulus != "sine" && stimulus != "ramp") begin
            $fatal(1, "unknown stimulus %s", stimulus);
        end
        if (!$value$plusargs("out=%s", out_name))
            $fatal(1, "no +out=FILE");
        out_file = $fopen(out_name, "w");
        if (out_file == 0)
            $fatal(1, "cannot open %s", out_name);

        fork
            forever #(half_period) clk = !clk;
        join_none
        #(3.3 * half_period) rst_n = 1'b1;

        // each wake-up calibrates anew, with fresh noise
        for (int wake = 1; wake <= calibrations; wake++) begin
            @(negedge clk) en = 1'b1;
            @(negedge pd) release_cycle = cycle_count;
            while (!solved) begin
                if (cycle_count - release_cycle > CALIBRATION_LIMIT)
                    $fatal(1, "calibration %0d did not finish within %0d cycles", wake, CALIBRATION_LIMIT);
                @(posedge clk);
            end
            $fdisplay(out_file, "calibration %0d %0d %0d", recip_a, recip_b, cycle_count - release_cycle);
            if (wake < calibrations) begin
                @(negedge clk) en = 1'b0;
                wait_cycles(4);
            end
        end

        // the record starts with a conversion frame, as the logic selects the input
        wait_cycles(FRAME_CYCLES);
        @(posedge sel_ext);
        record_start = $realtime;
        recording = 1'b1;
        while (recorded < samples) begin
            if (cycle_count > release_cycle + CALIBRATION_LIMIT + longint'(samples + 4) * 2 * FRAME_CYCLES)
                $fatal(1, "only %0d of %0d codes arrived", recorded, samples);
            @(posedge clk);
        end
        $fclose(out_file);
        $finish;
    end

endmodule
