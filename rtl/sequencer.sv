// Asynchronous SAR sequencer and code correction of the Pemtrix ADC.
module sequencer (
    input  logic       rst_n,
    input  logic       clk,
    input  logic       valid_ra,
    input  logic       dec_ra,
    input  logic       done,
    input  logic       valid_s2,
    input  logic       dec_a,
    input  logic       dec_b,
    input  logic       dec_i,
    output logic       en_ra,
    output logic       amp,
    output logic       en_s2,
    output logic [6:0] ctl_p,
    output logic [6:0] ctl_m,
    output logic [4:0] a_pos,
    output logic [4:0] a_neg,
    output logic [4:0] b_pos,
    output logic [4:0] b_neg,
    output logic [9:0] dout,
    output logic       drdy
);

    localparam int STEPS = 11;     // 7 stage-1, amplifier, cycles 1, 2a, 2b

    logic             active;      // token of step 0
    logic [STEPS:1]   token;       // token[i] enables step i, token[11] is the finished flag
    logic [STEPS:1]   token_hold_n;
    logic [6:0]       step_token;
    logic [STEPS-1:0] strobe_n;
    logic [STEPS-1:0] strobe;
    logic             clear;       // conversion state reset
    logic             reset;
    logic             out_clk;
    logic             out_clk_late;
    logic             out_done;
    logic             capture;     // code latches open
    logic             out_reset_n;

    logic [6:0]       decision;    // stage-1 decisions, dec_ra = 1
    logic [6:0]       rejection;   // stage-1 decisions, dec_ra = 0
    logic             sign;
    logic             a1, b1, i1, a2, a3, b3, i3;

    // CLEAR
    // The state is cleared by the high clock only once out_done has risen, so an abort
    // captures the partial code before the decisions are lost.
    sg13g2_inv_1 reset_gate (.Y(reset), .A(rst_n));
    sg13g2_a21o_2 clear_gate (.X(clear), .A1(clk), .A2(out_done), .B1(reset));

    assign active = ~(reset | clk);

    // TOKEN LATCHES
    // A token is set once its step has registered and the valid of that step has fallen, a level
    // that holds until the clear. The idle inverters are strong so that idle falls well before a
    // mark can rise, or the next token would be set within the same valid pulse.
    logic             ra_idle, s2_idle;     // valid_ra and valid_s2 low
    logic [STEPS-1:7] marked;               // a valid has come in steps 7 to 10

    sg13g2_inv_4 ra_idle_gate (.Y(ra_idle), .A(valid_ra));
    sg13g2_inv_2 s2_idle_gate (.Y(s2_idle), .A(valid_s2));

    for (genvar i = 0; i < 7; i++) begin : g_stage1_token
        set_latch_either pass (.mark_a(decision[i]), .mark_b(rejection[i]), .enable(ra_idle), .clear(clear),
                               .q(token[i+1]), .hold_n(token_hold_n[i+1]));
    end

    // The stage-2 decisions and the sign do not mark their step, so a latch set by the strobe does.
    // Its set pulse is the whole strobe.
    mark_latch sign_mark (.set(strobe[7]), .clear(clear), .q(marked[7]));
    set_latch sign_pass (.set_a(marked[7]), .set_b(ra_idle), .clear(clear), .q(token[8]),
                         .hold_n(token_hold_n[8]));

    for (genvar i = 8; i < STEPS; i++) begin : g_stage2_token
        mark_latch mark (.set(strobe[i]), .clear(clear), .q(marked[i]));
        set_latch pass (.set_a(marked[i]), .set_b(s2_idle), .clear(clear), .q(token[i+1]),
                        .hold_n(token_hold_n[i+1]));
    end

    // STROBES
    // The strobe of step i is valid & token_i & !token_(i+1). It sets the decision latches, so it is
    // built from kit cells that synthesis cannot share. The inverse of the next token is taken from
    // the inner node of its latch, which differs from it only while the set condition of that latch
    // holds, and that condition needs the valid low.
    assign step_token = {token[6:1], active};

    for (genvar i = 0; i < 7; i++) begin : g_stage1_strobe
        sg13g2_nand3_1 open_gate (.Y(strobe_n[i]), .A(valid_ra), .B(step_token[i]), .C(token_hold_n[i+1]));
    end

    sg13g2_nand4_1 sign_open_gate (.Y(strobe_n[7]), .A(valid_ra), .B(token[7]), .C(done), .D(token_hold_n[8]));

    for (genvar i = 8; i < STEPS; i++) begin : g_stage2_strobe
        sg13g2_nand3_1 open_gate (.Y(strobe_n[i]), .A(valid_s2), .B(token[i]), .C(token_hold_n[i+1]));
    end

    for (genvar i = 0; i < STEPS; i++) begin : g_strobe
        sg13g2_inv_1 strobe_gate (.Y(strobe[i]), .A(strobe_n[i]));
    end

    // DECISION INPUTS
    // A decision falls with its valid, while the strobe falls two gates later. The decision
    // latches take the decision through a buffer of about the delay of the strobe, so their set
    // condition lasts about as long as the valid pulse.
    logic dec_ra_late, dec_a_late, dec_b_late, dec_i_late;

    sg13g2_buf_4 dec_ra_delay (.X(dec_ra_late), .A(dec_ra));
    sg13g2_buf_1 dec_a_delay (.X(dec_a_late), .A(dec_a));
    sg13g2_buf_1 dec_b_delay (.X(dec_b_late), .A(dec_b));
    sg13g2_buf_1 dec_i_delay (.X(dec_i_late), .A(dec_i));

    // STAGE-1 DECISIONS
    // Both polarities are latched so that the DAC bit moves at the rising strobe.
    for (genvar i = 0; i < 7; i++) begin : g_decision
        decision_pair pair (.strobe(strobe[i]), .decision(dec_ra), .decision_late(dec_ra_late), .clear(clear),
                            .one(decision[i]), .zero(rejection[i]));
    end

    always_comb begin
        ctl_p[6] = decision[0];
        ctl_m[6] = rejection[0];
        for (int i = 1; i < 7; i++) begin
            ctl_m[6-i] = decision[i];
            ctl_p[6-i] = rejection[i];
        end
    end

    // AMPLIFIER AND STAGE 2
    decision_latch sign_latch (.set_a(strobe[7]), .set_b(dec_ra_late), .clear(clear), .q(sign));

    decision_latch a1_latch (.set_a(strobe[8]), .set_b(dec_a_late), .clear(clear), .q(a1));
    decision_latch b1_latch (.set_a(strobe[8]), .set_b(dec_b_late), .clear(clear), .q(b1));
    decision_latch i1_latch (.set_a(strobe[8]), .set_b(dec_i_late), .clear(clear), .q(i1));

    decision_latch a2_latch (.set_a(strobe[9]), .set_b(dec_a_late), .clear(clear), .q(a2));

    decision_latch a3_latch (.set_a(strobe[10]), .set_b(dec_a_late), .clear(clear), .q(a3));
    decision_latch b3_latch (.set_a(strobe[10]), .set_b(dec_b_late), .clear(clear), .q(b3));
    decision_latch i3_latch (.set_a(strobe[10]), .set_b(dec_i_late), .clear(clear), .q(i3));

    // ENABLES
    // Every enable is gated by the low clock, so an abort stops the analog side at once.
    assign en_ra = active & ~token[8];
    assign amp   = active & token[7] & ~token[8];
    assign en_s2 = active & token[8] & ~token[11];

    // STAGE-2 THRESHOLDS
    // With q = 8 * count_1 - (sign ? 0 : 32), every threshold magnitude is a bit pattern of count_1
    // and a2. A negative sign takes the complements of those bits and gives the magnitude in neg.
    logic       high_1, odd_1;      // bits of count_1 = a1 + b1 + i1
    logic [4:0] magnitude_a, magnitude_b;

    assign high_1 = a1 & b1 | a1 & i1 | b1 & i1;
    assign odd_1  = a1 ^ b1 ^ i1;

    always_comb begin
        if (token[10]) begin
            magnitude_a = sign ? {high_1, odd_1, a2, 2'b11} : {~high_1, ~odd_1, ~a2, 2'b01};
            magnitude_b = sign ? {high_1, odd_1, a2, 2'b01} : {~high_1, ~odd_1, ~a2, 2'b11};
        end else if (token[9]) begin
            magnitude_a = sign ? {high_1, odd_1, 3'b100} : {~high_1, ~odd_1, 3'b100};
            magnitude_b = 5'd8;
        end else if (token[8]) begin
            magnitude_a = 5'd24;
            magnitude_b = 5'd8;
        end else begin
            magnitude_a = 5'd0;
            magnitude_b = 5'd0;
        end
    end

    assign a_pos = sign ? magnitude_a : 5'd0;
    assign a_neg = sign ? 5'd0 : magnitude_a;
    assign b_pos = sign ? magnitude_b : 5'd0;
    assign b_neg = sign ? 5'd0 : magnitude_b;

    // CODE
    // With P the sum of the weights 32, 16, 8, 4, 4, 2 and 1 of the stage-1 decisions of 1, the
    // corrected sum 16 * D1 + D2 + 1024 is 32 * (P + sign + high_1 - 3) plus a remainder of plain bits.
    // The -3 is split into +1 in the two low bits, where sign + high_1 + 1 needs no adder, and -1 in
    // the upper bits, which decision 4 cancels when it is 1.
    logic [2:0] low;
    logic [4:0] coarse;
    logic       high_2b;
    logic [6:0] excess;
    logic [9:0] code;

    assign low    = {decision[5], decision[6]} + {sign | high_1, ~(sign ^ high_1)};
    assign coarse = {1'b0, decision[0], decision[1], decision[2], decision[3]}
                  + low[2] + decision[4] - 5'd1;

    assign high_2b = a3 & b3 | a3 & i3 | b3 & i3;

    // The sum minus 3 lies from -3 to 66, so bit 6 marks a clipped code and bit 5 tells its end.
    assign excess = {coarse, low[1:0]};
    assign code   = excess[6] ? {10{~excess[5]}} : {excess[5:0], ~high_1, odd_1, a2, high_2b};

    // OUTPUT CAPTURE
    // out_done is held in reset while out_clk is low, so its reset is released by the same edge that
    // clocks it. The capture clock is delayed to give that release its recovery time.
    assign out_clk     = token[11] | clk;
    assign out_reset_n = rst_n & out_clk;

    sg13g2_dlygate4sd3_1 capture_delay (.X(out_clk_late), .A(out_clk));

    // The data input is rst_n rather than a tie cell, as the flip-flop is in reset whenever rst_n is low.
    always_ff @(posedge out_clk_late or negedge out_reset_n)
        if (!out_reset_n) out_done <= 1'b0;
        else              out_done <= rst_n;

    // The code latches are open from the rise of out_clk until out_done rises. out_done closes them
    // through one gate stage of a kit cell, while the clear that it starts passes the clear gate,
    // the loop of a decision latch and the code logic before it reaches them.
    sg13g2_nor2b_1 capture_gate (.Y(capture), .A(out_done), .B_N(out_clk));

    for (genvar i = 0; i < 10; i++) begin : g_dout
        sg13g2_dlhrq_1 hold (.Q(dout[i]), .D(code[i]), .GATE(capture), .RESET_B(rst_n));
    end

    assign drdy = out_done;

endmodule
