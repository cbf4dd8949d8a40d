// =============================================================================
// bba_sequencer_tb.sv   Self-checking bench of the sequencer and model
// =============================================================================

`timescale 1ns / 1ps

module bba_sequencer_tb;

    // -------------------------------------------------------------------------
    // Timing and limits
    // -------------------------------------------------------------------------

    localparam real PERIOD       = 50.0;      // ns, 20 MHz
    localparam int  FS_CLOCKS    = 36;
    localparam real READY_NS     = 3000.0;
    // The RTL has no delays. The allowance stands for the cells of the gate
    // view, and bounds every edge that must follow a clock edge or en.
    localparam real CELL_DELAY   = 3.0;       // ns
    localparam int  PHASES       = 25;

    localparam real PI           = 3.141592653589793;
    localparam real TONE_HZ      = 1.0e6;
    localparam real TONE_VOLTS   = 2.0e-3;    // differential peak
    localparam int  PERIOD_STEPS = 1000;      // samples of 1 ns a tone period
    localparam real SETTLE_NS    = 1000.0;
    localparam int  GAIN_PERIODS = 4;
    localparam int  MAX_PERIODS  = 4;
    localparam real GAIN_WINDOW  = 1.5;       // dB about nominal
    localparam real OFF_RATIO    = 0.1;       // power-down, output over input
    localparam real OFF_SETTLE   = 500.0;     // ns

    // -------------------------------------------------------------------------
    // Sequencer and model
    // -------------------------------------------------------------------------

    logic       clk      = 1'b0;
    logic       clock_on = 1'b1;
    logic       en;
    logic [1:0] gain     = 2'b10;
    wire        pd_b, fs, g24, g18, ready;
    real        inp      = 0.0;
    real        inn      = 0.0;
    real        outp, outn;

    bba_sequencer sequencer (.*);

    bosbeatamp_model model (
        .pd_b (pd_b),
        .fs   (fs),
        .g24  (g24),
        .g18  (g18),
        .inp  (inp),
        .inn  (inn),
        .outp (outp),
        .outn (outn)
    );

    always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

    // -------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic string code_name(input logic [1:0] code);
        return $sformatf("code %b", code);
    endfunction

    // -------------------------------------------------------------------------
    // Edge record
    // -------------------------------------------------------------------------

    int  pd_b_rises, pd_b_falls, fs_rises, fs_falls, ready_rises, ready_falls;
    int  g24_rises, g18_rises;
    real pd_b_time, fs_rise_time, fs_fall_time, ready_time;

    // Times of the first edges
    always @(posedge pd_b)  begin if (pd_b_rises == 0)  pd_b_time    = $realtime; pd_b_rises++;  end
    always @(negedge pd_b)        pd_b_falls++;
    always @(posedge fs)    begin if (fs_rises == 0)    fs_rise_time = $realtime; fs_rises++;    end
    always @(negedge fs)    begin if (fs_falls == 0)    fs_fall_time = $realtime; fs_falls++;    end
    always @(posedge ready) begin if (ready_rises == 0) ready_time   = $realtime; ready_rises++; end
    always @(negedge ready)       ready_falls++;
    always @(posedge g24)         g24_rises++;
    always @(posedge g18)         g18_rises++;

    task automatic clear_edges;
        {pd_b_rises, pd_b_falls, fs_rises, fs_falls}  = '0;
        {ready_rises, ready_falls, g24_rises, g18_rises} = '0;
    endtask

    // Tap controls, sampled between clock edges
    int  tap_errors = 0;
    real tap_error_time;

    always @(negedge clk)
        if ({g18, g24} !== {pd_b && gain == 2'b00, pd_b && gain == 2'b01}) begin
            if (tap_errors == 0) tap_error_time = $realtime;
            tap_errors++;
        end

    task automatic check_taps(input string where);
        if (tap_errors != 0)
            fail($sformatf("%s: g24/g18 wrong for the gain code on %0d clock samples from %0.3f ns",
                           where, tap_errors, tap_error_time));
        tap_errors = 0;
    endtask

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    // -------------------------------------------------------------------------
    // Tone and correlation
    // -------------------------------------------------------------------------

    real tone_volts   = 0.0;
    int  sample_goal  = 0;
    int  sample_count = 0;
    real sample_start;
    real angle;
    real wave [2][MAX_PERIODS * PERIOD_STEPS];   // input, output

    always #1 begin
        angle = 2.0 * PI * TONE_HZ * $realtime * 1.0e-9;
        inp   = 0.5 * tone_volts * $sin(angle);
        inn   = -inp;
        if (sample_count < sample_goal) begin
            if (sample_count == 0) sample_start = $realtime;
            wave[0][sample_count] = inp - inn;
            wave[1][sample_count] = outp - outn;
            sample_count++;
        end
    end

    // Amplitude at the tone over whole periods. A straight line through the
    // period means is taken off first, because the release step of the
    // coupling network still decays after ready and a ramp leaks into the
    // correlation.
    function automatic real amplitude(input int which, input int periods);
        real sum_x, sum_xx, sum_m, sum_xm, mean, slope, offset, value, phase, re, im;
        sum_x  = 0.0;
        sum_xx = 0.0;
        sum_m  = 0.0;
        sum_xm = 0.0;
        for (int period = 0; period < periods; period++) begin
            mean = 0.0;
            for (int step = 0; step < PERIOD_STEPS; step++)
                mean += wave[which][period * PERIOD_STEPS + step] / PERIOD_STEPS;
            sum_x  += period;
            sum_xx += period * period;
            sum_m  += mean;
            sum_xm += period * mean;
        end
        slope  = (periods * sum_xm - sum_x * sum_m) / (periods * sum_xx - sum_x * sum_x);
        offset = (sum_m - slope * sum_x) / periods;

        re = 0.0;
        im = 0.0;
        for (int sample = 0; sample < periods * PERIOD_STEPS; sample++) begin
            value = wave[which][sample] - offset - slope * (sample - 0.5 * (PERIOD_STEPS - 1)) / PERIOD_STEPS;
            phase = 2.0 * PI * TONE_HZ * (sample_start + sample) * 1.0e-9;
            re += value * $cos(phase);
            im += value * $sin(phase);
        end
        return 2.0 * $sqrt(re ** 2 + im ** 2) / (periods * PERIOD_STEPS);
    endfunction

    // Output over input amplitude, at least two periods
    task automatic measure(input int periods, output real ratio);
        sample_count = 0;
        sample_goal  = periods * PERIOD_STEPS;
        wait (sample_count == sample_goal);
        sample_goal = 0;
        ratio = amplitude(1, periods) / amplitude(0, periods);
    endtask

    // -------------------------------------------------------------------------
    // Power-down check
    // -------------------------------------------------------------------------

    task automatic check_off(input string where);
        if ({pd_b, fs, ready, g24, g18} !== 5'b0)
            fail($sformatf("%s: not powered down, pd_b %b fs %b ready %b g24 %b g18 %b",
                           where, pd_b, fs, ready, g24, g18));
    endtask

    // Holds en low for some clocks, which must raise nothing
    task automatic check_quiet(input int clocks, input string where);
        clear_edges();
        repeat (clocks) @(negedge clk);
        if (pd_b_rises + fs_rises + ready_rises + g24_rises + g18_rises != 0)
            fail($sformatf("%s: output rose in power-down (pd_b %0d, fs %0d, ready %0d, g24 %0d, g18 %0d rises)",
                           where, pd_b_rises, fs_rises, ready_rises, g24_rises, g18_rises));
        check_off(where);
    endtask

    // en falls with the clock running
    task automatic power_down(input string where);
        en = 1'b0;
        #(CELL_DELAY);
        check_off($sformatf("%s, %0.1f ns after en fell", where, CELL_DELAY));
        check_quiet(4, $sformatf("%s, after en fell", where));
    endtask

    // -------------------------------------------------------------------------
    // Wake-up check
    // -------------------------------------------------------------------------

    int  wakeups       = 0;
    real ready_first   = 1.0e9;
    real ready_last    = 0.0;

    // en rises at a phase after a clock edge. The outputs are checked two
    // clock periods past the 3.0 us of ready.
    task automatic wake_up(input real phase, input logic [1:0] code, input string where);
        real edge_time, en_time, delay, high;
        string label;

        gain = code;
        @(posedge clk);
        edge_time = $realtime;
        clear_edges();
        check_taps($sformatf("%s, before en", where));
        #(phase) en = 1'b1;
        en_time = $realtime;
        label = $sformatf("%s, en at %0.3f ns (phase %0.3f ns, %s)", where, en_time, phase, code_name(code));
        wait_until(en_time + READY_NS + 2.0 * PERIOD + CELL_DELAY);
        wakeups++;

        // pd_b on the second clock edge after en
        if (pd_b_rises != 1 || pd_b_falls != 0)
            fail($sformatf("%s: pd_b rose %0d and fell %0d times", label, pd_b_rises, pd_b_falls));
        if (pd_b_rises != 0 && !(pd_b_time >= edge_time + 2.0 * PERIOD
                                 && pd_b_time <= edge_time + 2.0 * PERIOD + CELL_DELAY))
            fail($sformatf("%s: pd_b rose %0.3f ns after en, on no second clock edge", label, pd_b_time - en_time));

        // fs with pd_b, exactly FS_CLOCKS clocks
        if (fs_rises != 1 || fs_falls != 1)
            fail($sformatf("%s: fs rose %0d and fell %0d times", label, fs_rises, fs_falls));
        if (fs_rises != 0 && fs_falls != 0) begin
            high = fs_fall_time - fs_rise_time;
            if (!(magnitude(fs_rise_time - pd_b_time) <= CELL_DELAY))
                fail($sformatf("%s: fs rose %0.3f ns from pd_b", label, fs_rise_time - pd_b_time));
            if (!(magnitude(high - FS_CLOCKS * PERIOD) <= CELL_DELAY))
                fail($sformatf("%s: fs high for %0.2f clocks from %0.3f ns, %0d expected",
                               label, high / PERIOD, fs_rise_time, FS_CLOCKS));
        end

        // ready from 3.0 us to a clock period later
        if (ready_rises != 1 || ready_falls != 0)
            fail($sformatf("%s: ready rose %0d and fell %0d times", label, ready_rises, ready_falls));
        if (ready_rises != 0) begin
            delay = ready_time - en_time;
            if (delay < ready_first) ready_first = delay;
            if (delay > ready_last)  ready_last  = delay;
            if (!(delay >= READY_NS && delay <= READY_NS + PERIOD + CELL_DELAY))
                fail($sformatf("%s: ready at %0.3f ns, %0.3f ns after en", label, ready_time, delay));
            if (fs_falls == 0 || !(fs_fall_time < ready_time))
                fail($sformatf("%s: ready rose at %0.3f ns with fs still high", label, ready_time));
        end

        // Tap controls
        check_taps(label);
        if ({pd_b, fs, ready, g24, g18} !== {3'b101, code == 2'b01, code == 2'b00})
            fail($sformatf("%s: after the wake-up pd_b %b fs %b ready %b g24 %b g18 %b",
                           label, pd_b, fs, ready, g24, g18));
    endtask

    // -------------------------------------------------------------------------
    // Model gain
    // -------------------------------------------------------------------------

    function automatic real nominal_db(input logic [1:0] code);
        return code[1] ? 30.0 : code[0] ? 24.0 : 18.0;
    endfunction

    real gain_db [4];

    // The tone starts once ready has been checked, because the input must be
    // quiet from en until ready
    task automatic check_gain(input logic [1:0] code, input real phase);
        real ratio;
        wake_up(phase, code, "gain");
        tone_volts = TONE_VOLTS;
        #(SETTLE_NS);
        measure(GAIN_PERIODS, ratio);
        gain_db[code] = 20.0 * $log10(ratio);
        if (!(magnitude(gain_db[code] - nominal_db(code)) <= GAIN_WINDOW))
            fail($sformatf("model gain at 1 MHz %0.2f dB for %s, %0.1f dB nominal",
                           gain_db[code], code_name(code), nominal_db(code)));
        tone_volts = 0.0;
        power_down($sformatf("gain, %s", code_name(code)));
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    real phase, ratio, known;
    real pulse_ns [4] = '{20.0, 80.0, 1500.0, 2950.0};

    initial begin
        // Measurement on a known tone of three times the input, with a ramp
        sample_start = 0.0;
        for (int sample = 0; sample < MAX_PERIODS * PERIOD_STEPS; sample++) begin
            phase = 2.0 * PI * TONE_HZ * sample * 1.0e-9;
            wave[0][sample] = 0.1 * $sin(phase);
            wave[1][sample] = 0.3 * $sin(phase + 0.7) + 0.05 + 20.0e-6 * sample;
        end
        known = amplitude(1, MAX_PERIODS) / amplitude(0, MAX_PERIODS);
        if (!(magnitude(known - 3.0) <= 1.0e-3))
            fail($sformatf("gain measurement reads %0.5f on a known tone, 3 expected", known));

        // flops and en start unknown, en falling resets them without a clock edge
        #1 en = 1'b0;
        #(CELL_DELAY) check_off("reset");
        check_quiet(4, "reset");

        // en phase sweep, one period in PHASES steps from just after an edge
        // to just before the next, gain code rotating
        for (int step = 0; step < PHASES; step++) begin
            phase = 0.001 + step * (PERIOD - 0.002) / (PHASES - 1);
            wake_up(phase, 2'(step), "phase sweep");
            power_down("phase sweep");
        end

        // Model gain of each code
        for (int code = 0; code < 4; code++)
            check_gain(2'(code), 7.0 + 11.0 * code);

        // Power-down with the clock held high
        wake_up(23.0, 2'b10, "clock stop");
        tone_volts = TONE_VOLTS;
        @(posedge clk) #1 clock_on = 1'b0;
        #(4.0 * PERIOD);
        if ({pd_b, fs, ready, g24, g18} !== 5'b10100)
            fail($sformatf("clock held, en high: pd_b %b fs %b ready %b g24 %b g18 %b",
                           pd_b, fs, ready, g24, g18));
        clear_edges();
        en = 1'b0;
        #(CELL_DELAY);
        check_off($sformatf("clock held, %0.1f ns after en fell", CELL_DELAY));
        #(OFF_SETTLE);
        measure(2, ratio);
        if (!(ratio <= OFF_RATIO))
            fail($sformatf("clock held, en low: model output over input %0.4f at 1 MHz, at most %0.2f",
                           ratio, OFF_RATIO));
        if (pd_b_rises + fs_rises + ready_rises + g24_rises + g18_rises != 0)
            fail("clock held, en low: output rose with no clock");
        check_off("clock held, en low");
        tone_volts = 0.0;
        clock_on = 1'b1;
        check_quiet(10, "clock restarted, en low");

        // en pulses shorter than the wake-up, then a full wake-up
        foreach (pulse_ns[index]) begin
            gain = 2'(index);
            @(posedge clk);
            clear_edges();
            #(11.0) en = 1'b1;
            #(pulse_ns[index]) en = 1'b0;
            if (ready_rises != 0)
                fail($sformatf("en pulse of %0.0f ns: ready rose", pulse_ns[index]));
            #(CELL_DELAY);
            check_off($sformatf("en pulse of %0.0f ns, %0.1f ns after en fell", pulse_ns[index], CELL_DELAY));
            check_quiet(int'(READY_NS / PERIOD) + 4, $sformatf("after en pulse of %0.0f ns", pulse_ns[index]));
        end
        wake_up(37.0, 2'b01, "after en pulses");
        power_down("after en pulses");

        check_taps("end");

        // Summary
        $display("wakeups = %0d", wakeups);
        $display("ready_earliest_ns = %0.3f", ready_first);
        $display("ready_latest_ns = %0.3f", ready_last);
        for (int code = 0; code < 4; code++)
            $display("gain_%b_db = %0.3f", 2'(code), gain_db[code]);
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that stops short has not run its checks
    initial begin
        #(500.0e3);
        $fatal(1, "bench still running at %0.0f ns", $realtime);
    end

endmodule
