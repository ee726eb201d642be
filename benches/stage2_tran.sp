stage-2 DACs and comparators, cycles 1, 2a and 2b for a positive and a negative held residue
.param hcm={vdd/2}
.param v2=10.5
.param lsb2=28.125m
.param thi={vdd}
.param tr=50p

* SUPPLIES
vsup vdd 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 50
cref vref 0 4p

* HELD RESIDUES
* The latch outputs start at vdd and fall to the held levels while amp is high. The second copy holds the negative residue.
vhp hp_src 0 pwl(0 {vdd} 2n {vdd} 3n {hcm+v2*lsb2/2})
vhm hm_src 0 pwl(0 {vdd} 2n {vdd} 3n {hcm-v2*lsb2/2})
rhp hp_src lp 1k
rhm hm_src lm 1k
rhpn hm_src lpn 1k
rhmn hp_src lmn 1k
* The switch gates swing 0.4 V beyond the rails, so that this stand-in for s2_sample settles at mid-rail at ss_cold.
vamp amp 0 pwl(0 {thi+0.4} 8n {thi+0.4} {8n+tr} 0)
vampb ampb 0 pwl(0 -0.4 8n -0.4 {8n+tr} {thi})

* STAGE 2 WITH ITS SAMPLING SWITCHES
.subckt stage2_bench lp lm amp ampb clk vref a0 a1 a2 a3 a4 an0 an1 an2 an3 an4 b0 b1 b2 b3 b4 bn0 bn1 bn2 bn3 bn4 topp_a topm_a topp_b topm_b outp_a outp_b outp_i vdd
XSAN lp amp topp_a 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSAP lp ampb topp_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSBN lm amp topm_a 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSBP lm ampb topm_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSCN lp amp topp_b 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSCP lp ampb topp_b vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSDN lm amp topm_b 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSDP lm ampb topm_b vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdac_a topp_a topm_a vref a0 a1 a2 a3 a4 an0 an1 an2 an3 an4 vdd 0 s2_dac
xdac_b topp_b topm_b vref b0 b1 b2 b3 b4 bn0 bn1 bn2 bn3 bn4 vdd 0 s2_dac
xcomp_a topp_a topm_a clk outp_a outm_a valid_a vdd 0 s2_comp
xcomp_b topp_b topm_b clk outp_b outm_b valid_b vdd 0 s2_comp
xcomp_i topp_a topm_a topp_b topm_b clk outp_i outm_i valid_i vdd 0 s2_interp
* sequencer input stand-ins
XLA outp_a 0 cap_cmim w=1.15u l=1.15u
XLB outp_b 0 cap_cmim w=1.15u l=1.15u
XLI outp_i 0 cap_cmim w=1.15u l=1.15u
.ends stage2_bench

* CODES
* Positive residue: cycle 1 at 10 ns sets A to +24 and B to +8, cycle 2a at 17 ns sets A to +12, cycle 2b at 24 ns sets A to +11 and B to +9.
* Negative residue: cycle 1 sets A to -24 and B to -8, cycle 2a sets A to -12, cycle 2b sets A to -9 and B to -11.
vlo lo 0 0
va4 a4 0 pwl(0 0 10n 0 {10n+tr} {thi} 17n {thi} {17n+tr} 0)
va3 a3 0 pwl(0 0 10n 0 {10n+tr} {thi})
va2 a2 0 pwl(0 0 17n 0 {17n+tr} {thi} 24n {thi} {24n+tr} 0)
va1 a1 0 pwl(0 0 24n 0 {24n+tr} {thi})
va0 a0 0 pwl(0 0 24n 0 {24n+tr} {thi})
vb3 b3 0 pwl(0 0 10n 0 {10n+tr} {thi})
vb0 b0 0 pwl(0 0 24n 0 {24n+tr} {thi})

* COMPARATOR CLOCK
vclk clk_src 0 pwl(0 0 13n 0 {13n+tr} {thi} 16n {thi} {16n+tr} 0 20n 0 {20n+tr} {thi} 23n {thi} {23n+tr} 0 27n 0 {27n+tr} {thi} 30n {thi} {30n+tr} 0)
rclk clk_src clk 200

* BOTH RESIDUES
xpos lp lm amp ampb clk vref a0 a1 a2 a3 a4 lo lo lo lo lo b0 lo lo b3 lo lo lo lo lo lo topp_a topm_a topp_b topm_b outp_a outp_b outp_i vdd stage2_bench
xneg lpn lmn amp ampb clk vref lo lo lo lo lo a0 lo a2 a3 a4 lo lo lo lo lo b0 a1 lo b3 lo ntopp_a ntopm_a ntopp_b ntopm_b noutp_a noutp_b noutp_i vdd stage2_bench

