// Set-reset latch of two kit gates, set while both set inputs are high and cleared by clear.
module set_latch (
    input  logic set_a,
    input  logic set_b,
    input  logic clear,
    output logic q
);

    logic hold_n;

    sg13g2_a21oi_1 set_gate (.Y(hold_n), .A1(set_a), .A2(set_b), .B1(q));
    sg13g2_nor2_1 clear_gate (.Y(q), .A(hold_n), .B(clear));

endmodule

// Set-reset latch set while either mark is high together with the enable.
module set_latch_either (
    input  logic mark_a,
    input  logic mark_b,
    input  logic enable,
    input  logic clear,
    output logic q
);

    logic hold_n;

    sg13g2_a221oi_1 set_gate (.Y(hold_n), .A1(mark_a), .A2(enable), .B1(mark_b), .B2(enable), .C1(q));
    sg13g2_nor2_1 clear_gate (.Y(q), .A(hold_n), .B(clear));

endmodule
