asynchronous clock delays with self-timed comparator loops
.param tr=50p

* SUPPLIES
vsup vdd 0 {vdd}

* BENCH CLOCK AND ENABLES
* The sampling edge is at 10 ns and the sequencer raises en_ra 0.5 ns and en_s2 1 ns later.
vclk clk_src 0 pwl(0 {vdd} 10n {vdd} {10n+tr} 0 70n 0 {70n+tr} {vdd})
rclk clk_src clk 50
ven_ra en_ra_src 0 pwl(0 0 10.5n 0 {10.5n+tr} {vdd} 60n {vdd} {60n+tr} 0)
ren_ra en_ra_src en_ra 1k
ven_s2 en_s2_src 0 pwl(0 0 11n 0 {11n+tr} {vdd} 60n {vdd} {60n+tr} 0)
ren_s2 en_s2_src en_s2 1k

xdut clk en_ra valid_ra en_s2 valid_a valid_b valid_i sample sample_early clk_ra clk_s2 valid_s2 vdd 0 async_clock

* STAGE-1 SWITCH DRIVER STAND-INS
XLS sample 0 cap_cmim w=2.5u l=2.5u
XLE sample_early 0 cap_cmim w=2.5u l=2.5u

* COMPARATORS IN THE LOOP
* An s2_comp stands in for the residue amplifier latch on clk_ra.
vcm cm 0 {vdd/2}
vip ip_src cm 5m
vim im_src cm -5m
rip ip_src ip 1k
rim im_src im 1k
xlatch ip im clk_ra ra_p ra_m valid_ra vdd 0 s2_comp
xcomp_a ip im clk_s2 a_p a_m valid_a vdd 0 s2_comp
xcomp_b im ip clk_s2 b_p b_m valid_b vdd 0 s2_comp
xcomp_i ip im im ip clk_s2 i_p i_m valid_i vdd 0 s2_interp

.control
set num_threads=1
save v(vdd) v(clk) v(en_ra) v(en_s2) v(valid_ra) v(valid_s2) v(clk_ra) v(clk_s2) v(sample) v(sample_early)
tran 10p 75n
let half = v(vdd)[0] / 2

meas tran en_ra_up when v(en_ra)=$&half rise=1
meas tran clk_ra_up1 when v(clk_ra)=$&half rise=1
meas tran clk_ra_up2 when v(clk_ra)=$&half rise=2
meas tran clk_ra_down1 when v(clk_ra)=$&half fall=1
meas tran valid_ra_up1 when v(valid_ra)=$&half rise=1
meas tran valid_ra_down1 when v(valid_ra)=$&half fall=1
meas tran valid_ra_up8 when v(valid_ra)=$&half rise=8
meas tran en_s2_up when v(en_s2)=$&half rise=1
meas tran clk_s2_up1 when v(clk_s2)=$&half rise=1
meas tran clk_s2_up2 when v(clk_s2)=$&half rise=2
meas tran clk_s2_down1 when v(clk_s2)=$&half fall=1
meas tran valid_s2_up1 when v(valid_s2)=$&half rise=1
meas tran valid_s2_down1 when v(valid_s2)=$&half fall=1
meas tran valid_s2_up3 when v(valid_s2)=$&half rise=3
meas tran sample_early_down when v(sample_early)=$&half fall=1
meas tran sample_down when v(sample)=$&half fall=1
meas tran clk_ra_late max v(clk_ra) from=62n to=75n
meas tran clk_s2_late max v(clk_s2) from=62n to=75n

let t_fire_ra_ns = (clk_ra_up1 - en_ra_up) * 1e9
let t_refire_ra_ns = (clk_ra_up2 - valid_ra_down1) * 1e9
let t_reset_ra_ns = (clk_ra_down1 - valid_ra_up1) * 1e9
let t_eight_ra_ns = (valid_ra_up8 - en_ra_up) * 1e9
let t_fire_s2_ns = (clk_s2_up1 - en_s2_up) * 1e9
let t_refire_s2_ns = (clk_s2_up2 - valid_s2_down1) * 1e9
let t_reset_s2_ns = (clk_s2_down1 - valid_s2_up1) * 1e9
let t_three_s2_ns = (valid_s2_up3 - en_s2_up) * 1e9
let sample_skew_ns = (sample_down - sample_early_down) * 1e9
let valid_ra_pulse_ns = (valid_ra_down1 - valid_ra_up1) * 1e9
let valid_s2_pulse_ns = (valid_s2_down1 - valid_s2_up1) * 1e9
echo "t_fire_ra_ns = $&t_fire_ra_ns"
echo "t_refire_ra_ns = $&t_refire_ra_ns"
echo "t_reset_ra_ns = $&t_reset_ra_ns"
echo "t_eight_ra_ns = $&t_eight_ra_ns"
echo "t_fire_s2_ns = $&t_fire_s2_ns"
echo "t_refire_s2_ns = $&t_refire_s2_ns"
echo "t_reset_s2_ns = $&t_reset_s2_ns"
echo "t_three_s2_ns = $&t_three_s2_ns"
echo "sample_skew_ns = $&sample_skew_ns"
echo "valid_ra_pulse_ns = $&valid_ra_pulse_ns"
echo "valid_s2_pulse_ns = $&valid_s2_pulse_ns"

* both clocks must stay low once the enables fall at 60 ns
echo "clk_ra_disabled_v = $&clk_ra_late"
echo "clk_s2_disabled_v = $&clk_s2_late"
.endc
.end
