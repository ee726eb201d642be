* LOGIC GATES
.subckt s1_inv a y vdd vss wn=0.3u wp=0.6u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends

.subckt s1_nand2 a b y vdd vss wn=0.4u wp=0.4u
XMN1 y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.2u} pd={2*(wn+0.34u)} ps={2*(wn+0.2u)}
XMN2 n1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.2u} as={wn*0.34u} pd={2*(wn+0.2u)} ps={2*(wn+0.34u)}
XMP1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMP2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends

.subckt s1_nor2 a b y vdd vss wn=0.3u wp=0.8u
XMN1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMN2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP1 n1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.2u} as={wp*0.34u} pd={2*(wp+0.2u)} ps={2*(wp+0.34u)}
XMP2 y b n1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.2u} pd={2*(wp+0.34u)} ps={2*(wp+0.2u)}
.ends

* CAPACITORS
* 1.58 um square: 3.745 fF of area plus 0.25 fF of fringe gives a 4.00 fF unit
.subckt s1_cap1 top bot
XC1 top bot cap_cmim w=1.58u l=1.58u
.ends

.subckt s1_cap2 top bot
X1 top bot s1_cap1
X2 top bot s1_cap1
.ends

.subckt s1_cap4 top bot
X1 top bot s1_cap2
X2 top bot s1_cap2
.ends

.subckt s1_cap8 top bot
X1 top bot s1_cap4
X2 top bot s1_cap4
.ends

.subckt s1_cap16 top bot
X1 top bot s1_cap8
X2 top bot s1_cap8
.ends

.subckt s1_cap32 top bot
X1 top bot s1_cap16
X2 top bot s1_cap16
.ends

* INPUT SWITCH
* CMOS pair, width scaled with the bit's capacitance
.subckt s1_switch vin bot s sb vdd vss wn=1u wp=2u
XMN bot s vin vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP bot sb vin vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends

* BOTTOM-PLATE DRIVERS
* rest at vref, vss when ctl is set; off while sampling
.subckt s1_drive_down bot ctl s sb vref vdd vss wn=0.5u wp=1u
Xinv ctl ctlb vdd vss s1_inv
Xhi sb ctlb gp vdd vss s1_nand2
Xlo s ctlb gn vdd vss s1_nor2
XMP bot gp vref vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMN bot gn vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
.ends

* rest at vss, vref when ctl is set; off while sampling
.subckt s1_drive_up bot ctl s sb vref vdd vss wn=0.5u wp=1u
Xhi sb ctl gp vdd vss s1_nand2
Xlo s ctl gn vdd vss s1_nor2
XMP bot gp vref vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMN bot gn vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
.ends

* rest at vref, vss when ctl is set; always driven (bits that are not sampled)
.subckt s1_drive_fixed bot ctl vref vdd vss wn=0.3u wp=0.5u
XMP bot ctl vref vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMN bot ctl vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
.ends

* TOP-PLATE RESET GATE
* Bootstrapped: the gate sits at vref + vdd while tracking and at vss while holding.
* A PMOS reset would leak the top plates, which rise to 1.33 V above a 1.08 V supply.
.subckt s1_reset_gate se seb vref grst vdd vss
XCb bt bb cap_cmim w=5.2u l=5.2u
* 40 fF against about 9 fF on grst gives a 1.0 V boost at 1.2 V
XM1 bt grst vdd bt sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM2 bb seb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM3 bb grst vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM5 grst gx bt bt sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM6 gx se vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
* gx only falls to bb, so no gate sees more than vdd
XM8 gx se bb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
* discharge, cascoded so that neither device sees the boosted gate
XM7 grst vdd nd vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.12p pd=1.88u ps=1.6u
XM10 nd seb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.12p as=0.2p pd=1.6u ps=1.88u
cw_grst grst vss 3f
cw_bt bt vss 1f
.ends

* ONE SIDE
.subckt s1_half vin vref top s sb grst c0 c1 c2 c3 c4 c5 c6 vdd vss
* top-plate reset, 1.5 kohm at ss_cold into 290 fF
XMR top grst vref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 6, 32 units, rest vss
Xc6 top b6 s1_cap32
Xs6 vin b6 s sb vdd vss s1_switch wn=3u wp=6u
Xd6 b6 c6 s sb vref vdd vss s1_drive_up wn=2u wp=4u

* bits 5 to 2, rest vref
Xc5 top b5 s1_cap16
Xs5 vin b5 s sb vdd vss s1_switch wn=1.5u wp=3u
Xd5 b5 c5 s sb vref vdd vss s1_drive_down wn=1u wp=2u
Xc4 top b4 s1_cap8
Xs4 vin b4 s sb vdd vss s1_switch wn=0.75u wp=1.5u
Xd4 b4 c4 s sb vref vdd vss s1_drive_down wn=0.5u wp=1u
Xc3 top b3 s1_cap4
Xs3 vin b3 s sb vdd vss s1_switch wn=0.4u wp=0.8u
Xd3 b3 c3 s sb vref vdd vss s1_drive_down wn=0.3u wp=0.5u
Xc2 top b2 s1_cap4
Xs2 vin b2 s sb vdd vss s1_switch wn=0.4u wp=0.8u
Xd2 b2 c2 s sb vref vdd vss s1_drive_down wn=0.3u wp=0.5u

* bits 1 and 0 are not sampled and stay at vref until moved
Xc1 top b1 s1_cap2
Xd1 b1 c1 vref vdd vss s1_drive_fixed
Xc0 top b0 s1_cap1
Xd0 b0 c0 vref vdd vss s1_drive_fixed

* wire loads
* top: 150 um of Metal3 over the array and the latch gate run
cw_top top vss 15f
cw_b6 b6 vss 3f
cw_b5 b5 vss 2f
cw_b4 b4 vss 1f
cw_b3 b3 vss 0.6f
cw_b2 b2 vss 0.6f
cw_b1 b1 vss 0.4f
cw_b0 b0 vss 0.4f
.ends

* STAGE-1 ARRAY
.subckt s1_dac vinp vinn vref topp topm sample sample_early ctl_p0 ctl_p1 ctl_p2 ctl_p3 ctl_p4 ctl_p5 ctl_p6
+ ctl_m0 ctl_m1 ctl_m2 ctl_m3 ctl_m4 ctl_m5 ctl_m6 vdd vss

* switch drivers
* 34 switch gates on s and sb, about 60 fF each
Xsb sample sb vdd vss s1_inv wn=2u wp=4u
Xs sb s vdd vss s1_inv wn=3u wp=6u
Xe1 sample_early seb vdd vss s1_inv wn=0.6u wp=1.2u
Xe2 seb se vdd vss s1_inv wn=0.6u wp=1.2u
Xboot se seb vref grst vdd vss s1_reset_gate
cw_s s vss 8f
cw_sb sb vss 8f
cw_seb seb vss 2f

Xp vinp vref topp s sb grst ctl_p0 ctl_p1 ctl_p2 ctl_p3 ctl_p4 ctl_p5 ctl_p6 vdd vss s1_half
Xm vinn vref topm s sb grst ctl_m0 ctl_m1 ctl_m2 ctl_m3 ctl_m4 ctl_m5 ctl_m6 vdd vss s1_half
.ends
