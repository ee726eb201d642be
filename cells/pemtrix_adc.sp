.subckt pemtrix_adc vinp vinn vref clk rst_n trim0 trim1 trim2 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ drdy vdd vddd vss

* STAGE 1
Xdac vinp vinn vref topp topm sample sample_early
+ ctl_p0 ctl_p1 ctl_p2 ctl_p3 ctl_p4 ctl_p5 ctl_p6 ctl_m0 ctl_m1 ctl_m2 ctl_m3 ctl_m4 ctl_m5 ctl_m6 vdd vss s1_dac

* RESIDUE AMPLIFIER
* inp on topm, so a positive residue fires the latch positive
Xcore topm topp clk_ra amp trim0 trim1 trim2 outp_a outm_a outp_b outm_b dec_ra valid_ra done vdd vss ra_core

* STAGE 2
Xdaca outp_a outm_a vref a_pos0 a_pos1 a_pos2 a_pos3 a_pos4 a_neg0 a_neg1 a_neg2 a_neg3 a_neg4 vdd vss s2_dac
Xdacb outp_b outm_b vref b_pos0 b_pos1 b_pos2 b_pos3 b_pos4 b_neg0 b_neg1 b_neg2 b_neg3 b_neg4 vdd vss s2_dac
Xcompa outp_a outm_a clk_s2 dec_a decb_a valid_a vdd vss s2_comp
Xcompb outp_b outm_b clk_s2 dec_b decb_b valid_b vdd vss s2_comp
Xinterp outp_a outm_a outp_b outm_b clk_s2 dec_i decb_i valid_i vdd vss s2_interp

* CLOCKS
Xclock clk en_ra valid_ra en_s2 valid_a valid_b valid_i sample sample_early clk_ra clk_s2 valid_s2 vdd vss async_clock

* SEQUENCER
* own supply pin, so that its share of the power can be measured
Xseq rst_n clk valid_ra dec_ra done valid_s2 dec_a dec_b dec_i en_ra amp en_s2
+ ctl_p0 ctl_p1 ctl_p2 ctl_p3 ctl_p4 ctl_p5 ctl_p6 ctl_m0 ctl_m1 ctl_m2 ctl_m3 ctl_m4 ctl_m5 ctl_m6
+ a_pos0 a_pos1 a_pos2 a_pos3 a_pos4 a_neg0 a_neg1 a_neg2 a_neg3 a_neg4 b_pos0 b_pos1 b_pos2 b_pos3 b_pos4 b_neg0 b_neg1 b_neg2 b_neg3 b_neg4
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 drdy vddd vss sequencer

Xdecap vref vss vref_decap

* wire loads
* control nets run about 100 um from the sequencer to the arrays
cw_ctl_p0 ctl_p0 vss 5f
cw_ctl_p1 ctl_p1 vss 5f
cw_ctl_p2 ctl_p2 vss 5f
cw_ctl_p3 ctl_p3 vss 5f
cw_ctl_p4 ctl_p4 vss 5f
cw_ctl_p5 ctl_p5 vss 5f
cw_ctl_p6 ctl_p6 vss 5f
cw_ctl_m0 ctl_m0 vss 5f
cw_ctl_m1 ctl_m1 vss 5f
cw_ctl_m2 ctl_m2 vss 5f
cw_ctl_m3 ctl_m3 vss 5f
cw_ctl_m4 ctl_m4 vss 5f
cw_ctl_m5 ctl_m5 vss 5f
cw_ctl_m6 ctl_m6 vss 5f
cw_a_pos0 a_pos0 vss 5f
cw_a_pos1 a_pos1 vss 5f
cw_a_pos2 a_pos2 vss 5f
cw_a_pos3 a_pos3 vss 5f
cw_a_pos4 a_pos4 vss 5f
cw_a_neg0 a_neg0 vss 5f
cw_a_neg1 a_neg1 vss 5f
cw_a_neg2 a_neg2 vss 5f
cw_a_neg3 a_neg3 vss 5f
cw_a_neg4 a_neg4 vss 5f
cw_b_pos0 b_pos0 vss 5f
cw_b_pos1 b_pos1 vss 5f
cw_b_pos2 b_pos2 vss 5f
cw_b_pos3 b_pos3 vss 5f
cw_b_pos4 b_pos4 vss 5f
cw_b_neg0 b_neg0 vss 5f
cw_b_neg1 b_neg1 vss 5f
cw_b_neg2 b_neg2 vss 5f
cw_b_neg3 b_neg3 vss 5f
cw_b_neg4 b_neg4 vss 5f
cw_en_ra en_ra vss 5f
cw_en_s2 en_s2 vss 5f
cw_amp amp vss 5f
cw_valid_ra valid_ra vss 4f
cw_dec_ra dec_ra vss 4f
cw_done done vss 4f
cw_valid_s2 valid_s2 vss 4f
cw_dec_a dec_a vss 4f
cw_dec_b dec_b vss 4f
cw_dec_i dec_i vss 4f
cw_clk_ra clk_ra vss 4f
cw_clk_s2 clk_s2 vss 6f
cw_sample sample vss 4f
cw_sample_early sample_early vss 4f
* about 40 um of Metal3 from the drawn core to each stage-2 DAC and its comparators
cw_outp_a outp_a vss 4f
cw_outm_a outm_a vss 4f
cw_outp_b outp_b vss 4f
cw_outm_b outm_b vss 4f
.ends
