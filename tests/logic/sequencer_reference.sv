package sequencer_reference;

    // STAGE-1 DAC
    // Decision i moves one capacitor, bit 6 upwards for the first decision and bit 6-i downwards after it.
    function automatic logic [13:0] dac_controls(input logic [6:0] decisions, input int made);
        logic [6:0] plus, minus;
        plus  = '0;
        minus = '0;
        for (int i = 0; i < made; i++) begin
            if (i == 0) begin
                if (decisions[0]) plus[6] = 1'b1;
                else              minus[6] = 1'b1;
            end else begin
                if (decisions[i]) minus[6-i] = 1'b1;
                else              plus[6-i] = 1'b1;
            end
        end
        return {minus, plus};
    endfunction

    // STAGE-2 THRESHOLDS
    function automatic int quarter_low(input logic sign, input logic a1, b1, i1);
        int count;
        count = a1 + b1 + i1;
        return (sign ? 0 : -32) + 8 * count;
    endfunction

    function automatic int cycle_2b_base(input logic sign, input logic a1, b1, i1, a2);
        int centre;
        centre = quarter_low(sign, a1, b1, i1) + 4;
        return a2 ? centre : centre - 4;
    endfunction

    // Step 8 is cycle 1, 9 is cycle 2a and 10 is cycle 2b; earlier steps hold both DACs at zero.
    function automatic int threshold_a(input int step, input logic sign, input logic a1, b1, i1, a2);
        if (step < 8)  return 0;
        if (step == 8) return sign ? 24 : -24;
        if (step == 9) return quarter_low(sign, a1, b1, i1) + 4;
        return cycle_2b_base(sign, a1, b1, i1, a2) + 3;
    endfunction

    function automatic int threshold_b(input int step, input logic sign, input logic a1, b1, i1, a2);
        if (step < 8)  return 0;
        if (step < 10) return sign ? 8 : -8;
        return cycle_2b_base(sign, a1, b1, i1, a2) + 1;
    endfunction

    function automatic logic [9:0] dac_word(input int threshold);
        logic [4:0] pos, neg;
        pos = threshold > 0 ? threshold[4:0] : 5'd0;
        neg = threshold < 0 ? 5'(-threshold) : 5'd0;
        return {neg, pos};
    endfunction

    // CODE
    function automatic int stage2_result(input logic sign, input logic a1, b1, i1, a2, a3, b3, i3);
        return cycle_2b_base(sign, a1, b1, i1, a2) + a3 + b3 + i3;
    endfunction

    // D1 is counted in half LSB1, so 32 * D1 of the code equation becomes 16 * D1 here.
    function automatic int output_code(input logic [6:0] decisions, input int d2);
        int weights[7] = '{32, 16, 8, 4, 4, 2, 1};
        int d1, twice_code;
        d1 = 0;
        for (int i = 0; i < 7; i++)
            d1 += decisions[i] ? weights[i] : -weights[i];
        twice_code = 16 * d1 + d2 + 1024;
        if (twice_code < 0)
            return 0;
        if (twice_code / 2 > 1023)
            return 1023;
        return twice_code / 2;
    endfunction

endpackage
