// ==============================================================================
// wake_seq_cosim.sv  Vector wrapper of wake_seq for d_cosim
// ==============================================================================

// vlnggen takes the ports in the order of Verilator's header, which need not
// be the source order, so there is one vector each way. d_cosim maps the
// instance's first node to the most significant bit: [pd clk] and [ready fs].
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
