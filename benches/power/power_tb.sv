`timescale 1ns / 1ps

// The logic (rtl or routed netlist) around the real-number loop model: reset, power-down with the bit clock running,
// wake-up and calibration to ready, then 100 frames of a coherent sine at 1 MS/s. The three windows (powerdown,
// calibration and conversion) go to one dump of the logic's nets. Every window starts and ends on a falling edge of
// the bit clock, because OpenSTA takes the span of a vcd from its first and last time stamps, and the clock port
// changes at the last one.
module power_tb;

    localparam real PERIOD = 1000.0 / 14.0;
    localparam real VCM = 0.6;
    // -1 dBFS of the 0.8 V full scale, 49 cycles in 100 frames (per ns)
    localparam real AMPLITUDE = 0.4 * 0.8912509381337456;
    localparam real FREQUENCY = 0.49e-3;
    localparam real PI = 3.141592653589793;
    localparam int POWERDOWN_CYCLES = 140;
    localparam int FRAME_CYCLES = 14;
    localparam int FRAMES = 100;
    localparam int CYCLE_LIMIT = 6000;

    logic clk = 0, rst_n = 1, en = 0, rate2x = 0, cal_en = 1;
    logic [2:0] repeats = 3'd4;
    logic dec, ph;
    logic pd, sel_ext, zero, force_en, force_val, mid, raw_valid, capture_valid, calibrating, ready;
    logic [12:0] raw;
    logic [19:0] capture;
    logic [1:0] capture_kind;
    logic [9:0] code;
    logic code_valid, solved;
    logic [23:0] recip_a, recip_b;
    real vin_p = VCM, vin_n = VCM, level = 0.0;

    gull_radix_analog loop (.clk, .pd, .sel_ext, .zero, .force_en, .force_val, .mid, .vin_p, .vin_n, .dec, .ph);

    gull_radix_logic dut (.*);

    logic [104:0] outputs;
    assign outputs = {pd, sel_ext, zero, force_en, force_val, mid, raw, raw_valid, capture, capture_kind,
                      capture_valid, calibrating, ready, code, code_valid, solved, recip_a, recip_b};

    always #(PERIOD / 2) clk = !clk;

    int cycles = 0, failures = 0, codes = 0;
    bit converting = 0;
    real sampled_level;
    real samples [$];
    bit selected = 0;

    task automatic fail(input string what);
        failures++;
        $display("fail %0.3f %s", $realtime, what);
    endtask

    // One falling edge and its checks. At the edge the outputs still hold what the previous edge launched, in the
    // rtl (nonblocking updates) and in the annotated netlist (clock tree and cell delays). A single process waits
    // and checks, so that the windows and the code count do not depend on the order of processes at an edge.
    task automatic step();
        @(negedge clk);
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("fail %0.3f no end within %0d cycles", $realtime, CYCLE_LIMIT);
            $finish;
        end
        if ((^outputs) === 1'bx)
            fail($sformatf("an output is unknown: %b", outputs));
        if (code_valid === 1'b1) begin
            if (samples.size() == 0)
                fail("a code without a sampled input");
            else
                sampled_level = samples.pop_front();
            if (converting) begin
                codes++;
                $display("code %0.3f %0.6f %0d", $realtime, sampled_level, code);
            end
        end

        // the level at the last rising edge with the input selected, once a frame from the first conversion on
        if (ready !== 1'b1) begin
            samples.delete();
            selected = 0;
        end
        if (sel_ext === 1'b1 && zero === 1'b0) begin
            sampled_level = level;
            selected = 1;
        end else if (selected) begin
            samples.push_back(sampled_level);
            selected = 0;
        end

        // the input for the next rising edge, where the loop samples it
        level = AMPLITUDE * $sin(2.0 * PI * FREQUENCY * ($realtime + PERIOD / 2));
        vin_p = VCM + level / 2;
        vin_n = VCM - level / 2;
    endtask

    always @(posedge solved) $display("solved %0.3f %0d %0d", $realtime, recip_a, recip_b);
    always @(posedge ready) $display("ready %0.3f", $realtime);

    string dump_path;
    real window_start;

    // The first window starts the dump, and each later one writes every value at its start ($dumpall), so that
    // each window can be cut from the one file with its own initial values.
    task automatic open_window(input string name);
        window_start = $realtime;
        if (dump_path != "" && name == "powerdown") begin
            $dumpfile(dump_path);
            $dumpvars(0, dut);
        end else if (dump_path != "") begin
            $dumpall;
        end
    endtask

    task automatic close_window(input string name);
        $display("window %s %0.3f %0.3f", name, window_start, $realtime);
    endtask

    initial begin
        int count;
        string path;

        if ($value$plusargs("sdf=%s", path)) $sdf_annotate(path, dut);
        if (!$value$plusargs("dump=%s", dump_path)) dump_path = "";
        if ($value$plusargs("repeats=%d", count)) repeats = 3'(count);

        #20 rst_n = 0;
        #30 rst_n = 1;

        // power-down, bit clock running
        repeat (4) step();
        open_window("powerdown");
        repeat (POWERDOWN_CYCLES) step();
        close_window("powerdown");

        // wake-up and calibration, from the edge ahead of en to the edge that finds ready high
        open_window("calibration");
        #7 en = 1;
        do step(); while (ready !== 1'b1);
        close_window("calibration");

        // conversions, from the edge that finds the first code to the edge that finds the hundredth after it
        do step(); while (code_valid !== 1'b1);
        open_window("conversion");
        converting = 1;
        repeat (FRAMES * FRAME_CYCLES) step();
        if (codes != FRAMES)
            fail($sformatf("%0d codes in the conversion window, expected %0d", codes, FRAMES));
        close_window("conversion");

        $display("end %0.3f %0d", $realtime, failures);
        $finish;
    end

endmodule
