`timescale 1ps / 1ps

module frame_sequencer (
    input  logic [5:0] from_converter,
    output logic [6:0] to_converter
);

    logic clk, trk, da_up, da_dn, db_up, db_dn;
    logic tm, fa_en, fa_up, fa_dn, fb_en, fb_up, fb_dn;
    assign {clk, trk, da_up, da_dn, db_up, db_dn} = from_converter;

    logic setup = 1'b1;
    logic fast_clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic shift = 1'b0;
    logic sdi = 1'b0;

    // the sequencer's flops are unknown until the first clock edges of reset, so its pins stay low until
    // reset is released
    assign to_converter = rst_n ? {tm, fa_en, fa_up, fa_dn, fb_en, fb_up, fb_dn} : 7'b0;

    // the tester's set-up runs on its own fast clock, and trk stays hidden from the sequencer until it is
    // armed, so that no frame starts on the fast clock
    sequencer dut (
        .clk(setup ? fast_clk : clk),
        .rst_n,
        .start,
        .shift,
        .sdi,
        .sdo(),
        .busy(),
        .trk(trk && !setup),
        .tm,
        .fa_en,
        .fa_up,
        .fa_dn,
        .fb_en,
        .fb_up,
        .fb_dn,
        .da_up,
        .da_dn,
        .db_up,
        .db_dn
    );

    task automatic tick();
        #50 fast_clk = 1'b1;
        #50 fast_clk = 1'b0;
    endtask

    // control word: tm held, the deck's frame as first slot, one repeat
    int slot;
    logic [15:0] control;

    initial begin
        if (!$value$plusargs("frame=%d", slot) || slot < 0 || slot > 11)
            $fatal(1, "frame_sequencer: +frame=0..11 is required");
        control = {1'b1, 3'b000, 4'(slot), 2'b00, 6'd0};

        repeat (2) tick();
        rst_n = 1'b1;

        // the control word sits next to sdi, so 16 shifts load it and the rest of the chain stays at zero
        shift = 1'b1;
        for (int index = 15; index >= 0; index--) begin
            sdi = control[index];
            tick();
        end
        shift = 1'b0;

        start = 1'b1;
        tick();
        start = 1'b0;
        repeat (2) tick();

        // release half a fast period after the last edge, so that the edge does not see trk
        #50;
        if (clk)
            $fatal(1, "frame_sequencer: set-up still running at the converter's first clock edge");
        setup = 1'b0;
    end

endmodule
