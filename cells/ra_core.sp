.subckt ra_core inp inm clk_ra amp trim0 trim1 trim2 outp_a outm_a outp_b outm_b dec valid done vdd vss
Xbias bias vdd vss ra_bias
Xlatch inp inm clk_ra stop stop_b outp outm bias vdd vss ra_latch
Xtimer inp inm clk_ra amp bias trim0 trim1 trim2 done vdd vss ra_timer
Xsample outp outm clk_ra amp done stop stop_b closed outp_a outm_a outp_b outm_b vdd vss s2_sample
Xdecision outp outm closed dec valid vdd vss ra_decision
.ends
