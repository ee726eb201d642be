* VREF DECOUPLING
* 4.3 pF of NMOS gate at 12.4 fF/um2 holds the 115 fC of an MSB move to 27 mV, and a 5 ohm board
* reference restores it with a 21 ps time constant.
* Gate capacitance takes a sixth of the area of MIM.
.subckt vref_decap vref vss
XM1 vss vref vss vss sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=21u ps=21u
XM2 vss vref vss vss sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=21u ps=21u
XM3 vss vref vss vss sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=21u ps=21u
XM4 vss vref vss vss sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=21u ps=21u
XM5 vss vref vss vss sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=21u ps=21u
XM6 vss vref vss vss sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=21u ps=21u
XM7 vss vref vss vss sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=21u ps=21u
.ends
