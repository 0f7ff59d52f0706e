// ==============================================================================
// wake_seq_cosim.sv  Vector wrapper of wake_seq for d_cosim
// ==============================================================================

// vlnggen sorts scalar ports by name, so the ports are one vector each way:
// d_in is {pd, clk} and d_out is {ready, fs}, most significant bit first.
module wake_seq_cosim (
    input  logic [1:0] d_in,
    output logic [1:0] d_out
);

    wake_seq sequencer (
        .clk   (d_in[0]),
        .pd    (d_in[1]),
        .fs    (d_out[0]),
        .ready (d_out[1])
    );

endmodule
