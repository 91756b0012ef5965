`timescale 1ns / 1ps

module gull_radix_analog (
    input  logic clk,
    input  logic pd,
    input  logic sel_ext,
    input  logic zero,
    input  logic force_en,
    input  logic force_val,
    input  logic mid,
    input  real  vin_p,
    input  real  vin_n,
    output logic dec,
    output logic ph
);

    localparam int PARAMETERS = 23;
    localparam real OVERDRIVE_REFERENCE = 1e-3;

    // Stage fits r = c0 + c1 x + c3 x^3, per decision. The input x is read on the sampling mdac's Cs bottom plates
    // as its top plates open, and r is the next stage's x, so each fit holds the switches and the next stage's
    // sampling, and its settling at the bit clock of the run that measured it.
    real a_p_c0, a_p_c1, a_p_c3;
    real a_n_c0, a_n_c1, a_n_c3;
    real a_m_c0, a_m_c1, a_m_c3;
    real b_p_c0, b_p_c1, b_p_c3;
    real b_n_c0, b_n_c1, b_n_c3;
    real swing_v;

    // comparator
    real cmp_a_offset_v, cmp_b_offset_v;
    real cmp_t0_s, cmp_tau_s, cmp_window_s;

    // noise estimates from .noise, rms
    real noise_sample_v, noise_amplify_v;

    logic [PARAMETERS-1:0] seen;
    bit noiseless;
    longint unsigned random_state;

    // loop state: each stage's sampled input, the decision register, and the value each dac uses
    real sample_a, sample_b, residue;
    int  register_value;
    int  dac_a, dac_b;

    // parameter file, in the order of the names below
    string names[PARAMETERS] = '{
        "a_p_c0", "a_p_c1", "a_p_c3", "a_n_c0", "a_n_c1", "a_n_c3", "a_m_c0", "a_m_c1", "a_m_c3",
        "b_p_c0", "b_p_c1", "b_p_c3", "b_n_c0", "b_n_c1", "b_n_c3", "swing_v",
        "cmp_a_offset_v", "cmp_b_offset_v", "cmp_t0_s", "cmp_tau_s", "cmp_window_s",
        "noise_sample_v", "noise_amplify_v"
    };
    real values[PARAMETERS];

    function automatic void assign_parameter(input string name, input real value);
        for (int index = 0; index < PARAMETERS; index++) begin
            if (name == names[index]) begin
                values[index] = value;
                seen[index] = 1'b1;
                return;
            end
        end
        $fatal(1, "model parameters: unknown name %s", name);
    endfunction

    function automatic bit is_number(input string word);
        byte character;
        for (int index = 0; index < word.len(); index++) begin
            character = word[index];
            if (!((character >= "0" && character <= "9") || character == "." || character == "e" || character == "E"
                  || character == "+" || character == "-"))
                return 1'b0;
        end
        return word.len() > 0;
    endfunction

    task automatic read_parameters();
        string file_name, line, name, number_text, rest;
        int file, number;
        real value;

        if (!$value$plusargs("model_params=%s", file_name))
            $fatal(1, "model parameters: no +model_params=FILE");
        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "model parameters: cannot open %s", file_name);
        seen = '0;
        number = 0;
        while ($fgets(line, file) > 0) begin
            // the count that $sscanf returns differs between simulators, so the words are judged instead
            number++;
            name = "";
            number_text = "";
            rest = "";
            void'($sscanf(line, "%s %s %s", name, number_text, rest));
            if (name.len() == 0 || name[0] == "#")
                continue;
            if (!is_number(number_text) || (rest.len() > 0 && rest[0] != "#") || $sscanf(number_text, "%g", value) != 1)
                $fatal(1, "model parameters: %s line %0d is not a name and a number", file_name, number);
            assign_parameter(name, value);
        end
        $fclose(file);
        for (int index = 0; index < PARAMETERS; index++)
            if (!seen[index])
                $fatal(1, "model parameters: %s has no %s", file_name, names[index]);
        a_p_c0 = values[0];
        a_p_c1 = values[1];
        a_p_c3 = values[2];
        a_n_c0 = values[3];
        a_n_c1 = values[4];
        a_n_c3 = values[5];
        a_m_c0 = values[6];
        a_m_c1 = values[7];
        a_m_c3 = values[8];
        b_p_c0 = values[9];
        b_p_c1 = values[10];
        b_p_c3 = values[11];
        b_n_c0 = values[12];
        b_n_c1 = values[13];
        b_n_c3 = values[14];
        swing_v = values[15];
        cmp_a_offset_v = values[16];
        cmp_b_offset_v = values[17];
        cmp_t0_s = values[18];
        cmp_tau_s = values[19];
        cmp_window_s = values[20];
        noise_sample_v = values[21];
        noise_amplify_v = values[22];
        if (swing_v <= 0.0 || cmp_tau_s <= 0.0 || noise_sample_v < 0.0 || noise_amplify_v < 0.0)
            $fatal(1, "model parameters: swing, tau and noise must be positive");
    endtask

    // xorshift64*, so that every simulator draws the same sequence from one seed
    function automatic real uniform();
        longint unsigned word;
        random_state ^= random_state >> 12;
        random_state ^= random_state << 25;
        random_state ^= random_state >> 27;
        word = random_state * 64'h2545F4914F6CDD1D;
        return (real'(word >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian(input real sigma);
        real radius, angle;
        if (noiseless || sigma == 0.0)
            return 0.0;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        return sigma * radius * $cos(angle);
    endfunction

    function automatic real clip(input real value);
        if (value > swing_v)
            return swing_v;
        if (value < -swing_v)
            return -swing_v;
        return value;
    endfunction

    // the amplify noise is referred to the stage input, so it is added before the transfer
    function automatic real residue_a(input real x, input int decision);
        real v;
        v = x + gaussian(noise_amplify_v);
        case (decision)
            1: return clip(a_p_c0 + a_p_c1 * v + a_p_c3 * v * v * v);
            -1: return clip(a_n_c0 + a_n_c1 * v + a_n_c3 * v * v * v);
            default: return clip(a_m_c0 + a_m_c1 * v + a_m_c3 * v * v * v);
        endcase
    endfunction

    // Stage B meets a mid-scale dac only in the first phase after wake-up, whose residue nobody reads, so it
    // takes the mean of its two fits there.
    function automatic real residue_b(input real x, input int decision);
        real v;
        v = x + gaussian(noise_amplify_v);
        case (decision)
            1: return clip(b_p_c0 + b_p_c1 * v + b_p_c3 * v * v * v);
            -1: return clip(b_n_c0 + b_n_c1 * v + b_n_c3 * v * v * v);
            default: return clip(0.5 * (b_p_c0 + b_n_c0) + 0.5 * (b_p_c1 + b_n_c1) * v
                                 + 0.5 * (b_p_c3 + b_n_c3) * v * v * v);
        endcase
    endfunction

    // Strobe of one pair: the new decision always reaches the register, but a dac whose phase edge comes before
    // the latch resolves keeps the register's earlier value. Mid-scale leaves both dac lines low, so after it
    // the late decision still lands in the dac.
    function automatic int strobe(input real x, input real offset);
        int decision;
        real overdrive, decision_time;
        bit late;
        late = 1'b0;
        if (mid) begin
            decision = 0;
        end else if (force_en) begin
            decision = force_val ? 1 : -1;
        end else begin
            overdrive = x - offset;
            decision = overdrive > 0.0 ? 1 : -1;
            if (overdrive == 0.0) begin
                late = 1'b1;
            end else begin
                decision_time = cmp_t0_s + cmp_tau_s * $ln(OVERDRIVE_REFERENCE / (overdrive < 0.0 ? -overdrive : overdrive));
                late = decision_time > cmp_window_s;
            end
        end
        strobe = (late && register_value != 0) ? register_value : decision;
        register_value = decision;
    endfunction

    initial begin
        read_parameters();
        noiseless = $test$plusargs("model_noiseless");
        if (!$value$plusargs("model_seed=%d", random_state))
            random_state = 64'd1;
        random_state = random_state * 64'h9E3779B97F4A7C15 + 64'd1;
    end

    // the clock generator stops and resets in power-down, so the first rising edge after release starts phase 1
    always @(posedge clk or posedge pd) begin
        if (pd) begin
            ph <= 1'b0;
            dec <= 1'b0;
            sample_a = 0.0;
            sample_b = 0.0;
            register_value = 0;
            dac_a = 0;
            dac_b = 0;
        end else if (ph) begin
            // end of phase 1: b has amplified, a samples the input or b's residue, pair a decides
            residue = residue_b(sample_b, dac_b);
            sample_a = sel_ext ? (zero ? 0.0 : vin_p - vin_n) : residue;
            sample_a = sample_a + gaussian(noise_sample_v);
            dac_a = strobe(sample_a, cmp_a_offset_v);
            dec <= dac_a == 1;
            ph <= 1'b0;
        end else begin
            // end of phase 2, or the edge that starts the first phase 1
            residue = residue_a(sample_a, dac_a);
            sample_b = residue + gaussian(noise_sample_v);
            dac_b = strobe(sample_b, cmp_b_offset_v);
            dec <= dac_b == 1;
            ph <= 1'b1;
        end
    end

endmodule