.control
set num_threads=1
save v(vdd) v(vref_in) v(topp_a) v(topm_a) v(topp_b) v(topm_b) v(outp_a) v(outp_b) v(outp_i) v(ntopp_a) v(ntopm_a) v(noutp_a) v(noutp_b) v(noutp_i) vsup#branch vref_src#branch
tran 10p 31n

* SUPPLY CHARGE
* Taken over the three steps, halved for the two copies and scaled to one conversion at 5 MS/s.
meas tran vdd_charge integ vsup#branch from=9n to=31n
meas tran vref_charge integ vref_src#branch from=9n to=31n
let stage2_vdd_uw = -vdd_charge / 2 * v(vdd)[0] * 5e6 * 1e6
let stage2_vref_uw = -vref_charge / 2 * v(vref_in)[0] * 5e6 * 1e6
echo "stage2_vdd_uw = $&stage2_vdd_uw"
echo "stage2_vref_uw = $&stage2_vref_uw"

meas tran held_pa find v(topp_a) at=9.9n
meas tran held_ma find v(topm_a) at=9.9n
meas tran held_pb find v(topp_b) at=9.9n
meas tran held_mb find v(topm_b) at=9.9n
meas tran moved_pa find v(topp_a) at=12.9n
meas tran moved_ma find v(topm_a) at=12.9n
meas tran moved_pb find v(topp_b) at=12.9n
meas tran moved_mb find v(topm_b) at=12.9n
let held_a = held_pa - held_ma
let moved_a = moved_pa - moved_ma
let held_b = held_pb - held_mb
let moved_b = moved_pb - moved_mb
let dac_step_lsb2 = (held_a - moved_a) / (24 * 28.125e-3)
let dac_b_step_lsb2 = (held_b - moved_b) / (8 * 28.125e-3)
let held_lsb2 = held_a / 28.125e-3
echo "held_lsb2 = $&held_lsb2"

* LSB STEP AND KICKBACK
meas tran code12_p find v(topp_a) at=23.9n
meas tran code12_m find v(topm_a) at=23.9n
meas tran code11_p find v(topp_a) at=26.9n
meas tran code11_m find v(topm_a) at=26.9n
meas tran fired_p find v(topp_a) at=16.9n
meas tran fired_m find v(topm_a) at=16.9n
let dac_lsb_step_lsb2 = ((code11_p - code11_m) - (code12_p - code12_m)) / 28.125e-3
let kick_diff_mv = 1000 * ((fired_p - fired_m) - moved_a)
let top_cm = (v(topp_a) + v(topm_a)) / 2
meas tran cm_before find top_cm at=12.9n
meas tran cm_low min top_cm from=13n to=16n
let kick_cm_mv = 1000 * (cm_before - cm_low)
echo "dac_lsb_step_lsb2 = $&dac_lsb_step_lsb2"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "dac_step_lsb2 = $&dac_step_lsb2"
echo "dac_b_step_lsb2 = $&dac_b_step_lsb2"

* DECISIONS
* Sampled just before each clock falls. The expected ones hold for held residues of +10 to +11 and -11 to -10 LSB2.
meas tran nheld_p find v(ntopp_a) at=9.9n
meas tran nheld_m find v(ntopm_a) at=9.9n
let nheld_lsb2 = (nheld_p - nheld_m) / 28.125e-3
echo "neg_held_lsb2 = $&nheld_lsb2"
let half = 0.5
meas tran oa1 find v(outp_a) at=15.9n
meas tran noa1 find v(noutp_a) at=15.9n
meas tran ob1 find v(outp_b) at=15.9n
meas tran nob1 find v(noutp_b) at=15.9n
meas tran oi1 find v(outp_i) at=15.9n
meas tran noi1 find v(noutp_i) at=15.9n
meas tran oa2 find v(outp_a) at=22.9n
meas tran noa2 find v(noutp_a) at=22.9n
meas tran ob2 find v(outp_b) at=22.9n
meas tran nob2 find v(noutp_b) at=22.9n
meas tran oi2 find v(outp_i) at=22.9n
meas tran noi2 find v(noutp_i) at=22.9n
meas tran oa3 find v(outp_a) at=29.9n
meas tran noa3 find v(noutp_a) at=29.9n
meas tran ob3 find v(outp_b) at=29.9n
meas tran nob3 find v(noutp_b) at=29.9n
meas tran oi3 find v(outp_i) at=29.9n
meas tran noi3 find v(noutp_i) at=29.9n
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
