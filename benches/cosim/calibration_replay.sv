`timescale 1ns / 1ps

// Captures reach the solve one every 20 bit cycles, launched on the falling edge, as the sequencer reports them.
module calibration_replay;

    localparam int CAPTURE_CYCLES = 20;
    localparam int SOLVE_LIMIT = 400;

    logic clk = 0, rst_n = 0, clear = 1, capture_valid = 0;
    logic [2:0] repeats = 3'd4;
    logic [19:0] capture = '0;
    logic [1:0] capture_kind = '0;
    logic weight_load = 0, weight_step = 0;
    logic [3:0] weight_index = '0;
    logic [23:0] recip_a, recip_b, weight;
    logic [27:0] weight_sum;
    logic weights_valid, done;

    gull_radix_calibration calibration (.*);

    always #35.714 clk = !clk;

    int kinds [$];
    logic [19:0] words [$];

    task automatic read_captures(input string path);
        int file, kind, number;
        string line, bits;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            if ($sscanf(line, "%d %s", kind, bits) != 2 || kind < 1 || kind > 4 || bits.len() != 20)
                $fatal(1, "%s:%0d: expected a kind 1 to 4 and 20 decisions, found %s", path, number, line);
            for (int n = 0; n < 20; n++) begin
                if (bits[n] != "0" && bits[n] != "1")
                    $fatal(1, "%s:%0d: decision %0d is not 0 or 1", path, number, n);
                capture[n] = bits[n] == "1";
            end
            kinds.push_back(kind);
            words.push_back(capture);
        end
        $fclose(file);
    endtask

    initial begin
        string path;
        int count, cycles;

        if (!$value$plusargs("captures=%s", path))
            $fatal(1, "no +captures=FILE");
        if (!$value$plusargs("repeats=%d", count))
            $fatal(1, "no +repeats=N");
        read_captures(path);
        if (count < 1 || count > 4 || kinds.size() != 4 * count)
            $fatal(1, "%0d captures for %0d repeats", kinds.size(), count);
        repeats = 3'(count);

        #100 rst_n = 1;
        repeat (20) @(negedge clk);
        #1 clear = 0;

        foreach (kinds[index]) begin
            repeat (CAPTURE_CYCLES - 1) @(negedge clk);
            #1;
            capture = words[index];
            capture_kind = 2'(kinds[index] - 1);
            capture_valid = 1;
            @(negedge clk);
            #1 capture_valid = 0;
        end

        cycles = 0;
        while (!done && cycles < SOLVE_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        if (done !== 1'b1)
            $fatal(1, "the solve did not finish within %0d cycles", SOLVE_LIMIT);

        $display("solve_cycles = %0d", cycles);
        $display("recip_a = %0d", recip_a);
        $display("recip_b = %0d", recip_b);
        $display("radix_a = %.9f", 8388608.0 / recip_a);
        $display("radix_b = %.9f", 8388608.0 / recip_b);
        $finish;
    end

endmodule
