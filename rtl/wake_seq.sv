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

    logic             run_meta;
    logic             run;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    // Cycles since release, held at LAST
    always_comb begin
        if (!run)
            count_next = '0;
        else if (count == WIDTH'(LAST))
            count_next = count;
        else
            count_next = count + 1'b1;
    end

    // fs and ready are registered decodes of count_next, so fs is set on the
    // same edge as the second synchroniser flop and neither output can glitch.
    // Every flop but run_meta has a low D input while pd is released, so only
    // run_meta sees the asynchronous release.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            run_meta <= 1'b0;
            run      <= 1'b0;
            count    <= '0;
            fs       <= 1'b0;
            ready    <= 1'b0;
        end else begin
            run_meta <= 1'b1;
            run      <= run_meta;
            count    <= count_next;
            fs       <= run_meta && (count_next < WIDTH'(N_SETTLE));
            ready    <= (count_next == WIDTH'(LAST));
        end
    end

endmodule
