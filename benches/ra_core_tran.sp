ra_core, seven decisions and one amplification

* The input is 5.2 LSB1. The bench plays the sequencer with the decisions that input must give
* (1 0 0 1 0 1 1), so the DAC ends at 5.5 LSB1 and the amplified residue is -0.3 LSB1.
.param vin=0.14625
.param residue=-0.0084375

* SUPPLIES
vsup vdd 0 pwl(0 0 10n {vdd})
vref_src vref_in 0 pwl(0 0 10n {vref})
rref vref_in vref 50
cref vref 0 4p
vlo lo 0 0

* INPUT
vp vp_src 0 pwl(0 0 10n {vicm+vin/2})
vn vn_src 0 pwl(0 0 10n {vicm-vin/2})
rp vp_src vinp 50
rn vn_src vinn 50

* CLOCKS
* Every supply ramps up from zero and the run starts with uic. The stage-1 array holds until
* 21.5 ns so that the bootstrap of its top-plate reset charges. amp rises after the ramp, which
* clears the switch latch of s2_sample, and stays high to the end of the hold so that the DAC
* top plates charge with the latch outputs.
vsample sample 0 pwl(0 0 21.4n 0 21.5n {vdd} 24n {vdd} 24.1n 0)
vearly sample_early 0 pwl(0 0 21.4n 0 21.5n {vdd} 23.8n {vdd} 23.9n 0)
vclk clk_ra 0 pwl(0 0 25n 0 25.1n {vdd} 27n {vdd} 27.1n 0 28.5n 0 28.6n {vdd} 30.5n {vdd} 30.6n 0 32n 0 32.1n {vdd} 34n {vdd} 34.1n 0 35.5n 0 35.6n {vdd} 37.5n {vdd} 37.6n 0 39n 0 39.1n {vdd} 41n {vdd} 41.1n 0 42.5n 0 42.6n {vdd} 44.5n {vdd} 44.6n 0 46n 0 46.1n {vdd} 48n {vdd} 48.1n 0 50.5n 0 50.6n {vdd} 62n {vdd} 62.1n 0)
vamp amp_src 0 pwl(0 0 12n 0 12.1n {vdd} 21.4n {vdd} 21.5n 0 48.5n 0 48.6n {vdd} 61.5n {vdd} 61.6n 0)
ramp amp_src amp 1k

* DAC MOVES
vctl_p6 ctl_p6 0 pwl(0 0 27.2n 0 27.3n {vdd})
vctl_p5 ctl_p5 0 pwl(0 0 30.7n 0 30.8n {vdd})
vctl_p4 ctl_p4 0 pwl(0 0 34.2n 0 34.3n {vdd})
vctl_m3 ctl_m3 0 pwl(0 0 37.7n 0 37.8n {vdd})
vctl_p2 ctl_p2 0 pwl(0 0 41.2n 0 41.3n {vdd})
vctl_m1 ctl_m1 0 pwl(0 0 44.7n 0 44.8n {vdd})
vctl_m0 ctl_m0 0 pwl(0 0 48.2n 0 48.3n {vdd})

* TRIM AT THE UNTRIMMED CODE
vtrim2 trim2 0 pwl(0 0 10n {vdd})
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* STAGE 1, CORE AND STAGE 2
xs1 vinp vinn vref topp topm sample sample_early lo lo ctl_p2 lo ctl_p4 ctl_p5 ctl_p6 ctl_m0 ctl_m1 lo ctl_m3 lo lo lo vdd 0 s1_dac
xcore topm topp clk_ra amp trim0 trim1 trim2 outp_a outm_a outp_b outm_b dec valid done vdd 0 ra_core
xdac_a outp_a outm_a vref lo lo lo lo lo lo lo lo lo lo vdd 0 s2_dac
xdac_b outp_b outm_b vref lo lo lo lo lo lo lo lo lo lo vdd 0 s2_dac
xcomp_a outp_a outm_a lo comp_ap comp_am comp_av vdd 0 s2_comp
xcomp_b outp_b outm_b lo comp_bp comp_bm comp_bv vdd 0 s2_comp
xcomp_i outp_a outm_a outp_b outm_b lo comp_ip comp_im comp_iv vdd 0 s2_interp

* DECISIONS
.meas tran dec0 find par('v(dec)/{vdd}') at=26.9n
.meas tran dec1 find par('v(dec)/{vdd}') at=30.4n
.meas tran dec2 find par('v(dec)/{vdd}') at=33.9n
.meas tran dec3 find par('v(dec)/{vdd}') at=37.4n
.meas tran dec4 find par('v(dec)/{vdd}') at=40.9n
.meas tran dec5 find par('v(dec)/{vdd}') at=44.4n
.meas tran dec6 find par('v(dec)/{vdd}') at=47.9n
.meas tran decision_errors param='abs(dec0-1)+abs(dec1)+abs(dec2)+abs(dec3-1)+abs(dec4)+abs(dec5-1)+abs(dec6-1)'
.meas tran t_valid_compare trig v(clk_ra) val={vdd/2} rise=1 targ v(valid) val={vdd/2} rise=1
.meas tran t_valid_compare_ns param='t_valid_compare*1e9'

* BIAS START-UP
* the bias just before the first decision, against its value after the last one
.meas tran bias_first find v(xcore.bias) at=24.9n
.meas tran bias_last find v(xcore.bias) at=62.9n
.meas tran bias_settle_mv param='1000*(bias_first-bias_last)'

* AMPLIFICATION
.meas tran held_mv find par('1000*(v(outp_a)-v(outm_a))') at=61n
.meas tran held_b_mv find par('1000*(v(outp_b)-v(outm_b))') at=61n
.meas tran gain param='held_mv/1000/residue'
.meas tran t_done trig v(clk_ra) val={vdd/2} rise=8 targ v(done) val={vdd/2} rise=1 td=49n
.meas tran t_valid trig v(clk_ra) val={vdd/2} rise=8 targ v(valid) val={vdd/2} rise=8
.meas tran t_open trig v(clk_ra) val={vdd/2} rise=8 targ v(xcore.closed) val={vdd/2} fall=1 td=49n
.meas tran t_done_ns param='t_done*1e9'
.meas tran t_valid_ns param='t_valid*1e9'
.meas tran valid_after_open_ns param='(t_valid-t_open)*1e9'

.save v(xcore.bias) v(clk_ra) v(dec) v(valid) v(done) v(outp_a) v(outm_a) v(outp_b) v(outm_b) v(xcore.closed)
.tran 50p 63n 0 50p uic
.end
