`timescale 1ns / 1ps

// Every register acts on the falling edge of the bit clock, directly or through a clock gate. The clock generator
// turns the phases over on the rising edge, so controls launched here settle half a cycle before the comparator
// latches them at its strobe, and dec and ph are sampled half a cycle after they change.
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

    // registers of every cycle while awake
    logic [4:0]  cycle;
    logic        report;

    // decisions 0 to 6 and 7 to 12 of a frame, and 13 to 18 of a capture
    logic [6:0]  early;
    logic [5:0]  late;
    logic [12:0] decisions;
    assign decisions = {late, early};

    // registers that hold still through conversions
    state_t      state;
    state_t      previous;
    logic [5:0]  wait_count;
    logic [1:0]  kind;
    logic [1:0]  previous_kind;
    logic [1:0]  pass;
    logic [5:0]  tail;
    logic [2:0]  cal_repeats;

    // the repeat count is held from the start of the captures, so that the solve waits for exactly those
    logic [1:0] last_pass;
    assign last_pass = (cal_repeats == 3'd0 || cal_repeats > 3'd4) ? 2'd3 : 2'(cal_repeats - 3'd1);

    logic [4:0] frame_end;
    assign frame_end = (state == CAPTURE) ? CAPTURE_END : FRAME_END;

    // kinds 0 and 1 force stage A low and high, kinds 2 and 3 hold stage A at mid-scale and force stage B
    logic stage_b, forced_value;
    assign stage_b = kind[1];
    assign forced_value = kind[0];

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
    logic [27:0] weight_sum;
    logic [9:0]  encoded;
    logic        clear, cal_done, converting, weights_valid;
    assign clear = !(state == CAPTURE || state == SOLVE);
    assign converting = enabled && state == CONVERT;

    // Decision n is read in cycle n + 1 and added in cycle n + 2 with weight n + 1, which is made in cycle n + 1 of
    // the frame that forms the table. The last decision is added in cycle 0 of the next frame.
    logic [3:0] weight_index;
    assign weight_index = (cycle == 5'd0) ? 4'd13 : 4'(cycle - 5'd1);

    gull_radix_calibration calibration (
        .clk, .rst_n, .clear, .repeats(cal_repeats), .capture, .capture_kind, .capture_valid,
        .weight_load(converting && cycle == 5'd1), .weight_step(converting && cycle >= 5'd2), .weight_index,
        .recip_a, .recip_b, .weight, .weight_sum, .weights_valid, .done(cal_done)
    );

    gull_radix_encoder encoder (
        .clk, .rst_n, .sample(converting && cycle != 5'd0), .first(cycle == 5'd2), .add(converting && cycle >= 5'd2),
        .dec, .weight, .weight_sum, .weights_valid, .code(encoded)
    );

    // Once the state is OFF with en low, every register holds its power-down value, so the sequencer's clocks stop
    // there. The previous frame's decisions are reported in cycle 0 of the next frame or in the first cycle of the
    // solve.
    logic awake, reporting, holding, frame_load, capture_load;
    assign awake = enabled || state != OFF;
    assign reporting = enabled && (in_frame || state == SOLVE) && cycle == 5'd0 && report;
    assign holding = enabled && state == CONVERT && previous == CONVERT;
    assign frame_load = (reporting && previous != CAPTURE) || (!enabled && state != OFF);
    assign capture_load = reporting && previous == CAPTURE;

    // decision n is made at the end of cycle n and read in cycle n + 1
    logic early_load, late_load, tail_load;
    assign early_load = enabled && in_frame && cycle != 5'd0 && cycle <= 5'd7;
    assign late_load = enabled && in_frame && cycle >= 5'd8 && cycle <= 5'd13;
    assign tail_load = in_frame && cycle >= 5'd14;

    logic awake_clock, setup_clock, frame_clock, capture_clock, early_clock, late_clock;
    gull_radix_clock_gate awake_gate (.clk, .enable(awake), .gated(awake_clock));
    gull_radix_clock_gate setup_gate (.clk, .enable(awake && !holding), .gated(setup_clock));
    gull_radix_clock_gate frame_gate (.clk, .enable(frame_load), .gated(frame_clock));
    gull_radix_clock_gate capture_gate (.clk, .enable(capture_load), .gated(capture_clock));
    gull_radix_clock_gate early_gate (.clk, .enable(early_load), .gated(early_clock));
    gull_radix_clock_gate late_gate (.clk, .enable(late_load), .gated(late_clock));

    // next state of the sequencer
    state_t      next_state, next_previous;
    logic [4:0]  next_cycle;
    logic [5:0]  next_tail, next_wait_count;
    logic [1:0]  next_kind, next_previous_kind, next_pass;
    logic [2:0]  next_cal_repeats;
    logic        next_report, next_pd, next_sel_ext, next_zero, next_force_en, next_force_val, next_mid;
    logic        next_raw_valid, next_capture_valid, next_code_valid, next_calibrating, next_ready, next_solved;

    always_comb begin
        next_state         = state;
        next_previous      = previous;
        next_cycle         = cycle;
        next_tail          = tail;
        next_wait_count    = wait_count;
        next_kind          = kind;
        next_previous_kind = previous_kind;
        next_pass          = pass;
        next_cal_repeats   = cal_repeats;
        next_report        = report;
        next_pd            = pd;
        next_sel_ext       = sel_ext;
        next_zero          = zero;
        next_force_en      = force_en;
        next_force_val     = force_val;
        next_mid           = mid;
        next_raw_valid     = raw_valid;
        next_capture_valid = capture_valid;
        next_code_valid    = code_valid;
        next_calibrating   = calibrating;
        next_ready         = ready;
        next_solved        = solved;

        if (!enabled) begin
            next_state         = OFF;
            next_pd            = 1'b1;
            next_sel_ext       = 1'b0;
            next_zero          = 1'b0;
            next_force_en      = 1'b0;
            next_force_val     = 1'b0;
            next_mid           = 1'b0;
            next_report        = 1'b0;
            next_raw_valid     = 1'b0;
            next_capture_valid = 1'b0;
            next_calibrating   = 1'b0;
            next_ready         = 1'b0;
            next_code_valid    = 1'b0;
            next_solved        = 1'b0;
        end else begin
            next_raw_valid     = 1'b0;
            next_code_valid    = 1'b0;
            next_capture_valid = 1'b0;
            next_force_en      = 1'b0;
            next_force_val     = 1'b0;
            next_mid           = 1'b0;

            if (tail_load)
                next_tail = {dec, 5'(tail >> 1)};

            if (reporting) begin
                next_report = 1'b0;
                if (previous == CAPTURE)
                    next_capture_valid = 1'b1;
                else begin
                    next_raw_valid  = 1'b1;
                    next_code_valid = 1'b1;
                end
            end

            case (state)
                OFF: begin
                    next_pd         = 1'b0;
                    next_wait_count = rate2x ? WAKE_CYCLES_2X : WAKE_CYCLES;
                    next_state      = WAKE;
                end

                // Stage A samples the input through the wait. A loop left free can carry a residue past the
                // fixed point of its map and then stays latched with both outputs at the rails, which moves the
                // output common mode. sel_ext drops for the last cycle, so that the first frame starts on its edge.
                WAKE: begin
                    if (wait_count > 6'd1) begin
                        next_wait_count = wait_count - 6'd1;
                        next_sel_ext    = 1'b1;
                    end else begin
                        next_state   = ALIGN;
                        next_sel_ext = 1'b0;
                    end
                end

                // launch on a phase 2 cycle, so that cycle 0 of every frame is a phase 1 cycle
                ALIGN: begin
                    if (!ph) begin
                        next_cycle   = '0;
                        next_pass    = '0;
                        next_kind    = '0;
                        next_sel_ext = 1'b1;
                        if (cal_en && !solved) begin
                            next_state       = CAPTURE;
                            next_zero        = 1'b1;
                            next_calibrating = 1'b1;
                            next_cal_repeats = repeats;
                        end else begin
                            next_state = CONVERT;
                            next_ready = 1'b1;
                        end
                    end
                end

                // the loop runs free with its input deselected until the radices are solved
                SOLVE: begin
                    if (cal_done) begin
                        next_state       = ALIGN;
                        next_solved      = 1'b1;
                        next_calibrating = 1'b0;
                    end
                end

                default: begin
                    if (cycle == 5'd0 && !ph) begin
                        // a frame that finds itself in phase 2 is dropped and relaunched from here
                        next_sel_ext = 1'b1;
                        next_report  = 1'b0;
                    end else begin
                        // the input stays selected until the top plates have opened at the end of cycle 0
                        next_cycle   = last_cycle ? 5'd0 : cycle + 5'd1;
                        next_sel_ext = (last_cycle && !calibration_done) || cycle == 5'd0;
                        next_zero    = (last_cycle && state == CAPTURE && !calibration_done) || (cycle == 5'd0 && zero);

                        // forced and mid-scale decisions for the strobe at the end of this cycle
                        if (state == CAPTURE && cycle == 5'd0 && !stage_b) begin
                            next_force_en  = 1'b1;
                            next_force_val = forced_value;
                        end
                        if (state == CAPTURE && cycle == 5'd0 && stage_b)
                            next_mid = 1'b1;
                        if (state == CAPTURE && cycle == 5'd1 && stage_b) begin
                            next_force_en  = 1'b1;
                            next_force_val = forced_value;
                        end

                        if (last_cycle) begin
                            next_report        = 1'b1;
                            next_previous      = state;
                            next_previous_kind = kind;
                            if (state == CAPTURE) begin
                                next_kind = kind + 2'd1;
                                if (kind == 2'd3)
                                    next_pass = pass + 2'd1;
                                if (calibration_done)
                                    next_state = SOLVE;
                            end
                        end
                    end
                end
            endcase
        end
    end

    // The controls to the analog blocks stay on the bit clock itself, so that they follow its falling edge by no more
    // than the delays the loop bench was run with.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd        <= 1'b1;
            sel_ext   <= 1'b0;
            zero      <= 1'b0;
            force_en  <= 1'b0;
            force_val <= 1'b0;
            mid       <= 1'b0;
        end else begin
            pd        <= next_pd;
            sel_ext   <= next_sel_ext;
            zero      <= next_zero;
            force_en  <= next_force_en;
            force_val <= next_force_val;
            mid       <= next_mid;
        end
    end

    always_ff @(posedge awake_clock or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= '0;
            report     <= 1'b0;
            raw_valid  <= 1'b0;
            code_valid <= 1'b0;
        end else begin
            cycle      <= next_cycle;
            report     <= next_report;
            raw_valid  <= next_raw_valid;
            code_valid <= next_code_valid;
        end
    end

    always_ff @(posedge early_clock or negedge rst_n) begin
        if (!rst_n)
            early <= '0;
        else
            early <= {dec, early[6:1]};
    end

    always_ff @(posedge late_clock or negedge rst_n) begin
        if (!rst_n)
            late <= '0;
        else
            late <= {dec, late[5:1]};
    end

    // Once a whole conversion frame has run, all of these keep their values, previous and previous_kind being
    // rewritten with their own.
    always_ff @(posedge setup_clock or negedge rst_n) begin
        if (!rst_n) begin
            state         <= OFF;
            capture_valid <= 1'b0;
            ready         <= 1'b0;
            previous      <= OFF;
            previous_kind <= '0;
            wait_count    <= '0;
            kind          <= '0;
            pass          <= '0;
            tail          <= '0;
            cal_repeats   <= '0;
            calibrating   <= 1'b0;
            solved        <= 1'b0;
        end else begin
            state         <= next_state;
            capture_valid <= next_capture_valid;
            ready         <= next_ready;
            previous      <= next_previous;
            previous_kind <= next_previous_kind;
            wait_count    <= next_wait_count;
            kind          <= next_kind;
            pass          <= next_pass;
            tail          <= next_tail;
            cal_repeats   <= next_cal_repeats;
            calibrating   <= next_calibrating;
            solved        <= next_solved;
        end
    end

    // results, cleared once at power-down
    always_ff @(posedge frame_clock or negedge rst_n) begin
        if (!rst_n) begin
            raw  <= '0;
            code <= '0;
        end else if (!enabled) begin
            raw  <= '0;
            code <= '0;
        end else begin
            raw  <= decisions;
            code <= encoded;
        end
    end

    always_ff @(posedge capture_clock or negedge rst_n) begin
        if (!rst_n) begin
            capture      <= '0;
            capture_kind <= '0;
        end else begin
            capture      <= {dec, tail, decisions};
            capture_kind <= previous_kind;
        end
    end

endmodule
