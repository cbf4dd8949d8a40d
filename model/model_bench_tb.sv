// =============================================================================
// model_bench_tb.sv   Model woken by the sequencer, 1 MHz tone
// =============================================================================

`timescale 1ns / 1ps

module model_bench_tb;

    localparam real TONE_HZ    = 1e6;
    localparam real TONE_START = 5000.0;    // ns, after ready
    localparam real STOP       = 20000.0;   // ns

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic [1:0] gain;
    logic       pd_b, fs, g24, g18, ready;
    real        inp = 0.0, inn = 0.0;
    real        outp, outn;
    real        amplitude;          // V peak, differential
    string      wave_path;
    int         wave;

    bba_sequencer sequencer (
        .clk (clk), .en (en), .gain (gain),
        .pd_b(pd_b), .fs(fs), .g24(g24), .g18(g18), .ready(ready)
    );

    bosbeatamp_model model (
        .pd_b(pd_b), .fs(fs), .g24(g24), .g18(g18),
        .inp (inp), .inn(inn), .outp(outp), .outn(outn)
    );

    always #25 clk = ~clk;

    // Tone and record between the model's steps, so neither races the other
    initial begin
        if (!$value$plusargs("wave=%s", wave_path))
            $fatal(1, "no +wave=PATH");
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = 1e-3;
        if (!$value$plusargs("gain=%b", gain))
            gain = 2'b10;
        wave = $fopen(wave_path, "w");
        if (wave == 0)
            $fatal(1, "cannot write %s", wave_path);

        #500.5 en = 1'b1;
        while ($realtime < STOP) begin
            if ($realtime >= TONE_START) begin
                inp =  amplitude / 2.0 * $sin(2.0 * 3.14159265358979 * TONE_HZ * ($realtime - TONE_START) * 1e-9);
                inn = -inp;
            end
            $fdisplay(wave, "%.6e %.9e %.6e %.9e", $realtime * 1e-9, outp - outn, $realtime * 1e-9, inp - inn);
            #1;
        end
        $fclose(wave);
        if (ready !== 1'b1)
            $fatal(1, "sequencer never ready");
        $finish;
    end

endmodule
