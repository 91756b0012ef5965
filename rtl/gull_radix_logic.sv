`timescale 1ns / 1ps

// Every register runs on the falling edge of the bit clock. The clock generator turns the phases over on the rising
// edge, so controls launched here settle half a cycle before the comparator latches them at its strobe, and dec and ph
// are sampled half a cycle after they change.
module gull_radix_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        rate2x,
    input  logic        cal_en,
    input  logic [2:0]  repeats,
    input  logic        dec,
    input  logic        ph,
    output logic        pd,
    output logic        sel_ext,
    output logic        zero,
    output logic        force_en,
    output logic        force_val,
    output logic        mid,
    output logic [12:0] raw,
    output logic        raw_valid,
    output logic [19:0] capture,
    output logic [1:0]  capture_kind,
    output logic        capture_valid,
    output logic        calibrating,
    output logic        ready,
    output logic [9:0]  code,
    output logic        code_valid,
    output logic        solved,
    output logic [23:0] recip_a,
    output logic [23:0] recip_b
);

    localparam logic [5:0] WAKE_CYCLES = 6'd28;
    localparam logic [5:0] WAKE_CYCLES_2X = 6'd56;
    localparam logic [4:0] FRAME_END = 5'd13;
    localparam logic [4:0] CAPTURE_END = 5'd19;

    typedef enum logic [2:0] {OFF, WAKE, ALIGN, CAPTURE, SOLVE, CONVERT} state_t;

    state_t      state;
    state_t      previous;
    logic [5:0]  wait_count;
    logic [4:0]  cycle;
    logic [1:0]  kind;
    logic [1:0]  previous_kind;
    logic [1:0]  pass;
    logic [18:0] decisions;
    logic        report;
    logic [2:0]  cal_repeats;

    // the repeat count is held from the start of the captures, so that the solve waits for exactly those
    logic [1:0] last_pass;
    assign last_pass = (cal_repeats == 3'd0 || cal_repeats > 3'd4) ? 2'd3 : 2'(cal_repeats - 3'd1);

    logic [4:0] frame_end;
    assign frame_end = (state == CAPTURE) ? CAPTURE_END : FRAME_END;

    logic in_frame, last_cycle, calibration_done;
    assign in_frame = (state == CAPTURE || state == CONVERT);
    assign last_cycle = in_frame && cycle == frame_end;
    assign calibration_done = (state == CAPTURE && kind == 2'd3 && pass == last_pass);

    // en comes from the host with no fixed phase to the bit clock, so it is synchronised before use. rate2x, cal_en
    // and repeats are read only while the synchronised en is high, and the host holds them from before en rises
    // until pd is asserted.
    logic en_meta, enabled;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            enabled <= 1'b0;
        end else begin
            en_meta <= en;
            enabled <= en_meta;
        end
    end

    // solve and encoder
    logic [23:0] weight;
    logic [9:0]  encoded;
    logic        clear, cal_done, converting;
    assign clear = !(state == CAPTURE || state == SOLVE);
    assign converting = enabled && state == CONVERT;

    // decision n is read in cycle n + 1 and added in cycle n + 2 with its weight, which is made in cycle n + 1
    gull_radix_calibration calibration (
        .clk, .rst_n, .clear, .repeats(cal_repeats), .capture, .capture_kind, .capture_valid,
        .weight_load(converting && cycle == 5'd1), .weight_step(converting && cycle >= 5'd2),
        .recip_a, .recip_b, .weight, .done(cal_done)
    );

    gull_radix_encoder encoder (
        .clk, .rst_n, .sample(converting && cycle != 5'd0), .first(cycle == 5'd2), .add(converting && cycle >= 5'd2),
        .dec, .weight, .code(encoded)
    );

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= OFF;
            previous      <= OFF;
            pd            <= 1'b1;
            sel_ext       <= 1'b0;
            zero          <= 1'b0;
            force_en      <= 1'b0;
            force_val     <= 1'b0;
            mid           <= 1'b0;
            wait_count    <= '0;
            cycle         <= '0;
            kind          <= '0;
            previous_kind <= '0;
            pass          <= '0;
            decisions     <= '0;
            report        <= 1'b0;
            raw           <= '0;
            raw_valid     <= 1'b0;
            capture       <= '0;
            capture_kind  <= '0;
            capture_valid <= 1'b0;
            calibrating   <= 1'b0;
            ready         <= 1'b0;
            cal_repeats   <= '0;
            code          <= '0;
            code_valid    <= 1'b0;
            solved        <= 1'b0;
        end else if (!enabled) begin
            state         <= OFF;
            pd            <= 1'b1;
            sel_ext       <= 1'b0;
            zero          <= 1'b0;
            force_en      <= 1'b0;
            force_val     <= 1'b0;
            mid           <= 1'b0;
            report        <= 1'b0;
            raw_valid     <= 1'b0;
            capture_valid <= 1'b0;
            calibrating   <= 1'b0;
            ready         <= 1'b0;
            raw           <= '0;
            code          <= '0;
            code_valid    <= 1'b0;
            solved        <= 1'b0;
        end else begin
            raw_valid     <= 1'b0;
            code_valid    <= 1'b0;
            capture_valid <= 1'b0;
            force_en      <= 1'b0;
            force_val     <= 1'b0;
            mid           <= 1'b0;

            // decision n is made at the end of cycle n and read here in cycle n + 1
            if (in_frame && cycle != 5'd0)
                decisions[cycle - 5'd1] <= dec;

            // the previous frame's last decision arrives in cycle 0 of this one, or in the first cycle of the solve
            if ((in_frame || state == SOLVE) && cycle == 5'd0 && report) begin
                report <= 1'b0;
                if (previous == CAPTURE) begin
                    capture       <= {dec, decisions[18:0]};
                    capture_kind  <= previous_kind;
                    capture_valid <= 1'b1;
                end else begin
                    raw        <= decisions[12:0];
                    raw_valid  <= 1'b1;
                    code       <= encoded;
                    code_valid <= 1'b1;
                end
            end

            case (state)
                OFF: begin
                    pd         <= 1'b0;
                    wait_count <= rate2x ? WAKE_CYCLES_2X : WAKE_CYCLES;
                    state      <= WAKE;
                end

                // Stage A samples the input through the wait. A loop left free can carry a residue past the
                // fixed point of its map and then stays latched with both outputs at the rails, which moves the
                // output common mode. sel_ext drops for the last cycle, so that the first frame starts on its edge.
                WAKE: begin
                    if (wait_count > 6'd1) begin
                        wait_count <= wait_count - 6'd1;
                        sel_ext    <= 1'b1;
                    end else begin
                        state   <= ALIGN;
                        sel_ext <= 1'b0;
                    end
                end

                // launch on a phase 2 cycle, so that cycle 0 of every frame is a phase 1 cycle
                ALIGN: begin
                    if (!ph) begin
                        cycle    <= '0;
                        pass     <= '0;
                        kind     <= '0;
                        sel_ext  <= 1'b1;
                        if (cal_en && !solved) begin
                            state       <= CAPTURE;
                            zero        <= 1'b1;
                            calibrating <= 1'b1;
                            cal_repeats <= repeats;
                        end else begin
                            state <= CONVERT;
                            ready <= 1'b1;
                        end
                    end
                end

                // the loop runs free with its input deselected until the radices are solved
                SOLVE: begin
                    if (cal_done) begin
                        state       <= ALIGN;
                        solved      <= 1'b1;
                        calibrating <= 1'b0;
                    end
                end

                default: begin
                    if (cycle == 5'd0 && !ph) begin
                        // a frame that finds itself in phase 2 is dropped and relaunched from here
                        sel_ext <= 1'b1;
                        report  <= 1'b0;
                    end else begin
                        // the input stays selected until the top plates have opened at the end of cycle 0
                        cycle   <= last_cycle ? 5'd0 : cycle + 5'd1;
                        sel_ext <= (last_cycle && !calibration_done) || cycle == 5'd0;
                        zero    <= (last_cycle && state == CAPTURE && !calibration_done) || (cycle == 5'd0 && zero);

                        // forced and mid-scale decisions for the strobe at the end of this cycle
                        if (state == CAPTURE && cycle == 5'd0 && !kind[1]) begin
                            force_en  <= 1'b1;
                            force_val <= kind[0];
                        end
                        if (state == CAPTURE && cycle == 5'd0 && kind[1])
                            mid <= 1'b1;
                        if (state == CAPTURE && cycle == 5'd1 && kind[1]) begin
                            force_en  <= 1'b1;
                            force_val <= kind[0];
                        end

                        if (last_cycle) begin
                            report        <= 1'b1;
                            previous      <= state;
                            previous_kind <= kind;
                            if (state == CAPTURE) begin
                                kind <= kind + 2'd1;
                                if (kind == 2'd3)
                                    pass <= pass + 2'd1;
                                if (calibration_done)
                                    state <= SOLVE;
                            end
                        end
                    end
                end
            endcase
        end
    end

endmodule
