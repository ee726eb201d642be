* LOGIC GATES
.subckt clock_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
XMN y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends clock_inv

.subckt clock_nand2 a b y vdd vss wn=0.4u wp=0.4u
XMN1 y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.2u} pd={2*(wn+0.34u)} ps={2*(wn+0.2u)}
XMN2 n1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.2u} as={wn*0.34u} pd={2*(wn+0.2u)} ps={2*(wn+0.34u)}
XMP1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMP2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends clock_nand2

.subckt clock_nand3 a b c y vdd vss wn=0.6u wp=0.4u
XMN1 y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.2u} pd={2*(wn+0.34u)} ps={2*(wn+0.2u)}
XMN2 n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.2u} as={wn*0.2u} pd={2*(wn+0.2u)} ps={2*(wn+0.2u)}
XMN3 n2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.2u} as={wn*0.34u} pd={2*(wn+0.2u)} ps={2*(wn+0.34u)}
XMP1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMP2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMP3 y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends clock_nand3

.subckt clock_nor2 a b y vdd vss wn=0.3u wp=0.8u
XMN1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMN2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP1 n1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.2u} as={wp*0.34u} pd={2*(wp+0.2u)} ps={2*(wp+0.34u)}
XMP2 y b n1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.2u} pd={2*(wp+0.34u)} ps={2*(wp+0.2u)}
.ends clock_nor2

* SETTLING DELAY
* A long NMOS discharges the timing node only while go is high, and a wide PMOS restores it within one gate delay when go falls.
.subckt clock_settle go late vdd vss lstarve=5.4u ctime=2u
XMN timing go vss vss sg13_lv_nmos w=0.15u l={lstarve} ng=1 ad={0.15u*0.34u} as={0.15u*0.34u} pd={2*(0.15u+0.34u)} ps={2*(0.15u+0.34u)} $ 3.8 uA at tt, 2.5 ns to the detector's trip
XMP timing go vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*(0.6u+0.34u)} ps={2*(0.6u+0.34u)}
XC1 timing vss cap_cmim w={ctime} l={ctime} $ 6.3 fF of MIM, so the delay follows the MIM corner as the DAC settling does
XINV timing late vdd vss clock_inv wn=0.3u wp=0.3u
cw_timing timing vss 0.3f $ 5 um of M1
.ends clock_settle

.subckt async_clock clk en_ra valid_ra en_s2 valid_a valid_b valid_i sample sample_early clk_ra clk_s2 valid_s2 vdd vss

* SAMPLING CLOCKS
XI1 clk clkb vdd vss clock_inv wn=0.5u wp=1u
XI2 clkb sample_early vdd vss clock_inv wn=1u wp=2u
XD1 clkb d1 vdd vss clock_inv wn=0.3u wp=0.6u l=0.3u $ two long inverters set the 0.2 ns fall of sample
XD2 d1 d2 vdd vss clock_inv wn=0.3u wp=0.6u l=0.3u
XN1 clkb d2 sample_n vdd vss clock_nand2 wn=0.4u wp=0.4u
XI3 sample_n sample_m vdd vss clock_inv wn=0.4u wp=0.8u
XI4 sample_m sample vdd vss clock_inv wn=1u wp=2u

* STAGE-1 COMPARATOR CLOCK
XR1 en_ra en_ra_n vdd vss clock_inv
XR2 en_ra_n valid_ra go_ra vdd vss clock_nor2
XR3 go_ra late_ra vdd vss clock_settle
XR4 go_ra late_ra clk_ra_n vdd vss clock_nand2
XR5 clk_ra_n clk_ra vdd vss clock_inv wn=1u wp=2u

* STAGE-2 COMPARATOR CLOCK
XS1 valid_a valid_b valid_i valid_s2_n vdd vss clock_nand3
XS2 valid_s2_n valid_s2 vdd vss clock_inv wn=0.5u wp=1u
XS3 en_s2 valid_s2_n go_s2_n vdd vss clock_nand2
XS4 go_s2_n go_s2 vdd vss clock_inv
XS5 go_s2 late_s2 vdd vss clock_settle
XS6 go_s2 late_s2 clk_s2_n vdd vss clock_nand2
XS7 clk_s2_n clk_s2 vdd vss clock_inv wn=1.5u wp=3u $ three comparator tails and fifteen reset gates

* WIRES
cw_sample sample vss 2f $ 30 um to the stage-1 switch drivers
cw_sample_early sample_early vss 2f $ 30 um to the stage-1 switch drivers
cw_clk_ra clk_ra vss 1f $ 15 um to the latch
cw_clk_s2 clk_s2 vss 2f $ 30 um to three comparators
.ends async_clock
