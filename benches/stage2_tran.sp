stage-2 DACs and comparators, cycles 1, 2a and 2b for a positive and a negative held residue
.param hcm={vdd/2}
.param v2=10.5
.param lsb2=28.125m
.param thi={vdd}
.param tr=50p
.param tamp=1n
.param tfire=3n
.param tdone=6n
.param treset=11n
.param tampf=11.5n

* SUPPLIES
vsup vdd 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 50
cref vref 0 4p

* HELD RESIDUES
* The latch outputs start at vdd, fall to the held levels after clk_ra rises and return to vdd when
* it falls, as the latch resets. The second copy holds the negative residue.
vhp hp_src 0 pwl(0 {vdd} {tfire} {vdd} {tfire+1n} {hcm+v2*lsb2/2} {treset} {hcm+v2*lsb2/2} {treset+0.2n} {vdd})
vhm hm_src 0 pwl(0 {vdd} {tfire} {vdd} {tfire+1n} {hcm-v2*lsb2/2} {treset} {hcm-v2*lsb2/2} {treset+0.2n} {vdd})
rhp hp_src lp 1k
rhm hm_src lm 1k
rhpn hm_src lpn 1k
rhmn hp_src lmn 1k

* RESIDUE AMPLIFIER CONTROLS
* In the converter's order: a stage-1 decision with amp low sets the DAC precharge, amp closes the
* switches, clk_ra fires the latch, done starts the settling delay, and clk_ra falls before amp.
vclk_ra clk_ra 0 pwl(0 0 0.3n 0 {0.3n+tr} {thi} 0.9n {thi} {0.9n+tr} 0 {tfire} 0 {tfire+tr} {thi} {treset} {thi} {treset+tr} 0)
vamp amp 0 pwl(0 0 {tamp} 0 {tamp+tr} {thi} {tampf} {thi} {tampf+tr} 0)
vdone done 0 pwl(0 0 {tdone} 0 {tdone+tr} {thi} {treset+0.2n} {thi} {treset+0.2n+tr} 0)

* STAGE 2 WITH ITS SAMPLING SWITCHES
.subckt stage2_bench lp lm clk_ra amp done clk vref a0 a1 a2 a3 a4 an0 an1 an2 an3 an4 b0 b1 b2 b3 b4 bn0 bn1 bn2 bn3 bn4 topp_a topm_a topp_b topm_b outp_a outp_b outp_i vdd
xsample lp lm clk_ra amp done stop stop_b closed topp_a topm_a topp_b topm_b vdd 0 s2_sample
xdac_a topp_a topm_a vref a0 a1 a2 a3 a4 an0 an1 an2 an3 an4 vdd 0 s2_dac
xdac_b topp_b topm_b vref b0 b1 b2 b3 b4 bn0 bn1 bn2 bn3 bn4 vdd 0 s2_dac
xcomp_a topp_a topm_a clk outp_a outm_a valid_a vdd 0 s2_comp
xcomp_b topp_b topm_b clk outp_b outm_b valid_b vdd 0 s2_comp
xcomp_i topp_a topm_a topp_b topm_b clk outp_i outm_i valid_i vdd 0 s2_interp
* latch tail switch and header on stop, decision latch on closed
XLstop 0 stop_b 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.4p as=3.4p pd=23.4u ps=23.4u
XLhead vdd stop vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u
XLclosed 0 closed 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* sequencer input stand-ins
XLA outp_a 0 cap_cmim w=1.15u l=1.15u
XLB outp_b 0 cap_cmim w=1.15u l=1.15u
XLI outp_i 0 cap_cmim w=1.15u l=1.15u
.ends stage2_bench

