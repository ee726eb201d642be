stage-2 comparator offset on its DAC load
* The held common mode is taken as vdd/2, from 0.54 V at ss_cold to 0.66 V at ff_hot.
.param hcm={vdd/2}
.param tr=50p

* SUPPLIES
vsup vdd 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 50
cref vref 0 4p
vlo lo 0 0

* INPUT
* The 1 Mohm source leaves the top plates floating during a decision, as after the hold.
vcm cm 0 {hcm}
vdp inp_src cm 0
vdm inm_src cm 0
rp inp_src topp 1meg
rm inm_src topm 1meg

* DEVICE UNDER TEST
xdac topp topm vref lo lo lo lo lo lo lo lo lo lo vdd 0 s2_dac
xcomp topp topm clk outp outm valid vdd 0 s2_comp
XLP outp 0 cap_cmim w=1.15u l=1.15u
XLM outm 0 cap_cmim w=1.15u l=1.15u

* CLOCK
vclk clk_src 0 pwl(0 0 0.3n 0 {0.3n+tr} {vdd})
rclk clk_src clk 200

.control
set num_threads=1
save v(outp) v(outm)

* BINARY SEARCH
let low = -60e-3
let high = 60e-3
let step = 0
while step lt 13
  let mid = (low + high) / 2
  let half_mid = mid / 2
  let minus_half_mid = -mid / 2
  alter vdp dc = $&half_mid
  alter vdm dc = $&minus_half_mid
  tran 10p 5n
  let last = length(time) - 1
  let dec_p = v(outp)[last]
  let dec_m = v(outm)[last]
  if dec_p gt dec_m
    let high = mid
  else
    let low = mid
  end
  destroy $curplot
  let step = step + 1
end
let offset_mv = 1000 * (low + high) / 2
echo "offset_mv = $&offset_mv"
.endc
.end
