`timescale 1ns / 1ps

module sequencer_tb;

    localparam real HALF = 1000.0 / 12.0;
    localparam int MAX_REPEATS = 64;
    localparam int MAX_PASSES = 16;
    localparam int DECISIONS = 22;
    localparam int CASE_DECISIONS = 20;
    localparam int WORD = 24;
    localparam int INVERSE = 28;
    localparam int PASS_CLOCKS = 1000000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic shift = 1'b0;
    logic sdi = 1'b0;
    logic trk = 1'b0;
    logic da_up = 1'b0, da_dn = 1'b0, db_up = 1'b0, db_dn = 1'b0;
    wire sdo, busy, tm, fa_en, fa_up, fa_dn, fb_en, fb_up, fb_dn;

    sequencer dut (.*);

    always #(HALF) clk = ~clk;

    // case file
    int repeats, passes, tolerance_step, tolerance_gain;
    int forced_count [12];
    int forced_code [12][3];
    int codes [12][MAX_REPEATS][CASE_DECISIONS];
    logic [WORD-1:0] load_word [MAX_PASSES][6];
    logic [INVERSE-1:0] inverse_word [MAX_PASSES][3];
    logic [WORD-1:0] expect_word [MAX_PASSES][6];

    int failures = 0;
    int checks = 0;
    longint largest = 0;

    task automatic read_case(input string path);
        int fd, count, index;
        string key, line;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open case %s", path);
        void'($fgets(line, fd));
        void'($fscanf(fd, "%s %d", key, repeats));
        if (key != "repeats" || repeats < 1 || repeats > MAX_REPEATS) $fatal(1, "bad repeats line in %s", path);
        void'($fscanf(fd, "%s %d", key, passes));
        if (key != "passes" || passes < 1 || passes > MAX_PASSES) $fatal(1, "bad passes line in %s", path);
        count = $fscanf(fd, "%s %d %d", key, tolerance_step, tolerance_gain);
        if (count != 3 || key != "tolerance") $fatal(1, "bad tolerance line in %s", path);
        for (int f = 0; f < 12; f++) begin
            count = $fscanf(fd, "%s %d %d %d %d %d", key, index, forced_count[f],
                            forced_code[f][0], forced_code[f][1], forced_code[f][2]);
            if (count != 6 || key != "frame" || index != f) $fatal(1, "bad frame line %0d in %s", f, path);
            for (int r = 0; r < repeats; r++) begin
                void'($fscanf(fd, "%s", key));
                if (key != "codes") $fatal(1, "bad codes line in %s", path);
                for (int k = 0; k < CASE_DECISIONS; k++)
                    if ($fscanf(fd, "%d", codes[f][r][k]) != 1) $fatal(1, "short codes line in %s", path);
            end
        end
        for (int p = 0; p < passes; p++) begin
            void'($fscanf(fd, "%s %d", key, index));
            if (key != "pass" || index != p) $fatal(1, "bad pass line %0d in %s", p, path);
            void'($fscanf(fd, "%s", key));
            if (key != "weights") $fatal(1, "bad weights field in pass %0d of %s", p, path);
            for (int w = 0; w < 6; w++)
                if ($fscanf(fd, "%h", load_word[p][w]) != 1) $fatal(1, "short pass line %0d in %s", p, path);
            void'($fscanf(fd, "%s", key));
            if (key != "inverses") $fatal(1, "bad inverses field in pass %0d of %s", p, path);
            for (int w = 0; w < 3; w++)
                if ($fscanf(fd, "%h", inverse_word[p][w]) != 1) $fatal(1, "short pass line %0d in %s", p, path);
            void'($fscanf(fd, "%s", key));
            if (key != "expect") $fatal(1, "bad expect field in pass %0d of %s", p, path);
            for (int w = 0; w < 6; w++)
                if ($fscanf(fd, "%h", expect_word[p][w]) != 1) $fatal(1, "short pass line %0d in %s", p, path);
        end
        $fclose(fd);
    endtask

    // converter model: frame timing, set registers and the decisions of the frame named by its forced codes
    int half = 23;
    int seen_forced;
    int prefix [3];
    int frame_type;
    int frame_repeat;
    bit identified;
    int served [12];
    int order [$];
    int unsigned noise = 32'h1234_5678;

    function automatic int code_of(logic up, logic dn);
        return up && !dn ? 1 : (dn && !up ? -1 : 0);
    endfunction

    function automatic int free_code();
        noise = noise * 1103515245 + 12345;
        return int'((noise >> 16) % 3) - 1;
    endfunction

    function automatic int decide(int k, logic en, logic up, logic dn);
        if (en) begin
            if (!identified && k == seen_forced && k < 3) begin
                prefix[k] = code_of(up, dn);
                seen_forced++;
            end
            return code_of(up, dn);
        end
        if (!identified) begin
            identified = 1'b1;
            frame_type = -1;
            for (int f = 0; f < 12; f++) begin
                bit same = forced_count[f] == seen_forced;
                for (int j = 0; j < seen_forced; j++) same &= forced_code[f][j] == prefix[j];
                if (same && seen_forced > 0) frame_type = f;
            end
            if (frame_type >= 0) begin
                frame_repeat = served[frame_type] % repeats;
                served[frame_type]++;
                order.push_back(frame_type);
            end
        end
        if (frame_type >= 0 && k < CASE_DECISIONS) return codes[frame_type][frame_repeat][k];
        return free_code();
    endfunction

    int forced_without_tm = 0;

    always @(posedge clk) begin
        half <= (half + 1) % 24;
        trk <= (half + 1) % 24 < 2;
        if ((half + 1) % 24 == 0) begin
            seen_forced = 0;
            identified = 1'b0;
            frame_type = -1;
        end
        if ((half + 1) % 24 >= 2) begin
            automatic int code = decide((half + 1) % 24 - 2, fa_en, fa_up, fa_dn);
            if (fa_en && !tm) forced_without_tm++;
            #15 {da_up, da_dn} = {code == 1, code == -1};
        end
    end

    always @(negedge clk) begin
        half <= (half + 1) % 24;
        if ((half + 1) % 24 >= 3) begin
            automatic int code = decide((half + 1) % 24 - 2, fb_en, fb_up, fb_dn);
            if (fb_en && !tm) forced_without_tm++;
            #15 {db_up, db_dn} = {code == 1, code == -1};
        end
    end

    // tester side: words shift msb first, estimates out, and the four steps, reciprocals, control in
    task automatic load(input int p, input logic [15:0] control);
        for (int w = 0; w < 4; w++)
            for (int b = WORD - 1; b >= 0; b--) begin
                @(negedge clk);
                sdi = load_word[p][w][b];
                shift = 1'b1;
            end
        for (int w = 0; w < 3; w++)
            for (int b = INVERSE - 1; b >= 0; b--) begin
                @(negedge clk);
                sdi = inverse_word[p][w][b];
                shift = 1'b1;
            end
        for (int b = 15; b >= 0; b--) begin
            @(negedge clk);
            sdi = control[b];
            shift = 1'b1;
        end
        @(negedge clk);
        shift = 1'b0;
        sdi = 1'b0;
    endtask

    task automatic read_and_check(input int p);
        logic [WORD-1:0] word;
        longint difference;
        int tolerance;
        for (int w = 0; w < 6; w++) begin
            tolerance = w < 4 ? tolerance_step : tolerance_gain;
            for (int b = WORD - 1; b >= 0; b--) begin
                @(negedge clk);
                word[b] = sdo;
                shift = 1'b1;
            end
            difference = longint'(signed'(word)) - longint'(signed'(expect_word[p][w]));
            checks++;
            if (difference > largest) largest = difference;
            if (-difference > largest) largest = -difference;
            if (difference > tolerance || difference < -tolerance) begin
                failures++;
                $display("pass %0d word %0d: got %h, expected %h (%0d units apart)", p, w, word,
                         expect_word[p][w], difference);
            end
        end
        @(negedge clk);
        shift = 1'b0;
    endtask

    // frames in table order, each repeated
    task automatic check_order(input int p, input int first, input int count);
        int expected [$];
        expected.delete();
        for (int f = first; f < 12; f++)
            for (int r = 0; r < count; r++) expected.push_back(f);
        checks++;
        if (order != expected) begin
            failures++;
            $display("pass %0d: frames ran in the order %p, expected %p", p, order, expected);
        end
        order.delete();
    endtask

    task automatic run_pass(input int p, input logic [15:0] control, output bit finished);
        int clocks;
        load(p, control);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        clocks = 0;
        while (busy && clocks < PASS_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        finished = !busy;
        if (busy) $display("pass %0d: no estimates after %0d clocks", p, clocks);
        else $display("pass %0d: %0d clocks", p, clocks);
    endtask

    string path;
    bit finished;

    initial begin
        if (!$value$plusargs("case=%s", path)) $fatal(1, "no +case=FILE");
        read_case(path);

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        for (int p = 0; p < passes; p++) begin
            run_pass(p, 16'(repeats - 1), finished);
            if (!finished) begin
                failures += 6 * (passes - p);
                break;
            end
            read_and_check(p);
            check_order(p, 0, repeats);
        end

        // one frame at a time from a chosen slot, with tm held by its control bit
        if (finished) begin
            run_pass(passes, 16'h8900, finished);
            checks += 2;
            if (!finished) failures++;
            else check_order(passes, 9, 1);
            if (tm !== 1'b1) begin
                failures++;
                $display("tm fell after the pass with its control bit set");
            end
            load(0, 16'h0000);
            @(negedge clk);
            if (tm !== 1'b0) begin
                failures++;
                $display("tm held with its control bit clear");
            end
        end

        if (forced_without_tm != 0) begin
            $display("%0d forced codes while tm was low", forced_without_tm);
            failures += forced_without_tm;
        end
        $display("%0d checks, largest word difference %0d units of 2^-20", checks, largest);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
