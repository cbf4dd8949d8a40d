// =============================================================================
// bosbeatamp_model.sv   Real-number model of the amplifier chain
// =============================================================================

`timescale 1ns / 1ps

module bosbeatamp_model #(
    parameter real STEP_NS = 1.0
) (
    input  logic pd_b,
    input  logic fs,
    input  logic g24,
    input  logic g18,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn
);

    localparam real PI       = 3.14159265358979;
    localparam real STEP     = STEP_NS * 1e-9;
    localparam real CM_BAND  = 10e-3;
    localparam int  KEYS     = 21;

    // -------------------------------------------------------------------------
    // Parameters from the block simulations
    // -------------------------------------------------------------------------

    real coupling_gain;          // passband of Cc into the gm-R gates
    real coupling_tau_run;       // s, Rb Cc
    real coupling_tau_settle;    // s, fast-settle switches closed
    real release_step;           // V differential at the gates when fs falls
    real gmr_gain_30, gmr_gain_24, gmr_gain_18;
    real filter_gain;            // DC gain of the MFB low-pass
    real filter_f0;              // Hz
    real filter_q;
    real cubic_30, cubic_24, cubic_18;                     // 1/V^2 on the differential output
    real input_noise_30, input_noise_24, input_noise_18;   // V/rtHz
    real bias_delay;             // s from pd_b to 10 % of the tail current
    real bias_start;             // s from pd_b to 95 % of the tail current
    real output_cm_down;         // V
    real output_cm_run;          // V
    real output_cm_settle;       // s from pd_b into CM_BAND of output_cm_run

    bit [KEYS-1:0] seen;

    function automatic string key_name(input int index);
        case (index)
            0:  return "coupling_gain";
            1:  return "coupling_tau_run";
            2:  return "coupling_tau_settle";
            3:  return "release_step";
            4:  return "gmr_gain_30";
            5:  return "gmr_gain_24";
            6:  return "gmr_gain_18";
            7:  return "filter_gain";
            8:  return "filter_f0";
            9:  return "filter_q";
            10: return "cubic_30";
            11: return "cubic_24";
            12: return "cubic_18";
            13: return "input_noise_30";
            14: return "input_noise_24";
            15: return "input_noise_18";
            16: return "bias_delay";
            17: return "bias_start";
            18: return "output_cm_down";
            19: return "output_cm_run";
            20: return "output_cm_settle";
            default: return "";
        endcase
    endfunction

    function automatic int key_index(input string name);
        for (int index = 0; index < KEYS; index++)
            if (name == key_name(index))
                return index;
        return -1;
    endfunction

    function automatic bit is_space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic string trim(input string text);
        int first, last;
        first = 0;
        last  = text.len() - 1;
        while (first <= last && is_space(text[first])) first++;
        while (last >= first && is_space(text[last])) last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    // A line that is not blank, a comment or name = value stops the run
    task automatic read_params();
        string path, text, name, rest;
        int    file, line, cut, count, index;
        real   value;
        real   found [KEYS];

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "no +model_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open model parameters %s", path);

        seen = '0;
        line = 0;
        while ($fgets(text, file) > 0) begin
            line++;
            for (cut = 0; cut < text.len(); cut++)
                if (text[cut] == "#") break;
            text = trim(text.substr(0, cut - 1));
            if (text.len() == 0) continue;

            for (cut = 0; cut < text.len(); cut++)
                if (text[cut] == "=") break;
            if (cut == 0 || cut >= text.len() - 1)
                $fatal(1, "model parameters line %0d: not name = value: %s", line, text);
            name = trim(text.substr(0, cut - 1));
            rest = trim(text.substr(cut + 1, text.len() - 1));
            text = "";
            count = $sscanf(rest, "%f%s", value, text);
            if (count != 1 || text.len() != 0 || value != value)
                $fatal(1, "model parameters line %0d: %s is not a number", line, rest);
            index = key_index(name);
            if (index < 0)
                $fatal(1, "model parameters line %0d: unknown name %s", line, name);
            if (seen[index])
                $fatal(1, "model parameters line %0d: %s given twice", line, name);
            found[index] = value;
            seen[index]  = 1'b1;
        end
        $fclose(file);

        for (index = 0; index < KEYS; index++)
            if (!seen[index])
                $fatal(1, "model parameters %s: no %s", path, key_name(index));

        coupling_gain       = found[0];
        coupling_tau_run    = found[1];
        coupling_tau_settle = found[2];
        release_step        = found[3];
        gmr_gain_30         = found[4];
        gmr_gain_24         = found[5];
        gmr_gain_18         = found[6];
        filter_gain         = found[7];
        filter_f0           = found[8];
        filter_q            = found[9];
        cubic_30            = found[10];
        cubic_24            = found[11];
        cubic_18            = found[12];
        input_noise_30      = found[13];
        input_noise_24      = found[14];
        input_noise_18      = found[15];
        bias_delay          = found[16];
        bias_start          = found[17];
        output_cm_down      = found[18];
        output_cm_run       = found[19];
        output_cm_settle    = found[20];
    endtask

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    real  capacitor;                       // differential charge of Cc, as volts
    real  gate_previous;
    real  stage_b0, stage_b1, stage_b2, stage_a1, stage_a2;
    real  stage_s1, stage_s2;
    real  bias_tau, bias_offset, cm_tau;
    real  bias_level, output_cm;
    real  woken_at;
    logic pd_b_previous, fs_previous;
    int   seed;

    // -------------------------------------------------------------------------
    // Derived constants
    // -------------------------------------------------------------------------

    // Low-pass biquad by the bilinear transform, prewarped at f0
    task automatic design_filter();
        real warped, c, a0;
        warped   = 2.0 / STEP * $tan(PI * filter_f0 * STEP);
        c        = 2.0 / STEP;
        a0       = c * c + c * warped / filter_q + warped * warped;
        stage_b0 = filter_gain * warped * warped / a0;
        stage_b1 = 2.0 * stage_b0;
        stage_b2 = stage_b0;
        stage_a1 = (2.0 * warped * warped - 2.0 * c * c) / a0;
        stage_a2 = (c * c - c * warped / filter_q + warped * warped) / a0;
    endtask

    // The tail current 1 - exp(-(t - offset) / tau) passes 10 % at bias_delay and
    // 95 % at bias_start. The output common mode, first order, enters CM_BAND of
    // its run level at output_cm_settle.
    task automatic design_timeline();
        bias_tau    = (bias_start - bias_delay) / ($ln(0.9 / 0.05));
        bias_offset = bias_delay - bias_tau * $ln(1.0 / 0.9);
        cm_tau      = output_cm_settle / $ln(abs(output_cm_run - output_cm_down) / CM_BAND);
        if (bias_tau <= 0.0 || cm_tau <= 0.0 || coupling_tau_run <= 0.0 || coupling_tau_settle <= 0.0)
            $fatal(1, "model parameters give no positive time constant");
    endtask

    function automatic real abs(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // -------------------------------------------------------------------------
    // One time step
    // -------------------------------------------------------------------------

    task automatic advance();
        real now, input_diff, noise_density, gate, a, gain, cubic, stage_in, lowpass, output_diff;
        now = $realtime * 1e-9;

        // Power-down: no gain, gates held, outputs at their power-down level
        if (pd_b !== 1'b1) begin
            input_diff    = inp - inn;
            capacitor     = input_diff;
            gate_previous = 0.0;
            stage_s1      = 0.0;
            stage_s2      = 0.0;
            bias_level    = 0.0;
            output_cm     = output_cm_down;
            outp          = output_cm_down;
            outn          = output_cm_down;
            pd_b_previous = pd_b;
            fs_previous   = fs;
            return;
        end

        if (pd_b_previous !== 1'b1)
            woken_at = now;

        // Input-referred noise of the code, white at the .noise density of
        // bba_core at 1 MHz. It is an estimate from .noise, because ngspice
        // devices make no noise in a transient.
        if (g18 === 1'b1)
            noise_density = input_noise_18;
        else if (g24 === 1'b1)
            noise_density = input_noise_24;
        else
            noise_density = input_noise_30;
        input_diff = inp - inn + noise_density * $sqrt(0.5 / STEP) * $dist_normal(seed, 0, 1000000) * 1e-6;

        // Coupling network by the trapezoidal rule, gate = input - capacitor
        a = STEP / (2.0 * (fs === 1'b1 ? coupling_tau_settle : coupling_tau_run));
        if (fs_previous === 1'b1 && fs !== 1'b1)
            capacitor = capacitor - release_step / coupling_gain;
        capacitor     = (capacitor + a * (input_diff + gate_previous)) / (1.0 + a);
        gate          = input_diff - capacitor;
        gate_previous = gate;

        // Bias start, and gm-R stage and cubic term of the code
        bias_level = now - woken_at > bias_offset ? 1.0 - $exp(-(now - woken_at - bias_offset) / bias_tau) : 0.0;
        if (g18 === 1'b1) begin
            gain  = gmr_gain_18;
            cubic = cubic_18;
        end else if (g24 === 1'b1) begin
            gain  = gmr_gain_24;
            cubic = cubic_24;
        end else begin
            gain  = gmr_gain_30;
            cubic = cubic_30;
        end
        stage_in = bias_level * gain * coupling_gain * gate;

        // MFB low-pass and the cubic term
        lowpass     = stage_b0 * stage_in + stage_s1;
        stage_s1    = stage_b1 * stage_in - stage_a1 * lowpass + stage_s2;
        stage_s2    = stage_b2 * stage_in - stage_a2 * lowpass;
        output_diff = lowpass + cubic * lowpass * lowpass * lowpass;

        // Output common mode
        output_cm = output_cm + (output_cm_run - output_cm) * (1.0 - $exp(-STEP / cm_tau));
        outp      = output_cm + output_diff / 2.0;
        outn      = output_cm - output_diff / 2.0;

        pd_b_previous = pd_b;
        fs_previous   = fs;
    endtask

    // -------------------------------------------------------------------------
    // Start and time loop
    // -------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("model_seed=%d", seed))
            seed = 1;
        read_params();
        design_filter();
        design_timeline();
        capacitor     = 0.0;
        gate_previous = 0.0;
        stage_s1      = 0.0;
        stage_s2      = 0.0;
        bias_level    = 0.0;
        woken_at      = 0.0;
        output_cm     = output_cm_down;
        outp          = output_cm_down;
        outn          = output_cm_down;
        pd_b_previous = 1'b0;
        fs_previous   = 1'b0;
        forever begin
            #(STEP_NS);
            advance();
        end
    end

endmodule
