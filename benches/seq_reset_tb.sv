// ==============================================================================
// seq_reset_tb.sv  Icarus reset test of the wake-up sequencer
// ==============================================================================

// This file is compiled ahead of rtl/wake_seq.sv, which has no timescale of
// its own and takes this one.
`timescale 1ns / 1ps

module seq_reset_tb;

    logic clk = 1'b0;
    logic pd  = 1'b0;
    logic fs;
    logic ready;
    int   unknown;

    wake_seq dut (
        .clk   (clk),
        .pd    (pd),
        .fs    (fs),
        .ready (ready)
    );

    // One pd pulse, clock held low throughout
    initial begin
        #100 pd = 1'b1;
        #50  pd = 1'b0;
        #1000;

        unknown = 0;
        if ($isunknown(fs))    unknown++;
        if ($isunknown(ready)) unknown++;
        $display("reset test: fs %b ready %b after one pd pulse", fs, ready);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
