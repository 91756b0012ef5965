`timescale 1ns / 1ps

module gull_radix_calibration (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic [2:0]        repeats,
    input  logic [19:0]       capture,
    input  logic [1:0]        capture_kind,
    input  logic              capture_valid,
    input  logic              weight_load,
    input  logic              weight_step,
    input  logic [3:0]        weight_index,
    output logic [23:0]       recip_a,
    output logic [23:0]       recip_b,
    output logic [23:0]       weight,
    output logic [27:0]       weight_sum,
    output logic              weights_valid,
    output logic              done
);

    // q1.23 unless noted
    localparam logic [23:0] ONE = 24'h800000;
    localparam logic [23:0] RECIP_START = 24'd4510004;
    localparam logic [23:0] RECIP_MIN = 24'h400000;
    localparam logic [23:0] RECIP_MAX = 24'h500000;
    localparam logic [23:0] CODE_SCALE = 24'd8598323;
    localparam logic [1:0]  LAST_ITERATION = 2'd3;

    typedef enum logic [3:0] {
        COLLECT, PASS, JACOBIAN, DETERMINANT, DIVIDE, MATRIX, STEP, FINISHED
    } state_t;

    state_t state;
    logic [4:0] count;
    logic [4:0] phase;
    logic [1:0] iteration;

    // per-index sums of bit differences, stage A forced and stage B forced
    logic signed [3:0] sum_a [20];
    logic signed [3:0] sum_b [20];

    // errors q3.24; chord holds partial sums of the errors (q6.24), then the jacobian (q3.24), then its inverse (q3.22)
    logic [23:0]        recip_a_work, recip_b_work, pass_weight;
    logic signed [27:0] error_a, error_b;
    logic signed [30:0] chord [4];
    logic [27:0]        determinant;
    logic [27:0]        remainder;
    logic               negative;
    logic signed [25:0] inverse;
    logic signed [27:0] delta;

    logic [4:0] target;
    assign target = (repeats == 3'd0 || repeats > 3'd4) ? 5'd16 : {repeats[2:0], 2'b00};

    // shared multiplier, rounded at 2^-23
    logic signed [27:0] mul_a;
    logic signed [25:0] mul_b;
    logic signed [53:0] mul_full;
    logic signed [30:0] mul_out;
    assign mul_full = mul_a * mul_b;
    assign mul_out = 31'((mul_full + 54'sd4194304) >>> 23);

    // Code weight n (q1.23) is 1.025 (1 - u_A) times the product of the reciprocal radices of decisions 1 to n, so
    // that 512 times their signed sum is 524.8 v. The first conversion frame after a solve forms them one a cycle,
    // shifting them in at the top of the table, and every later frame reads the weight that weight_index names.
    logic [23:0] code_weight [13];
    logic        forming;
    assign forming = (weight_load || weight_step) && !weights_valid;

    logic [12:0] select;
    always_comb begin
        for (int n = 0; n < 13; n++)
            select[n] = weights_valid ? weight_index == 4'(n + 1) : n == 12;
        weight = '0;
        for (int n = 0; n < 13; n++)
            weight = weight | (code_weight[n] & {24{select[n]}});
    end

    // weight n is the product of the reciprocal radices of decisions 1 to n, so an even n multiplies by recip_a
    logic        odd;
    logic [1:0]  slot;
    logic [23:0] pass_recip, code_recip;
    assign odd = phase[0];
    assign slot = phase[1:0];
    assign pass_recip = odd ? recip_a_work : recip_b_work;
    assign code_recip = weight_index[0] ? recip_b : recip_a;

    always_comb begin
        mul_a = '0;
        mul_b = '0;
        case (state)
            PASS: begin
                mul_a = 28'($unsigned(pass_weight));
                mul_b = 26'($unsigned(pass_recip));
            end
            DETERMINANT: begin
                mul_a = odd ? 28'(chord[1]) : 28'(chord[0]);
                mul_b = odd ? 26'(chord[2] >>> 2) : 26'(chord[3] >>> 2);
            end
            MATRIX: begin
                mul_a = 28'(chord[slot - 2'd1]);
                mul_b = inverse;
            end
            STEP: begin
                mul_a = odd ? error_b : error_a;
                mul_b = 26'(chord[slot]);
            end
            default: begin
                if (forming && weight_load) begin
                    mul_a = 28'($unsigned(ONE - recip_a));
                    mul_b = 26'($unsigned(CODE_SCALE));
                end else if (forming) begin
                    mul_a = 28'($unsigned(code_weight[12]));
                    mul_b = 26'($unsigned(code_recip));
                end
            end
        endcase
    end

    // running errors of the pass
    logic signed [3:0]  pass_sum_a, pass_sum_b;
    logic signed [27:0] term_a, term_b;
    logic signed [27:0] next_error_a, next_error_b;
    assign pass_sum_a = (phase < 5'd20) ? sum_a[phase] : 4'sd0;
    assign pass_sum_b = (phase < 5'd20) ? sum_b[phase] : 4'sd0;
    assign term_a = scaled(pass_sum_a, pass_weight);
    assign term_b = scaled(pass_sum_b, pass_weight);
    assign next_error_a = error_a + term_a;
    assign next_error_b = error_b + term_b;

    // u dw_n/du is floor(n/2) w_n for stage A and ceil(n/2) w_n for stage B, summed by parts from the running errors
    logic signed [30:0] wide_error_a, wide_error_b, wide_next_a, wide_next_b;
    assign wide_error_a = 31'(error_a);
    assign wide_error_b = 31'(error_b);
    assign wide_next_a = 31'(next_error_a);
    assign wide_next_b = 31'(next_error_b);

    // One adder for each row of chord. A pass adds the running error to the column of its parity, and the jacobian
    // takes each column from 9 or 10 times the final error, one column a cycle, with the carry in of the
    // subtraction as the low bit of a wider sum.
    logic               column, jacobian;
    logic signed [30:0] row_a, row_b, first_a, first_b, second_a, second_b;
    logic signed [30:0] row_sum_a, row_sum_b;
    assign jacobian = state == JACOBIAN;
    assign column = jacobian ? phase[0] : !odd;
    assign row_a = column ? chord[1] : chord[0];
    assign row_b = column ? chord[3] : chord[2];
    assign first_a = jacobian ? (wide_error_a <<< 3) + (column ? wide_error_a <<< 1 : wide_error_a) : row_a;
    assign first_b = jacobian ? (wide_error_b <<< 3) + (column ? wide_error_b <<< 1 : wide_error_b) : row_b;
    assign second_a = jacobian ? ~row_a : wide_next_a;
    assign second_b = jacobian ? ~row_b : wide_next_b;
    assign row_sum_a = 31'(({first_a, 1'b1} + {second_a, jacobian}) >> 1);
    assign row_sum_b = 31'(({first_b, 1'b1} + {second_b, jacobian}) >> 1);

    // newton update held to radices of 1.6 to 2, so that no error can leave +-8
    logic signed [31:0] step_sum, stepped;
    logic [23:0]        clamped;
    assign step_sum = 32'(delta) + 32'(mul_out);
    assign stepped = 32'($signed({1'b0, phase[1] ? recip_b_work : recip_a_work})) - step_sum;
    assign clamped = (stepped < 32'($signed({1'b0, RECIP_MIN}))) ? RECIP_MIN
                   : (stepped > 32'($signed({1'b0, RECIP_MAX}))) ? RECIP_MAX : stepped[23:0];

    // the numerator is u0 * 2^21, whose low 25 bits hold the last 4 bits of u0 and then zeros
    logic [28:0] shifted;
    logic        numerator_bit;
    assign numerator_bit = (phase >= 5'd1 && phase <= 5'd4) ? RECIP_START[5'd4 - phase] : 1'b0;
    assign shifted = {remainder, numerator_bit};

    // shifted >= determinant from the difference itself, which borrows only while shifted is below 2^28
    logic [28:0] difference;
    logic        fits;
    assign difference = shifted - {1'b0, determinant};
    assign fits = shifted[28] || !difference[28];

    logic [27:0] magnitude;
    assign magnitude = determinant[27] ? 28'(-determinant) : determinant;

    // Each group of registers has its own clock gate. The sums are clocked only as captures arrive, the solve with
    // each capture, from the last one until it is done and once as it is cleared, and the table while it is formed.
    logic collect, busy;
    assign collect = !clear && state == COLLECT && capture_valid;
    assign busy = clear ? (state != COLLECT || count != 5'd0 || done)
                        : (state == COLLECT ? capture_valid : state != FINISHED);

    logic sums_clock, solve_clock, valid_clock, table_clock;
    gull_radix_clock_gate sums_gate (.clk, .enable(collect), .gated(sums_clock));
    gull_radix_clock_gate solve_gate (.clk, .enable(busy), .gated(solve_clock));
    gull_radix_clock_gate valid_gate (
        .clk, .enable((weight_step && weight_index == 4'd12) || (!clear && weights_valid)), .gated(valid_clock)
    );
    gull_radix_clock_gate table_gate (.clk, .enable(forming), .gated(table_clock));

    // the first capture after a clear starts the sums afresh, so that they need no clock while cleared
    always_ff @(posedge sums_clock or negedge rst_n) begin
        if (!rst_n) begin
            for (int n = 0; n < 20; n++) begin
                sum_a[n] <= '0;
                sum_b[n] <= '0;
            end
        end else begin
            for (int n = 0; n < 20; n++) begin
                sum_a[n] <= added(count == 5'd0 ? 4'sd0 : sum_a[n], !capture_kind[1], capture_kind[0], capture[n]);
                sum_b[n] <= added(count == 5'd0 ? 4'sd0 : sum_b[n], capture_kind[1] && n != 0, capture_kind[0],
                                  capture[n]);
            end
        end
    end

    // the table is whole once weight 13 is formed, and a calibration leaves it to be formed again
    always_ff @(posedge valid_clock or negedge rst_n) begin
        if (!rst_n)
            weights_valid <= 1'b0;
        else
            weights_valid <= clear;
    end

    always_ff @(posedge table_clock or negedge rst_n) begin
        if (!rst_n) begin
            for (int n = 0; n < 13; n++)
                code_weight[n] <= '0;
            weight_sum <= '0;
        end else begin
            for (int n = 0; n < 12; n++)
                code_weight[n] <= code_weight[n + 1];
            code_weight[12] <= mul_out[23:0];
            weight_sum      <= (weight_load ? 28'd0 : weight_sum) + 28'(mul_out[23:0]);
        end
    end

    always_ff @(posedge solve_clock or negedge rst_n) begin
        if (!rst_n) begin
            state        <= COLLECT;
            count        <= '0;
            phase        <= '0;
            iteration    <= '0;
            recip_a_work <= RECIP_START;
            recip_b_work <= RECIP_START;
            recip_a      <= RECIP_START;
            recip_b      <= RECIP_START;
            pass_weight  <= '0;
            error_a      <= '0;
            error_b      <= '0;
            determinant  <= '0;
            remainder    <= '0;
            negative     <= 1'b0;
            inverse      <= '0;
            delta        <= '0;
            done         <= 1'b0;
            for (int k = 0; k < 4; k++)
                chord[k] <= '0;
        end else if (clear) begin
            state <= COLLECT;
            count <= '0;
            done  <= 1'b0;
        end else begin
            case (state)
                COLLECT: begin
                    if (capture_valid) begin
                        count <= count + 5'd1;
                        if (count + 5'd1 == target) begin
                            state        <= PASS;
                            phase        <= '0;
                            iteration    <= '0;
                            recip_a_work <= RECIP_START;
                            recip_b_work <= RECIP_START;
                            pass_weight  <= ONE;
                            error_a      <= '0;
                            error_b      <= '0;
                            for (int k = 0; k < 4; k++)
                                chord[k] <= '0;
                        end
                    end
                end

                PASS: begin
                    pass_weight <= mul_out[23:0];
                    error_a     <= next_error_a;
                    error_b     <= next_error_b;
                    if (iteration == 2'd0 && !(odd && phase == 5'd19)) begin
                        chord[{1'b0, column}] <= row_sum_a;
                        chord[{1'b1, column}] <= row_sum_b;
                    end
                    phase <= phase + 5'd1;
                    if (phase == 5'd19) begin
                        phase <= '0;
                        if (iteration == 2'd0)
                            state <= JACOBIAN;
                        else
                            state <= STEP;
                    end
                end

                // chord = [p q; r s] = u0 times the jacobian at u0, rows stage A and stage B forced
                JACOBIAN: begin
                    chord[{1'b0, column}] <= row_sum_a;
                    chord[{1'b1, column}] <= row_sum_b;
                    phase <= phase + 5'd1;
                    if (phase[0]) begin
                        phase <= '0;
                        state <= DETERMINANT;
                    end
                end

                DETERMINANT: begin
                    phase <= phase + 5'd1;
                    if (phase == 5'd0) begin
                        determinant <= 28'(mul_out);
                    end else begin
                        determinant <= determinant - 28'(mul_out);
                        phase       <= '0;
                        state       <= DIVIDE;
                    end
                end

                // inverse = u0 / det in q4.21 by restoring division, one quotient bit a cycle
                DIVIDE: begin
                    phase <= phase + 5'd1;
                    if (phase == 5'd0) begin
                        negative    <= determinant[27];
                        determinant <= magnitude;
                        remainder   <= 28'(RECIP_START >> 4);
                        inverse     <= '0;
                    end else if (phase <= 5'd25) begin
                        if (fits) begin
                            remainder <= difference[27:0];
                            inverse   <= {inverse[24:0], 1'b1};
                        end else begin
                            remainder <= shifted[27:0];
                            inverse   <= {inverse[24:0], 1'b0};
                        end
                    end else begin
                        // a determinant below u0 / 16 saturates the inverse
                        if (determinant <= 28'(RECIP_START >> 4))
                            inverse <= negative ? -26'sd33554431 : 26'sd33554431;
                        else if (negative)
                            inverse <= -inverse;
                        phase <= '0;
                        state <= MATRIX;
                    end
                end

                // adjugate, then each entry times u0 / det
                MATRIX: begin
                    phase <= phase + 5'd1;
                    if (phase == 5'd0) begin
                        chord[0] <= chord[3];
                        chord[1] <= -chord[1];
                        chord[2] <= -chord[2];
                        chord[3] <= chord[0];
                    end else begin
                        chord[slot - 2'd1] <= saturate(mul_out);
                        if (phase == 5'd4) begin
                            phase <= '0;
                            state <= STEP;
                        end
                    end
                end

                STEP: begin
                    phase <= phase + 5'd1;
                    case (slot)
                        2'd0, 2'd2: delta <= 28'(mul_out);
                        2'd1: recip_a_work <= clamped;
                        default: begin
                            recip_b_work <= clamped;
                            phase        <= '0;
                            iteration    <= iteration + 2'd1;
                            if (iteration == LAST_ITERATION) begin
                                state   <= FINISHED;
                                recip_a <= recip_a_work;
                                recip_b <= clamped;
                                done    <= 1'b1;
                            end else begin
                                state       <= PASS;
                                pass_weight <= ONE;
                                error_a     <= '0;
                                error_b     <= '0;
                            end
                        end
                    endcase
                end

                default: ;
            endcase
        end
    end

    // a small sum times a weight by shifts and adds, which the flow's multiplier mapping leaves alone
    function automatic logic signed [27:0] scaled(input logic signed [3:0] sum, input logic [23:0] factor);
        logic signed [27:0] value;
        value = 28'($unsigned(factor));
        return (sum[0] ? value : 28'sd0) + (sum[1] ? value <<< 1 : 28'sd0) + (sum[2] ? value <<< 2 : 28'sd0)
             - (sum[3] ? value <<< 3 : 28'sd0);
    endfunction

    function automatic logic signed [3:0] added(input logic signed [3:0] sum, input logic used, input logic subtract,
                                                input logic bit_value);
        if (!used)
            return sum;
        return subtract ? sum - 4'(bit_value) : sum + 4'(bit_value);
    endfunction

    function automatic logic signed [30:0] saturate(input logic signed [30:0] value);
        if (value > 31'sd33554431)
            return 31'sd33554431;
        else if (value < -31'sd33554432)
            return -31'sd33554432;
        else
            return value;
    endfunction

endmodule
