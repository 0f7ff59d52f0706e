// ==============================================================================
// wake_seq.sv  Wake-up sequencer for fast-settle and ready
// ==============================================================================

module wake_seq #(
    parameter int unsigned N_SETTLE = 8,
    parameter int unsigned N_READY  = 6
) (
    input  logic clk,
    input  logic pd,
    output logic fs,
    output logic ready
);

    localparam int unsigned LAST  = N_SETTLE + N_READY;
    localparam int unsigned WIDTH = $clog2(LAST + 1);

    logic [1:0]       sync;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    // Cycles since release, held at LAST
    always_comb begin
        if (!sync[1])
            count_next = '0;
        else if (count == WIDTH'(LAST))
            count_next = count;
        else
            count_next = count + 1'b1;
    end

    // fs and ready are registered decodes of count_next, so fs is set on the
    // same edge as the second synchroniser flop and neither output can glitch.
    // Every flop but sync[0] has a low D input while pd is released, so only
    // sync[0] sees the asynchronous release.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync  <= '0;
            count <= '0;
            fs    <= 1'b0;
            ready <= 1'b0;
        end else begin
            sync  <= {sync[0], 1'b1};
            count <= count_next;
            fs    <= sync[0] && (count_next < WIDTH'(N_SETTLE));
            ready <= (count_next == WIDTH'(LAST));
        end
    end

endmodule
