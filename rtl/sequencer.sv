// Weights and estimates are signed 24-bit words with 20 fraction bits (volts for steps, plain ratio for
// gains): 0.95 uV is 5e-4 LSB of 2 V/1024 and 1e-6 of a gain, and a range of +-8 holds every weight.
// Reciprocals (1/ga, 1/gb, 1/N) are unsigned 28-bit fractions. Residues carry 24 fraction bits inside.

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
    localparam int WORD = 24;
    localparam int INVERSE = 28;
    localparam int GUARD = 4;
    localparam int WIDE = 32;
    localparam int HELD = 28;
    localparam int QUOTIENT_BITS = 22;

    typedef enum logic [3:0] {
        IDLE, ARM, ACQUIRE, ADD, MULTIPLY, ACCUMULATE, POST, CORRECT, DIVIDE, GAIN
    } state_t;

    state_t state;

    // chain from sdi: control, 1/N, 1/gb, 1/ga, the four steps from ddb_dn back to dda_up, then the six
    // estimates, dda_up's msb at sdo
    logic [15:0] control;
    logic [INVERSE-1:0] inverse_n, inverse_b, inverse_a;
    logic [0:3][WORD-1:0] weight;
    logic [0:5][WORD-1:0] estimate;

    localparam int CHAIN = 16 + 3 * INVERSE + 10 * WORD;
    logic [CHAIN-1:0] chain;
    assign chain = {estimate, weight, inverse_a, inverse_b, inverse_n, control};

    logic [5:0] repeats_less_one;
    logic [3:0] first_frame;
    logic test_mode;
    assign repeats_less_one = control[5:0];
    assign first_frame = control[11:8];
    assign test_mode = control[15];

    assign sdo = estimate[0][WORD-1];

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

    always_ff @(negedge clk or negedge rst_n) begin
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

    // decisions of the repeat in hand, position 0 being the frame's first free decision
    logic [POSITIONS-1:0] decided_up, decided_down;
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

    // arithmetic registers: the residue and multiplicand, the repeat sum, the product or remainder, and
    // the multiplier or quotient bits
    logic signed [WIDE-1:0] residue, total, product;
    logic [INVERSE-1:0] bits;
    logic [4:0] count;
    logic [4:0] position;
    logic averaging;

    // averaged residue of the last zero frame, which later frames subtract
    logic signed [HELD-1:0] held_zero;

    // horner step of the position in hand
    logic set_a;
    logic signed [WORD-1:0] step;
    assign set_a = ~(position[0] ^ start_position[0]);

    always_comb begin
        step = '0;
        if (decided_up[position]) step = set_a ? weight[0] : weight[2];
        else if (decided_down[position]) step = set_a ? weight[1] : weight[3];
    end

    // step estimate that a gain frame divides by, or adds back to stand for a residue it no longer holds
    logic [1:0] operand_index;
    logic signed [WORD-1:0] operand;
    logic first_ratio, gain_b_frame;

    always_comb begin
        case (frame)
            4'd6: operand_index = state == CORRECT ? 2'd3 : 2'd0;
            4'd7: operand_index = state == CORRECT ? 2'd2 : 2'd1;
            4'd9: operand_index = 2'd2;
            default: operand_index = 2'd3;
        endcase
    end

    assign operand = estimate[operand_index];
    assign first_ratio = frame == 4'd6 || frame == 4'd9;
    assign gain_b_frame = frame == 4'd6 || frame == 4'd7;

    // dividend: the numerator turned positive, as a working converter makes it, by complementing it in the
    // first ratio of each gain (2^-24 low). A numerator of the other sign gives a zero ratio, which fails
    // the screening. The 2-bit shift keeps a ratio below 4 under the divisor
    function automatic logic signed [WIDE-1:0] dividend(input logic signed [WIDE:0] numerator, input logic flip);
        logic signed [WIDE:0] turned;
        turned = flip ? ~numerator : numerator;
        return turned[WIDE] ? '0 : WIDE'(turned >>> 2);
    endfunction

    // residue adder: horner steps, repeat sums, frame differences and gain sums
    logic signed [WIDE:0] residue_right, residue_sum;
    logic residue_subtract;

    assign residue_sum = (WIDE+1)'(residue) + (residue_subtract ? ~residue_right : residue_right)
                         + (WIDE+1)'(residue_subtract);

    always_comb begin
        residue_right = (WIDE+1)'(step) <<< GUARD;
        residue_subtract = 1'b0;
        case (state)
            ACCUMULATE: residue_right = (WIDE+1)'(total);
            POST: begin
                residue_right = (WIDE+1)'(held_zero);
                residue_subtract = 1'b1;
            end
            GAIN: residue_right = (WIDE+1)'(bits[QUOTIENT_BITS-1:0]);
            default: ;
        endcase
    end

    // product adder: multiply, correction and divide
    logic signed [WIDE:0] product_left, product_right, product_sum;
    logic product_subtract;

    assign product_sum = product_left + (product_subtract ? ~product_right : product_right)
                         + (WIDE+1)'(product_subtract);

    always_comb begin
        product_left = (WIDE+1)'(product);
        product_right = bits[0] ? (WIDE+1)'(residue) : '0;
        product_subtract = 1'b0;
        case (state)
            CORRECT: product_right = gain_b_frame ? (WIDE+1)'(operand) <<< GUARD : '0;
            // the divisor is the step's magnitude, subtracted or added by its sign
            DIVIDE: begin
                product_left = (WIDE+1)'(product) <<< 1;
                product_right = (WIDE+1)'(operand) <<< GUARD;
                product_subtract = ~operand[WORD-1];
            end
            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            busy <= 1'b0;
            tm <= 1'b0;
            {fb_en, fb_up, fb_dn} <= 3'b000;
            control <= '0;
            inverse_n <= '0;
            inverse_b <= '0;
            inverse_a <= '0;
            weight <= '0;
            estimate <= '0;
            frame <= '0;
            tick <= '0;
            decision_b <= 2'b00;
            repeat_count <= '0;
            decided_up <= '0;
            decided_down <= '0;
            residue <= '0;
            total <= '0;
            product <= '0;
            bits <= '0;
            count <= '0;
            position <= '0;
            averaging <= 1'b0;
            held_zero <= '0;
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
                        {estimate, weight, inverse_a, inverse_b, inverse_n, control} <= {chain[CHAIN-2:0], sdi};
                    end else if (start) begin
                        busy <= 1'b1;
                        tm <= 1'b1;
                        frame <= first_frame;
                        repeat_count <= '0;
                        total <= '0;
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
                        decided_up[position_a] <= decision_a == UP;
                        decided_down[position_a] <= decision_a == DOWN;
                    end
                    if (valid_b) begin
                        decided_up[position_b] <= decision_b == UP;
                        decided_down[position_b] <= decision_b == DOWN;
                    end

                    if (tick == 4'(LAST_TICK)) begin
                        position <= 5'(POSITIONS - 1);
                        residue <= '0;
                        state <= ADD;
                    end
                end

                // horner sweep of this repeat from the last position back to the first
                ADD: begin
                    residue <= WIDE'(residue_sum);
                    product <= '0;
                    bits <= set_a ? inverse_a : inverse_b;
                    count <= 5'(INVERSE - 1);
                    state <= MULTIPLY;
                end

                // product of the residue and an unsigned fraction, one bit a clock from the lsb
                MULTIPLY: begin
                    product <= WIDE'(product_sum >>> 1);
                    bits <= bits >> 1;
                    count <= count - 5'd1;
                    if (count == 0) begin
                        residue <= WIDE'(product_sum >>> 1);
                        if (averaging) begin
                            averaging <= 1'b0;
                            state <= POST;
                        end else if (position == 0) begin
                            state <= ACCUMULATE;
                        end else begin
                            position <= position - 5'd1;
                            state <= ADD;
                        end
                    end
                end

                // the last repeat's sum goes straight to the multiply by 1/N
                ACCUMULATE: begin
                    if (repeat_count == repeats_less_one) begin
                        repeat_count <= '0;
                        total <= '0;
                        residue <= WIDE'(residue_sum);
                        product <= '0;
                        bits <= inverse_n;
                        count <= 5'(INVERSE - 1);
                        averaging <= 1'b1;
                        state <= MULTIPLY;
                    end else begin
                        repeat_count <= repeat_count + 6'd1;
                        total <= WIDE'(residue_sum);
                        state <= ARM;
                    end
                end

                // the frame table: residue holds this frame's residue averaged over the repeats. A step is
                // the zero frame's residue less this one, stored as the complement of the reverse
                // difference, which is 2^-24 low
                POST: begin
                    frame <= frame + 4'd1;
                    state <= ARM;
                    case (frame)
                        4'd0, 4'd3, 4'd8, 4'd10: held_zero <= HELD'(residue);
                        4'd1: estimate[0] <= ~WORD'(residue_sum >>> GUARD);
                        4'd2: estimate[1] <= ~WORD'(residue_sum >>> GUARD);
                        4'd4: estimate[2] <= ~WORD'(residue_sum >>> GUARD);
                        4'd5: estimate[3] <= ~WORD'(residue_sum >>> GUARD);
                        default: begin
                            frame <= frame;
                            residue <= first_ratio ? '0 : WIDE'($signed(gain_b_frame ? estimate[5] : estimate[4]));
                            bits <= '0;
                            count <= 5'(QUOTIENT_BITS - 1);
                            product <= WIDE'(residue_sum);
                            state <= CORRECT;
                        end
                    endcase
                end

                // gb frames subtract b_dn or b_up, which are zb less their step estimates, and ga frames
                // add nothing
                CORRECT: begin
                    product <= dividend(product_sum, first_ratio);
                    state <= DIVIDE;
                end

                // restoring division, one quotient bit a clock
                DIVIDE: begin
                    if (product_sum[WIDE]) begin
                        product <= product <<< 1;
                        bits <= {bits[INVERSE-2:0], 1'b0};
                    end else begin
                        product <= WIDE'(product_sum);
                        bits <= {bits[INVERSE-2:0], 1'b1};
                    end
                    count <= count - 5'd1;
                    if (count == 0) state <= GAIN;
                end

                // each gain estimate is the mean of its two ratios
                GAIN: begin
                    if (gain_b_frame) estimate[5] <= WORD'(first_ratio ? residue_sum : residue_sum >>> 1);
                    else estimate[4] <= WORD'(first_ratio ? residue_sum : residue_sum >>> 1);
                    if (frame == 4'(FRAMES - 1)) begin
                        busy <= 1'b0;
                        state <= IDLE;
                    end else begin
                        frame <= frame + 4'd1;
                        state <= ARM;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
