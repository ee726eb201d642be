sequencer netlist, reset, first decision and abort
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../rtl/sequencer.sp
.options method=gear reltol=1e-4
.param supply=1.2

* SUPPLY
vvdd vdd 0 {supply}
vvss vss 0 0

* INPUTS
vrst rst_src 0 pwl(0 0 2n 0 2.05n {supply})
vclk clk_src 0 pwl(0 {supply} 4n {supply} 4.05n 0 9n 0 9.05n {supply} 12n {supply} 12.05n 0)
vdec dec_src 0 pwl(0 0 6n 0 6.05n {supply} 6.7n {supply} 6.75n 0)
vvalid valid_src 0 pwl(0 0 6.3n 0 6.35n {supply} 6.7n {supply} 6.75n 0)
rrst rst_src rst_n 1k
rclk clk_src clk 1k
rdec dec_src dec_ra 1k
rvalid valid_src valid_ra 1k
vdone done 0 0
vvalid_s2 valid_s2 0 0
vdec_a dec_a 0 0
vdec_b dec_b 0 0
vdec_i dec_i 0 0

* SEQUENCER
xdut rst_n clk valid_ra dec_ra done valid_s2 dec_a dec_b dec_i en_ra amp en_s2
+ ctl_p0 ctl_p1 ctl_p2 ctl_p3 ctl_p4 ctl_p5 ctl_p6 ctl_m0 ctl_m1 ctl_m2 ctl_m3 ctl_m4 ctl_m5 ctl_m6
+ a_pos0 a_pos1 a_pos2 a_pos3 a_pos4 a_neg0 a_neg1 a_neg2 a_neg3 a_neg4
+ b_pos0 b_pos1 b_pos2 b_pos3 b_pos4 b_neg0 b_neg1 b_neg2 b_neg3 b_neg4
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 drdy vdd vss sequencer

* Switch drivers and the async clock are not written yet, so each control output sees 5 fF.
cen_ra en_ra 0 5f
cctl_p6 ctl_p6 0 5f
cdrdy drdy 0 5f

.save v(clk) v(valid_ra) v(en_ra) v(ctl_p6) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

.control
set num_threads=1
tran 50p 14n
let half = 0.6
meas tran en_ra_delay trig v(clk) val=0.6 fall=1 targ v(en_ra) val=0.6 rise=1
meas tran ctl_p6_delay trig v(valid_ra) val=0.6 rise=1 targ v(ctl_p6) val=0.6 rise=1
meas tran drdy_delay trig v(clk) val=0.6 rise=1 targ v(drdy) val=0.6 rise=1
meas tran drdy_fall_delay trig v(clk) val=0.6 fall=2 targ v(drdy) val=0.6 fall=1
meas tran en_ra_abort find v(en_ra) at=10n
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran level find v(dout$bit) at=11n
    if level > half
        let code = code + weight
    end
    let weight = 2 * weight
end
let en_ra_delay_ps = en_ra_delay * 1e12
let ctl_p6_delay_ps = ctl_p6_delay * 1e12
let drdy_delay_ps = drdy_delay * 1e12
let drdy_fall_delay_ps = drdy_fall_delay * 1e12
print en_ra_delay_ps ctl_p6_delay_ps drdy_delay_ps drdy_fall_delay_ps en_ra_abort code
rusage time
.endc
.end
