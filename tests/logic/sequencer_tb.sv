`timescale 1ns/1ps

module sequencer_tb;
    import sequencer_reference::*;

    parameter  real SETTLE  = 1.0;    // clk_ra and clk_s2 delay after an enable or a falling valid
    localparam real DECIDE  = 0.3;    // clock to valid
    parameter  real PULSE   = 0.25;   // valid to the comparator's reset
    localparam real ACQUIRE = 5.0;
    localparam int  POLLS   = 100;    // 10 ns in steps of 0.1 ns

    logic       rst_n, clk, valid_ra, dec_ra, done, valid_s2, dec_a, dec_b, dec_i;
    logic       en_ra, amp, en_s2, drdy;
    logic [6:0] ctl_p, ctl_m;
    logic [4:0] a_pos, a_neg, b_pos, b_neg;
    logic [9:0] dout;

    sequencer dut (.*);

    int failures = 0;
    int unknown_outputs = 0;
    int reported = 0;

    // CHECKS
    task automatic fail(input string what);
        failures++;
        if (reported < 10) begin
            $display("FAIL at %0.3f ns: %s", $realtime, what);
            reported++;
        end
    endtask

    task automatic expect_bits(input string name, input logic [15:0] seen, input logic [15:0] wanted);
        if (seen !== wanted)
            fail($sformatf("%s is %b, expected %b", name, seen, wanted));
    endtask

    task automatic expect_enables(input string when, input logic ra, input logic amplify, input logic s2);
        if ({en_ra, amp, en_s2} !== {ra, amplify, s2})
            fail($sformatf("%s: en_ra amp en_s2 are %b%b%b, expected %b%b%b", when, en_ra, amp, en_s2,
                           ra, amplify, s2));
    endtask

    task automatic expect_outputs(input string when, input logic [6:0] decisions, input int made,
                                  input logic sign, input logic a1, b1, i1, a2);
        expect_bits({when, ": ctl_m ctl_p"}, {ctl_m, ctl_p}, dac_controls(decisions, made));
        expect_bits({when, ": a_neg a_pos"}, {a_neg, a_pos}, dac_word(threshold_a(made, sign, a1, b1, i1, a2)));
        expect_bits({when, ": b_neg b_pos"}, {b_neg, b_pos}, dac_word(threshold_b(made, sign, a1, b1, i1, a2)));
    endtask

    function automatic int count_unknown();
        logic [56:0] outputs;
        int count;
        outputs = {en_ra, amp, en_s2, ctl_p, ctl_m, a_pos, a_neg, b_pos, b_neg, dout, drdy};
        count = 0;
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    function automatic int threshold(input logic [4:0] pos, input logic [4:0] neg);
        return int'(pos) - int'(neg);
    endfunction

    // ANALOG SIDE
    task automatic await_enable(input int which, output logic seen);
        seen = 1'b0;
        for (int n = 0; n < POLLS && !seen; n++) begin
            seen = which == 0 ? en_ra === 1'b1 : en_s2 === 1'b1;
            if (!seen) #0.1;
        end
    endtask

    task automatic latch_decision(input logic decision, input logic with_done);
        if (with_done) begin
            done = 1'b1;
            #0.1;
        end
        #DECIDE;
        dec_ra   = decision;
        valid_ra = 1'b1;
        #PULSE;
        valid_ra = 1'b0;
        done     = 1'b0;
        dec_ra   = 1'b0;
        #0.1;
    endtask

    // Comparator A decides v2 > T_A, B decides v2 > T_B and the interpolator their midpoint (v2 in half LSB2).
    task automatic stage2_decision(input int residue, output logic a, output logic b, output logic i);
        int ta, tb;
        ta = threshold(a_pos, a_neg);
        tb = threshold(b_pos, b_neg);
        if ((a_pos !== 5'd0 && a_neg !== 5'd0) || (b_pos !== 5'd0 && b_neg !== 5'd0))
            fail("a threshold has both pos and neg set");
        a = residue > 2 * ta;
        b = residue > 2 * tb;
        i = residue > ta + tb;
        #DECIDE;
        {dec_a, dec_b, dec_i} = {a, b, i};
        valid_s2 = 1'b1;
        #PULSE;
        valid_s2 = 1'b0;
        {dec_a, dec_b, dec_i} = 3'b000;
        #0.1;
    endtask

    // CONVERSION
    // Steps beyond "steps" are withheld, so a count below 11 ends in an abort by the rising clock.
    task automatic convert(input logic [6:0] decisions, input int d2, input int steps, input logic with_done);
        logic [6:0] made_decisions;
        logic       sign, a1, b1, i1, a2, a3, b3, i3, seen;
        int         residue, made, wanted;
        string      label;

        label    = $sformatf("d=%b d2=%0d steps=%0d", decisions, d2, steps);
        residue  = 2 * d2 + 1;
        made_decisions = '0;
        {sign, a1, b1, i1, a2, a3, b3, i3} = '0;

        // start
        clk = 1'b0;
        #0.5;
        if (drdy !== 1'b0)
            fail({label, ": drdy did not fall at the sampling edge"});
        await_enable(0, seen);
        if (!seen)
            fail({label, ": en_ra did not rise"});

        // stage 1
        for (made = 0; made < 7 && made < steps; made++) begin
            #SETTLE;
            expect_enables({label, " stage 1"}, 1'b1, 1'b0, 1'b0);
            expect_outputs({label, " before a decision"}, made_decisions, made, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
            latch_decision(decisions[made], 1'b0);
            made_decisions[made] = decisions[made];
        end

        // amplifier
        if (made == 7 && (steps > 7 || !with_done)) begin
            #SETTLE;
            expect_enables({label, " amplifier"}, 1'b1, 1'b1, 1'b0);
            expect_outputs({label, " amplifier"}, made_decisions, 7, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
            latch_decision(d2 >= 0, with_done);
            if (with_done) begin
                sign = d2 >= 0;
                made = 8;
            end
        end

        // stage 2
        if (made == 8 && steps > 8) begin
            await_enable(1, seen);
            if (!seen)
                fail({label, ": en_s2 did not rise"});
            #SETTLE;
            expect_enables({label, " cycle 1"}, 1'b0, 1'b0, 1'b1);
            expect_outputs({label, " cycle 1"}, made_decisions, 8, sign, a1, b1, i1, a2);
            stage2_decision(residue, a1, b1, i1);
            made = 9;
        end
        if (made == 9 && steps > 9) begin
            logic unused_b, unused_i;
            #SETTLE;
            expect_enables({label, " cycle 2a"}, 1'b0, 1'b0, 1'b1);
            expect_outputs({label, " cycle 2a"}, made_decisions, 9, sign, a1, b1, i1, a2);
            stage2_decision(residue, a2, unused_b, unused_i);
            made = 10;
        end
        if (made == 10 && steps > 10) begin
            #SETTLE;
            expect_enables({label, " cycle 2b"}, 1'b0, 1'b0, 1'b1);
            expect_outputs({label, " cycle 2b"}, made_decisions, 10, sign, a1, b1, i1, a2);
            stage2_decision(residue, a3, b3, i3);
            made = 11;
        end

        // finish or abort
        if (made == 11) begin
            for (int n = 0; n < POLLS && drdy !== 1'b1; n++)
                #0.1;
            if (drdy !== 1'b1)
                fail({label, ": drdy did not rise after cycle 2b"});
            if (stage2_result(sign, a1, b1, i1, a2, a3, b3, i3) != d2)
                fail($sformatf("%s: stage 2 resolved %0d", label,
                               stage2_result(sign, a1, b1, i1, a2, a3, b3, i3)));
        end else begin
            #(2 * SETTLE);
            if (drdy !== 1'b0)
                fail({label, ": drdy rose before the abort"});
        end
        wanted = output_code(made_decisions, stage2_result(sign, a1, b1, i1, a2, a3, b3, i3));
        #0.5;
        clk = 1'b1;
        #2.0;
        expect_enables({label, " after the rising clock"}, 1'b0, 1'b0, 1'b0);
        if (drdy !== 1'b1)
            fail({label, ": drdy is low after the rising clock"});
        if (dout !== wanted[9:0])
            fail($sformatf("%s: dout is %0d, expected %0d", label, dout, wanted));

        // acquisition
        #1.0;
        expect_outputs({label, " acquisition"}, 7'b0, 0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
        if (drdy !== 1'b1 || dout !== wanted[9:0])
            fail({label, ": dout or drdy changed during acquisition"});
        #ACQUIRE;
    endtask

    // SEQUENCE
    initial begin
        {valid_ra, dec_ra, done, valid_s2, dec_a, dec_b, dec_i} = '0;
        clk   = 1'b1;
        rst_n = 1'b0;

        // reset
        #5;
        unknown_outputs += count_unknown();
        rst_n = 1'b1;
        #5;
        unknown_outputs += count_unknown();
        expect_enables("after reset", 1'b0, 1'b0, 1'b0);
        expect_bits("drdy after reset", drdy, 1'b0);

        // every stage-1 vector against every stage-2 result
        for (int d = 0; d < 128; d++)
            for (int d2 = -32; d2 < 32; d2++)
                convert(d[6:0], d2, 11, 1'b1);

        // aborts
        for (int steps = 0; steps < 11; steps++) begin
            convert(7'b1011001, 13, steps, 1'b1);
            convert(7'b0100110, -19, steps, 1'b1);
        end
        convert(7'b1100101, 5, 7, 1'b0);
        convert(7'b0011010, -7, 7, 1'b0);

        // reset in the middle of a conversion
        clk = 1'b0;
        #(3 * SETTLE);
        latch_decision(1'b1, 1'b0);
        rst_n = 1'b0;
        #1;
        unknown_outputs += count_unknown();
        expect_enables("reset during a conversion", 1'b0, 1'b0, 1'b0);
        expect_outputs("reset during a conversion", 7'b0, 0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
        expect_bits("dout in reset", dout, 10'd0);
        expect_bits("drdy in reset", drdy, 1'b0);

        $display("failures %0d", failures);
        $display("unknown_outputs %0d", unknown_outputs);
        $display("bench complete");
        $finish;
    end

endmodule
