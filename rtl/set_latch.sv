// Set-reset latch of two kit gates, set while both set inputs are high and cleared by clear.
module set_latch (
    input  logic set_a,
    input  logic set_b,
    input  logic clear,
    output logic q,
    output logic hold_n        // low while q is high or the set inputs are
);

    sg13g2_a21oi_1 set_gate (.Y(hold_n), .A1(set_a), .A2(set_b), .B1(q));
    sg13g2_nor2_1 clear_gate (.Y(q), .A(hold_n), .B(clear));

endmodule

// Set-reset latch of two NOR gates, set while set is high.
module mark_latch (
    input  logic set,
    input  logic clear,
    output logic q
);

    logic hold_n;

    sg13g2_nor2_1 set_gate (.Y(hold_n), .A(set), .B(q));
    sg13g2_nor2_1 clear_gate (.Y(q), .A(hold_n), .B(clear));

endmodule

// Set-reset latch set while either mark is high together with the enable.
module set_latch_either (
    input  logic mark_a,
    input  logic mark_b,
    input  logic enable,
    input  logic clear,
    output logic q,
    output logic hold_n        // low while q is high or a set term is
);

    sg13g2_a221oi_1 set_gate (.Y(hold_n), .A1(mark_a), .A2(enable), .B1(mark_b), .B2(enable), .C1(q));
    sg13g2_nor2_1 clear_gate (.Y(q), .A(hold_n), .B(clear));

endmodule

// Set-reset latch of a decision, with its output driven off the loop by an inverter.
module decision_latch (
    input  logic set_a,
    input  logic set_b,
    input  logic clear,
    output logic q
);

    logic hold, hold_n;

    // The load of q stays off the loop, so the latch holds within a short set pulse. q rises with
    // the set inputs and falls once the clear has opened the loop.
    sg13g2_a21oi_1 set_gate (.Y(hold_n), .A1(set_a), .A2(set_b), .B1(hold));
    sg13g2_nor2_1 clear_gate (.Y(hold), .A(hold_n), .B(clear));
    sg13g2_inv_1 output_gate (.Y(q), .A(hold_n));

endmodule

// Two decision latches that take one decision, one for a 1 and zero for a 0.
module decision_pair (
    input  logic strobe,
    input  logic decision,
    input  logic decision_late,     // decision through a buffer
    input  logic clear,
    output logic one,
    output logic zero
);

    logic zero_ready;               // decision low and no 1 taken

    // The decision rises and falls with its valid, while the strobe follows the valid two gates
    // later. The zero side is held off at the rise by the decision itself, and at the fall by
    // the 1 already taken and by the buffered decision, which falls after the strobe.
    sg13g2_nor3_1 zero_gate (.Y(zero_ready), .A(decision), .B(decision_late), .C(one));

    decision_latch one_latch (.set_a(strobe), .set_b(decision_late), .clear(clear), .q(one));
    decision_latch zero_latch (.set_a(strobe), .set_b(zero_ready), .clear(clear), .q(zero));

endmodule
