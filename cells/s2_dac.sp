* UNIT CAPACITOR
* 1.67 um square: 4.183 fF of area plus 0.267 fF of fringe gives a 4.45 fF unit.
* The unit is half the top-plate parasitic (about 8.9 fF), so 62 units plus the parasitic make 64 and one unit moves a top plate by half an LSB2.
.subckt s2_dac_unit top bot
XC1 top bot cap_cmim w=1.67u l=1.67u
.ends s2_dac_unit

* BOTTOM-PLATE DRIVER
* The PMOS well is at vdd. With the well at vref, a top-plate kick of 0.7 V at precharge
* forward-biased the drain junction into vref and stalled the whole-converter runs.
.subckt s2_dac_driver a y vref vss vdd wn=0.3u wp=0.6u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP y a vref vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends s2_dac_driver

.subckt s2_dac topp topm vref pos0 pos1 pos2 pos3 pos4 neg0 neg1 neg2 neg3 neg4 vdd vss
* pos_j takes the down capacitors of topp to vss and the up capacitors of topm to vref, and neg_j the other two.

* BIT 0
XMIPN0 posb0 pos0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
XMIPP0 posb0 pos0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*(0.6u+0.34u)} ps={2*(0.6u+0.34u)}
XMINN0 negb0 neg0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
XMINP0 negb0 neg0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*(0.6u+0.34u)} ps={2*(0.6u+0.34u)}
XDPD0 pos0 bpd0 vref vss vdd s2_dac_driver wn=0.3u wp=0.6u
XDMU0 posb0 bmu0 vref vss vdd s2_dac_driver wn=0.3u wp=0.6u
XDPU0 negb0 bpu0 vref vss vdd s2_dac_driver wn=0.3u wp=0.6u
XDMD0 neg0 bmd0 vref vss vdd s2_dac_driver wn=0.3u wp=0.6u
XCPD0_0 topp bpd0 s2_dac_unit
XCPU0_0 topp bpu0 s2_dac_unit
XCMD0_0 topm bmd0 s2_dac_unit
XCMU0_0 topm bmu0 s2_dac_unit

* BIT 1
XMIPN1 posb1 pos1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
XMIPP1 posb1 pos1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*(0.6u+0.34u)} ps={2*(0.6u+0.34u)}
XMINN1 negb1 neg1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
XMINP1 negb1 neg1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*(0.6u+0.34u)} ps={2*(0.6u+0.34u)}
XDPD1 pos1 bpd1 vref vss vdd s2_dac_driver wn=0.3u wp=0.6u
XDMU1 posb1 bmu1 vref vss vdd s2_dac_driver wn=0.3u wp=0.6u
XDPU1 negb1 bpu1 vref vss vdd s2_dac_driver wn=0.3u wp=0.6u
XDMD1 neg1 bmd1 vref vss vdd s2_dac_driver wn=0.3u wp=0.6u
XCPD1_0 topp bpd1 s2_dac_unit
XCPD1_1 topp bpd1 s2_dac_unit
XCPU1_0 topp bpu1 s2_dac_unit
XCPU1_1 topp bpu1 s2_dac_unit
XCMD1_0 topm bmd1 s2_dac_unit
XCMD1_1 topm bmd1 s2_dac_unit
XCMU1_0 topm bmu1 s2_dac_unit
XCMU1_1 topm bmu1 s2_dac_unit

* BIT 2
XMIPN2 posb2 pos2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
XMIPP2 posb2 pos2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*(0.6u+0.34u)} ps={2*(0.6u+0.34u)}
XMINN2 negb2 neg2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
XMINP2 negb2 neg2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*(0.6u+0.34u)} ps={2*(0.6u+0.34u)}
XDPD2 pos2 bpd2 vref vss vdd s2_dac_driver wn=0.3u wp=0.6u
XDMU2 posb2 bmu2 vref vss vdd s2_dac_driver wn=0.3u wp=0.6u
XDPU2 negb2 bpu2 vref vss vdd s2_dac_driver wn=0.3u wp=0.6u
XDMD2 neg2 bmd2 vref vss vdd s2_dac_driver wn=0.3u wp=0.6u
XCPD2_0 topp bpd2 s2_dac_unit
XCPD2_1 topp bpd2 s2_dac_unit
XCPD2_2 topp bpd2 s2_dac_unit
XCPD2_3 topp bpd2 s2_dac_unit
XCPU2_0 topp bpu2 s2_dac_unit
XCPU2_1 topp bpu2 s2_dac_unit
XCPU2_2 topp bpu2 s2_dac_unit
XCPU2_3 topp bpu2 s2_dac_unit
XCMD2_0 topm bmd2 s2_dac_unit
XCMD2_1 topm bmd2 s2_dac_unit
XCMD2_2 topm bmd2 s2_dac_unit
XCMD2_3 topm bmd2 s2_dac_unit
XCMU2_0 topm bmu2 s2_dac_unit
XCMU2_1 topm bmu2 s2_dac_unit
XCMU2_2 topm bmu2 s2_dac_unit
XCMU2_3 topm bmu2 s2_dac_unit

