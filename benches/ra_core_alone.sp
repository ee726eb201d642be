ra_core alone, four comparator decisions and three amplifications

* The core is the only cell, so the row on it is judged on its drawn and extracted netlist. The
* stage-1 top plates are sources at their reset level vref behind 1 kohm and 290 fF, and each
* output carries the input of one stage-2 DAC and its comparators.
.param lsb1=28.125m
* the stage-1 array passes 0.87 of the input residue to the top plates (mode-offset note)
.param attenuation=0.87
.param residue={0.5*lsb1}

* SUPPLIES
vsup vdd 0 pwl(0 0 10n {vdd})

* TOP PLATES
* +20, -20, +5 and -5 mV for the decisions, then plus, minus and zero residue for three amplifications
vdiff diff 0 pwl(0 0 23n 0 23.1n 20m 28.2n 20m 28.3n -20m 32.2n -20m 32.3n 5m 36.2n 5m 36.3n -5m 40.2n -5m
+ 40.3n {attenuation*residue} 55.7n {attenuation*residue} 55.8n {-attenuation*residue} 73.2n {-attenuation*residue} 73.3n 0)
bp top_p 0 v={vref}+v(diff)/2
bm top_m 0 v={vref}-v(diff)/2
rp top_p inp 1k
rm top_m inm 1k
cp inp 0 0.29p
cm inm 0 0.29p

* CLOCKS
* amp is high after the ramp, which clears the switch latch. Each amplification follows a comparator
* decision, as in the converter, since that decision starts the DACs' precharge. A decision has 3 ns,
* where the converter's clock waits for valid.
vclk clk_ra 0 pwl(0 0 25n 0 25.1n {vdd} 28n {vdd} 28.1n 0 29n 0 29.1n {vdd} 32n {vdd} 32.1n 0
+ 33n 0 33.1n {vdd} 36n {vdd} 36.1n 0 37n 0 37.1n {vdd} 40n {vdd} 40.1n 0 44n 0 44.1n {vdd} 55.5n {vdd} 55.6n 0
+ 56n 0 56.1n {vdd} 59n {vdd} 59.1n 0 61.5n 0 61.6n {vdd} 73n {vdd} 73.1n 0
+ 74n 0 74.1n {vdd} 77n {vdd} 77.1n 0 79.5n 0 79.6n {vdd} 91n {vdd} 91.1n 0)
vamp amp 0 pwl(0 0 12n 0 12.1n {vdd} 21.4n {vdd} 21.5n 0 42n 0 42.1n {vdd} 55n {vdd} 55.1n 0
+ 59.5n 0 59.6n {vdd} 72.5n {vdd} 72.6n 0 77.5n 0 77.6n {vdd} 90.5n {vdd} 90.6n 0)

* TRIM AT THE UNTRIMMED CODE
vtrim2 trim2 0 pwl(0 0 10n {vdd})
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* CORE AND ITS LOAD
xcore inp inm clk_ra amp trim0 trim1 trim2 outp_a outm_a outp_b outm_b dec valid done vdd 0 ra_core
* about the 62 units of one stage-2 DAC half and its comparator gates
cload_pa outp_a 0 0.28p
cload_ma outm_a 0 0.28p
cload_pb outp_b 0 0.28p
cload_mb outm_b 0 0.28p

* DECISIONS
.meas tran dec0 find par('v(dec)/{vdd}') at=28n
.meas tran dec1 find par('v(dec)/{vdd}') at=32n
.meas tran dec2 find par('v(dec)/{vdd}') at=36n
.meas tran dec3 find par('v(dec)/{vdd}') at=40n
.meas tran decision_errors param='(dec0 > 0.5 ? 0 : 1) + (dec1 > 0.5 ? 1 : 0) + (dec2 > 0.5 ? 0 : 1) + (dec3 > 0.5 ? 1 : 0)'
.meas tran t_valid_compare trig v(clk_ra) val={vdd/2} rise=1 targ v(valid) val={vdd/2} rise=1
.meas tran t_valid_compare_ns param='t_valid_compare*1e9'

* BIAS
.meas tran bias_mv find par('1000*v(xcore.bias)') at=24.9n

* AMPLIFICATION
* gain is the least-squares slope through plus, zero and minus 0.5 LSB1 of input residue, which for
* these three points is the slope between the outer two
.meas tran held_p_mv find par('1000*(v(outp_a)-v(outm_a))') at=54.5n
.meas tran held_m_mv find par('1000*(v(outp_a)-v(outm_a))') at=72n
.meas tran held_0_mv find par('1000*(v(outp_a)-v(outm_a))') at=90n
.meas tran gain param='(held_p_mv-held_m_mv)/2000/residue'
.meas tran t_done trig v(clk_ra) val={vdd/2} rise=5 targ v(done) val={vdd/2} rise=1 td=43n
.meas tran t_done_ns param='t_done*1e9'

.save v(clk_ra) v(dec) v(valid) v(done) v(outp_a) v(outm_a) v(inp) v(inm)
.tran 50p 92n 0 50p uic
.end