* SWITCH RESISTANCE
* A third s2_sample with the held levels at its inputs and 10 kohm from a source 50 mV above each
* into one switch of each side. Its other two outputs carry a DAC top plate. It has a supply of its
* own, so that the supply charge stays that of the two copies.
vsup_ron vdd_ron 0 {vdd}
vron_p ron_inp 0 {hcm+v2*lsb2/2}
vron_m ron_inm 0 {hcm-v2*lsb2/2}
vtest_p test_p 0 {hcm+v2*lsb2/2+50m}
vtest_m test_m 0 {hcm-v2*lsb2/2+50m}
rtest_p test_p ron_outp 10k
rtest_m test_m ron_outm 10k
cron_pb ron_outp_b 0 290f
cron_mb ron_outm_b 0 290f
xron ron_inp ron_inm clk_ra amp done ron_stop ron_stop_b ron_closed ron_outp ron_outm ron_outp_b ron_outm_b vdd_ron 0 s2_sample

* CODES
* Positive residue: cycle 1 at 16 ns sets A to +24 and B to +8, cycle 2a at 23 ns sets A to +12, cycle 2b at 30 ns sets A to +11 and B to +9.
* Negative residue: cycle 1 sets A to -24 and B to -8, cycle 2a sets A to -12, cycle 2b sets A to -9 and B to -11.
vlo lo 0 0
va4 a4 0 pwl(0 0 16n 0 {16n+tr} {thi} 23n {thi} {23n+tr} 0)
va3 a3 0 pwl(0 0 16n 0 {16n+tr} {thi})
va2 a2 0 pwl(0 0 23n 0 {23n+tr} {thi} 30n {thi} {30n+tr} 0)
va1 a1 0 pwl(0 0 30n 0 {30n+tr} {thi})
va0 a0 0 pwl(0 0 30n 0 {30n+tr} {thi})
vb3 b3 0 pwl(0 0 16n 0 {16n+tr} {thi})
vb0 b0 0 pwl(0 0 30n 0 {30n+tr} {thi})

* COMPARATOR CLOCK
vclk clk_src 0 pwl(0 0 19n 0 {19n+tr} {thi} 22n {thi} {22n+tr} 0 26n 0 {26n+tr} {thi} 29n {thi} {29n+tr} 0 33n 0 {33n+tr} {thi} 36n {thi} {36n+tr} 0)
rclk clk_src clk 200

* BOTH RESIDUES
xpos lp lm clk_ra amp done clk vref a0 a1 a2 a3 a4 lo lo lo lo lo b0 lo lo b3 lo lo lo lo lo lo topp_a topm_a topp_b topm_b outp_a outp_b outp_i vdd stage2_bench
xneg lpn lmn clk_ra amp done clk vref lo lo lo lo lo a0 lo a2 a3 a4 lo lo lo lo lo b0 a1 lo b3 lo ntopp_a ntopm_a ntopp_b ntopm_b noutp_a noutp_b noutp_i vdd stage2_bench

.control
set num_threads=1
save v(vdd) v(vref_in) v(topp_a) v(topm_a) v(topp_b) v(topm_b) v(outp_a) v(outp_b) v(outp_i) v(ntopp_a) v(ntopm_a) v(noutp_a) v(noutp_b) v(noutp_i) vsup#branch vref_src#branch v(lp) v(lm) v(lpn) v(lmn) v(xpos.closed) v(xpos.xsample.pass) v(xneg.xsample.pass) v(xron.pass) v(vdd_ron) v(ron_inp) v(ron_inm) v(ron_outp) v(ron_outm) v(test_p) v(test_m) v(xron.gate_p) v(xron.gate_m)
tran 10p 37n

* SUPPLY CHARGE
* Taken over the three steps, halved for the two copies and scaled to one conversion at 5 MS/s.
meas tran vdd_charge integ vsup#branch from=15n to=37n
meas tran vref_charge integ vref_src#branch from=15n to=37n
let stage2_vdd_uw = -vdd_charge / 2 * v(vdd)[0] * 5e6 * 1e6
let stage2_vref_uw = -vref_charge / 2 * v(vref_in)[0] * 5e6 * 1e6
echo "stage2_vdd_uw = $&stage2_vdd_uw"
echo "stage2_vref_uw = $&stage2_vref_uw"

