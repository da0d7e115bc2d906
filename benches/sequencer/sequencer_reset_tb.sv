`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real HALF = 1000.0 / 12.0;
    localparam int OUTPUTS = 9;
    localparam int RESET_CLOCKS = 3;
    localparam int WATCH_CLOCKS = 40;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0, shift = 1'b0, sdi = 1'b0, trk = 1'b0;
    logic da_up = 1'b0, da_dn = 1'b0, db_up = 1'b0, db_dn = 1'b0;
    wire sdo, busy, tm, fa_en, fa_up, fa_dn, fb_en, fb_up, fb_dn;

    sequencer dut (.*);

    always #(HALF) clk = ~clk;

    wire [OUTPUTS-1:0] outputs = {sdo, busy, tm, fa_en, fa_up, fa_dn, fb_en, fb_up, fb_dn};
    logic [OUTPUTS-1:0] unknown = '0;
    int unknown_outputs;

    task automatic look();
        for (int i = 0; i < OUTPUTS; i++)
            if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    endtask

    // the outputs start unknown in Icarus, so a flop left out of the reset shows here
    initial begin
        repeat (RESET_CLOCKS) @(posedge clk);
        @(negedge clk);
        #1 look();
        rst_n = 1'b1;
        repeat (WATCH_CLOCKS) begin
            @(posedge clk) #1 look();
            @(negedge clk) #1 look();
        end

        // a pass started with known inputs keeps them known too
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (WATCH_CLOCKS) begin
            @(posedge clk) #1 look();
            @(negedge clk) #1 look();
        end

        unknown_outputs = $countones(unknown);
        if (unknown_outputs != 0) $display("unknown after reset: %b (sdo busy tm fa_en fa_up fa_dn fb_en fb_up fb_dn)", unknown);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
