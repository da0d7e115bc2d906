// Words are signed 32-bit with 28 fraction bits (volts for steps, plain ratio for gains): 3.7 nV is
// 2e-6 LSB of 2 V/1024, the range of +-8 holds every weight, and one word width serves the whole chain.
// Sums over repeats use 40 bits with the same 28 fraction bits, which holds 64 repeats of a 2 V residue.

module sequencer (
    input  logic clk,
    input  logic rst_n,

    input  logic start,
    input  logic shift,
    input  logic sdi,
    output logic sdo,
    output logic busy,

    input  logic trk,
    output logic tm,
    output logic fa_en,
    output logic fa_up,
    output logic fa_dn,
    output logic fb_en,
    output logic fb_up,
    output logic fb_dn,
    input  logic da_up,
    input  logic da_dn,
    input  logic db_up,
    input  logic db_dn
);

    localparam int FRAMES = 12;
    localparam int POSITIONS = 17;
    localparam int LAST_TICK = 11;

    typedef enum logic [3:0] {
        IDLE, INVERT_A, INVERT_B, ARM, ACQUIRE, SWEEP, ADD_UP, ADD_DOWN, MULTIPLY, POST, RATIO,
        FINISH, DONE
    } state_t;

    state_t state;

    // chain: sdi, control, six weights, then the low 32 bits of the four differences and two gain sums,
    // which hold the estimates once a pass is done, to sdo
    logic [15:0] control;
    logic signed [31:0] weight [6];

    logic [5:0] repeats_less_one;
    logic [3:0] first_frame;
    logic test_mode;
    assign repeats_less_one = control[5:0];
    assign first_frame = control[11:8];
    assign test_mode = control[15];

    logic signed [31:0] dda_up, dda_dn, ddb_up, ddb_dn, gain_a, gain_b;
    assign dda_up = weight[0];
    assign dda_dn = weight[1];
    assign ddb_up = weight[2];
    assign ddb_dn = weight[3];
    assign gain_a = weight[4];
    assign gain_b = weight[5];

    // frame table, in the order the frames are run
    logic [3:0] frame;
    logic [1:0] start_position;
    logic [1:0] code0, code1, code2;

    localparam logic [1:0] ZERO = 2'b00, UP = 2'b10, DOWN = 2'b01;

    always_comb begin
        start_position = 2'd1;
        code0 = ZERO;
        code1 = ZERO;
        code2 = ZERO;
        case (frame)
            4'd0: begin start_position = 2'd1; code0 = ZERO; end
            4'd1: begin start_position = 2'd1; code0 = UP; end
            4'd2: begin start_position = 2'd1; code0 = DOWN; end
            4'd3: begin start_position = 2'd2; code0 = ZERO; code1 = ZERO; end
            4'd4: begin start_position = 2'd2; code0 = ZERO; code1 = UP; end
            4'd5: begin start_position = 2'd2; code0 = ZERO; code1 = DOWN; end
            4'd6: begin start_position = 2'd2; code0 = UP; code1 = DOWN; end
            4'd7: begin start_position = 2'd2; code0 = DOWN; code1 = UP; end
            4'd8: begin start_position = 2'd3; code0 = ZERO; code1 = ZERO; code2 = DOWN; end
            4'd9: begin start_position = 2'd3; code0 = ZERO; code1 = UP; code2 = DOWN; end
            4'd10: begin start_position = 2'd3; code0 = ZERO; code1 = ZERO; code2 = UP; end
            4'd11: begin start_position = 2'd3; code0 = ZERO; code1 = DOWN; code2 = UP; end
            default: ;
        endcase
    end

    // set a: trk and force pins on the falling edge
    logic tracking;
    logic [1:0] decision_a;
    logic [3:0] tick;

    always_ff @(negedge clk) begin
        if (!rst_n) begin
            tracking <= 1'b0;
            decision_a <= 2'b00;
            {fa_en, fa_up, fa_dn} <= 3'b000;
        end else begin
            tracking <= trk;
            decision_a <= {da_up, da_dn};
            if (state == ARM && trk)
                {fa_en, fa_up, fa_dn} <= {1'b1, code0};
            else if (state == ACQUIRE && tick == 4'd1 && start_position == 2'd3)
                {fa_en, fa_up, fa_dn} <= {1'b1, code2};
            else
                {fa_en, fa_up, fa_dn} <= 3'b000;
        end
    end

    // decision counts of the frame in hand, position 0 being its first free decision
    logic [6:0] count_up [POSITIONS];
    logic [6:0] count_down [POSITIONS];
    logic [1:0] decision_b;
    logic [5:0] repeat_count;

    logic [4:0] position_a, position_b;
    logic valid_a, valid_b;
    logic [4:0] decision_index_a, decision_index_b;

    // at the rising edge that ends clock tick, decision_a holds d(2 tick - 2) and decision_b d(2 tick - 3)
    assign decision_index_a = {tick, 1'b0} - 5'd2;
    assign decision_index_b = {tick, 1'b0} - 5'd3;
    assign position_a = decision_index_a - {3'b000, start_position};
    assign position_b = decision_index_b - {3'b000, start_position};
    assign valid_a = tick >= 4'd1 && decision_index_a >= {3'b000, start_position} && position_a < 5'(POSITIONS);
    assign valid_b = tick >= 4'd2 && decision_index_b >= {3'b000, start_position} && position_b < 5'(POSITIONS);

    // horner sweep from the last position back to the first
    logic [4:0] position;
    logic [6:0] remaining;
    logic signed [39:0] accumulator;
    logic set_a;
    assign set_a = ~(position[0] ^ start_position[0]);

    logic signed [39:0] step_up, step_down;
    assign step_up = set_a ? 40'(dda_up) : 40'(ddb_up);
    assign step_down = set_a ? 40'(dda_dn) : 40'(ddb_dn);

    logic [31:0] inverse_a, inverse_b;

    logic multiply_start, multiply_busy;
    logic signed [39:0] product;

    sequencer_multiplier multiply_unit (
        .clk, .rst_n,
        .start(multiply_start),
        .multiplicand(accumulator),
        .multiplier(set_a ? inverse_a : inverse_b),
        .busy(multiply_busy),
        .product
    );

    // frame-table registers
    logic signed [39:0] held [3];
    logic signed [39:0] difference [4];
    logic signed [32:0] gain_sum_a, gain_sum_b;

    assign sdo = difference[0][31];

    logic divide_start, divide_busy;
    logic [43:0] dividend, divisor;
    logic [5:0] divide_bits;
    logic [31:0] quotient;
    logic negative;

    sequencer_divider divide_unit (
        .clk, .rst_n,
        .start(divide_start),
        .dividend, .divisor,
        .bits(divide_bits),
        .busy(divide_busy),
        .quotient
    );

    logic signed [40:0] numerator;
    logic signed [39:0] denominator;
    logic signed [32:0] ratio;
    logic [1:0] finish_index;

    assign ratio = negative ? -33'(quotient) : 33'(quotient);

    function automatic logic [43:0] magnitude(input logic signed [40:0] value);
        return 44'(value < 0 ? -44'(value) : 44'(value));
    endfunction

    always_comb begin
        numerator = 41'(accumulator) - 41'(held[0]);
        denominator = difference[3];
        case (frame)
            4'd6: begin numerator = 41'(accumulator) - 41'(held[2]); denominator = difference[0]; end
            4'd7: begin numerator = 41'(accumulator) - 41'(held[1]); denominator = difference[1]; end
            4'd9: denominator = difference[2];
            default: ;
        endcase
    end

    // divider operands by state, each constant while its state waits on the divider
    always_comb begin
        case (state)
            INVERT_A, INVERT_B: begin
                dividend = 44'd1 << 28;
                divisor = 44'(state == INVERT_A ? gain_a : gain_b);
                divide_bits = 6'd32;
                negative = 1'b0;
            end
            FINISH: begin
                // steps are the differences over the repeat count, with the sign of za less a_up
                dividend = magnitude(41'(difference[finish_index]));
                divisor = 44'({1'b0, repeats_less_one} + 7'd1) << 35;
                divide_bits = 6'd35;
                negative = difference[finish_index] >= 0;
            end
            default: begin
                // gain ratio, which must stay below 8 because of the divisor's shift
                dividend = magnitude(numerator);
                divisor = magnitude(41'(denominator)) << 3;
                divide_bits = 6'd31;
                negative = (numerator < 0) != (denominator < 0);
            end
        endcase
    end

    always_ff @(posedge clk) begin
        multiply_start <= 1'b0;
        divide_start <= 1'b0;

        if (!rst_n) begin
            state <= IDLE;
            busy <= 1'b0;
            tm <= 1'b0;
            {fb_en, fb_up, fb_dn} <= 3'b000;
            control <= '0;
            for (int i = 0; i < 6; i++) weight[i] <= '0;
            frame <= '0;
            tick <= '0;
            decision_b <= 2'b00;
            repeat_count <= '0;
            for (int i = 0; i < POSITIONS; i++) begin
                count_up[i] <= '0;
                count_down[i] <= '0;
            end
            position <= '0;
            remaining <= '0;
            accumulator <= '0;
            inverse_a <= '0;
            inverse_b <= '0;
            for (int i = 0; i < 3; i++) held[i] <= '0;
            for (int i = 0; i < 4; i++) difference[i] <= '0;
            gain_sum_a <= '0;
            gain_sum_b <= '0;
            finish_index <= '0;
        end else begin
            decision_b <= {db_up, db_dn};

            // set b's force pins on the rising edge
            if (state == ARM && tracking && start_position != 2'd1)
                {fb_en, fb_up, fb_dn} <= {1'b1, code1};
            else
                {fb_en, fb_up, fb_dn} <= 3'b000;

            case (state)
                IDLE: begin
                    tm <= test_mode;
                    if (shift) begin
                        difference[0][31:0] <= {difference[0][30:0], difference[1][31]};
                        difference[1][31:0] <= {difference[1][30:0], difference[2][31]};
                        difference[2][31:0] <= {difference[2][30:0], difference[3][31]};
                        difference[3][31:0] <= {difference[3][30:0], gain_sum_a[31]};
                        gain_sum_a[31:0] <= {gain_sum_a[30:0], gain_sum_b[31]};
                        gain_sum_b[31:0] <= {gain_sum_b[30:0], weight[0][31]};
                        weight[0] <= {weight[0][30:0], weight[1][31]};
                        weight[1] <= {weight[1][30:0], weight[2][31]};
                        weight[2] <= {weight[2][30:0], weight[3][31]};
                        weight[3] <= {weight[3][30:0], weight[4][31]};
                        weight[4] <= {weight[4][30:0], weight[5][31]};
                        weight[5] <= {weight[5][30:0], control[15]};
                        control <= {control[14:0], sdi};
                    end else if (start) begin
                        busy <= 1'b1;
                        tm <= 1'b1;
                        frame <= first_frame;
                        repeat_count <= '0;
                        for (int i = 0; i < POSITIONS; i++) begin
                            count_up[i] <= '0;
                            count_down[i] <= '0;
                        end
                        divide_start <= 1'b1;
                        state <= INVERT_A;
                    end
                end

                // reciprocal gains as unsigned fractions of 32 bits
                INVERT_A: begin
                    if (!divide_start && !divide_busy) begin
                        inverse_a <= quotient;
                        divide_start <= 1'b1;
                        state <= INVERT_B;
                    end
                end

                INVERT_B: begin
                    if (!divide_start && !divide_busy) begin
                        inverse_b <= quotient;
                        state <= ARM;
                    end
                end

                ARM: begin
                    if (tracking) begin
                        tick <= 4'd1;
                        state <= ACQUIRE;
                    end
                end

                ACQUIRE: begin
                    tick <= tick + 4'd1;
                    if (valid_a) begin
                        if (decision_a == UP) count_up[position_a] <= count_up[position_a] + 7'd1;
                        if (decision_a == DOWN) count_down[position_a] <= count_down[position_a] + 7'd1;
                    end
                    if (valid_b) begin
                        if (decision_b == UP) count_up[position_b] <= count_up[position_b] + 7'd1;
                        if (decision_b == DOWN) count_down[position_b] <= count_down[position_b] + 7'd1;
                    end

                    if (tick == 4'(LAST_TICK)) begin
                        if (repeat_count == repeats_less_one) begin
                            repeat_count <= '0;
                            position <= 5'(POSITIONS - 1);
                            accumulator <= '0;
                            state <= SWEEP;
                        end else begin
                            repeat_count <= repeat_count + 6'd1;
                            state <= ARM;
                        end
                    end
                end

                // sum of the position's steps over the repeats, one addition a clock
                SWEEP: begin
                    remaining <= count_up[position];
                    state <= ADD_UP;
                end

                ADD_UP: begin
                    if (remaining != 0) begin
                        accumulator <= accumulator + step_up;
                        remaining <= remaining - 7'd1;
                    end else begin
                        remaining <= count_down[position];
                        state <= ADD_DOWN;
                    end
                end

                ADD_DOWN: begin
                    if (remaining != 0) begin
                        accumulator <= accumulator + step_down;
                        remaining <= remaining - 7'd1;
                    end else begin
                        multiply_start <= 1'b1;
                        state <= MULTIPLY;
                    end
                end

                MULTIPLY: begin
                    if (!multiply_start && !multiply_busy) begin
                        accumulator <= product;
                        if (position == 0) begin
                            state <= POST;
                        end else begin
                            position <= position - 5'd1;
                            state <= SWEEP;
                        end
                    end
                end

                // the frame table: the accumulator holds this frame's residue summed over the repeats
                POST: begin
                    for (int i = 0; i < POSITIONS; i++) begin
                        count_up[i] <= '0;
                        count_down[i] <= '0;
                    end
                    state <= ARM;
                    frame <= frame + 4'd1;
                    case (frame)
                        4'd0, 4'd3, 4'd8, 4'd10: held[0] <= accumulator;
                        4'd1: difference[0] <= accumulator - held[0];
                        4'd2: difference[1] <= accumulator - held[0];
                        4'd4: begin held[1] <= accumulator; difference[2] <= accumulator - held[0]; end
                        4'd5: begin held[2] <= accumulator; difference[3] <= accumulator - held[0]; end
                        default: begin
                            divide_start <= 1'b1;
                            state <= RATIO;
                            frame <= frame;
                        end
                    endcase
                end

                RATIO: begin
                    if (!divide_start && !divide_busy) begin
                        if (frame == 4'd6)
                            gain_sum_b <= ratio;
                        else if (frame == 4'd7)
                            gain_sum_b <= gain_sum_b + ratio;
                        else if (frame == 4'd9)
                            gain_sum_a <= ratio;
                        else
                            gain_sum_a <= gain_sum_a + ratio;

                        if (frame == 4'(FRAMES - 1)) begin
                            finish_index <= '0;
                            divide_start <= 1'b1;
                            state <= FINISH;
                        end else begin
                            frame <= frame + 4'd1;
                            state <= ARM;
                        end
                    end
                end

                FINISH: begin
                    if (!divide_start && !divide_busy) begin
                        difference[finish_index] <= negative ? -40'(quotient) : 40'(quotient);
                        if (finish_index == 2'd3) begin
                            state <= DONE;
                        end else begin
                            finish_index <= finish_index + 2'd1;
                            divide_start <= 1'b1;
                        end
                    end
                end

                DONE: begin
                    gain_sum_a <= gain_sum_a >>> 1;
                    gain_sum_b <= gain_sum_b >>> 1;
                    busy <= 1'b0;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

// floor(dividend * 2^bits / divisor), for a dividend below the divisor, kept to its low 32 bits
module sequencer_divider (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic [43:0] dividend,
    input  logic [43:0] divisor,
    input  logic [5:0] bits,
    output logic busy,
    output logic [31:0] quotient
);

    logic [44:0] rest;
    logic [5:0] left;
    logic [45:0] trial;

    assign trial = {rest, 1'b0} - {2'b00, divisor};
    assign busy = left != 0;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            rest <= '0;
            left <= '0;
            quotient <= '0;
        end else if (start) begin
            rest <= {1'b0, dividend};
            left <= bits;
            quotient <= '0;
        end else if (busy) begin
            rest <= trial[45] ? {rest[43:0], 1'b0} : trial[44:0];
            quotient <= {quotient[30:0], ~trial[45]};
            left <= left - 6'd1;
        end
    end

endmodule

// floor(multiplicand * multiplier / 2^32), the multiplier an unsigned fraction and the multiplicand
// held until busy falls
module sequencer_multiplier (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic signed [39:0] multiplicand,
    input  logic [31:0] multiplier,
    output logic busy,
    output logic signed [39:0] product
);

    logic [31:0] bits;
    logic [5:0] left;
    logic signed [40:0] sum;

    assign sum = 41'(product) + (bits[0] ? 41'(multiplicand) : 41'sd0);
    assign busy = left != 0;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            bits <= '0;
            left <= '0;
            product <= '0;
        end else if (start) begin
            bits <= multiplier;
            left <= 6'd32;
            product <= '0;
        end else if (busy) begin
            product <= 40'(sum >>> 1);
            bits <= bits >> 1;
            left <= left - 6'd1;
        end
    end

endmodule