* BIT 3
XMIPN3 posb3 pos3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
XMIPP3 posb3 pos3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*(0.6u+0.34u)} ps={2*(0.6u+0.34u)}
XMINN3 negb3 neg3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
XMINP3 negb3 neg3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*(0.6u+0.34u)} ps={2*(0.6u+0.34u)}
XDPD3 pos3 bpd3 vref vss vdd s2_dac_driver wn=0.5u wp=1.0u
XDMU3 posb3 bmu3 vref vss vdd s2_dac_driver wn=0.5u wp=1.0u
XDPU3 negb3 bpu3 vref vss vdd s2_dac_driver wn=0.5u wp=1.0u
XDMD3 neg3 bmd3 vref vss vdd s2_dac_driver wn=0.5u wp=1.0u
XCPD3_0 topp bpd3 s2_dac_unit
XCPD3_1 topp bpd3 s2_dac_unit
XCPD3_2 topp bpd3 s2_dac_unit
XCPD3_3 topp bpd3 s2_dac_unit
XCPD3_4 topp bpd3 s2_dac_unit
XCPD3_5 topp bpd3 s2_dac_unit
XCPD3_6 topp bpd3 s2_dac_unit
XCPD3_7 topp bpd3 s2_dac_unit
XCPU3_0 topp bpu3 s2_dac_unit
XCPU3_1 topp bpu3 s2_dac_unit
XCPU3_2 topp bpu3 s2_dac_unit
XCPU3_3 topp bpu3 s2_dac_unit
XCPU3_4 topp bpu3 s2_dac_unit
XCPU3_5 topp bpu3 s2_dac_unit
XCPU3_6 topp bpu3 s2_dac_unit
XCPU3_7 topp bpu3 s2_dac_unit
XCMD3_0 topm bmd3 s2_dac_unit
XCMD3_1 topm bmd3 s2_dac_unit
XCMD3_2 topm bmd3 s2_dac_unit
XCMD3_3 topm bmd3 s2_dac_unit
XCMD3_4 topm bmd3 s2_dac_unit
XCMD3_5 topm bmd3 s2_dac_unit
XCMD3_6 topm bmd3 s2_dac_unit
XCMD3_7 topm bmd3 s2_dac_unit
XCMU3_0 topm bmu3 s2_dac_unit
XCMU3_1 topm bmu3 s2_dac_unit
XCMU3_2 topm bmu3 s2_dac_unit
XCMU3_3 topm bmu3 s2_dac_unit
XCMU3_4 topm bmu3 s2_dac_unit
XCMU3_5 topm bmu3 s2_dac_unit
XCMU3_6 topm bmu3 s2_dac_unit
XCMU3_7 topm bmu3 s2_dac_unit

