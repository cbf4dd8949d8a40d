// =============================================================================
// records_tb.sv   Chirps through the sequencer and the model
// =============================================================================

`timescale 1ns / 1ps

module records_tb;

    localparam real PI = 3.14159265358979;

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic [1:0] gain = 2'b10;
    logic       pd_b, fs, g24, g18, ready;
    real        inp = 0.0, inn = 0.0;
    real        outp, outn;
    real        beat = 0.0, leakage = 0.0;

    // Chirp settings
    real    beat_hz, beat_vpp, leakage_hz, leakage_vpp, chirp_ns, gap_ns, en_at_ns;
    int     chirps;
    string  wave_path;
    int     wave;

    bba_sequencer sequencer (
        .clk (clk), .en (en), .gain (gain),
        .pd_b(pd_b), .fs(fs), .g24(g24), .g18(g18), .ready(ready)
    );

    bosbeatamp_model model (
        .pd_b(pd_b), .fs(fs), .g24(g24), .g18(g18),
        .inp (inp), .inn(inn), .outp(outp), .outn(outn)
    );

    always #25 clk = ~clk;

    // One line a nanosecond, half a step after the model's own step
    task automatic record();
        $fdisplay(wave, "%.6e %.9e %.6e %.9e %.6e %.9e %.6e %.9e %.6e %0d %.6e %0d",
                  $realtime * 1e-9, outp - outn, $realtime * 1e-9, (outp + outn) / 2.0,
                  $realtime * 1e-9, beat, $realtime * 1e-9, leakage,
                  $realtime * 1e-9, en, $realtime * 1e-9, ready === 1'b1);
    endtask

    task automatic hold(input real duration);
        real stop;
        stop = $realtime + duration;
        while ($realtime < stop) begin
            record();
            #1;
        end
    endtask

    initial begin
        if (!$value$plusargs("wave=%s", wave_path))
            $fatal(1, "no +wave=PATH");
        if (!$value$plusargs("chirps=%d", chirps))           chirps      = 1;
        if (!$value$plusargs("chirp_ns=%f", chirp_ns))       chirp_ns    = 50000.0;
        if (!$value$plusargs("gap_ns=%f", gap_ns))           gap_ns      = 20000.0;
        if (!$value$plusargs("beat_hz=%f", beat_hz))         beat_hz     = 1.3333333e6;
        if (!$value$plusargs("beat_vpp=%f", beat_vpp))       beat_vpp    = 10e-3;
        if (!$value$plusargs("leakage_hz=%f", leakage_hz))   leakage_hz  = 5e3;
        if (!$value$plusargs("leakage_vpp=%f", leakage_vpp)) leakage_vpp = 40e-3;
        if (!$value$plusargs("en_at_ns=%f", en_at_ns))       en_at_ns    = 500.0;
        wave = $fopen(wave_path, "w");
        if (wave == 0)
            $fatal(1, "cannot write %s", wave_path);

        #0.5;
        hold(en_at_ns);
        for (int chirp = 0; chirp < chirps; chirp++) begin
            real start;

            // Wake-up with a quiet input
            en = 1'b1;
            while (ready !== 1'b1) begin
                record();
                #1;
            end

            // Beat and leakage from ready, the leakage from its peak
            start = $realtime;
            while ($realtime < start + chirp_ns) begin
                beat    = beat_vpp / 2.0 * $sin(2.0 * PI * beat_hz * ($realtime - start) * 1e-9);
                leakage = leakage_vpp / 2.0 * $cos(2.0 * PI * leakage_hz * ($realtime - start) * 1e-9);
                inp     =  (beat + leakage) / 2.0;
                inn     = -(beat + leakage) / 2.0;
                record();
                #1;
            end

            // Power-down between chirps
            beat    = 0.0;
            leakage = 0.0;
            inp     = 0.0;
            inn     = 0.0;
            en      = 1'b0;
            if (chirp < chirps - 1)
                hold(gap_ns);
        end
        hold(100.0);
        $fclose(wave);
        $finish;
    end

endmodule
