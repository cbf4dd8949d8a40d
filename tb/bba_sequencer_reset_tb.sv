// =============================================================================
// bba_sequencer_reset_tb.sv   Reset test of the sequencer, no unknown outputs
// =============================================================================

`timescale 1ns / 1ps

module bba_sequencer_reset_tb;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       en;
    logic [1:0] gain = 2'b01;
    wire        pd_b, fs, g24, g18, ready;
    int         unknown = 0;
    int         samples = 0;

    bba_sequencer dut (.*);

    always #25 if (clock_on) clk = ~clk;

    task automatic sample(string where);
        samples++;
        if ((^{pd_b, fs, g24, g18, ready}) === 1'bx) begin
            unknown++;
            $display("unknown output at %0t ns (%s): pd_b=%b fs=%b g24=%b g18=%b ready=%b",
                     $time, where, pd_b, fs, g24, g18, ready);
        end
    endtask

    initial begin
        // flops and en start unknown, en falling resets them without a clock edge
        clock_on = 1'b0;
        #0.5 en = 1'b0;
        #5 sample("reset without clock");

        clock_on = 1'b1;
        repeat (4) @(negedge clk) sample("reset with clock");

        #7 en = 1'b1;
        repeat (70) @(negedge clk) sample("wake-up");

        // power-down mid-run, clock stopped
        clock_on = 1'b0;
        #13 en = 1'b0;
        #5 sample("power-down");
        if (pd_b !== 1'b0 || fs !== 1'b0 || ready !== 1'b0 || g24 !== 1'b0 || g18 !== 1'b0) begin
            unknown++;
            $display("outputs not in power-down after en fell");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