* BIT 4
XMIPN4 posb4 pos4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
XMIPP4 posb4 pos4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*(0.6u+0.34u)} ps={2*(0.6u+0.34u)}
XMINN4 negb4 neg4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*(0.3u+0.34u)} ps={2*(0.3u+0.34u)}
XMINP4 negb4 neg4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*(0.6u+0.34u)} ps={2*(0.6u+0.34u)}
XDPD4 pos4 bpd4 vref vss vdd s2_dac_driver wn=1.0u wp=2.0u  $ 71 fF, a time constant of about 0.2 ns
XDMU4 posb4 bmu4 vref vss vdd s2_dac_driver wn=1.0u wp=2.0u
XDPU4 negb4 bpu4 vref vss vdd s2_dac_driver wn=1.0u wp=2.0u
XDMD4 neg4 bmd4 vref vss vdd s2_dac_driver wn=1.0u wp=2.0u
XCPD4_0 topp bpd4 s2_dac_unit
XCPD4_1 topp bpd4 s2_dac_unit
XCPD4_2 topp bpd4 s2_dac_unit
XCPD4_3 topp bpd4 s2_dac_unit
XCPD4_4 topp bpd4 s2_dac_unit
XCPD4_5 topp bpd4 s2_dac_unit
XCPD4_6 topp bpd4 s2_dac_unit
XCPD4_7 topp bpd4 s2_dac_unit
XCPD4_8 topp bpd4 s2_dac_unit
XCPD4_9 topp bpd4 s2_dac_unit
XCPD4_10 topp bpd4 s2_dac_unit
XCPD4_11 topp bpd4 s2_dac_unit
XCPD4_12 topp bpd4 s2_dac_unit
XCPD4_13 topp bpd4 s2_dac_unit
XCPD4_14 topp bpd4 s2_dac_unit
XCPD4_15 topp bpd4 s2_dac_unit
XCPU4_0 topp bpu4 s2_dac_unit
XCPU4_1 topp bpu4 s2_dac_unit
XCPU4_2 topp bpu4 s2_dac_unit
XCPU4_3 topp bpu4 s2_dac_unit
XCPU4_4 topp bpu4 s2_dac_unit
XCPU4_5 topp bpu4 s2_dac_unit
XCPU4_6 topp bpu4 s2_dac_unit
XCPU4_7 topp bpu4 s2_dac_unit
XCPU4_8 topp bpu4 s2_dac_unit
XCPU4_9 topp bpu4 s2_dac_unit
XCPU4_10 topp bpu4 s2_dac_unit
XCPU4_11 topp bpu4 s2_dac_unit
XCPU4_12 topp bpu4 s2_dac_unit
XCPU4_13 topp bpu4 s2_dac_unit
XCPU4_14 topp bpu4 s2_dac_unit
XCPU4_15 topp bpu4 s2_dac_unit
XCMD4_0 topm bmd4 s2_dac_unit
XCMD4_1 topm bmd4 s2_dac_unit
XCMD4_2 topm bmd4 s2_dac_unit
XCMD4_3 topm bmd4 s2_dac_unit
XCMD4_4 topm bmd4 s2_dac_unit
XCMD4_5 topm bmd4 s2_dac_unit
XCMD4_6 topm bmd4 s2_dac_unit
XCMD4_7 topm bmd4 s2_dac_unit
XCMD4_8 topm bmd4 s2_dac_unit
XCMD4_9 topm bmd4 s2_dac_unit
XCMD4_10 topm bmd4 s2_dac_unit
XCMD4_11 topm bmd4 s2_dac_unit
XCMD4_12 topm bmd4 s2_dac_unit
XCMD4_13 topm bmd4 s2_dac_unit
XCMD4_14 topm bmd4 s2_dac_unit
XCMD4_15 topm bmd4 s2_dac_unit
XCMU4_0 topm bmu4 s2_dac_unit
XCMU4_1 topm bmu4 s2_dac_unit
XCMU4_2 topm bmu4 s2_dac_unit
XCMU4_3 topm bmu4 s2_dac_unit
XCMU4_4 topm bmu4 s2_dac_unit
XCMU4_5 topm bmu4 s2_dac_unit
XCMU4_6 topm bmu4 s2_dac_unit
XCMU4_7 topm bmu4 s2_dac_unit
XCMU4_8 topm bmu4 s2_dac_unit
XCMU4_9 topm bmu4 s2_dac_unit
XCMU4_10 topm bmu4 s2_dac_unit
XCMU4_11 topm bmu4 s2_dac_unit
XCMU4_12 topm bmu4 s2_dac_unit
XCMU4_13 topm bmu4 s2_dac_unit
XCMU4_14 topm bmu4 s2_dac_unit
XCMU4_15 topm bmu4 s2_dac_unit

* WIRES
cw_topp topp vss 1f $ 25 um of M4 across the array
cw_topm topm vss 1f $ 25 um of M4 across the array
.ends s2_dac
