.subckt ra_latch inp inm clk stop stop_b outp outm bias vdd vss
* TAIL
* forty times the ra_bias master, so the DAC load integrates in about 2 ns. L = 0.25 um keeps the
* gate small enough for ra_bias to settle within 20 ns of power-up.
XMtail tail_src bias vss vss sg13_lv_nmos w=20u l=0.25u ng=4 ad=3.97p as=3.97p pd=24.92u ps=24.92u
* switches wide enough to drop under 30 mV, since the tail node sits near 0.2 V
XMstop tail_mid stop_b tail_src vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.4p as=3.4p pd=23.4u ps=23.4u
XMclk tail clk tail_mid vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.4p as=3.4p pd=23.4u ps=23.4u
* gate decoupling, 54 fF against the tail drain's kick
XCbias bias vss cap_cmim w=6u l=6u

* INPUT PAIR
* inp discharges the outm side, so outp ends high for inp > inm
* moderate inversion and L = 0.2 um: a wider weak-inversion pair gave an integration gain that
* left the timer no range and a steeper fall of gain with temperature
XMinp dm inp tail vss sg13_lv_nmos w=8u l=0.2u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u
XMinm dp inm tail vss sg13_lv_nmos w=8u l=0.2u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u

* CROSS-COUPLED PAIRS
* small against the 0.55 pF of DAC load on each output, tau about 0.4 ns
XMnp outp outm dp vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
XMnm outm outp dm vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
XMpp outp outm head vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMpm outm outp head vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u

* HEADER
* opened by stop together with the tail switch
XMhead head stop vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=2.04p as=2.04p pd=14.04u ps=14.04u

* RESET
* The outputs precharge the DAC top plates through the closed stage-2 switches, and the equalizer
* clears the last held residue from them, within the 2 ns from amp rising to clk_ra rising.
* The equalizer has one finger so that both outputs carry the same junction, since a two-finger
* device puts its two source strips on one output.
XMrop outp clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMrom outm clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMreq outp clk outm vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMrdp dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrdm dm clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends
