// =============================================================================
// bba_sequencer.sv   Wake-up sequencer and gain decode
// =============================================================================

module bba_sequencer #(
    parameter int FS_CLOCKS    = 36,
    parameter int READY_CLOCKS = 59
) (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] gain,
    output logic       pd_b,
    output logic       fs,
    output logic       g24,
    output logic       g18,
    output logic       ready
);

    localparam int COUNT_BITS = $clog2(READY_CLOCKS + 1);

    logic [1:0]            sync;
    logic [COUNT_BITS-1:0] count;

    // en low is the asynchronous reset, so power-down needs no clock
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync  <= '0;
            count <= '0;
            fs    <= 1'b0;
            ready <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};

            if (sync[1] && !ready)
                count <= count + 1'b1;

            // fs rises with pd_b and stays high for FS_CLOCKS edges
            if (sync[1])
                fs <= count < COUNT_BITS'(FS_CLOCKS - 1);
            else
                fs <= sync[0];

            // ready comes READY_CLOCKS edges after pd_b
            if (sync[1] && count == COUNT_BITS'(READY_CLOCKS - 1))
                ready <= 1'b1;
        end
    end

    assign pd_b = sync[1];

    // Gain decode
    assign g18 = pd_b && gain == 2'b00;
    assign g24 = pd_b && gain == 2'b01;

endmodule
