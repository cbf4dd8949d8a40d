// =============================================================================
// bba_sequencer_cosim.sv   Vector wrapper of the sequencer for d_cosim
// =============================================================================

// vlnggen reorders ports, so the sequencer is seen through one input vector
// and one output vector.
module bba_sequencer_cosim (
    input  logic [3:0] din,
    output logic [4:0] dout
);

    bba_sequencer sequencer (
        .clk   (din[0]),
        .en    (din[1]),
        .gain  (din[3:2]),
        .pd_b  (dout[0]),
        .fs    (dout[1]),
        .g24   (dout[2]),
        .g18   (dout[3]),
        .ready (dout[4])
    );

endmodule