meas tran held_pa find v(topp_a) at=15.9n
meas tran held_ma find v(topm_a) at=15.9n
meas tran held_pb find v(topp_b) at=15.9n
meas tran held_mb find v(topm_b) at=15.9n
meas tran moved_pa find v(topp_a) at=18.9n
meas tran moved_ma find v(topm_a) at=18.9n
meas tran moved_pb find v(topp_b) at=18.9n
meas tran moved_mb find v(topm_b) at=18.9n
let held_a = held_pa - held_ma
let moved_a = moved_pa - moved_ma
let held_b = held_pb - held_mb
let moved_b = moved_pb - moved_mb
let dac_step_lsb2 = (held_a - moved_a) / (24 * 28.125e-3)
let dac_b_step_lsb2 = (held_b - moved_b) / (8 * 28.125e-3)
let held_lsb2 = held_a / 28.125e-3
echo "held_lsb2 = $&held_lsb2"

* SWITCHES
* Read as pass starts to fall, with the boosted gates still up. The error is the top-plate difference
* less the difference at the switch inputs, that is the held residue's drop across the switches.
let pass_pos = v(xpos.xsample.pass) / v(vdd)
let pass_neg = v(xneg.xsample.pass) / v(vdd)
let pass_ron = v(xron.pass) / v(vdd_ron)
let closed_pos = v(xpos.closed) / v(vdd)
let top_error = (v(topp_a) - v(topm_a)) - (v(lp) - v(lm))
let ntop_error = (v(ntopp_a) - v(ntopm_a)) - (v(lpn) - v(lmn))
meas tran error_at_open find top_error when pass_pos=0.95 fall=1
meas tran nerror_at_open find ntop_error when pass_neg=0.95 fall=1
meas tran t_open when closed_pos=0.5 fall=1
let ron_p = 10e3 * (v(ron_outp) - v(ron_inp)) / (v(test_p) - v(ron_outp))
let ron_m = 10e3 * (v(ron_outm) - v(ron_inm)) / (v(test_m) - v(ron_outm))
let drive_p = v(xron.gate_p) - v(ron_inp)
let drive_m = v(xron.gate_m) - v(ron_inm)
meas tran ron_p_open find ron_p when pass_ron=0.95 fall=1
meas tran ron_m_open find ron_m when pass_ron=0.95 fall=1
meas tran drive_p_open find drive_p when pass_ron=0.95 fall=1
meas tran drive_m_open find drive_m when pass_ron=0.95 fall=1
let open_error_mv = 1000 * error_at_open
let neg_open_error_mv = 1000 * nerror_at_open
* from done rising at tdone
let open_delay_ns = (t_open - 6e-9) * 1e9
let switch_ron_ohm = (ron_p_open gt ron_m_open) * ron_p_open + (ron_p_open le ron_m_open) * ron_m_open
echo "open_error_mv = $&open_error_mv"
echo "neg_open_error_mv = $&neg_open_error_mv"
echo "open_delay_ns = $&open_delay_ns"
echo "switch_ron_p_ohm = $&ron_p_open"
echo "switch_ron_m_ohm = $&ron_m_open"
echo "switch_ron_ohm = $&switch_ron_ohm"
echo "gate_drive_p_v = $&drive_p_open"
echo "gate_drive_m_v = $&drive_m_open"

* LSB STEP AND KICKBACK
meas tran code12_p find v(topp_a) at=29.9n
meas tran code12_m find v(topm_a) at=29.9n
meas tran code11_p find v(topp_a) at=32.9n
meas tran code11_m find v(topm_a) at=32.9n
meas tran fired_p find v(topp_a) at=22.9n
meas tran fired_m find v(topm_a) at=22.9n
let dac_lsb_step_lsb2 = ((code11_p - code11_m) - (code12_p - code12_m)) / 28.125e-3
let kick_diff_mv = 1000 * ((fired_p - fired_m) - moved_a)
let top_cm = (v(topp_a) + v(topm_a)) / 2
meas tran cm_before find top_cm at=18.9n
meas tran cm_low min top_cm from=19n to=22n
let kick_cm_mv = 1000 * (cm_before - cm_low)
echo "dac_lsb_step_lsb2 = $&dac_lsb_step_lsb2"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "dac_step_lsb2 = $&dac_step_lsb2"
echo "dac_b_step_lsb2 = $&dac_b_step_lsb2"

