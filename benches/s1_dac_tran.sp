stage-1 array, sampling and one move
.param vdiff=0
.param tsam=40n

* bench
vsup vdd 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 50
cref vref 0 4p
vp vp_src 0 {vicm+vdiff/2}
vn vn_src 0 {vicm-vdiff/2}
rp vp_src vinp 50
rn vn_src vinn 50
vclk clk 0 pulse(0 {vdd} 5n 100p 100p {tsam-5n} 400n)
vclke clke 0 pulse(0 {vdd} 5n 100p 100p {tsam-5.2n} 400n)
vlo lo 0 0
vmove c6 0 pulse(0 {vdd} {tsam+10n} 100p 100p 200n 400n)

xdut vinp vinn vref topp topm clk clke lo lo lo lo lo lo c6 lo lo lo lo lo lo lo vdd 0 s1_dac

* latch input pair stand-in
cgp topp 0 5f
cgm topm 0 5f

.tran 20p {tsam+60n}
.meas tran top_diff_sampled find par('v(topp)-v(topm)') at={tsam+8n}
.meas tran top_cm_sampled find par('(v(topp)+v(topm))/2') at={tsam+8n}
.meas tran top_diff_moved find par('v(topp)-v(topm)') at={tsam+30n}
.meas tran top_diff_late find par('v(topp)-v(topm)') at={tsam+58n}
.meas tran move_v param='top_diff_moved-top_diff_sampled'
.meas tran droop_mv param='(top_diff_late-top_diff_moved)*1000'
.meas tran grst_track find v(xdut.grst) at={tsam-5n}
.meas tran grst_hold find v(xdut.grst) at={tsam+5n}
.end
