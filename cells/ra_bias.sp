.subckt ra_bias bias vdd vss
* REFERENCE
* long PMOS with its gate at vss, about 4 uA at tt
XMref bias vss vdd vdd sg13_lv_pmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* MIRROR MASTER
* one fortieth of the latch tail at the same length, short so that the tail gate is small
XMdiode bias bias vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* START-UP
* The reference alone takes over 100 ns to charge the tail gate after power-up. The push device
* charges it while the detector, at a lower current density than the master, sees the bias low.
* The detector turns the push off a little late, and the overshoot of up to 30 mV decays within
* 20 ns of the supply ramp at every corner.
XMdetp det vss vdd vdd sg13_lv_pmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMdetn det bias vss vss sg13_lv_nmos w=0.2u l=0.25u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMinvn push_b det vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMinvp push_b det vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpush bias push_b vdd vdd sg13_lv_pmos w=0.2u l=0.5u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
* holds det at vdd through the supply ramp, since the weak pull-up alone lags it at ss_cold
XCdet vdd det cap_cmim w=1.14u l=1.14u
.ends