* DECISIONS
* Sampled just before each clock falls. The expected ones hold for held residues of +10 to +11 and -11 to -10 LSB2.
meas tran nheld_p find v(ntopp_a) at=15.9n
meas tran nheld_m find v(ntopm_a) at=15.9n
let nheld_lsb2 = (nheld_p - nheld_m) / 28.125e-3
echo "neg_held_lsb2 = $&nheld_lsb2"
let half = 0.5
meas tran oa1 find v(outp_a) at=21.9n
meas tran noa1 find v(noutp_a) at=21.9n
meas tran ob1 find v(outp_b) at=21.9n
meas tran nob1 find v(noutp_b) at=21.9n
meas tran oi1 find v(outp_i) at=21.9n
meas tran noi1 find v(noutp_i) at=21.9n
meas tran oa2 find v(outp_a) at=28.9n
meas tran noa2 find v(noutp_a) at=28.9n
meas tran ob2 find v(outp_b) at=28.9n
meas tran nob2 find v(noutp_b) at=28.9n
meas tran oi2 find v(outp_i) at=28.9n
meas tran noi2 find v(noutp_i) at=28.9n
meas tran oa3 find v(outp_a) at=35.9n
meas tran noa3 find v(noutp_a) at=35.9n
meas tran ob3 find v(outp_b) at=35.9n
meas tran nob3 find v(noutp_b) at=35.9n
meas tran oi3 find v(outp_i) at=35.9n
meas tran noi3 find v(noutp_i) at=35.9n
let a1 = oa1 gt half
let na1 = noa1 gt half
let b1 = ob1 gt half
let nb1 = nob1 gt half
let i1 = oi1 gt half
let ni1 = noi1 gt half
let a2 = oa2 gt half
let na2 = noa2 gt half
let b2 = ob2 gt half
let nb2 = nob2 gt half
let i2 = oi2 gt half
let ni2 = noi2 gt half
let a3 = oa3 gt half
let na3 = noa3 gt half
let b3 = ob3 gt half
let nb3 = nob3 gt half
let i3 = oi3 gt half
let ni3 = noi3 gt half
let window_errors = (held_lsb2 le 10) + (held_lsb2 ge 11) + (nheld_lsb2 le -11) + (nheld_lsb2 ge -10)
let pos_errors = abs(a1 - 0) + abs(b1 - 1) + abs(i1 - 0) + abs(a2 - 0) + abs(b2 - 1) + abs(i2 - 1) + abs(a3 - 0) + abs(b3 - 1) + abs(i3 - 1)
let neg_errors = abs(na1 - 1) + abs(nb1 - 0) + abs(ni1 - 1) + abs(na2 - 1) + abs(nb2 - 0) + abs(ni2 - 0) + abs(na3 - 0) + abs(nb3 - 1) + abs(ni3 - 0)
let decision_errors = window_errors + pos_errors + neg_errors
echo "a1 = $&a1"
echo "b1 = $&b1"
echo "i1 = $&i1"
echo "a2 = $&a2"
echo "b2 = $&b2"
echo "i2 = $&i2"
echo "a3 = $&a3"
echo "b3 = $&b3"
echo "i3 = $&i3"
echo "neg_a1 = $&na1"
echo "neg_b1 = $&nb1"
echo "neg_i1 = $&ni1"
echo "neg_a2 = $&na2"
echo "neg_b2 = $&nb2"
echo "neg_i2 = $&ni2"
echo "neg_a3 = $&na3"
echo "neg_b3 = $&nb3"
echo "neg_i3 = $&ni3"
let d2 = 8 + a3 + b3 + i3
let nd2 = -12 + na3 + nb3 + ni3
echo "d2_lsb2 = $&d2"
echo "neg_d2_lsb2 = $&nd2"
echo "decision_errors = $&decision_errors"
.endc
.end
